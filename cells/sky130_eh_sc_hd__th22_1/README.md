# sky130_eh_sc_hd__th22_1 — TH22 (datasheet stub)

**Function.** Threshold 2 of inputs A, B with hysteresis (a Muller
C-element): Y rises when A = B = 1, falls when A = B = 0, holds otherwise.

**Circuit.** Static, 12 devices. yb is pulled down by A·(B+Y) + B·Y (= maj(A,B,Y))
and pulled up by the same network of hvt pfets on A', B', Y'; an inverter
drives Y. nfet_01v8 W 0.52 L 0.15 ×6, pfet_01v8_hvt W 0.94 L 0.15 ×6.

**Why static.** A semi-static TH22 (series A·B stacks, a weak keeper inverter,
8 devices) was measured first: a keeper nfet W 0.52 must have L ≥ 2.0 um for
the two series hvt pfets (W 0.94) to pull yb above mid-rail at sf (op point
0.36 V at L 0.8, 1.24 V at L 2.0; tt 1.41 V, ss 1.34 V at L 2.0), which makes
the cell 10 sites. The extracted semi-static layout with L 0.8 failed the
walk (held 1 when A = B = 0). The static form has no ratioed fight.

**Placement.** Gate columns Y B A B Y yb; n nodes m VGND m yb k VGND Y.
yb crosses the pad band in li1 between the widened A and B columns
(`widen 2 0.34`, `widen 3 0.34`), joins the inverter gate on met1 lane n; the
two B pads share the band lane; Y runs on met1 lane p from its outboard link
to both Y gates; the internal nodes m/mp are short met1 on lanes n/q.

| | value | measured by |
|---|---|---|
| sites | 9 (4.14 × 2.72 um = 11.26 um²) | generator, `rowinv` |
| transistors | 12 | CDL, LVS |
| Magic drc(full), taps / abutment array | 0 / 0 | `make test` |
| KLayout sky130A_mr.drc feol+beol+offgrid | 0 / 0 | `make test` |
| LVS vs CDL | match, no property errors | `make test` |
| extracted walk, tt / ss | 17/17 / 17/17 steps | `make test` |
| kit yardstick | maj3_1 with Y fed back: 8 sites, 10.01 um², 14 devices (+ a wire outside the cell) | kit Liberty area |

**Short of the aim.** It loses to the yardstick by one site (11.26 vs
10.01 um²). With one poly-pad band and four met1 lanes the 12-device static
network did not route in 8 sites: every column order tried left at least one
x where five nets cross four lanes (notes in the session log of issue 2).
