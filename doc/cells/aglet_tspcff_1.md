# aglet_tspcff_1

Q takes the value of D at each rising edge of CLK. The cell is a true single-phase clock (TSPC) flip-flop: three clocked stages and an output inverter, with no local clock inverter. While CLK is high, x and y are held by charge alone, and while CLK is low qn is, so the cell keeps its state only for a limited time when the clock stops.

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
| CLK | input, clock | 2.658 | 2.575 | 1 |  |
| D | input | 1.488 | 1.443 | 1 |  |
| Q | output |  |  | 1.5 | 30 |

VPWR and VGND are the supply pins, VPB the n-well and VNB the p-substrate, as in the kit. The limits are those of tt_025C_1v80.

## Size

| figure | aglet_tspcff_1 | sky130_fd_sc_hd__dfxtp_1 |
|---|---|---|
| area (um2) | 15.01 | 20.02 |
| width by height (um) | 2.76 by 5.44 | 7.36 by 2.72 |
| width in sites | 6 of aglet_dbl | 16 of unithd |

The area is the figure aglet_tspcff_1.area_um2 of the run, and dfxtp_1's is from the kit's Liberty.

## Devices

| model | devices | width (um) | length (um) |
|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | 6 | 0.42 to 0.65 | 0.15 |
| sky130_fd_pr__pfet_01v8_hvt | 5 | 0.42 | 0.15 |

11 devices in cells/aglet_tspcff_1.cdl. CLK drives 4 gates (1.68 um of gate width). Every pfet is sky130_fd_pr__pfet_01v8_hvt.

## Timing

| figure (ps) | tspcff_1 at tt_025C_1v80 | dfxtp_1 at tt_025C_1v80 | tspcff_1 at ss_100C_1v60 | dfxtp_1 at ss_100C_1v60 |
|---|---|---|---|---|
| CLK to Q, Q rising | 96.52 | 269.2 | 162.0 | 565.7 |
| CLK to Q, Q falling | 147.2 | 265.2 | 248.2 | 523.4 |
| setup, D rising | 2.344 | 50.83 | 3.906 | 122.8 |
| setup, D falling | 183.6 | 103.3 | 319.5 | 260.2 |
| hold, D rising | 39.06 | -28.52 | 72.66 | -67.58 |
| hold, D falling | -90.62 | -46.83 | -165.6 | -96.88 |
| minimum pulse width, CLK high | 80.47 | 168.7 | 144.5 | 375.2 |
| minimum pulse width, CLK low | 177.3 | 208.2 | 310.9 | 454.3 |

All figures are read at the first point of each table, a CLK and D slew of 0.01 ns and 0.5 fF on Q, from lib/aglet__CORNER.lib and the kit's Liberty of the same corner.

## Energy per cycle

| corner | D activity | aglet_tspcff_1 (fJ) | dfxtp_1 extracted (fJ) | dfxtp_1 shipped (fJ) | over extracted dfxtp_1 |
|---|---|---|---|---|---|
| tt_025C_1v80 | 0 | 14.75 | 48.70 | 21.29 | 0.3029 |
| tt_025C_1v80 | 0.5 | 22.09 | 70.07 | 34.35 | 0.3152 |
| tt_025C_1v80 | 1 | 29.24 | 91.39 | 47.38 | 0.3200 |
| ss_100C_1v60 | 0 | 11.57 | 38.50 | 16.47 | 0.3006 |
| ss_100C_1v60 | 0.5 | 17.46 | 55.17 | 26.47 | 0.3165 |
| ss_100C_1v60 | 1 | 23.21 | 71.76 | 36.42 | 0.3235 |

| corner | D held at 0 (fJ) | D held at 1 (fJ) | into CLK at activity 0 (fJ) |
|---|---|---|---|
| tt_025C_1v80 | 21.87 | 7.627 | 8.586 |
| ss_100C_1v60 | 17.29 | 5.857 | 6.557 |

Energy is the charge from VPWR and into CLK on its rising edges, times VDD, a cycle at 100 MHz with Q driving one sky130_fd_sc_hd__inv_1 (doc/energy.md). Activity 0 is the mean of D held at 0 and held at 1. The Liberty's CLK tables hold the mean over D's two levels, so report_power reads a cell with D mostly at one level by that mean. dfxtp_1 runs the same bench on the kit's netlist extracted by signoff and on its shipped netlist.

