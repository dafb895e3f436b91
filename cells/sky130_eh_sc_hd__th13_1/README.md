# sky130_eh_sc_hd__th13_1 — TH13 (datasheet stub)

**Function.** Threshold 1 of A, B, C: Y = A + B + C, no state.

**Circuit.** NOR3 (parallel nfets, three series hvt pfets) into an inverter.
8 devices: nfet_01v8 W 0.52 ×4, pfet_01v8_hvt W 0.94 ×4, L 0.15.

**Placement.** Gate columns C B A yb; n nodes yb VGND yb VGND Y, p nodes
yb m2 m1 VPWR Y; yb is linked n-to-p outboard of the first gate, Y outboard of
the last.

| | value |
|---|---|
| sites | 6 (2.76 × 2.72 = 7.51 um²) |
| transistors | 8 |
| kit yardstick | or3_1: 5 sites, 6.26 um² — ours is 1.20× larger |

Status (from `make test`, see `reports/cells.md` for the current table):
Magic drc(full) and the kit KLayout deck (feol, beol, offgrid) give 0 errors
between taps and in the 3-row abutment array with 44 kit cells; LVS matches the
hand-written CDL with no property errors; the extracted netlist (parasitic C)
follows the NCL model at every step of the walk at tt and ss.
