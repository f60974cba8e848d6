# Deserialiser

The block that the library is built for takes one serial bit per clock. A frame is 24 bits: 16 data bits, MSB
first, then 8 CRC bits. The CRC is CRC-8 with polynomial x^8 + x^2 + x + 1 and initial value 0, computed over the 16
data bits and compared with the 8 received CRC bits. This note holds the rules of the block, its RTL, the checks
that run on it, and its placement, routing and timing.

## Ports

| port | dir | width | meaning |
|---|---|---|---|
| clk | in | 1 | bit clock, rising edge. A stop, high or low, plus the 8.5 periods for which the shift register's gated clock stays low (from its fall after the last data bit's edge to the ninth edge) must fit within S, the least safe interval of the dynamic cells in the block at 125 C. The outputs mean nothing during a longer stop, and rst_n must be asserted before the first rising edge after it. |
| rst_n | in | 1 | asynchronous reset, active low |
| sdi | in | 1 | serial data |
| frame | in | 1 | high with the first bit of a frame |
| word | out | 16 | data word of the last complete frame |
| word_valid | out | 1 | high for one cycle after the last CRC bit |
| crc_ok | out | 1 | the CRC of the last complete frame matched |

word, crc_ok and word_valid change on one clock edge, the one that takes in the last CRC bit. A frame cut short by a
new `frame` pulse changes none of them. word and crc_ok are undefined until the first word_valid. A reset clears
word_valid and crc_ok and leaves word as it was.