## Leakage

| state | tt_025C_1v80 (nW) | ss_100C_1v60 (nW) |
|---|---|---|
| `!CLK&!D&!Q` | 0.004160 | 0.006950 |
| `!CLK&!D&Q` | 902.2 | 0.02871 |
| `!CLK&D&!Q` | 0.004222 | 0.007312 |
| `!CLK&D&Q` | 902.4 | 0.02907 |
| `CLK&!D&!Q` | 0.008171 | 0.008851 |
| `CLK&!D&Q` | 0.008318 | 0.01207 |
| `CLK&D&!Q` | 656.1 | 0.009922 |
| `CLK&D&Q` | 0.008312 | 0.01556 |
| aglet_tspcff_1, cell_leakage_power | 307.6 | 0.01481 |
| sky130_fd_sc_hd__dfxtp_1, cell_leakage_power | 0.008439 | 14.65 |

## Bench figures

Retention with the clock stopped high and low at 125 C (bench retention_tspcff_1, whose cases doc/tspcff_1_retention.md describes):

| corner | kept for 1 us | safe interval (us) | worst case |
|---|---|---|---|
| tt_025C_1v80, 125 C | yes | 40.31 | high_q1_changed (CLK high, Q at 1, D changed after the edge) |
| ss_100C_1v60, 125 C | yes | 155.4 | high_q1_changed (CLK high, Q at 1, D changed after the edge) |

Glitch, the largest wrong-way excursion of Q through CLK edges with D = Q held (at most 0.2 of VDD):

| corner | Q peak (share of VDD) |
|---|---|
| tt_025C_1v80 | 0.01701 |
| ss_100C_1v60 | 0.01782 |

OpenSTA's report_power with this Liberty against the energy bench, worst of the three activities (at most 5%):

| corner | error (%) |
|---|---|
| tt_025C_1v80 | 1.651 |
| ss_100C_1v60 | 1.357 |

## Caveats

- The clock may stop, high or low, only for the safe interval of the retention table. At ff_100C_1v95 and 125 C, which CI does not run, the least interval is 4.07 us, in the case CLK high, Q at 1, D changed after the edge (doc/tspcff_1_retention.md, `signoff sim signoff/fast.toml retention_tspcff_1 --corner ff_100C_1v95 --at temp=125` at commit 116c8db). After a longer stop the stored value is lost, and Q may be wrong until a rising edge takes D again.
- CLK's slew must stay within its max_transition in the pin table, because a slow edge opens two stages at once.
- The Liberty's leakage is the current after a long clock stop, when x, y or qn has drifted. With Q at 1 and CLK low, or Q at 0 and CLK high with D at 1, qn or y settles near mid-supply and the next stage conducts, which gives the states of hundreds of nW in the leakage table. With the clock running, these nodes are refreshed every cycle and that current does not flow.
- Open in signoff/pending as `plan:miss:aglet_tspcff_1/long_stop_leakage`: at tt a long stop with CLK low leaves qn at 0.61 V at the DC operating point, so with Q at 1 the cell draws 902 nW (656 nW with CLK high, Q at 0, y at 0.62 V); Liberty gives these figures (doc/characterisation.md)

## Pictures

![layout of aglet_tspcff_1](aglet_tspcff_1_layout.png)

The layout, rendered by KLayout from build/gds/aglet_tspcff_1.gds with the kit's layer properties (aglet/layout_picture.py).

![capture of aglet_tspcff_1](aglet_tspcff_1_capture.png)

One capture of D = 1 on the extracted netlist build/extracted/aglet_tspcff_1.spice at tt_025C_1v80, with CLK and D slews of 0.05 ns and 2 fF on Q, from ngspice (x, y and qn are internal nodes).

## Source

Written by `make datasheets` (aglet/datasheet.py). The area, the energies and the bench figures come from `signoff run signoff/aglet.toml`, the last step of `make`, at commit 56631c6, which ended OPEN. Timing, capacitance and leakage come from lib/aglet__CORNER.lib at the same commit, and the devices from cells/aglet_tspcff_1.cdl.
