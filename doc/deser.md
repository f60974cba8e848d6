# Deserialiser

The block that the library is built for takes one serial bit per clock. A frame is 24 bits: 16 data bits, MSB
first, then 8 CRC bits. The CRC is CRC-8 with polynomial x^8 + x^2 + x + 1 and initial value 0, computed over the 16
data bits and compared with the 8 received CRC bits. The block is not built yet. This note holds the rules that its
RTL, model and testbench must keep.

## Ports

| port | dir | width | meaning |
|---|---|---|---|
| clk | in | 1 | bit clock, rising edge. It may stay high or low for no longer than the retention interval of the library's TSPC cells. After a longer stop, rst_n must be asserted before the next frame. |
| rst_n | in | 1 | asynchronous reset, active low |
| sdi | in | 1 | serial data |
| frame | in | 1 | high with the first bit of a frame |
| word | out | 16 | data word of the last complete frame |
| word_valid | out | 1 | high for one cycle after the last CRC bit |
| crc_ok | out | 1 | the CRC of the last complete frame matched |

word, crc_ok and word_valid change on the same clock edge, the one after the last CRC bit. word and crc_ok are
undefined until the first word_valid.

## Rules from the second review

- The clock-stop limit is the least safe_us of the TSPC cells in the block, from the retention benches at 125 C. The
  locked specification asks each of them to hold for 1 us. aglet_tspcff_1 held for about 275 us with CLK low and Q at
  0 in a scratch run of its extracted netlist (tt, 125 C). In its other three states it held for the longest stop
  tried, 10 s. The ss corner was not run.
- The 16-bit shift register must not shift during the 8 CRC bits, so that word loads all 16 data bits of the frame
  on the edge that also updates crc_ok and raises word_valid. The reference model must state this timing, and its
  tests must include a good frame followed by a frame with one data bit flipped.