The block is timed with its inputs changing 2 ns after the rising edge of clk at its port and its outputs read 2 ns
before the next one (the SDC's input and output delays, used for setup and hold alike). The clock tree delays the
flip-flops' edges by up to 1.25 ns at ss, so an input that changes within that time after the edge at the port is
taken by the edge before. The gate-level run at ss showed exactly that with inputs applied 1 ns after the edge.

## RTL

block/deser.v instantiates every register and both clock gates by name, and Yosys maps the remaining logic to
sky130_fd_sc_hd. A 5-bit counter holds the index of the bit that the next rising edge takes in, and 0 while idle.
An edge with `frame` high loads it with 1, it counts up to 23, and the edge that takes in the last CRC bit returns
it to 0. Counts 24 to 31 cannot be reached, and the next edge takes them to 0, or to 1 with `frame`.

The clock gates latch GATE while clk is low, so each enable is decoded from the counter and `frame` for the edge to
come.

| clock gate | GATE | on at |
|---|---|---|
| shift_gate | `frame` or not (16 <= count <= 23) | every edge except the CRC bits of a frame in progress, idle included |
| word_gate | count = 23 and not `frame` | the last CRC bit of an uncut frame |

Count 23 lies inside the CRC window, so the two enables are never 1 together in any of the 32 counter states, with
`frame` at either level. The shift register therefore holds the 16 data bits while the 8 CRC bits arrive, and the
output word takes them on the edge that also updates crc_ok and raises word_valid.

The CRC register runs over all 24 bits of a frame, and a frame whose CRC bits match leaves it at zero. crc_ok takes
that test on the last bit. This is the same comparison as a CRC of the 16 data bits set against the 8 received bits,
because the CRC starts from 0 and has no final inversion. The first bit of a frame loads the register from zero, so
it needs no reset. It holds its value while idle.

### Registers

| register | bits | instances | cell now | cell later |
|---|---|---|---|---|
| shift register | 16 | shift_0 to shift_15, on shift_gate | aglet_tspcff_1 | aglet_tspcff_1 and aglet_tspcff_2 |
| output word | 16 | word_0 to word_15, on word_gate | aglet_plat_1 (word_1, word_0), sky130_fd_sc_hd__dfxtp_1 (the others) | aglet_plat4_1 (bits 15:4), aglet_plat2_1 (bits 3:2), aglet_plat_1 (bits 1 and 0) |
| bit counter | 5 | count_0 to count_4 | sky130_fd_sc_hd__dfrtp_1 | aglet_tspcffr_1 |
| CRC | 8 | crc_0 to crc_7 | sky130_fd_sc_hd__dfxtp_1 | aglet_spffe_1, with DE holding the register while idle |
| word_valid, crc_ok | 2 | word_valid_flop, crc_ok_flop | sky130_fd_sc_hd__dfrtp_1 | the same |

The two clock gates are sky130_fd_sc_hd__dlclkp_1 now and later. Each later cell replaces its stand-in by a change
of cell name, except the pulsed latches, which take four, two or one bits per instance.

### Synthesis

block/synth.tcl reads our Liberty and the kit's tt Liberty as cell libraries, synthesises the RTL flat and maps the
logic with abc to sky130_fd_sc_hd. The kit's probe, low-power (lpflow), spare-cell and delay cells are kept out.
Constants are tied with sky130_fd_sc_hd__conb_1. The script stops if any register was inferred rather than
instantiated, or if a clock gate instance or one of the 16 aglet_tspcff_1 is missing. The netlist,
build/block/deser_synth.v, has no power pins and no attributes. It is the flow's input.

## Checks

### Reference model and testbench

block/model.py draws a seeded stream and gives the enables and outputs expected in every cycle. The stream holds
good frames, frames with a flipped data or CRC bit, back-to-back frames, idle gaps of 1 to 8 periods and of 9 to 32,
frames cut by a new `frame` in the data bits and in the CRC bits, `frame` on the last CRC bit, and resets of 1 to 3
cycles in mid-frame. It begins with a reset. Before the first reset every value is undefined. A reset sets
word_valid and crc_ok to 0 and keeps word, which is undefined until the first word_valid.

The stream also holds one frame for each CRC byte error that leaves a remainder with exactly one bit set. The CRC is
linear, so the remainder of a frame whose CRC byte differs from the right one by an error byte e is the CRC of e
alone, whatever the data. No single flipped bit of a 24-bit frame leaves a one-bit remainder, so without these
frames a crc_ok that ignored one remainder bit would pass. The model finds the eight errors with its own crc8 over
the 255 non-zero error bytes (`model.one_bit_remainders()`):

| remainder | 0x01 | 0x02 | 0x04 | 0x08 | 0x10 | 0x20 | 0x40 | 0x80 |
|---|---|---|---|---|---|---|---|---|
| CRC byte error | 0xD9 | 0xB5 | 0x6D | 0xDA | 0xB3 | 0x61 | 0xC2 | 0x83 |

The vector file has three comment lines, the first naming the generator and its arguments and the second giving the
counts of cycles, frames and words. Then each line is one cycle i:

| columns | signals | meaning |
|---|---|---|
| 1 to 3 | rst_n, frame, sdi | the inputs that rising edge i samples |
| 4, 5 | shift_enable, word_enable | GATE of shift_gate and word_gate, as latched for edge i |
| 6 to 8 | word_valid, crc_ok, word (16 bits, MSB first) | the outputs after edge i |

An `x` marks a value that the model leaves undefined, and that cycle's value is not compared. The testbench
(block/tb/deser_tb.v) applies the inputs of cycle i 2 ns after edge i - 1. It compares the enables of cycle i, read
at the GATE pins of the two clock gates, 2 ns before edge i. The outputs of cycle i are compared twice, 4 ns after
edge i in the first half period and 2 ns before edge i + 1, against the same expected values. The first point
catches an output that changes on the falling edge, which the second cannot see.

The first point must follow the inputs of cycle i + 1. rst_n is asynchronous, so a reset in cycle i + 1 already
clears word_valid and crc_ok there, and the model marks the outputs of cycle i so. The outputs then hold until edge
i + 1, so one expected value serves both halves. The SDF carries the reset flip-flops' RESET_B to Q delays
(block/flow/sta.tcl), so the gate-level runs time the reset path too. At ss the routed block passes with the first
point at 2.8 ns and fails at 2.6 ns, where a reset applied at 2 ns has not yet cleared crc_ok:

    python3 block/run_rtl.py --out build/block/settle --netlist build/block/deser.v \
        --sdf build/block/timing/ss_100C_1v60/deser.sdf --settle 2.8

The default of 4 ns therefore lies over 1 ns after the last output change at ss, and 1 ns before the falling edge.
These runs were made on the build of `bash .ci/run` at commit c309976.

A difference, or an X or Z where the model gives a value, counts as one mismatch per comparison. The first ten
print a line for each differing output, with the cycle and the half, for example
`deser_tb: cycle 28, first half: word xxxx, expected 389d`. The clock period is 10 ns unless `+period_ns=` or the
define PERIOD_NS sets it. `+input_ns=`, `+settle_ns=` and `+sample_ns=` move the three points. input_ns and
sample_ns must lie within their half periods, and settle_ns after input_ns and before the falling edge, or the
testbench stops. The testbench ends with one line:

    deser_tb: cycles 6784 frames 269 words 227 mismatches 0

block/run_rtl.py writes the vectors from seed 9 with at least 240 frame pulses (269 frame pulses, 227 complete
frames), compiles with Icarus (the kit's primitives.v and sky130_fd_sc_hd.v with FUNCTIONAL and UNIT_DELAY=#1, and
verilog/aglet_tspcff_1.v), runs vvp and fails unless it reads exactly one summary line with no mismatches and the
model's counts. Its FAIL line repeats the first mismatch line. Any line of the simulation output that reports an
error or a fatal also fails the run.

With `--netlist`, the same testbench runs a netlist of module deser, compiled with the define GATE_LEVEL. With
`--sdf` it also uses the kit's timed models and calls $sdf_annotate on the instance `dut`. OpenSTA writes every
delay as (min::max) with no typical value, and Icarus reads the typical one unless told otherwise, so the run
compiles with -Tmax. Icarus parses timing checks but does not evaluate them.

Two planted faults in tests/faults/ stand for the two of thirty Yosys mutants of block/deser.v (`prep -top deser`,
then `mutate -list 30 -seed 20261220`) that `make block-rtl` let through while the outputs were compared only late
in each period and the stream had no one-bit remainders. Both passed that testbench. signoff/aglet.toml lists them
as [[fault]] with the command `make block-rtl`, and tests/test_block_rtl.py applies each to a copy of block/.

| patch | fault | `make block-rtl` prints |
|---|---|---|
| word_on_falling_edge.patch | word_gate's GCLK inverted on its way to word_0 to word_15, so word loads on the falling edge | `deser RTL run: FAIL, 227 mismatches against the model, the first: cycle 28, first half: word xxxx, expected 389d` |
| crc_ok_misses_bit_2.patch | bit 2 of the remainder left out of the crc_ok compare | `deser RTL run: FAIL, 82 mismatches against the model, the first: cycle 1844, first half: crc_ok 1, expected 0` |

The patches are the two mutants as source changes. The eight frames with one-bit remainders catch any one bit
left out of the compare, not only bit 2.

### Enable proof

block/enable_proof.tcl proves on the mapped netlist that the GATE pins of shift_gate and word_gate are never 1
together. The kit cells' functions come from the kit's tt Liberty, read with read_liberty without -lib, and
aglet_tspcff_1's from ours. The kit Liberty gives dlclkp_1 no GCLK function, so the clock gates come in as modules
with pins only, which is all the proof needs of them. The design is flattened, every flip-flop is removed and its
output becomes a free input, and `sat -set word_gate.GATE 1 -prove shift_gate.GATE 0` runs with every input and
every register output free. block/enable_proof.py reads the Yosys log and prints one line. It fails when a model
is found (and names the count and `frame` of it), when Yosys stops (a missing or retyped clock gate, a missing GATE
net, a garbled netlist), when the log holds no single SAT result, and when there is no log.

tests/faults/enable_off_by_one.patch moves the CRC window of the shift register's enable down by one count. The
proof then fails with `enable proof: FAIL, both clock gates are enabled at count 23 with frame 0`, and the RTL run
shows mismatches from its first frame. signoff/aglet.toml lists the patch as a [[fault]].

### Running

    make block-synth     # build/block/deser_synth.v, with synth.log and synth_stat.txt beside it
    make block-rtl       # the RTL against the model, in build/block/rtl/
    make enable-proof    # synthesis, then the proof; log in build/block/enable_proof.log
    python3 block/run_rtl.py --netlist NETLIST.v --sdf BLOCK.sdf --out build/block/gate

tests/test_model.py, tests/test_block_rtl.py and tests/test_enable_proof.py test the model, the testbench and
runner, and the proof.

## Placement and routing

`make block` runs block-rtl and enable-proof, then OpenROAD-flow-scripts on the sky130hd platform from
build/block/deser_synth.v (SYNTH_NETLIST_FILES, so the flow does not synthesise again), with the design configuration
block/flow/config.mk. Our cells come from the committed lef/ and lib/ views and from build/gds/.

| item | setting |
|---|---|
| floorplan | die 60.72 by 59.84 um, core from (5.52, 5.44) to (55.20, 54.40) um: 18 unithd rows and 9 aglet_dbl rows over them |
| rows | `initialize_floorplan -additional_sites aglet_dbl` (ADDITIONAL_SITES). The aglet_dbl rows start at the core's lower edge, so each has VGND at both outer edges and VPWR in the middle, as the unithd rows under it |
| taps | block/flow/tapcell.tcl sets the aglet_dbl rows aside and runs `tapcell -distance 14` on the unithd rows, which places sky130_fd_sc_hd__tapvpwrvgnd_1 in a checkerboard. Each n-well, shared by a pair of unithd rows, gets a tap every 13.8 um |
| power grid | the platform's own pdn.tcl (met1 followpins, met4 and met5 stripes). block/flow/pdn_pre.tcl (PRE_PDN_TCL) sets the aglet_dbl rows aside before it runs, so the followpins come from the unithd rows alone (design review R1), and block/flow/pdn_post.tcl puts them back and runs `check_power_grid` on VDD and VSS |
| ports | not buffered (DONT_BUFFER_PORTS), because port buffers would add 21 cells that switch with every word |
| seed | OR_SEED = 1 |

After the flow, block/flow/check_grid.tcl runs `check_power_grid` again on the routed database, with every cell
placed, and prints the block's size. The enable proof then runs once more, on the routed netlist, whose clock trees
and resized cells the flow added after the proof on the synthesised one. The routed database and GDS are build/block/deser.odb and deser.gds, the
[routed] entry of signoff/aglet.toml, so signoff runs Magic's and KLayout's DRC and LVS on them and checks that
aglet_tspcff_1 and aglet_plat_1, the row cells, are used as now drawn.

block/flow/deser.sdc sets a clock period of 10 ns with 0.1 ns uncertainty, input and output delays of 2 ns, a
sky130_fd_sc_hd__buf_4 driving each input and 10 fF on each output. It declares hold from the shift register to the
output word false. The output word's gate is on only at the last CRC bit, where the shift register's gate is off,
so the shift register never changes on an edge that loads the word. OpenSTA cannot see that, and once the pulsed
latches replace the word's flip-flops it would report their transparency against the shift register's clock-to-Q
as a hold miss. The enable proof is what makes the exception safe. Setup on those paths is timed as usual.

## Timing and the gate-level run

block/timing.py runs OpenSTA (block/flow/sta.tcl) on the routed netlist at tt_025C_1v80 and ss_100C_1v60, with the
kit's Liberty and ours for that corner, the SPEF that the flow's OpenRCX writes from the layout (the platform's one
set of rules serves both corners), and the SDC above with propagated clocks. It reports the worst setup and hold
slack, the setup slack at the GATE pin of each clock gate (OpenSTA's clock-gating check), writes an SDF per corner,
and fails on a negative slack, a pin past its Liberty slew or capacitance limit, a clock period other than 10 ns, a
missing figure or SDF, or any error or unresolved-object warning from OpenSTA. tests/test_block_timing.py checks the
script on a two-flip-flop case against a hand calculation from the kit's Liberty tables (within 1%).

block/run_rtl.py then runs the routed netlist with each corner's SDF against the model, on the same stream as the
RTL run (seed 9, 269 frame pulses, 227 of them complete frames).

## Results

From `make block` in `bash .ci/run` on a clean clone at commit ed81749, on 2 cores. The flow is seeded, and a
rerun on the same sources gave the same figures.

| figure | value |
|---|---|
| cells (taps and fill excluded) | 116, of which 16 aglet_tspcff_1, 2 aglet_plat_1, 22 sky130_fd_sc_hd__dfxtp_1, 7 sky130_fd_sc_hd__dfrtp_1, 2 sky130_fd_sc_hd__dlclkp_1, 17 clock buffers and 50 other logic cells |
| area of those cells | 1406.35 um2 |
| taps | 30 (37.54 um2) |
| core | 49.68 by 48.96 um (2432.3 um2), 59% filled by the cells and taps |
| clock period | 10 ns |

block/flow/check_grid.tcl sums the LEF sizes of the placed cells, with the taps 1443.89 um2 and 59% of the core.

| corner | setup slack (ns) | hold slack (ns) | shift_gate enable setup slack (ns) | word_gate enable setup slack (ns) |
|---|---|---|---|---|
| tt_025C_1v80 | 5.587 | 0.055 | 7.227 | 6.813 |
| ss_100C_1v60 | 5.152 | 0.159 | 6.366 | 5.449 |

OpenSTA times the reset flip-flops' clear arcs (`sta_preset_clear_arcs_enabled`), so rst_n's paths through
RESET_B to Q are in the setup figures and set the worst one at both corners (to the port crc_ok at tt, to crc_1 at
ss), and the SDF gives the gate-level runs their RESET_B to Q delays. Recovery and removal at RESET_B are checked
too. The least hold slack at both corners is on the shift register's own chain, where one aglet_tspcff_1 drives
the next with no logic between. The gate-level runs at tt and ss agree with the model in all 6784 cycles (269
frame pulses, 227 complete frames).

The clock tree has 17 cells (13 clkbuf_4 in the four trees, two clkbuf_4 that delay the ungated clock to match the
gated ones, and two load cells), and they switch every period. Their share of the block's energy is for `make block-energy`, which is not
built yet.

## Clock stops

S is the least safe_us of the retention benches of the TSPC cells in the block, at 125 C, over tt, ss and ff. The
specification asks each cell to hold for at least 1 us. Only aglet_tspcff_1 is drawn so far.

| corner (at 125 C) | safe_us of aglet_tspcff_1 | first failing stall | worst case | kept (1 us) |
|---|---|---|---|---|
| tt_025C_1v80 | 40.31 us | 41.41 us | CLK high, Q at 1, D fell just after the last edge | 1 |
| ss_100C_1v60 | 155.37 us | 159.62 us | the same | 1 |
| ff_100C_1v95 | 4.07 us | 4.18 us | the same | 1 |

Each figure comes from the bench retention_tspcff_1 on the extracted cell at commit 116c8db, run on one core:

    signoff sim signoff/aglet.toml retention_tspcff_1 --corner tt_025C_1v80 --at temp=125
    signoff sim signoff/aglet.toml retention_tspcff_1 --corner ss_100C_1v60 --at temp=125
    signoff sim signoff/fast.toml retention_tspcff_1 --corner ff_100C_1v95 --at temp=125

signoff/fast.toml holds the ff corner for this bench alone, because CI characterises only tt and ss. The cases and
the per-case figures are in doc/tspcff_1_retention.md.

S is therefore 4.07 us, set by ff, where the devices leak most. This is a tenth of the tt figure.

- A stop, high or low, may last at most S less 8.5 clock periods, which is 3.985 us with the 10 ns clock.
- With no stop at all, the 8.5 gated periods must still fit within S, so the clock period may be at most S / 8.5
  (479 ns). The gated clock is low through them, and the CLK-low figures are the higher ones at every corner, so
  taking S for them errs on the safe side.
- A clock slower than 1 / (2 S), which is 123 kHz, breaks the rule in every period, because each phase is then a
  stop longer than S.

With CLK low the weakest case at ff has Q at 1 (21.09 us), whereas at tt and ss it has Q at 0 (273.83 and
305.04 us). These figures are for a single cell. The counter's aglet_tspcffr_1 and the other dynamic cells will
bring their own.

## Rules from the reviews

- Two kit clock gates (sky130_fd_sc_hd__dlclkp_1) drive the shift register and the output word. The shift
  register's gate is off only during the 8 CRC bits of a frame in progress, so that it holds the 16 data bits while
  they are checked and is clocked while idle. The output word's gate is on only at the last CRC bit of an uncut
  frame, so word loads all 16 data bits on the edge that also updates crc_ok and raises word_valid.
- The two enables are decoded so that they are never 1 together, in any counter state.
- The reference model states this timing, and its tests include a good frame followed by a frame with one data
  bit flipped, where word must not show the bad data beside the earlier crc_ok.
- word_valid and crc_ok are on kit reset flip-flops (sky130_fd_sc_hd__dfrtp_1), which are static, so that status
  bits do not drift during a stop.
