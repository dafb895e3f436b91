# sky130_eh_sc_hd__th22_2 — TH22, drive 2 (datasheet stub)

**Function.** As th22_1, with twice its output stage.

**Circuit.** The th22_1 network (10 devices) and two parallel output
inverters: 14 devices, nfet_01v8 W 0.52 ×7, pfet_01v8_hvt W 0.94 ×7, L 0.15.

**Placement.** Gate columns yb yb Y B A Y B (th22_1's order with the second
inverter in front); the yb pair shares one pad; Y is the node between them,
crossing the band in li1 (columns 0, 1 widened).

| | value |
|---|---|
| sites | 10 (4.60 × 2.72 = 12.51 um²; 11 with the lane router) |
| transistors | 14 |
| kit yardstick | maj3_2 with Y fed back: 9 sites, 11.26 um² — ours is 1.11× larger |

Status (from `make test`, see `reports/cells.md` for the current table):
Magic drc(full) and the kit KLayout deck (feol, beol, offgrid) give 0 errors
between taps and in the 3-row abutment array with 44 kit cells; LVS matches the
hand-written CDL with no property errors; the extracted netlist (parasitic C)
follows the NCL model at every step of the walk at tt and ss.
