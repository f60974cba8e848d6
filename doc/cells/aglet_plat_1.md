# aglet_plat_1

Q takes the value of D at each rising edge of CLK. The cell is a static latch with a keeper, made transparent for a short pulse p that a NAND of CLK and a delayed, inverted CLK makes after each rising edge. The latch is static, so it keeps its state through a clock stop of any length.

## Function

| CLK | D | Q after |
|---|---|---|
| rising | 0 | 0 |
| rising | 1 | 1 |
| not rising | any | unchanged |

```
        +----------+
   D ---| D      Q |--- Q
 CLK ---|>CLK      |
        +----------+
```

## Pins

| pin | direction | capacitance at tt_025C_1v80 (fF) | capacitance at ss_100C_1v60 (fF) | max transition (ns) | max load (fF) |
|---|---|---|---|---|---|
| CLK | input, clock | 3.212 | 3.150 | 1 |  |
| D | input | 2.149 | 2.102 | 1 |  |
| Q | output |  |  | 1.5 | 30 |

VPWR and VGND are the supply pins, VPB the n-well and VNB the p-substrate, as in the kit. The limits are those of tt_025C_1v80.

## Size

| figure | aglet_plat_1 | sky130_fd_sc_hd__dfxtp_1 |
|---|---|---|
| area (um2) | 30.03 | 20.02 |
| width by height (um) | 5.52 by 5.44 | 7.36 by 2.72 |
| width in sites | 12 of aglet_dbl | 16 of unithd |

The area is the figure aglet_plat_1.area_um2 of the run, and dfxtp_1's is from the kit's Liberty.

## Devices

| model | devices | width (um) | length (um) |
|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | 12 | 0.42 to 1 | 0.15 |
| sky130_fd_pr__pfet_01v8_hvt | 12 | 0.42 to 0.84 | 0.15 |

24 devices in cells/aglet_plat_1.cdl. CLK drives 4 gates (2.26 um of gate width). Every pfet is sky130_fd_pr__pfet_01v8_hvt.

## Timing

| figure (ps) | plat_1 at tt_025C_1v80 | dfxtp_1 at tt_025C_1v80 | plat_1 at ss_100C_1v60 | dfxtp_1 at ss_100C_1v60 |
|---|---|---|---|---|
| CLK to Q, Q rising | 254.7 | 269.2 | 421.2 | 565.7 |
| CLK to Q, Q falling | 188.3 | 265.2 | 300.6 | 523.4 |
| setup, D rising | -151.6 | 50.83 | -257.0 | 122.8 |
| setup, D falling | -35.94 | 103.3 | -64.06 | 260.2 |
| hold, D rising | 261.7 | -28.52 | 414.8 | -67.58 |
| hold, D falling | 210.2 | -46.83 | 349.2 | -96.88 |
| minimum pulse width, CLK high | 121.1 | 168.7 | 187.5 | 375.2 |
| minimum pulse width, CLK low | 227.3 | 208.2 | 375.0 | 454.3 |

All figures are read at the first point of each table, a CLK and D slew of 0.01 ns and 0.5 fF on Q, from lib/aglet__CORNER.lib and the kit's Liberty of the same corner.

## Energy per cycle

| corner | D activity | aglet_plat_1 (fJ) | dfxtp_1 extracted (fJ) | dfxtp_1 shipped (fJ) | over extracted dfxtp_1 |
|---|---|---|---|---|---|
| tt_025C_1v80 | 0 | 75.96 | 48.70 | 21.29 | 1.560 |
| tt_025C_1v80 | 0.5 | 86.90 | 70.07 | 34.35 | 1.240 |
| tt_025C_1v80 | 1 | 97.51 | 91.39 | 47.38 | 1.067 |
| ss_100C_1v60 | 0 | 60.61 | 38.50 | 16.47 | 1.574 |
| ss_100C_1v60 | 0.5 | 69.40 | 55.17 | 26.47 | 1.258 |
| ss_100C_1v60 | 1 | 77.90 | 71.76 | 36.42 | 1.086 |

