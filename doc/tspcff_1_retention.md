# aglet_tspcff_1: retention

aglet_tspcff_1 keeps its state on floating nodes whenever CLK stops. With CLK high, stage 1 and stage 2
hold x and y by charge, and with CLK low, stage 3 holds qn. The bench `benches/retention_tspcff_1.sp`
stops the clock in both phases at 125 C on the extracted netlist and finds how long each state lasts.
Two rows of the locked specification judge it: retention_tspcff_1 (kept, at least 1) and
retention_tspcff_1_interval (safe_us, printed only).

## The bench

Each case is its own instance with its own CLK and D sources, and every case runs in the same ngspice
process. CLK and D have 0.1 ns slews (20% to 80%), and Q carries 2 fF.

- R1 (1 ns) captures the other value, and R2 (10 ns) captures the value under test, so Q always
  changes at the last capturing edge.
- Held high, CLK stays high from R2 for the stall, falls, and rises again 10 ns later.
- Held low, CLK falls 10 ns after R2 (F2) and stays low for the stall before it rises.
- D reaches the captured value 4 ns before R2 (held), or at the setup limit (setup). In the changed
  cases D goes back 0.5 ns after the last edge, which is R2 for the high stall and F2 for the low one.

A case holds when all of these are true:

- Q stays within 0.2 VDD of its rail from 2 ns after R2 until the next rising edge, so through the
  falling edge that ends a high stall.
- Every floating node stays on its side of VDD/2 during the stall, from about 2 ns after it starts
  to 10 ns before it ends.
- For 10 ns from about 10 ns after the next rising edge, Q is within 0.2 VDD of the value of D.

kept is 1 when every case holds at 1 us. Each case then runs at the cap of 1000 us, and bisects
geometrically between the longest stall that held and the shortest that failed. Stalls lie on a 10 ns
grid, and ten runs give about 3% resolution. safe_us is the longest stall that held, the least over
all cases, and it equals the cap when every case holds to the cap.

The deck prints one `trial` line per case and run. The bench's post script `benches/retention.py`
judges every line again from its figures, checks that the deck's own verdict agrees, and prints kept,
safe_us and per-case figures (`safe_us_CASE`, and `q_1us_CASE` and `margin_1us_CASE` at 1 us, as
shares of VDD). It prints no figure, and exits non-zero, for any ngspice error, failed measure other
than the setup search's expected misses, non-converged run, missing case, unparsed line or log that
stops before its end marker.

## Cases

| case | CLK in the stall | Q | D in the stall | floating nodes judged |
|---|---|---|---|---|
| high_q0_held | high | 0 | 0 | x (high) |
| high_q0_changed | high | 0 | 1 | y (low) |
| high_q0_setup | high | 0 | 0, fell at the setup limit | x (high) |
| high_q1_held | high | 1 | 1 | y (high) |
| high_q1_changed | high | 1 | 0 | x (low), y (high) |
| high_q1_setup | high | 1 | 1, rose at the setup limit | y (high) |
| low_q0_held | low | 0 | 0 | qn (high) |
| low_q0_changed | low | 0 | 1 | qn (high) |
| low_q0_setup | low | 0 | 0, fell at the setup limit | qn (high) |
| low_q1_held | low | 1 | 1 | qn (low) |
| low_q1_changed | low | 1 | 0 | qn (low) |
| low_q1_setup | low | 1 | 1, rose at the setup limit | qn (low) |

With CLK high, qn is driven by stage 3 in every case. With CLK low, x is driven by stage 1 and y is
precharged, so qn is the only floating node.

## Setup limit

The deck finds D's setup limit itself, at its own corner and 125 C. The reference is the CLK to Q
delay with D settled 4 ns before CLK. The first run checks that D 0.5 ns after CLK fails and D 1.5 ns
before CLK passes, and ten more runs bisect between them, for D rising and falling in the same runs
(1.95 ps resolution). A trial passes when Q ends within 0.2 VDD of the captured value and its CLK to Q
delay has grown by no more than 10% over the reference. The limit is the least setup time that
passed, from D at 50% to CLK at 50%.

Time steps around the capturing edge are held at 10 ps by a train of breakpoints. In the tt run
below, the rising trials at 15.63, 7.81 and 5.86 ps gave CLK to Q of 163.03, 169.47 and 171.73 ps,
so near the limit CLK to Q grows by about 1 ps per ps of setup lost. An error that the step puts into
CLK to Q therefore moves the limit by about as much. The 10 ps step is a judgement on that basis, and
no committed run compares it with another step.

## Results

The three corners ran at 125 C on the extracted netlist at commit 116c8db, one after another on one core, with

    signoff sim signoff/aglet.toml retention_tspcff_1 --corner tt_025C_1v80 --at temp=125
    signoff sim signoff/aglet.toml retention_tspcff_1 --corner ss_100C_1v60 --at temp=125
    signoff sim signoff/fast.toml retention_tspcff_1 --corner ff_100C_1v95 --at temp=125

