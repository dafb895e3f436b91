# Static TH44 and TH54w22: attempts that do not wire yet (issue 12, item 5)

The generator's proof cells live in `tests/cases/static/` (static TH33 and
TH23w2 pass every check in `make test`). These two do not wire yet, so they
stay here, out of the build: each file fails at the layout step with "no
wiring found ... after 40 iterations". Their CDLs are hand-written and not
LVS-checked (there is no layout).

Searched (session 5, a helper): about 12,000 TH44 placements with up to one
break and two inner links and 41,000 with two breaks; about 3,900 TH54w22
placements. The router was run on the best 700 TH44 and 75 TH54w22
placements at 13-17 sites, widening up to 0.30 um; none wired. A copy of
the router with 150 iterations or smaller landing boxes did not help.

Why: four parallel hold devices and the Y device give h three nodes in the
n row, so a yb node always sits between two h nodes. The n row has one metal
layer, so that yb node leaves only through an inner li1 link or a break gap.
Two nested input pairs must then cross it on met1. Of the met1 levels only
1.66 is free: 0.59 and 2.20 carry h and hp (their contact landings), and the
five pins' landing boxes block 0.915 and 1.19.

Next to try: more room in the template (a second met1 level over the n row),
landings placed away from the hold region, or a circuit variant (two
Y-gated hold devices).
