# sky130_eh_sc_hd__th12_1 — TH12 (datasheet stub)

**Function.** Threshold 1 of A, B (weights 1 1): Y = A + B. With T = 1 the set
and hold functions coincide, so the gate has no state: an OR in NCL dress.

**Circuit.** Static: NOR2 (A, B parallel nfets, series hvt pfets) into an
inverter. 6 devices: nfet_01v8 W 0.52 L 0.15 ×3, pfet_01v8_hvt W 0.94 L 0.15 ×3
(the generator allows mixed widths in a row since generator v2; this cell
does not need them).

**Placement.** Gate columns B A yb; n nodes VGND yb VGND Y, p nodes yb mp VPWR Y.
Y's n and p drains are joined in li1 outboard of the last gate; the wiring
(li1 first, met1 where li1 cannot) is derived by `tcl/route.tcl`, which keeps
a met1-free via landing on every pin.

| | value |
|---|---|
| sites | 5 (2.30 × 2.72 = 6.26 um²) |
| transistors | 6 |
| kit yardstick | or2_1: 5 sites, 6.26 um², 6 devices — a tie, not a win |

4 sites do not fit: three contacted columns at the generator's 0.48 um pitch
with 0.52 um end margins need 2.00 um (1.84 available); the build says so
(`tests/cases/too_narrow.case`).

Status (from `make test`, see `reports/cells.md` for the current table):
Magic drc(full) and the kit KLayout deck (feol, beol, offgrid) give 0 errors
between taps and in the 3-row abutment array with 44 kit cells; LVS matches the
hand-written CDL with no property errors; the extracted netlist (parasitic C)
follows the NCL model at every step of the walk at tt and ss.
