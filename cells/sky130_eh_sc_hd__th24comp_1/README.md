# sky130_eh_sc_hd__th24comp_1 (datasheet stub)

**Function.** Y rises when (A+B).(C+D), then holds 1 until every input is 0 (NULL);
from 0 it holds until the set function is true.

**Circuit.** Semi-static (12 devices, see `docs/circuits.md`): set network
(A|B).(C|D) (nfet_01v8 W 0.52 L 0.15) pulls yb down; reset chain A', C', D', B' in series
(pfet_01v8_hvt W 0.94 L 0.15) pulls it up at NULL; keeper inverter with gate Y,
nfet W 0.52 and pfet W 0.94 both L 4 um; output inverter.

**Size.** 16 sites (7.36 × 2.72 um). Placement proposed by `tools/explore.tcl` with
the v2 router (the narrowest routable order; the lane router's order does not
wire: `tests/cases/unroutable.case`); wiring derived by `tcl/route.tcl`.

Status, area against the kit composite, and the proof: `reports/cells.md`.
