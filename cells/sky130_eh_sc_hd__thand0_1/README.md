# sky130_eh_sc_hd__thand0_1 (datasheet stub)

**Function.** Y rises when AB+BC+AD, then holds 1 until every input is 0
(NULL); from 0 it holds until the set function is true.

**Circuit.** Semi-static (16 devices, two of them dummies, see `docs/circuits.md`):
set network B.(A+C) + A.D (nfet_01v8 W 0.52 L 0.15; the A device from m to
VGND doubled, in parallel) pulls yb down; reset chain A', B', C', D' in series
(pfet_01v8_hvt W 0.94 L 0.15) pulls it up at NULL; the p halves of the two
extra A columns are dummy pfets on VPWR; keeper inverter with gate Y, nfet
W 0.52 and pfet W 0.94 both L 4 um; output inverter.

**Size.** 18 sites (8.28 × 2.72 um). The doubled A device makes the n row one
diffusion chain (with the keeper and the inverter, B.(A+C)+A.D alone leaves
four odd-degree nodes); met1 wiring derived by `tcl/route.tcl`.

Status, area against the kit composite, and the proof: `reports/cells.md`.
