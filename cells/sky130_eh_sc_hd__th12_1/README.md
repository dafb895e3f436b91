# sky130_eh_sc_hd__th12_1 — TH12 (datasheet stub)

**Function.** Threshold 1 of inputs A, B (weights 1 1): Y = A + B. With T = 1
the set and hold functions coincide, so the gate has no state: an OR gate in
NCL dress.

**Circuit.** Static: NOR2 (A, B parallel nfets; series hvt pfets) into an
inverter. 6 devices: nfet_01v8 W 0.52 L 0.15 ×3, pfet_01v8_hvt W 0.94 L 0.15 ×3
(one width per row: see `tcl/floorplan.tcl`).

**Placement.** One diffusion row each, gate columns B A yb; nodes
n: VGND yb VGND Y, p: yb mp VPWR Y. Y joins its n and p drains through an li1
link outboard of the last gate; yb is carried on met1 (lanes p, b and n).

| | value | measured by |
|---|---|---|
| sites | 5 (2.30 × 2.72 um = 6.26 um²) | generator, `rowinv` |
| transistors | 6 | CDL, LVS |
| Magic drc(full), taps / abutment array | 0 / 0 | `make test` (drc-magic) |
| KLayout sky130A_mr.drc feol+beol+offgrid | 0 / 0 | `make test` (drc-klayout) |
| LVS vs CDL | match, no property errors | `make test` (lvs) |
| extracted walk, tt / ss | 17/17 steps / 17/17 steps | `make test` (func-tt, func-ss) |
| kit yardstick | or2_1: 5 sites, 6.26 um², 6 devices | kit Liberty area |

Against or2_1 it ties on area (5 sites) and transistor count; it does not beat
it. The row template's 0.48 um contacted gate pitch (generator contacts on
every node) and 0.52 um end margins need 2.00 um for three columns: 4 sites
(1.84 um) do not fit (`tests/cases/too_narrow.case` shows the error).
