# Energy per cycle

We measure the energy per cycle of a flip-flop as the charge drawn from VPWR over a whole number of
cycles, plus the charge into CLK on its rising edges, times VDD, divided by the number of cycles. The
same deck body measures aglet_tspcff_1 and sky130_fd_sc_hd__dfxtp_1, so the two cells see identical
stimulus and identical measure lines. The rows energy_tspcff_1_* and energy_dfxtp_1_* of the locked
specification print the figures at every corner and gate nothing.

## The bench

`benches/energy_cycle.inc` holds the sources, the cell copies and the measures.
`benches/energy_tspcff_1.sp` and `benches/energy_dfxtp_1.sp` wrap their cell in a subcircuit
energy_dut and include it.

- Four copies of the cell run in one transient. D is held at 0, held at 1, toggled every second cycle
  (activity 0.5) and toggled every cycle (activity 1). Activity 0 is the mean of the two held copies.
- Each copy has its own VPWR and CLK sources. VPB is tied to the copy's VPWR, so well current counts.
- Q drives one sky130_fd_sc_hd__inv_1, which takes its supply from a source that no measure reads.
- CLK runs at 100 MHz, and CLK and D are ramps of 50 ps from rail to rail.
- Cycles 0 to 2 let the copies settle. The window is 30 to 110 ns, which is 8 cycles and two whole
  periods of the activity 0.5 pattern.
- The CLK current is multiplied by a gate source that is 1 from the start of each cycle to 4.5 ns, so
  only the charge of rising edges counts. The charge that flows back on falling edges is left out.

| event | time in each 10 ns cycle |
|---|---|
| CLK rises | 2.5 ns |
| CLK charge counted | 0 to 4.5 ns |
| D changes (activity 0.5 and 1) | 5 ns |
| CLK falls | 7.5 ns |

The deck prints a0_fj, a05_fj and a1_fj, the CLK part of each (clk_a0_fj and so on), and d0_fj and
d1_fj for the held copies. It stops with an error if the run ends before the window does, or if a
charge measure finds nothing.

aglet_tspcff_1 runs as a deck bench on its RC extraction (parasitics = "rc" in `[library]`).

sky130_fd_sc_hd__dfxtp_1 runs as a command bench. `benches/energy.py` runs the deck twice with
signoff's header, each time in its own folder under the run folder.

| run | dfxtp_1 and its load inverter | figures |
|---|---|---|
| shipped | the kit's shipped netlist, read in place from `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice` | a0_fj, a05_fj, a1_fj, ... |
| extracted | the netlist that signoff extracts (`$SIGNOFF_NETLIST`) | extracted_a0_fj, ... |

The script prints the netlist and the run folder above each group of figures. It prints no figure and
exits non-zero if either run fails, if a figure is missing, repeated or not a number, if the deck's
supply differs from the corner's by more than 0.1%, or if an energy is not positive.

Note that signoff extracts kit cells with C only. dfxtp_1 and inv_1 have no `[[cell]]` entry, so the
library's parasitics = "rc" does not reach them, and the bench's cells.spice holds no resistors for
them. A `[[cell]]` entry would make dfxtp_1 one of our listed cells, which signoff then looks for
among our layouts, so the item stands in signoff/pending. aglet_tspcff_1 (RC) is therefore compared with a C-only dfxtp_1. An RC extraction of dfxtp_1
lowers its figures by less than 1% at tt and ss (scratch runs, see the reproduction below).

## Cross-check

`tests/test_energy_bench.py` runs the deck on ideal stand-ins from `tests/cases/energy_standins.spice`,
with no device models. Every activity must give C V2 within 5%.

- A 10 fF capacitor on CLK draws all its charge through CLK on rising edges.
- A 10 fF capacitor that switches connect to VPWR while CLK is high and to VGND while CLK is low draws
  all its charge from VPWR, and its CLK part must stay under 1% of C V2.
- A 10 fF capacitor on CLK that a switch connects only while D is at 1, and in a second case only while
  D is at 0, checks that activity 0 is the mean of the two held copies in either order.

In a scratch run of the deck on these stand-ins at 1.8 V (as the tests run it), the first gave
32.40 fJ and the second 32.35 fJ, against C V2 = 32.40 fJ. The tests also run `benches/energy.py` on
two stand-in netlists of unequal capacitance in both orders, at a corner supply of 1.6 V, on a run cut
short and without the shipped netlist, and they give its log reader broken logs.

The bench is also the reference for our Liberty's energy tables. benches/power.py runs this deck and OpenSTA's
`report_power` on a one-flip-flop netlist in the same signoff run, and the rows power_tspcff_1 and power_dfxtp_1
bound their difference at 5% (doc/characterisation.md).

## Results

All figures in this table come from `taskset -c 4-7 signoff run signoff/aglet.toml --only spec` at
commit e79459b. The totals are in build/signoff/aglet/spec/values.csv, and the CLK parts are in the
run.log (aglet_tspcff_1) and command.log (dfxtp_1) of each corner. Energies are in fJ per cycle.

