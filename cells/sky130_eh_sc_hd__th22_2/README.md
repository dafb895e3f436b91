# sky130_eh_sc_hd__th22_2 — TH22, drive 2 (datasheet stub)

**Function.** As th22_1, with twice its output stage.

**Circuit.** The th22_1 network (10 devices) and two parallel output
inverters: 14 devices, nfet_01v8 W 0.52 ×7, pfet_01v8_hvt W 0.94 ×7, L 0.15.

**Placement.** Gate columns Y B A B Y yb yb; the yb pair shares one pad;
Y is the node between them, crossing the band in li1 (columns 5, 6 widened).

| | value |
|---|---|
| sites | 11 (5.06 × 2.72 = 13.76 um²) |
| transistors | 14 |
| kit yardstick | maj3_2 with Y fed back: 9 sites, 11.26 um² — ours is 1.22× larger |

Status (from `make test`, see `reports/cells.md` for the current table):
Magic drc(full) and the kit KLayout deck (feol, beol, offgrid) give 0 errors
between taps and in the 3-row abutment array with 44 kit cells; LVS matches the
hand-written CDL with no property errors; the extracted netlist (parasitic C)
follows the NCL model at every step of the walk at tt and ss.