| corner | D held at 0 (fJ) | D held at 1 (fJ) | into CLK at activity 0 (fJ) |
|---|---|---|---|
| tt_025C_1v80 | 76.17 | 75.75 | 10.46 |
| ss_100C_1v60 | 60.79 | 60.43 | 8.105 |

Energy is the charge from VPWR and into CLK on its rising edges, times VDD, a cycle at 100 MHz with Q driving one sky130_fd_sc_hd__inv_1 (doc/energy.md). Activity 0 is the mean of D held at 0 and held at 1. The Liberty's CLK tables hold the mean over D's two levels, so report_power reads a cell with D mostly at one level by that mean. dfxtp_1 runs the same bench on the kit's netlist extracted by signoff and on its shipped netlist.

## Leakage

| state | tt_025C_1v80 (nW) | ss_100C_1v60 (nW) |
|---|---|---|
| `!CLK&!D&!Q` | 0.01663 | 0.02306 |
| `!CLK&!D&Q` | 0.01138 | 0.01992 |
| `!CLK&D&!Q` | 0.01681 | 0.02549 |
| `!CLK&D&Q` | 0.01137 | 0.01976 |
| `CLK&!D&!Q` | 0.02059 | 0.02635 |
| `CLK&!D&Q` | 0.01533 | 0.02321 |
| `CLK&D&!Q` | 0.02077 | 0.02878 |
| `CLK&D&Q` | 0.01532 | 0.02305 |
| aglet_plat_1, cell_leakage_power | 0.01602 | 0.02370 |
| sky130_fd_sc_hd__dfxtp_1, cell_leakage_power | 0.008439 | 14.65 |

## Bench figures

Glitch, the largest wrong-way excursion of Q through CLK edges with D = Q held (at most 0.2 of VDD):

| corner | Q peak (share of VDD) |
|---|---|
| tt_025C_1v80 | 0.02203 |
| ss_100C_1v60 | 0.01777 |

Pulse at the latch gate p at ss_100C_1v60 against the latch's minimum transparent time (201.6 ps), judged from 1.25 to 2:

| CLK slew (ns) | pulse width (ps) | ratio |
|---|---|---|
| 0.01 | 329.7 | 1.635 |
| 1.0 | 336.0 | 1.666 |

Hold penalty, the hold time beyond aglet_tspcff_1's at the worse D edge:

| corner | hold penalty (ps) |
|---|---|
| tt_025C_1v80 | 300.8 |
| ss_100C_1v60 | 514.8 |

OpenSTA's report_power with this Liberty against the energy bench, worst of the three activities (at most 5%):

| corner | error (%) |
|---|---|
| tt_025C_1v80 | 0.2812 |
| ss_100C_1v60 | 0.1340 |

## Caveats

- The pulse generator switches six nodes on every cycle whatever D does, so at activity 0 the cell takes more energy than dfxtp_1 (energy table). The library's least-energy claim rests on the cells that share one generator among several latches, not on this one.
- As for any pulsed latch, setup is negative and hold is long (timing table, and the hold penalty among the bench figures). Every path into D must be slower than the hold time, or be excluded by design as in the deserialiser (doc/deser.md).
- The pulse width depends on CLK's slew. The pulse bench judges it at a 0.01 ns CLK slew and at CLK's max_transition in the pin table, and a slower CLK edge is outside what was measured.

## Pictures

![layout of aglet_plat_1](aglet_plat_1_layout.png)

The layout, rendered by KLayout from build/gds/aglet_plat_1.gds with the kit's layer properties (aglet/layout_picture.py).

![capture of aglet_plat_1](aglet_plat_1_capture.png)

One capture of D = 1 on the extracted netlist build/extracted/aglet_plat_1.spice at tt_025C_1v80, with CLK and D slews of 0.05 ns and 2 fF on Q, from ngspice (pb, p and n are internal nodes).

## Source

Written by `make datasheets` (aglet/datasheet.py). The area, the energies and the bench figures come from `signoff run signoff/aglet.toml`, the last step of `make`, at commit 56631c6, which ended OPEN. Timing, capacitance and leakage come from lib/aglet__CORNER.lib at the same commit, and the devices from cells/aglet_plat_1.cdl.