| cell | netlist | corner | activity 0 | activity 0.5 | activity 1 | CLK part at activity 0 |
|---|---|---|---|---|---|---|
| aglet_tspcff_1 | extracted, RC | tt_025C_1v80 | 14.75 | 22.09 | 29.24 | 8.59 |
| sky130_fd_sc_hd__dfxtp_1 | shipped | tt_025C_1v80 | 21.29 | 34.35 | 47.38 | 4.33 |
| sky130_fd_sc_hd__dfxtp_1 | extracted, C | tt_025C_1v80 | 48.70 | 70.07 | 91.39 | 6.61 |
| aglet_tspcff_1 | extracted, RC | ss_100C_1v60 | 11.57 | 17.46 | 23.21 | 6.56 |
| sky130_fd_sc_hd__dfxtp_1 | shipped | ss_100C_1v60 | 16.47 | 26.47 | 36.42 | 3.31 |
| sky130_fd_sc_hd__dfxtp_1 | extracted, C | ss_100C_1v60 | 38.50 | 55.17 | 71.76 | 5.10 |
| aglet_plat_1 | extracted, RC | tt_025C_1v80 | 75.96 | 86.90 | 97.51 | 10.46 |
| aglet_plat_1 | extracted, RC | ss_100C_1v60 | 60.61 | 69.40 | 77.90 | 8.10 |

| aglet_tspcff_1 over extracted dfxtp_1 | activity 0 | activity 0.5 | activity 1 |
|---|---|---|---|
| tt_025C_1v80 | 0.303 | 0.315 | 0.320 |
| ss_100C_1v60 | 0.301 | 0.317 | 0.323 |

| aglet_plat_1 over extracted dfxtp_1 | activity 0 | activity 0.5 | activity 1 |
|---|---|---|---|
| tt_025C_1v80 | 1.560 | 1.240 | 1.067 |
| ss_100C_1v60 | 1.574 | 1.258 | 1.086 |

The aglet_plat_1 rows come from the energy benches of `bash .ci/run` at commit ed81749 (its
build/signoff/aglet/spec), which gave every other row of the table again. The pulsed latch costs more than
dfxtp_1 at low activity, as design review R12 expected: its pulse generator charges six nodes (tap0, mid1, tap1,
nand_pd, pb and p) on every cycle whatever D does, while its data path switches only the latch nodes and Q. Its
two held copies differ by 0.6%. The least-energy claim of the library rests on the cells that share one
generator among several latches.

The CLK part changes by less than 1.2% with activity in every row. aglet_tspcff_1 draws more through
CLK than dfxtp_1 does, in line with its Liberty CLK capacitance of 2.69 fF at tt.

The two held copies of aglet_tspcff_1 differ widely: 21.87 fJ with D at 0 and 7.63 fJ with D at 1 at
tt (17.29 and 5.86 fJ at ss). With D at 0, x is high, so y is discharged on every rising edge and
precharged again while CLK is low. With D at 1, y stays high and nearly all the energy goes into CLK.
The held copies of dfxtp_1 differ by less than 0.1%.

## Reproduction of the plan's figures

The plan gives figures for dfxtp_1 at tt from this bench's definition. The C-only and shipped
columns come from the run above. The RC column comes from scratch runs that are not kept: `signoff
extract` with a scratch configuration that gives dfxtp_1 and inv_1 `[[cell]]` entries with
parasitics = "rc", and the same deck run by hand in ngspice with the kit's tt models.

| figure | plan | shipped | difference | plan | extracted, C | difference | extracted, RC (scratch) | difference |
|---|---|---|---|---|---|---|---|---|
| activity 0 | 21.9 | 21.29 | -2.8% | 49.4 | 48.70 | -1.4% | 48.26 | -2.3% |
| activity 0.5 | 35.5 | 34.35 | -3.2% | 70.9 | 70.07 | -1.2% | 69.50 | -2.0% |
| activity 1 | 49.2 | 47.38 | -3.7% | 92.5 | 91.39 | -1.2% | 90.70 | -1.9% |
| CLK part | about 4.9 | 4.33 | -11.7% | about 7.2 | 6.61 | -8.2% | 6.62 | -8.0% |

At ss_100C_1v60 the scratch RC run gave 38.27, 54.84 and 71.36 fJ, and 5.11 fJ into CLK.

Every total is within 5% of the plan, and the bench was not adjusted to reach it. The CLK parts are
not within 5%. We found the following, from scratch runs at tt that are not kept.

- The CLK charge does not depend on the time step. With steps of 5 ps (trapezoidal, maximum 5 ps) and
  1 ps (Gear, maximum 2 ps), the shipped netlist gave CLK parts within 0.4% of the bench's, and totals
  within 0.3%.
- After each rising edge the CLK source current alternates in sign from one time point to the next, a
  ringing of trapezoidal integration that cancels in the net charge. The positive part of the CLK
  current alone, over the same windows, gives 4.80 fJ (shipped) and 7.06 fJ (extracted, C), within 3%
  of the plan's figures. This is a likely cause, but the plan does not say how its figures were made.
  The bench keeps the net charge, which the definition asks for.
- The shipped run takes its load inverter from the shipped netlist. With the extracted inv_1 as the
  load instead, the shipped dfxtp_1 gave 21.29, 34.66 and 48.00 fJ.

Other time steps are not always safe on the shipped netlist. With 2 ps steps (maximum 4 ps),
trapezoidal and Gear alike, ngspice stopped with "Timestep too small" at the CLK edge at 12.5 ns. The
deck catches such a stop and fails.

## Run time

In the spec run above, on four cores beside the other benches, energy_tspcff_1 took about 20 s per
corner in one ngspice process. energy_dfxtp_1 took about 32 s per corner in two ngspice processes run
one after the other, about 16 s each. The tests in `tests/test_energy_bench.py` run in about 3 s,
because the stand-ins need no device models.
