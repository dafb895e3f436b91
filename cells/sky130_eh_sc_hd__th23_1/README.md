# sky130_eh_sc_hd__th23_1 (datasheet stub)

**Function.** Weights 1 1 1, threshold 2: Y rises when AB+AC+BC, then holds 1
until every input is 0 (NULL); from 0 it holds until the set function is true.

**Circuit.** Semi-static (14 devices, two of them dummies, see `docs/circuits.md`):
set network (A+B).(C+A.B) (5 nfet_01v8 W 0.52 L 0.15) pulls yb down; reset chain
A', B', C' in series (pfet_01v8_hvt W 0.94 L 0.15) pulls it up at NULL; the p
halves of the second A and B gate columns are dummy pfets (source = drain, on
yb and on VPWR); keeper inverter with gate Y, nfet W 0.52 and pfet W 0.94 both
L 3 um; output inverter.

**Size.** 15 sites (6.90 × 2.72 um). Row order written by hand (the n row of the
earlier five-deep attempt, the p row rebuilt with dummies); met1 wiring derived
by `tcl/route.tcl`.

Status, area against the kit composite, and the proof: `reports/cells.md`.
