# aglet_plat_1: topology and sizing

aglet_plat_1 is a static latch with a keeper, made transparent by a short pulse that the cell makes from each rising
CLK edge. From outside it behaves as a rising-edge D flip-flop (CLK, D, Q). It has 24 devices, four of them gated by
CLK. The schematic is `cells/aglet_plat_1.cdl`.

| group | devices (gate) | function |
|---|---|---|
| delay chain | inverter tap0 (CLK), then one stage of two inverters, mid1 (tap0) and tap1 (mid1) | tap1 is CLK inverted and delayed |
| pulse | NAND of CLK and tap1 into pb, inverter pb into p | p is high from CLK's rise until tap1 falls |
| latch input | Xp_in_d (D) at VPWR over Xp_in_pb (pb) at n, Xn_in_p (p) at n over Xn_in_d (D) at VGND | n = !D while p is high |
| keeper | inverter n into m, then Xp_keep_m (m) over Xp_keep_p (p) and Xn_keep_pb (pb) over Xn_keep_m (m) onto n | holds n while p is low |
| output | inverter n into Q | Q = D after the pulse |

A stage of the delay chain is one inverter pair, so removing a stage keeps the chain's polarity (design review R3).
Q has its own inverter, and the keeper is fed from m, so the load on Q never slows the write of n.

## Sizes

| devices | W (um) | reason |
|---|---|---|
| Xp_in_d, Xp_in_pb | 0.84 | two hvt pfets in series write a 1 onto n; at 0.42 um the minimum transparent time at ss was 243 ps |
| Xn_in_p, Xn_in_d | 0.64 | in the extracted cell the write of a 1 (n falling) set the minimum transparent time |
| Xn_nand_clk, Xn_nand_tap | 1.0, each drawn as two 0.5 um fingers | lowers the NAND's CLK threshold to that of tap0, so a slow CLK edge moves both ends of the pulse alike |
| Xp_nand_tap | 0.64 | raises pb quickly at the pulse's end, which keeps the pulse short |
| all others | 0.42 | |

Every device has L = 0.15 um. Every pfet is pfet_01v8_hvt.

## Layout

aglet/cells/aglet_plat_1.py draws the cell on 12 sites, 5.52 by 5.44 um and 30.03 um2, 1.50 times the 20.02 um2 of
sky130_fd_sc_hd__dfxtp_1 (figure aglet_plat_1.area_um2 of the CI run at ed81749). The NAND and the p inverter lie in
the bottom half with the Q inverter, and tap0, the stage, the latch input, the keeper and the m inverter in the top
half. CLK, pb, p and n cross the middle rail in poly, and pb takes met1 for one stretch. The chain length is the
constant STAGES, so a generator with one stage fewer draws a narrower cell that still matches its schematic. signoff
extracts 11.48 fF of wiring (figure aglet_plat_1.wiring_fF).

## Schematic runs

The runs below are transient runs of the schematic in ngspice with the kit's models, made while the circuit was chosen,
and are not kept in the repository. Each measures the pulse at p (50% to 50%) after a CLK edge of 0.01 ns and of
1.0 ns (20% to 80%), and the minimum transparent time by the method of the pulse bench below. Energy is the energy
bench's stimulus at tt.

| circuit | stages | ss pulse, 0.01 / 1.0 ns (ps) | ss minimum (ps) | ss ratio | tt pulse (ps) | tt minimum (ps) | energy at tt, activity 0 (fJ) |
|---|---|---|---|---|---|---|---|
| every device 0.42 um | 3 | 345 / 278 | 243 | 1.42 / 1.15 | | | |
| input pfets 0.84 um | 3 | 346 / 267 | 149 | 2.32 / 1.79 | 207 / 140 | 93 | 56.4 |
| input pfets 0.84 um | 2 | 257 / 152 | 135 | 1.90 / 1.12 | 153 / 56 | 85 | 46.0 |
| and NAND nfets 0.84, Xp_nand_tap 0.64 um | 2 | 274 / 286 | 152 | 1.80 / 1.88 | 168 / 156 | 94 | 52.7 |
| the same | 1 | 180 / 189 | 125 | 1.44 / 1.51 | 115 / 96 | 70 | 41.9 |
| the same | 0 | no pulse (p peaks at 0.04 V) | | 0 | | | |

