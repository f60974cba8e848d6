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
| delay | one transient of 17 CLK edges and 4 D changes for each of the 5 CLK slews, with one copy of the cell for each of the 5 loads | CLK to Q delay and slew, internal energy of CLK, D and Q, pin capacitance of CLK and D |
| constraint | one copy, and a control loop of about 400 short transients | setup and hold for D rising and falling on 3 by 3 slews, minimum pulse width of CLK high and low |
| leakage | one operating point of 16 copies | leakage in each of the 8 states of CLK, D and Q |

Inputs are straight ramps whose 20% to 80% time is the slew, so an edge lasts slew / 0.6. Delays are taken at
50% and slews from 20% to 80%, as in the kit. Liberty has no driver waveform, so signoff drives the same ramp.

Each deck takes the corner's section of the kit's model library (sky130.lib.spice) into its own text, because
`.lib` makes ngspice read every section, at about 5 s a process. The delay deck lets ngspice's truncation-error
control choose the step, with reltol 1e-4, trtol 1 and chgtol 1e-17. The default chgtol of 10 fC is more charge
than any node of a cell holds, so the control would never shorten a step. The step is bounded at 200 ps while
nothing moves. tests/test_characterise.py runs an RC stand-in behind a 10 ps edge with the deck's own option and
tran lines, and asks for the 50% point within 0.2 ps and the slew within 0.5 ps of the exact RC solution, in under a
tenth of the points of a fixed 5 ps step. Without the tolerances the slew is more than 2 ps out. Every figure of
results.json was compared with the former deck's fixed 5 ps step, at tt and ss on both cells, in runs that are not
kept: delays moved by at most 0.22 ps, slews by 0.47 ps, capacitances by 0.24%, energies of 1 fJ or more by
0.36%, and constraints and leakage not at all. Ten energies under 0.47 fJ moved by up to 10.4 aJ, and a run with
a fixed 2.5 ps step put them nearer the new figures than the old. The constraint deck still runs each probe with a
25 ps step, and no kept run bounds the error that this leaves. aglet_plat_1's setup for D rising at tt with 1.0 ns
CLK and D slews is optimistic by more than 3.1 ps, where CLK to Q hardly moves with D's arrival. That miss stands
in signoff/pending.

The copies of the delay deck share their CLK and D waveforms, so that they share breakpoints. The circuit has one
time axis, so copies with edges of their own would each add their edges' breakpoints and short steps to every
copy's run, and the cost would grow with the copy count times the edge count rather than with the copy count
alone. That is an estimate from how the step is chosen, not a timed run. The searches of the constraint deck
therefore run one after another on a single copy.

| index | points |
|---|---|
| CLK slew (delay, energy) | 0.01, 0.05, 0.15, 0.4, 1.0 ns |
| load on Q | 0.5, 2, 5, 12, 30 fF |
| CLK and D slew (constraints) | 0.01, 0.3, 1.0 ns |

The same method characterises sky130_fd_sc_hd__dfxtp_1 from the netlist that `signoff extract` writes of the
kit's layout, as a reference for the method (below).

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
next event's ramp, and the energy is that charge times VDD, less the running leakage over the window. The charge
is read from a running trapezoidal integral of each source's current (`integ`), at the window's two ends. The
measure `integ` uses Simpson's rule over equal steps, which turns the small ringing of the current between edges
into charge. The tables
follow the kit's convention, so that a power tool that adds the pin tables, as OpenSTA's `report_power` does,
counts every edge once.

| table | holds |
|---|---|
| CLK rise | a CLK rise that leaves Q unchanged, in a steady cycle, mean of Q at 0 and at 1 |
| CLK fall | a CLK fall with D unchanged since the rise, in the same cycles |
| Q rise and fall, related pin CLK | the CLK rise that moves Q, less the CLK rise table and the load's C V2 / 2 |
| D, when "CLK" | D's own window while CLK is high, plus what the next CLK fall costs beyond a fall with D unchanged |
| D, when "!CLK" | D's own window while CLK is low, plus what the next CLK rise costs beyond a rise that moves Q the same way after D changed while CLK was high |

The load's C V2 / 2 is taken out of both Q tables, as in the kit's Liberty, so a rise and a fall together carry
only the cell's own energy and the tool adds the load's C V2 as switching power.

