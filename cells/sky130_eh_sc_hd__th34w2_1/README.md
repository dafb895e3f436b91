# sky130_eh_sc_hd__th34w2_1 (datasheet stub)

**Function.** Weights 2 1 1 1, threshold 3: Y rises when AB+AC+AD+BCD, then
holds 1 until every input is 0 (NULL); from 0 it holds until the set function
is true.

**Circuit.** Semi-static (18 devices, three of them dummies, see `docs/circuits.md`):
set network A.(B+C+D) + B.C.D (7 nfet_01v8 W 0.52 L 0.15) pulls yb down; reset
chain A', B', C', D' in series (pfet_01v8_hvt W 0.94 L 0.15) pulls it up at
NULL; the p halves of the second B, C and D gate columns are dummy pfets on
VPWR; keeper inverter with gate Y, nfet W 0.52 and pfet W 0.94 both L 4 um;
output inverter.

**Size.** 19 sites (8.74 × 2.72 um; the lane router's order left B no via
landing). The set network is an Euler circuit through VGND; the n row
opens it at yb so that B.C.D comes last and the two D columns meet (one poly
bridge); order from `tools/explore.tcl` with the v2 router, wiring derived
by `tcl/route.tcl`.

Status, area against the kit composite, and the proof: `reports/cells.md`.