- With equal 0.42 um devices the NAND switches later on a slow CLK edge than tap0 does, and a 1.0 ns edge cut the pulse
  by 105 ps at ss and by 97 ps at tt (design review R23). The tt pulse of 56 ps was then shorter than the 85 ps that
  the latch needs. Wider NAND nfets balance the two thresholds at ss, and leave the slow pulse 19 ps short of the sharp
  one at tt.
- One stage is drawn. With two stages, the cell one stage short would have a ratio of 1.44 and pass the row, so the
  planted fault would not be caught (R3). With one stage, the cell one stage short makes no pulse at all.
- A transmission-gate input (an inverter on D, then a pass gate on p and pb) needed 200 ps at ss against 149 ps for
  the clocked inverter of the same pfet width.
- At ff_n40C_1v95 the one-stage sizes give 80 ps at a sharp edge and 60 ps at 1.0 ns, against a minimum of 50 ps.

## Extracted runs

The schematic has no source and drain areas, so its nodes lack their junction capacitance. The first layout, with
the one-stage sizes of the table above, gave at ss a pulse of 303 ps (0.01 ns) and 269 ps (1.0 ns) against a
minimum of 250 ps, a ratio of 1.21 and 1.08, which misses the row (`signoff sim signoff/aglet.toml pulse_plat_1
--corner ss_100C_1v60` at commit fbdf97d). A narrower probe failed to write a 1, so n falling through the input
nfets was the slow step. We then changed widths in that extracted netlist, keeping its parasitics, and ran the
pulse and probe runs again at ss (scratch runs, not kept).

| change to the extracted netlist | pulse, 0.01 / 1.0 ns (ps) | minimum (ps) | ratio |
|---|---|---|---|
| none | 303 / 269 | 247 | 1.23 / 1.09 |
| Xp_m 0.64 um | 303 / 269 | 231 | 1.31 / 1.17 |
| Xn_in_p, Xn_in_d 0.64 um | 299 / 265 | 190 | 1.57 / 1.39 |
| and Xp_m 0.64 um | 299 / 264 | 192 | 1.56 / 1.37 |
| Xn_in_p, Xn_in_d, Xp_m 0.84 um | 294 / 258 | 201 | 1.46 / 1.28 |
| Xn_in_p, Xn_in_d 0.64 um, NAND nfet fingers 0.5 um | 329 / 337 | 189 | 1.74 / 1.78 |

The last line was drawn. At tt the same change gave 206 ps and 190 ps against a minimum of 118 ps. The drawn cell's
own figures are those of the pulse bench below, and its tables are in doc/characterisation.md.

## Pulse bench

`benches/pulse.py` is the bench pulse_plat_1 of signoff/aglet.toml. signoff runs it at each corner on the netlist
that it extracts, and the row pulse_plat_1 judges it at ss_100C_1v60 (1.25 to 2.0). One ngspice process holds
every run, with Q loaded by 0.5 fF.

| figure | how it is measured |
|---|---|
| pulse width | D is held high and CLK rises once and stays high for 3 ns. The width is the time from p's rise through VDD/2 to its fall through VDD/2. It is taken at a CLK slew of 0.01 ns and at the CLK max_transition of the cell's Liberty at that corner (1.0 ns). |
| minimum transparent time | A long CLK pulse writes 0. D rises and settles 3.5 ns before a probe CLK pulse, which must leave Q above 0.9 VDD, and D falls and settles 3.5 ns before a second probe pulse, which must leave Q below 0.1 VDD. A bisection of 10 runs after the widest probe (0.6 ns) finds the narrowest probe, at a 0.01 ns CLK slew, that writes both values. The minimum transparent time is the wider of the two gate pulses at p in that run, measured as the pulse width is. |
| ratio | pulse width over minimum transparent time, printed for each CLK slew |