(the rows' `at = {temp = [125]}` sets 125 C without `--at` as well). signoff/fast.toml adds the ff corner at
1.95 V for this bench, with the same cell and bench entry as signoff/aglet.toml, whose corners stay tt and ss.

| figure | tt_025C_1v80 | ss_100C_1v60 | ff_100C_1v95 |
|---|---|---|---|
| kept | 1 | 1 | 1 |
| safe_us | 40.31 | 155.37 | 4.07 |
| worst case | high_q1_changed, fails at 41.41 us | high_q1_changed, fails at 159.62 us | high_q1_changed, fails at 4.18 us |
| setup limit, D rising (ps) | 7.81 | 7.81 | 3.91 |
| setup limit, D falling (ps) | 210.94 | 367.19 | 148.44 |
| reference CLK to Q, rise / fall (ps) | 155.68 / 184.01 | 252.16 / 297.96 | 112.1 / 131.66 |
| wall time of the run | 68 s | 58 s | 70 s |

Longest stall that held, in us (1000 is the cap):

| case | tt_025C_1v80 | ss_100C_1v60 | ff_100C_1v95 |
|---|---|---|---|
| high_q0_held | 1000 | 1000 | 1000 |
| high_q0_changed | 482.6 | 922.24 | 24.8 |
| high_q0_setup | 1000 | 1000 | 1000 |
| high_q1_held | 1000 | 1000 | 1000 |
| high_q1_changed | 40.31 | 155.37 | 4.07 |
| high_q1_setup | 1000 | 1000 | 1000 |
| low_q0_held | 273.83 | 305.04 | 1000 |
| low_q0_changed | 281.32 | 313.39 | 1000 |
| low_q0_setup | 273.83 | 305.04 | 1000 |
| low_q1_held | 1000 | 1000 | 23.5 |
| low_q1_changed | 1000 | 1000 | 24.14 |
| low_q1_setup | 1000 | 1000 | 21.09 |

The tt and ss figures are the same as those of the earlier runs on this bench. An earlier
`signoff run signoff/aglet.toml --only spec` also gave them: row retention_tspcff_1 passed with 1 at
both corners, and retention_tspcff_1_interval read 40.31 to 155.37 us. At ff, `signoff sim` reports
row retention_tspcff_1 met with 1, and retention_tspcff_1_interval measured at 4.07 us.

The worst case holds Q = 1 with CLK high while D falls just after R2. x then floats low and y floats
high. D's fall pulls x about 0.09 V below ground, and leakage then charges x upwards. As x rises,
Xn_x leaks more and discharges y. With D held at 1, Xn_d keeps x at ground and the same state holds to
the cap. ss lasts longer than tt, as its higher thresholds leak less, and ff, with the lowest
thresholds and 1.95 V, lasts a tenth as long as tt. At ff the worst case fails the same way, with y
crossing VDD/2 first.

With CLK low, tt and ss lose the cases with Q at 0 (qn floating high) first and keep those with Q at 1
to the cap. ff reverses this: the cases with qn floating low hold for only 21.09 to 24.14 us, and
those with qn floating high hold to the cap.

## C dV / I on the worst case

`tests/test_retention_bench.py::test_worst_case_agrees_with_c_dv_over_i` checks the worst case at tt
and 125 C on the extracted netlist, after the whole bench has run through ngspice in the same test
module. Its own ngspice run gives these, for high_q1_changed:

- C of y is 2.34 fF, measured by an AC run with y held at the middle of its swing and x at its
  starting level. Of this, 0.787 fF is wiring, summed from the extracted capacitors on every piece of
  y. The rest is the devices.
- dV is 0.624 V, from 1.524 V (y 2 ns after R2, from a transient of the case) to VDD/2. In a scratch
  transient of this case, y fell from VDD to 1.55 V across R2, before D moved.
- I is the net current into y from a DC sweep with y and x held, y from 0.81 to 1.98 V in 36 mV
  steps and x from -0.18 to 0.99 V in 18 mV steps.

One step of C dV / I, with y held at mid swing (1.21 V) and x at its starting level (-0.09 V), gives
410 us, ten times longer than the bench. I grows steeply with x, so the test takes C dV / I in steps
of at most 1 mV and moves x by its own current and capacitance (2.19 fF) alongside. That gives
35.0 us against the bench's 40.31 us, a ratio of 1.15, and x has reached 0.16 V when y crosses VDD/2.
The test fails outside a factor of 2.

## Not done here

The ff run is not part of CI and has no Liberty. ff_n40C_1v95 would repeat it exactly, because the
bench sets 125 C whatever the corner's own temperature. Mismatch, other slews and loads, and the schematic were not run
through this bench.
