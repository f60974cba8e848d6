# Deserialiser

The block that the library is built for takes one serial bit per clock. A frame is 24 bits: 16 data bits, MSB
first, then 8 CRC bits. The CRC is CRC-8 with polynomial x^8 + x^2 + x + 1 and initial value 0, computed over the 16
data bits and compared with the 8 received CRC bits. The block is not built yet. This note holds the rules that its
RTL, model and testbench must keep.

## Ports

| port | dir | width | meaning |
|---|---|---|---|
| clk | in | 1 | bit clock, rising edge. A stop, high or low, plus the 8 periods for which the shift register's clock is gated off must fit within S, the least safe interval of the dynamic cells in the block at 125 C. The outputs mean nothing during a longer stop, and rst_n must be asserted before the first rising edge after it. |
| rst_n | in | 1 | asynchronous reset, active low |
| sdi | in | 1 | serial data |
| frame | in | 1 | high with the first bit of a frame |
| word | out | 16 | data word of the last complete frame |
| word_valid | out | 1 | high for one cycle after the last CRC bit |
| crc_ok | out | 1 | the CRC of the last complete frame matched |

word, crc_ok and word_valid change on one clock edge, the one that takes in the last CRC bit. A frame cut short by a
new `frame` pulse changes none of them. word and crc_ok are undefined until the first word_valid.

## Clock stops

S is the least safe_us of the retention benches of the TSPC cells in the block, at 125 C, over the corners that
run. The specification asks each cell to hold for at least 1 us. Only aglet_tspcff_1 is drawn so far.

| corner (at 125 C) | safe_us of aglet_tspcff_1 | worst case |
|---|---|---|
| tt_025C_1v80 | 40.31 us | CLK high, Q at 1, D fell just after the last edge |
| ss_100C_1v60 | 155.37 us | the same |

The figures come from the bench retention_tspcff_1 in `signoff sim signoff/aglet.toml retention_tspcff_1 --corner
CORNER --at temp=125` (doc/tspcff_1_retention.md). So S is 40.31 us for now, and a stop may last at most S less 8
clock periods. With CLK low the weakest case (Q at 0) held for 273.83 us at tt. These figures are for a single
cell. The counter's aglet_tspcffr_1 and the other dynamic cells will bring their own.

The ff corner leaks most and has not run, so S is stated from tt and ss only, and the ff figure stands in
signoff/pending. A clock slower than 1 / (2 S) breaks the rule in every period.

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