Both figures are widths of the same node, p, at the same threshold. A CLK pulse narrower than the generator's own
pulse ends the gate pulse early, so the probes shape p through the cell's own NAND and driver, and the latch sees
the same edges in both measurements. A figure taken at CLK, or at the pins of the latch devices, would add the
generator's delay or the wiring of p to one side of the ratio only. In the extracted netlist the net p is one
node and its resistive pieces (p__*) lie beside it, so "p" is the node that Magic named.

The minimum transparent time is the latch's own and is measured once, with sharp probe edges. A slow CLK edge moves
the pulse that the generator makes, which is what the second ratio judges (design review R23). Probes with slow
edges are no use here, because a narrow CLK pulse at a 1.0 ns slew is a triangle that barely crosses the gates'
thresholds, and the gate pulse it makes is not full height.

When p never reaches VDD/2 the pulse width is 0, and when even the widest probe writes nothing the minimum is longer
than any pulse the generator makes. The bench then prints a ratio of 0 with a line that says which, so the row fails.

### Results

From the bench pulse_plat_1 in `bash .ci/run` at commit ed81749 (build/signoff/aglet/spec/pulse_plat_1), and for
the cell one stage short from the same run's faults check (build/signoff/aglet/faults/plat_1_short_delay). The row
judges ss only.

| figure | drawn, ss | drawn, tt | one stage short, ss |
|---|---|---|---|
| pulse width at 0.01 ns | 329.7 ps | 206.0 ps | 0 (p peaks at 0.039 V) |
| pulse width at 1.0 ns | 336.0 ps | 189.5 ps | 0 (p peaks at 0.294 V) |
| minimum transparent time | 201.6 ps | 128.4 ps | not found: no probe writes |
| CLK-high width of that probe | 185.7 ps | 121.8 ps | |
| ratio at 0.01 ns | 1.635 | 1.605 | 0 |
| ratio at 1.0 ns | 1.666 | 1.476 | 0 |
| hold penalty (D falling) | 514.8 ps | 300.8 ps | |

The drawn ratios sit near the middle of the 1.25 to 2.0 window, and the cell one stage short makes no pulse that
reaches VDD/2, so the fault falls far on the other side of 1.25. The hold penalty is larger for D falling at both
corners (D rising: 342.1 ps at ss and 222.6 ps at tt), because aglet_tspcff_1's hold for D falling is negative.

### Cross-checks

| check | row | bound |
|---|---|---|
| the sum of the stage delays, each measured from its input tap to its output at 50% on the edge that a rising CLK gives it (CLK to tap0, tap0 to tap1, tap1 to pb, pb to p, less CLK to pb and pb to p on the rising side), against the pulse width | pulse_plat_1_stage_sum | within 15% |
| the CLK-high width of the least probe that writes, against the Liberty's minimum CLK-high pulse width at 0.01 ns, which our characteriser found with its own deck and rule and signoff's arcs check re-simulates | pulse_plat_1_transparent | within 15% |
| the minimum transparent time at p against the same Liberty figure | pulse_plat_1_transparent_at_p | printed |

In one run the stage delays share their crossings with the pulse width, so the sum equals the width when both
are measured right. The check catches a width taken on the wrong node, edge or threshold, which a second
measurement of p itself would repeat. The characteriser's minimum pulse width asks for more than a write (CLK to Q
within 10% of an unhurried capture), and it is taken at CLK, so it is compared with the probe's CLK width. The
gate pulse at p differs from that CLK width by what the NAND and its driver add or take away: at the least probe
that writes, p is 6.6 ps wider than CLK at tt and 15.9 ps wider at ss.

### Hold penalty

The bench also prints hold_penalty_ps for the row pulse_plat_1_hold_penalty: the hold time of aglet_plat_1 less that
of aglet_tspcff_1 at the first point of their Liberty tables (CLK and D slews of 0.01 ns), for the D edge where the
difference is greater, which the bench names. By hand from lib/aglet__tt_025C_1v80.lib, D falling gives
210.2 - (-90.6) = 300.8 ps and D rising 261.7 - 39.1 = 222.6 ps, as the bench printed at tt.
