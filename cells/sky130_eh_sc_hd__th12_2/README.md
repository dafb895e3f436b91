# sky130_eh_sc_hd__th12_2 — TH12, drive 2 (datasheet stub)

**Function.** Y = A + B (no state), with twice the th12_1 output stage.

**Circuit.** NOR2 into two parallel inverters. 8 devices: nfet_01v8 W 0.52 ×4,
pfet_01v8_hvt W 0.94 ×4, L 0.15. (The rows are already at their widest W, so
drive 2 is two output columns, as the kit's _2 cells double their output.)

**Placement.** Gate columns B A yb yb; the two yb columns share one poly pad
(a bridge); Y is the node between them and crosses the pad band in li1
(columns 2 and 3 widened to 0.34 um half pitch for it).

| | value |
|---|---|
| sites | 7 (3.22 × 2.72 = 8.76 um²) |
| transistors | 8 |
| kit yardstick | or2_2: 5 sites, 6.26 um² — ours is 1.40× larger |

Status (from `make test`, see `reports/cells.md` for the current table):
Magic drc(full) and the kit KLayout deck (feol, beol, offgrid) give 0 errors
between taps and in the 3-row abutment array with 44 kit cells; LVS matches the
hand-written CDL with no property errors; the extracted netlist (parasitic C)
follows the NCL model at every step of the walk at tt and ss.
