# Characterisation

The Liberty files lib/aglet__tt_025C_1v80.lib and lib/aglet__ss_100C_1v60.lib are written by `aglet/liberty.py`
from our own ngspice 45 runs, made by `aglet/characterise/` on the netlist that `signoff extract` writes
(build/extracted/CELL.spice, with `parasitics = "rc"`). The models are the kit's, from
libs.tech/combined/sky130.lib.spice. `make liberty` runs it, and `make verilog` then times the Verilog model from the
tt Liberty.

## Method

Each cell and corner takes three ngspice processes in batch mode, each in its own folder under
build/characterise/CELL/CORNER/ with `num_threads=1`. A pool of `nproc` workers runs them.

| deck | runs | figures |
|---|---|---|
| delay | one transient for each of the 5 CLK slews, with one copy of the cell for each of the 5 loads | CLK to Q delay and slew, internal energy of CLK, D and Q, pin capacitance of CLK and D |
| constraint | one copy, and a control loop of about 400 short transients | setup and hold for D rising and falling on 3 by 3 slews, minimum pulse width of CLK high and low |
| leakage | one operating point of 16 copies | leakage in each of the 8 states of CLK, D and Q |

Inputs are straight ramps whose 20% to 80% time is the slew, so an edge lasts slew / 0.6. Delays are taken at
50% and slews from 20% to 80%, as in the kit. Liberty has no driver waveform, so signoff drives the same ramp.

The copies of the delay deck share their CLK and D waveforms, so that they share breakpoints. In a scratch run,
16 copies with edges of their own took 34 times as long as one, because every copy's edges set the time step for
all. The searches of the constraint deck therefore run one after another on a single copy.

| index | points |
|---|---|
| CLK slew (delay, energy) | 0.01, 0.05, 0.15, 0.4, 1.0 ns |
| load on Q | 0.5, 2, 5, 12, 30 fF |
| CLK and D slew (constraints) | 0.01, 0.3, 1.0 ns |

CLK and D get a max_transition of 1.0 ns, because a slow clock edge opens the first two stages of the TSPC
flip-flop at once. Q gets 1.5 ns, which its rise slew at 30 fF stays under at both corners (1.29 ns at ss), and a
max_capacitance of 30 fF.

### Setup, hold and pulse width

