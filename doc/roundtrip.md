# Round trip through Magic

The core writes every cell twice, as build/gds/CELL.gds and build/mag/CELL.mag. The round trip
(`aglet/roundtrip.py`, `make roundtrip`) shows that the two say the same thing and that the GDS is
clean in Magic's full DRC.

1. Magic, in batch with the kit's magicrc, reads the GDS with `gds read`, annotates the port order
   from the cell's CDL with `readspice`, and writes every structure as .mag in build/roundtrip/CELL/.
2. Both .mag files are read back. Each Magic type is expanded through `aglet/layers.py` into the GDS
   layers it stands for, and the merged regions of every layer must be equal, with the cells below
   flattened. Magic's standard-cell device types (scnmos, scpmos, scpmoshvt) expand like nmos, pmos
   and pmoshvt.
3. Labels must match in text, layer, position and port number, and FIXED_BBOX must match.
4. Magic's DRC in style drc(full) runs on the copy, placed between two stacks of
   sky130_fd_sc_hd__tapvpwrvgnd_1 (one tap per row, the upper one flipped). The count is read after
   `drc catchup` and must be zero.

A .mag file keeps no implant outline, only the diffusion type that the implant makes. So nsdm, psdm and
hvtp are compared as the diffusion, gate and tap area that each one marks. A pdiff drawn under nsdm
comes back from Magic as ndiff and fails the psdm and nsdm comparisons. Two types of Magic's copy are
left out and named in the report: pwell, which Magic paints around diffusion outside n-well and under
the p-well labels (the core draws none), and checkpaint, Magic's marker of the area to recheck.

## Port numbers

GDS carries no port numbers, and Magic numbers the pins in the order that it reads them. Our GDS,
written by gdstk, holds every pin rectangle ahead of the label texts, and Magic then numbers the
ports from 2. The kit's own GDS fares no better: read back alone, sky130_fd_sc_hd__dfxtp_1 comes out
with VNB as port 6 and Q as port 2, where its shipped .mag has 4 and 7. The round trip therefore
takes the order from the CDL with `readspice`, so the comparison of port numbers shows that our .mag
numbers its ports in the schematic's order.

## Result

`make roundtrip` on aglet_tspcff_1 (report build/roundtrip/aglet_tspcff_1.txt):

| layer | rectangles in our .mag | rectangles in Magic's copy | area differing (nm2) |
|---|---|---|---|
| nwell 64/20 | 1 | 1 | 0 |
| diff 65/20 | 39 | 75 | 0 |
| poly 66/20 | 55 | 63 | 0 |
| licon1 66/44 | 18 | 18 | 0 |
| li1 67/20 | 66 | 84 | 0 |
| mcon 67/44 | 17 | 18 | 0 |
| met1 68/20 | 26 | 54 | 0 |
| hvtp 78/44 | 5 | 5 | 0 |
| nsdm 93/44 | 21 | 39 | 0 |
| psdm 94/20 | 18 | 36 | 0 |

The counts differ because Magic keeps one type per point, so it splits metal1 around every viali and
the diffusion around every contact and gate. Nine labels match, and Magic's DRC counts 0 errors.

## Tests

tests/test_roundtrip.py runs Magic on these cases:

| case | expected |
|---|---|
| aglet_tspcff_1 as built | equal, 0 DRC errors |
| one poly rectangle moved by 5 nm in our .mag | fails on poly |
| a mirrored instance, .mag written without the mirror | fails on li1 |
| the same instance with its right transform | passes |
| li1 left out of the GDS | fails on li1 |
| pdiff under nsdm | fails on nsdm and psdm |
| a metal1 rail drawn over its viali | passes |
| a label moved, on another layer, renamed or with another port number | fails |
| a garbled, cut-short or unknown-type .mag, or no .mag at all | error |
| li1 spaced 0.16 um (li.3 is 0.17 um) | DRC count above 0 |
| li1 spaced 0.17 um | DRC count 0 |
| DRC style drc(fast) or a style Magic lacks | error |
| a DRC count that can't be read | error |
| an empty cell | fails, and DRC refuses it |
| Magic not on PATH | error |
