# Static TH54w22: attempts that do not wire yet (issue 12, item 5)

The generator's proof cells live in `tests/cases/static/` (static TH33,
TH23w2 and TH44 pass every check in `make test`). This one does not wire
yet, so it stays here, out of the build: the file fails at the layout step
with "no wiring found ... after 40 iterations". Its CDL is hand-written and
not LVS-checked (there is no layout).

Searched (session 5, a helper): about 12,000 TH44 placements with up to one
break and two inner links and 41,000 with two breaks; about 3,900 TH54w22
placements. The router was run on the best 700 TH44 and 75 TH54w22
placements at 13-17 sites, widening up to 0.30 um; none wired. A copy of
the router with 150 iterations or smaller landing boxes did not help.

Why, with Smith's hold network as drawn: four parallel hold devices and the
Y device give h three nodes in the n row, so a yb node always sits between
two h nodes. The n row has one metal layer, so that yb node leaves only
through an inner li1 link or a break gap. Two nested input pairs must then
cross it on met1. Of the met1 levels only 1.66 is free: 0.59 and 2.20 carry
h and hp (their contact landings), and the five pins' landing boxes block
0.915 and 1.19.

TH44 was then solved (session 6) by writing the hold networks out per input,
Y.A + Y.B + Y.C + Y.D: every hold node joins two devices and each row is one
chain (`tests/cases/static/sky130_eh_sc_hd__th44s_1`, 15 sites).

TH54w22 keeps one node of degree three in its set network, x (A.B.(C+D):
B, C and D meet there), and its p hold network Y'.(A'+B'+C'.D') has C' and
D' in series, so the per-input trick leaves an x link in the n row and a
row that does not mirror the other. Session 6 routed, with the generator's
router (40 iterations): the per-input form with an x link over a VGND node
(13 columns, one break; 16, 17, 18 sites, some widened to 0.25-0.26): no
wiring, 13-66 edges left in conflict; a compact factoring, pull-down
(C+D).(A.B + Y) + Y.A + Y.B and pull-up C'.D'.(A'.B' + Y') + Y'.A' + Y'.B'
(10 devices per row, one n-only link x and one p-only link m), its 40 best
placements at 14 and 15 sites with yb linked through the band: no wiring,
15-56 edges in conflict.
