# aglet_tspcff_1: topology and sizing

aglet_tspcff_1 is the standard three-stage true single-phase clock flip-flop with an output inverter: 11 devices,
four of them gated by CLK. The schematic is `cells/aglet_tspcff_1.cdl`.

| stage | devices (gate) | function |
|---|---|---|
| 1 | Xp_d (D) at VPWR in series with Xp_clk1 (CLK) to x, Xn_d (D) from x to VGND | x = !D while CLK is low |
| 2 | Xp_pre (CLK) precharges y, Xn_x (x) at y over Xn_clk2 (CLK) at VGND | y = !x while CLK is high |
| 3 | Xp_y (y) pulls qn up, Xn_y (y) at qn over Xn_clk3 (CLK) at VGND | qn = !y while CLK is high |
| out | Xp_out, Xn_out | Q = !qn |

## Sizes

Every device has L = 0.15 um and W = 0.42 um, except Xn_out at 0.65 um. CLK sees four minimum gates, 0.84 um of
nfet and 0.84 um of hvt pfet. The wide output nfet and the narrow hvt pfet put the output inverter's threshold low,
so a dip on qn leaves Q near 0.

## Output glitch

With D = Q = 0 and CLK low, y is precharged high. When CLK rises, stage 3 conducts until y has fallen, so qn dips.
We put the y nfet at qn and the CLK nfet at VGND in both clocked stacks. In the other order the stack node is
discharged while CLK is low, and qn shares charge with it at the rising edge.

The bench `benches/glitch_tspcff_1.sp` prints q_peak, the largest wrong-way excursion of Q as a share of VDD, over
D = Q = 0 and D = Q = 1, both CLK edges, CLK slews of 0.01 and 1.0 ns, and 0.5 fF on Q. The project's row
glitch_tspcff_1 bounds it at 0.2.

| netlist | run | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|---|
| schematic | `signoff sim signoff/aglet.toml glitch_tspcff_1 --schematic --corner CORNER` | 0.0170 | 0.0223 |
| extracted layout | `signoff run signoff/aglet.toml`, row glitch_tspcff_1 | 0.0170 | 0.0178 |

The worst window is a falling 0.01 ns edge with D = Q = 1, where CLK couples through Xn_clk3 and pulls qn about
0.14 V below ground. The review case itself (D = Q = 0, rising 0.01 ns edge) gives 0.0061 at tt and 0.0078 at ss on
the schematic.

## Alternatives

These figures come from scratch sweeps of the schematic in ngspice, which are not kept in the repository. Each is the
worst excursion of Q as a share of VDD for rising and falling edges, over D = Q = 0 and 1 and 0.01 and 0.5 ns slew.

| variant | tt rise / fall | ss rise / fall | cost |
|---|---|---|---|
| chosen | 0.008 / 0.017 | 0.008 / 0.022 | |
| Xn_out 0.42 um | 0.012 / 0.016 | 0.016 / 0.022 | less margin on the review case |
| stage-3 nfets 0.65 um | 0.016 / 0.020 | 0.018 / 0.026 | 0.23 um more on CLK |
| Xp_pre 1.0 um | 0.013 / 0.021 | 0.013 / 0.027 | 0.58 um more on CLK |
| CLK nfet at qn | 0.031 / 0.030 | 0.029 / 0.037 | |
| CLK nfet at qn, stage-3 nfets 0.65 um | 0.824 / 0.036 | 1.015 / 0.046 | Q pulses 0-1-0 |

No widening bought margin that the cell needs, and each adds clock load or node capacitance. The last variant is the
planted case `tests/faults/glitch_clock_at_qn.patch`, which `tests/test_glitch_bench.py` runs through the bench.

## Clock slew

The same sweeps found capture right and q_peak at most 0.023 at ss up to a CLK slew of 2.0 ns, so we propose a
max_transition of 1.0 ns on CLK. A slow edge opens stages 1 and 2 together and costs hold time. The smallest D hold
after CLK at 50% that kept every capture right was 125 ps at 0.5 ns slew and 150 ps at 1.0 ns (ss, 0.5 fF), against
a CLK to Q of 299 ps at 1.0 ns. Characterisation sets the Liberty figures.

## Not done here

Mismatch, energy, corners other than tt and ss, and a run of sky130_fd_sc_hd__dfxtp_1 beside this cell.
