# sky130_eh_sc_hd__th22_1 — TH22 (datasheet stub)

**Function.** Threshold 2 of A, B with hysteresis (a Muller C-element): Y rises
when A = B = 1, falls when A = B = 0, holds otherwise.

**Circuit.** Static, 12 devices. yb is pulled down by A·(B+Y) + B·Y
(= maj(A,B,Y)) and pulled up by the same network of hvt pfets on A', B', Y';
an inverter drives Y. nfet_01v8 W 0.52 ×6, pfet_01v8_hvt W 0.94 ×6, L 0.15.

**Why static.** A semi-static TH22 (series A·B stacks, a weak keeper inverter,
8 devices) was measured first (ngspice op point, kit models): the keeper nfet
(W 0.52) must have L ≥ 2.0 um for two series hvt pfets (W 0.94) to pull yb above
mid-rail at sf (yb 0.36 V at L 0.8, 1.24 V at L 2.0; at L 2.0 tt 1.41 V,
ss 1.34 V, fs 1.50 V), which makes the cell 10 sites; its extracted layout
with L 0.8 held Y = 1 with A = B = 0 in the walk. The static form has no fight.

**Placement.** Gate columns yb Y B A Y B (`tools/explore.tcl` with the v2
router: 12 n-row chains, 2 routable placements, both 8 sites); Y is linked
outboard of the inverter; the wiring (li1 first, met1 where li1 cannot, a
via landing kept clear on every pin) is derived by `tcl/route.tcl`.

| | value |
|---|---|
| sites | 8 (3.68 × 2.72 = 10.01 um²; 9 with the lane router) |
| transistors | 12 |
| kit yardstick | maj3_1 with Y fed back: 8 sites, 10.01 um², 14 devices (+ a wire outside) — ours is the same area |

The lane router of generator v1 needed 9 sites (yb crossed the band in li1
between two widened columns); the v2 router wires the 8-site order.

Status (from `make test`, see `reports/cells.md` for the current table):
Magic drc(full) and the kit KLayout deck (feol, beol, offgrid) give 0 errors
between taps and in the 3-row abutment array with 44 kit cells; LVS matches the
hand-written CDL with no property errors; the extracted netlist (parasitic C)
follows the NCL model at every step of the walk at tt and ss.