The delay deck's events are laid out for these definitions. clk0 captures D = 0, and two quiet cycles follow in
each state, because the cycle just after Q changes still costs more than a steady one. In aglet_tspcff_1 at tt
(CLK slew 50 ps), the first quiet cycle after Q rises takes 1.22 fJ from VPWR and a steady one 0.09 fJ. The CLK
tables come from the second quiet cycle (clk3 and clk4 with Q at 0, clk9 and clk10 with Q at 1). D then changes
while CLK is high before clk5 and clk11, so that clk6 raises Q and clk12 lowers it after a quiet low phase, as in
the energy bench. D changes while CLK is low before clk14 and clk16, which move Q again.

D's tables hold the next edge's share because a D change costs little in its own window when the cell takes the
new value in only at the next edge. With CLK high, the master latch of sky130_fd_sc_hd__dfxtp_1 opens at the next
fall, and that fall costs 13.6 fJ (D rising) and 15.4 fJ (D falling) more than a fall with D unchanged, against
-0.5 and 5.4 fJ in D's own window (tt, 50 ps). The kit's own D tables hold about the window alone (-0.4 and 5.5 fJ
at 10 ps in its tt Liberty), which is part of the kit Liberty's shortfall at high activity below. Counted that
way, our tables would also leave about 7 fJ a cycle out of dfxtp_1's figure at activity 1, 8% of the bench's
91 fJ (worked by hand from the delay deck's event energies).

OpenSTA weighs each D group by the probability of its `when`, which is 0.5 for a clock with a 50% duty cycle,
while the energy bench moves D only while CLK is high. With the next edge's share included, a change of D costs
much the same at either level, averaged over rise and fall: 17.0 fJ with CLK high and 15.3 fJ with CLK low for
dfxtp_1, 3.8 and 5.0 fJ for aglet_tspcff_1 (tt, 50 ps). The cross-check below shows what remains.

signoff's arcs check measures D's energy with CLK held still, so it sees only D's own window. It compares one of
D's two groups in each cell. For aglet_tspcff_1 it takes "!CLK", whose next-edge share is small, and passes. For
dfxtp_1 it takes "CLK" and fails at both corners: 34.49 fJ in our tables (rise plus fall, tt, 10 ps) against
5.19 to 5.44 fJ that it measures, and 26.2 against 4.40 to 4.60 fJ at ss. That item stands in `signoff/pending`
as a tool row, and the power cross-check, which compares whole cycles, stands in for it.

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

A static cell has no floating node, but each latch loop has two stable points in DC, and an operating point
without help lands in one of them whatever the state asked for. Two states that differ only in Q are then the
same circuit and solve to the same point, so one of them must fail. A static cell therefore names
its storage nodes, the nodes of the loop that holds the state, with their levels in each state
(`storage` in `aglet/characterise/cells.py`). Each gets a `.nodeset` at its level in both copies, and the run
stops if a storage node settles on the other side of VDD/2 or Q lies more than 10% from its rail.

| cell | CLK low | CLK high |
|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 | slave loop: a_891_413 = Q, a_1059_315 = !Q | master loop: a_634_159 = Q, a_466_413 = !Q |
| tests/cases/static_flop.spice | slave loop: s = Q, sb = !Q | master loop: mb = Q, m = !Q |

The dfxtp_1 names are those Magic gives the kit's layout, which carries no labels on its inner nets.
tests/cases/static_flop.spice is a transmission-gate master-slave flip-flop of our own, written for the tests.
Without its storage nodes it fails as dfxtp_1 did (`state !CLK&!D&Q: Q is ... V at the operating point`), with
them it keeps all eight states, and a driven node named at the wrong level stops the run
(tests/test_characterise.py).

## Run time

The characterisation step of `bash .ci/run` on a clean clone at commit ed81749, held to 2 cores of this machine,
took 287 s for the three cells at both corners, in 18 ngspice processes, 2 at a time. At commit c309976, with
aglet_tspcff_1 and dfxtp_1 alone, it took 98 s, and at commit 98b5706, before the model sections and the step
control, 195 s.

| process | aglet_plat_1 tt | aglet_plat_1 ss | aglet_tspcff_1 tt | aglet_tspcff_1 ss | dfxtp_1 tt | dfxtp_1 ss |
|---|---|---|---|---|---|---|
| delay | 93 s | 88 s | 19 s | 18 s | 34 s | 27 s |
| constraint | 80 s | 79 s | 26 s | 26 s | 37 s | 40 s |
| leakage | 2 s | 2 s | 1 s | 1 s | 1 s | 1 s |

The constraint deck is the larger part for the small cells. Its probes keep the 25 ps step (see Method).

## CI time with eight cells

The whole of `bash .ci/run` at commit c309976 took 461 s on 2 cores (7.7 minutes). The plan's library has eight
cells, and the projection below scales each part of that run by what it grows with. Time in the signoff run is
taken from report.json of that run and, for each check, from `signoff run signoff/aglet.toml --only CHECK` on the
same build, because in the whole run the checks share the 2 cores and a check's seconds count the time it waits
beside the benches (arcs reads 77.0 s in the whole run and 5.0 s alone). The whole signoff run took 124 s, less
than the sum of its parts, so summing them overstates it.

Cells are weighed by their data pins and arcs against aglet_tspcff_1: 1 for aglet_tspcff_1, aglet_tspcff_2,
aglet_plat_1 and aglet_spff_1, 2 for aglet_tspcffr_1 (the reset arcs, recovery and removal), aglet_plat2_1 and
aglet_spffe_1 (DE), and 4 for aglet_plat4_1. That gives 14 cell weights for 8 cells. The three TSPC cells have
retention and glitch benches, aglet_tspcffr_1's retention counting 1.5 for its release cases, and the three pulsed
latches have pulse and hold benches, weighted 7 in all. Bench time is the benches' process time halved, since
signoff runs them two at a time. Abutment was timed alone with more kit cells in `abuts`, on the same build: 19, 83
and 203 junctions took 5, 7 and 10 s, which is about 4.4 s and 0.027 s a junction, and the plan's eight cells make
264 junctions.

| part | at c309976 (1 cell) | grows with | eight cells |
|---|---|---|---|
| install (apt, pip, venv) | 10 s | nothing; the plan's 3 minutes are taken | 180 s |
| views, extraction, round trip | 8 s | cells, 6 s each | 50 s |
| unit tests | 107 s | 10 s a cell, and 65 s for each whole retention deck | 307 s |
| characterisation | 98 s (75 + 121 s of process time) | 37.5 s a cell weight, and the reference's 60.5 s | 586 s |
| block (synthesis, RTL run, flow, timing, gate-level runs) | 87 s | nothing | 87 s |
| reference signoff run | 26 s | nothing | 26 s |
| retention benches | 151.6 s of process time | 75.8 s a TSPC cell | 265 s |
| energy and power benches | 35.7 s of process time | 17.9 s a cell weight | 250 s |
| energy_dfxtp_1 and glitch benches | 31.3 s of process time | glitch 0.6 s a TSPC cell | 17 s |
| pulse and hold benches | none yet | about an energy bench each, 19.3 s a pulsed-latch weight | 135 s |
| arcs, logic, liberty | 5.0, 2.1, 0.3 s alone | cell weights | 104 s |
| drc, lvs, pex, lef, original | 4.1, 0.5, 1.0, 0.9, 0.6 s alone | cells | 57 s |
| abutment | 4.3 s alone (19 junctions) | junctions | 12 s |
| routed, rebuilt | 6.6, 0.0 s alone | nothing | 8 s |
| faults | 8.7 s alone (3 faults) | the pulse generator fault, estimated at 10 s | 19 s |
| **total** | **461 s run, 480 s by this model** | | **2103 s, 35.1 minutes** |

The model gives 480 s for the run as it stands, against 461 s measured, so it errs on the long side. The projection
of 35.1 minutes fits within 50, and within the plan's 60 with room for the other corners. By part, against the plan:
characterisation 9.8 minutes (12 allowed), signoff 14.9 minutes with the reference run (25 allowed), the block 1.5
(6), and the unit tests 5.1 minutes against 2, which stays a miss in signoff/pending.

Each later cell item reports its own CI time on 2 cores, as the whole run after it less the whole run before it,
against this allowance, which is the projection's share for that cell rounded up:

| cell | weight | benches beyond energy and power | allowance |
|---|---|---|---|
| aglet_tspcff_2 | 1 | retention, glitch | 4.0 minutes |
| aglet_tspcffr_1 | 2 | retention (1.5), glitch | 5.5 minutes |
| aglet_plat_1 | 1 | pulse, hold | 2.0 minutes |
| aglet_plat2_1 | 2 | pulse, hold | 4.0 minutes |
| aglet_plat4_1 | 4 | pulse, hold | 8.0 minutes |
| aglet_spff_1 | 1 | none | 1.5 minutes |
| aglet_spffe_1 | 2 | none | 3.0 minutes |

The allowances add up to 28 minutes, so the run stays near 38.5 minutes with the 3 minutes of install, even if
every cell uses all of its own.

### aglet_plat_1 against its allowance

`bash .ci/run` on clean clones, each held to 2 cores of this machine on the same day, took 513 s at commit bbfac6a
(before aglet_plat_1) and 818 s at commit ed81749 (with it). aglet_plat_1 added 305 s, 5.1 minutes against its
allowance of 2.0, so the allowance is missed.

| part | bbfac6a | ed81749 | added |
|---|---|---|---|
| unit tests | 144 s | 150 s | 6 s |
| characterisation | 135 s | 287 s | 152 s |
| block | 78 s | 91 s | 13 s |
| reference signoff run | 22 s | 29 s | 7 s |
| signoff run | 113 s | 239 s | 126 s |
| install, views and round trip | 21 s | 22 s | 1 s |
| **whole run** | **513 s** | **818 s** | **305 s** |

In the signoff run the spec check went from 105 s to 215 s. Alone on one core each, the new benches took 37 and
42 s (energy_plat_1 at ss and tt), 44 and 42 s (power_plat_1, which runs the energy deck again), 19 and 17 s
(pulse_plat_1) and 4 s (glitch_plat_1 at each corner). The arcs check went from 77 s to 101 s and the faults check
from 8 s to 23 s.

The projection weighed aglet_plat_1 as one aglet_tspcff_1, but its characterisation took 340 s of process time
(constraint decks 80 and 79 s, delay decks 93 and 88 s) against 89 s for aglet_tspcff_1 in the same run. A
one-slew part of its tt delay deck, run alone, took 5944 accepted time points and 21803 Newton iterations in
15.6 s, about 0.7 ms an iteration for 5 copies of 24 devices and their RC network. The cost grows with the size of
the extracted netlist and with the switching inside the cell, not with data pins. aglet_plat4_1, with about 52 devices and four data pins, will cost several
times what the weight of 4 gave it. The projection must be redone on device count before that cell is drawn. In a
scratch run of the same one-slew deck, trtol=3 or reltol=3e-4 cut the time by about 1.7 times, and
`.option bypass=1` changed nothing. A looser step control would change every table of every cell, so it is
not taken here.

### The datasheet step

`bash .ci/run` on clean clones of commits b31323a (before the datasheets) and de291f1 (with them), run side by side
on this machine with 2 cores each, took 966 s and 1014 s. The step added 48 s against no allowance of its own.

| part | b31323a | de291f1 | added |
|---|---|---|---|
| unit tests | 178 s (487 tests) | 191 s (530 tests) | 13 s |
| `make datasheets-check` (two sheets, four pictures) | none | 18 s, timed alone on 2 cores | 18 s |
| install, with matplotlib | 14 s, timed alone | 23 s, timed alone | 8 s |
| **whole run** | **966 s** | **1014 s** | **48 s** |

The rest of the difference lies within the spread of the signoff checks from run to run. The datasheet step grows
by about 9 s a cell, one capture run and one layout picture each.

## Our cells beside sky130_fd_sc_hd__dfxtp_1 at tt

Read from lib/aglet__tt_025C_1v80.lib and the kit's sky130_fd_sc_hd__tt_025C_1v80.lib, at the first point of each
table: CLK slew 0.01 ns and 0.5 fF on Q, and D slew 0.01 ns for setup and hold.

| figure | aglet_tspcff_1 | aglet_plat_1 | dfxtp_1 |
|---|---|---|---|
| area | 15.01 um2 | 30.03 um2 | 20.02 um2 |
| CLK to Q, Q rising | 96.5 ps | 254.7 ps | 269.2 ps |
| CLK to Q, Q falling | 147.2 ps | 188.3 ps | 265.2 ps |
| setup, D rising | 2.3 ps | -151.6 ps | 50.8 ps |
| setup, D falling | 183.6 ps | -35.9 ps | 103.3 ps |
| hold, D rising | 39.1 ps | 261.7 ps | -28.5 ps |
| hold, D falling | -90.6 ps | 210.2 ps | -46.8 ps |
| minimum pulse width, CLK high | 80.5 ps | 121.1 ps | 168.7 ps |
| minimum pulse width, CLK low | 177.3 ps | 227.3 ps | 208.2 ps |
| CLK capacitance | 2.658 fF | 3.212 fF | 1.794 fF |
| D capacitance | 1.488 fF | 2.149 fF | 1.678 fF |
| cell_leakage_power | 307.6 nW (long stop), 6.8 pW running | 16.0 pW | 8.4 pW |

The TSPC flip-flop is fast but costs the clock 50% more capacitance than dfxtp_1, whose clock drives one small
inverter. Its D-to-CLK window is wide for D falling, because stage 1 then charges x through two series hvt pfets.
Energy per cycle beside dfxtp_1 is in doc/energy.md.

The pulsed latch has a negative setup and a long hold, as a pulsed latch must: D may still change while the pulse
holds the latch open after CLK rises, and must then stay until the pulse has ended. Its hold at ss is 414.8 ps (D
rising) and 349.2 ps (D falling) at the same point. The pulse bench's hold penalty against aglet_tspcff_1 is given
in doc/plat_1_sizing.md. The minimum CLK-low width is the time that the delay chain needs to recover, so that the
next pulse is full length.

## Reference run on sky130_fd_sc_hd__dfxtp_1

The characteriser's tables are set beside a library made by another flow. `make` extracts the kit's dfxtp_1 with
`signoff extract signoff/reference.toml` (C only, from the kit's layout), characterises it at tt and ss with the
same method as our cells, writes build/reference/lib/reference__CORNER.lib, and runs
`signoff run signoff/reference.toml` (kind models). Its reference check compares our delay and slew tables with the
kit's Liberty of the same corner, and its logic, liberty and arcs checks simulate our tables again.

| corner | median error of delays and slews | verdict |
|---|---|---|
| tt_025C_1v80 | 5.11% over 100 entries | pass (at most 10%) |
| ss_100C_1v60 | 10.10% over 100 entries | not compared: the corner carries `unlike_kit`, with the evidence below |

Signed medians by table, our figure against the kit's:

| table | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| cell_rise | +1.5% | -16.5% |
| cell_fall | +5.3% | -8.3% |
| rise_transition | +13.7% | -2.8% |
| fall_transition | +0.1% | -17.5% |

Constraints, whose definitions vary between characterisers, lie 11% (tt) and 15% (ss) from the kit's at the median,
and the reference check does not judge them. The tt figures come from `signoff run signoff/reference.toml` in
`bash .ci/run` on a clean clone at commit c309976, on 2 cores. The ss figures come from `signoff run --only
reference` on a copy of that configuration without its `unlike_kit` line, run by hand at commit 98b5706, before
the delay deck's step changed (the check prints no ss figure while the corner is set aside). The signed medians
were read from models/reference.CORNER.csv of those runs.

At tt our tables lie close to the kit's, slightly slow. At ss every table is faster than the kit's, by 3% to 18%.
signoff's arcs check, which simulates our tables again with the same models and netlist, passes every delay and
slew at ss within 5% or 2 ps, so our tables match the models there. The kit's ss Liberty is the one that is off.
The bench `kit_inverter` of the same configuration (benches/kit_inverter.py) simulates the kit's own shipped
netlist of sky130_fd_sc_hd__inv_1 with these models at the inner 5 by 5 slews and loads of its tables, and
compares the delays with the kit's Liberty of each corner.

| corner | median delay error | Y rising | Y falling |
|---|---|---|---|
| tt_025C_1v80 | -3.5% | +17.4% | -9.4% |
| ss_100C_1v60 | -13.2% | +13.0% | -23.6% |

The shipped netlist has no parasitics, so it is not expected to match at either corner, but from tt to ss its
error moves by 10 points at the median and by 14 points on falling outputs, in the direction of our dfxtp_1. That
move is the kit's ss Liberty being slower than these models, and it is the `unlike_kit` reason of ss. No bar was
changed.

## Power cross-check

OpenSTA's `report_power` is run on a one-flip-flop netlist with the energy bench's clock and load, and compared
with the energy bench (doc/energy.md) at data activity 0, 0.5 and 1 (benches/power.py). The netlist has the flip-flop,
one sky130_fd_sc_hd__inv_1 on Q and a sky130_fd_sc_hd__clkbuf_1 driving CLK, because OpenSTA prices switching only
on an instance's output net. The clock is ideal, with a 10 ns period, a 50% duty cycle and a 0.03 ns transition,
and D is given 0, 0.5 and 1 transitions a period. The compared figure is the flip-flop's internal and switching
energy per cycle plus the clock buffer's switching energy, which is the charge into CLK. OpenSTA's leakage is
printed beside it and not compared, because our Liberty carries the long-stop leakage of the TSPC flip-flop (3.08
fJ a cycle at tt), which does not flow while the clock runs. The bench runs the same deck on the same extracted
netlist in the same signoff run. Note that OpenSTA links a cell to the first library read that defines it but
takes its power tables from the last, so the script reads the flip-flop from one library only.

| cell | Liberty | corner | bench a0 / a0.5 / a1 (fJ) | OpenSTA a0 / a0.5 / a1 (fJ) | worst error |
|---|---|---|---|---|---|
| aglet_tspcff_1 | ours | tt | 14.75 / 22.09 / 29.24 | 14.99 / 22.22 / 29.44 | 1.65% |
| aglet_tspcff_1 | ours | ss | 11.57 / 17.46 / 23.21 | 11.73 / 17.51 / 23.30 | 1.36% |
| sky130_fd_sc_hd__dfxtp_1 | ours, from the C-only extraction | tt | 48.70 / 69.74 / 90.72 | 48.82 / 69.32 / 89.81 | 1.00% |
| sky130_fd_sc_hd__dfxtp_1 | ours, from the C-only extraction | ss | 38.50 / 54.92 / 71.27 | 38.58 / 54.65 / 70.73 | 0.76% |
| sky130_fd_sc_hd__dfxtp_1 | the kit's | tt | 48.70 / 69.74 / 90.72 | 46.25 / 58.91 / 71.58 | 21.1% |
| sky130_fd_sc_hd__dfxtp_1 | the kit's | ss | 38.50 / 54.92 / 71.27 | 36.35 / 46.45 / 56.54 | 20.7% |

The figures come from the command logs of `signoff run signoff/reference.toml` in `bash .ci/run` on a clean clone
at commit c309976, on 2 cores, and of `signoff run signoff/aglet.toml --only spec` run again on that clone's build. The rows power_tspcff_1
(signoff/aglet.toml) and power_dfxtp_1 (signoff/reference.toml) bound the worst error of our Liberty at 5%. The kit Liberty's gap is the finding of design review R21, printed by the stretch row
power_dfxtp_1_kit. Its tables come from another extraction, and its D tables hold only D's own window, so it falls
short by 5% to 6% at activity 0 and by 21% at activity 1. The CLK part agrees within 1% for our Liberty and
lies 8% (tt) and 14% (ss) under the bench for the kit's.

## Checks

signoff's logic, liberty and arcs checks simulate the Liberty again at both corners on the same netlist (delays and
slews within 5% or 2 ps, constraints at one table point, capacitance, energy and leakage within a factor of 1.35).
tests/test_cell_figures.py checks by hand what signoff does not simulate, or compares only roughly: the Q energy
grows with the load by +V2/2 per pF on a rise and -V2/2 on a fall, the Q slew at max_capacitance is within
max_transition, setup plus hold is positive everywhere, ss is slower than tt, and the CLK capacitance is near
that of its four gates. tests/test_characterise.py tests the characteriser's own judgement (a push-out of 9.9%
passes and 10.1% fails), its reading of ngspice output, the choice of leakage copy, the storage nodes of a static
cell, and that the energy tables follow the convention above and add up to the bench's cycles.
tests/test_power_bench.py checks OpenSTA's arithmetic against a hand sum on a stand-in Liberty, and
tests/test_kit_inverter.py the inverter bench's reading.

Not done here: corners other than tt and ss, mismatch, and a second characteriser of our own cells to compare with.
The reference run compares the method with the kit's library on its flip-flop only.