Each run captures one value. The constrained event (D's last change, or the CLK edge that ends a pulse) is moved,
and the run passes when Q ends within 10% of its rail and its last crossing of VDD/2 comes no later than 1.1 times
the CLK to Q delay of an unhurried capture at the same CLK slew, on the lightest load. The 10% push-out is the kit's
violation_delay_degrade_pct. A search starts at the result of its neighbouring table point (the first point of a
table from a fixed guess), steps away from it with a doubling step until it has one passing and one failing run,
and then bisects to 1 ps. Every search is bounded by a count of 40 runs, and one that has not converged by then
stops the characterisation. A pulse is never shorter than its own edges (slew / 0.6), as in the kit's libraries,
and each pulse width is the greater of the capture of a 1 and of a 0.

### Energy

The supply charge is integrated over a window around each event, from just before its ramp to just before the
next event's, for Q rising and falling, CLK rising with Q held at 1 and at 0, CLK falling in four states, and D
rising and falling with CLK low and high. The energy is that charge times VDD, less the leakage over the window.
Each Q event also has the load's C V2 / 2 taken out, as the kit's Liberty does, so a rise and a fall together
carry only the cell's own energy. CLK and D figures are the mean over their events and loads.

### Leakage

Each state is solved twice at gmin = 1e-15. In the free copy a floating node settles where its leakage takes it,
which is the state after a long stop, and Liberty takes that figure where Q stays within 10% of its rail and every
floating node on its own side of VDD/2. Where it does not, the state is lost in DC, and Liberty takes the held
copy, in which the floating nodes are held at their levels, as just after the state was entered. The energy
windows take out the held copies' mean, because the clock refreshes every node while it runs.

At tt the free copies show a long-stop fault of the TSPC flip-flop. With CLK low, qn floats, and at the operating
point it settles at 0.61 V whether it held 0 or 1. We have not split the currents that set that level. With Q at 1 the output inverter then
conducts, and the cell draws 902 nW, where it draws 4.4 pW just after the state was entered. With CLK high and
Q at 0 a floating y settles at 0.62 V and the cell draws 656 nW. Liberty gives these long-stop figures, so its
cell_leakage_power at tt is 307.6 nW. The held copies' mean is 6.8 pW. At ss (100 C) the subthreshold currents win,
qn settles at 0.07 V, and no state draws more than 29 pW. A stop that long breaks the block's clock rule, so the
running figure is the one that applies to a user who keeps the rule. The fault stands in signoff/pending.

## Run time

`taskset -c 4,5 .venv/bin/python -m aglet.characterise aglet_tspcff_1` on this 8-core machine, held to 2 cores,
took 129 s for the two corners, in 6 ngspice processes, 2 at a time. Each process spends about 10 s loading the
models. At this rate eight cells of this size would take about 17 minutes on 2 cores, against the plan's 12, and
that overrun stands in signoff/pending. The delay deck's 5 ps time step, kept for 2 ps accuracy on the fastest
slews, is most of it.

| process | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| delay | 70 s | 67 s |
| constraint | 45 s | 50 s |
| leakage | 9 s | 8 s |

## aglet_tspcff_1 beside sky130_fd_sc_hd__dfxtp_1 at tt

Read from lib/aglet__tt_025C_1v80.lib and the kit's sky130_fd_sc_hd__tt_025C_1v80.lib, at the first point of each
table: CLK slew 0.01 ns and 0.5 fF on Q, and D slew 0.01 ns for setup and hold.

| figure | aglet_tspcff_1 | dfxtp_1 |
|---|---|---|
| area | 15.01 um2 | 20.02 um2 |
| CLK to Q, Q rising | 97.1 ps | 269.2 ps |
| CLK to Q, Q falling | 147.0 ps | 265.2 ps |
| setup, D rising | 2.3 ps | 50.8 ps |
| setup, D falling | 183.6 ps | 103.3 ps |
| hold, D rising | 39.1 ps | -28.5 ps |
| hold, D falling | -90.6 ps | -46.8 ps |
| minimum pulse width, CLK high | 80.5 ps | 168.7 ps |
| minimum pulse width, CLK low | 177.3 ps | 208.2 ps |
| CLK capacitance | 2.689 fF | 1.794 fF |
| D capacitance | 1.486 fF | 1.678 fF |
| cell_leakage_power | 307.6 nW (long stop), 6.8 pW running | 8.4 pW |

The TSPC flip-flop is fast but costs the clock 50% more capacitance than dfxtp_1, whose clock drives one small
inverter. Its D-to-CLK window is wide for D falling, because stage 1 then charges x through two series hvt pfets.
Energy per cycle beside dfxtp_1 comes from the energy bench, which is not built yet.

## Checks

signoff's logic, liberty and arcs checks simulate the Liberty again at both corners on the same netlist (delays and
slews within 5% or 2 ps, constraints at one table point, capacitance, energy and leakage within a factor of 1.35).
tests/test_cell_figures.py checks by hand what signoff does not simulate, or compares only roughly: the Q energy
grows with the load by +V2/2 per pF on a rise and -V2/2 on a fall, the Q slew at max_capacitance is within
max_transition, setup plus hold is positive everywhere, ss is slower than tt, and the CLK capacitance is near
that of its four gates. tests/test_characterise.py tests the characteriser's own judgement (a push-out of 9.9%
passes and 10.1% fails), its reading of ngspice output, and the choice of leakage copy.

Not done here: corners other than tt and ss, mismatch, D's internal power split by CLK state (its energy differs
by CLK phase, and Liberty holds one table), and a second characteriser to compare with.
