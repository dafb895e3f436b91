# UNMET — figures the project states as goals and has not met

One list for the whole project. `.ci/run` prints it at the end of every run.
A row leaves only when a run that can be named meets the goal (the run is
cited in the commit that removes the row). No release is tagged while a row
is here. Nothing else may be skipped: a make target with a check is in
`make test` or is a row below with its reason.

| cell / target | figure | goal | measured (run) |
|---|---|---|---|
| `make block` (ncl_add4) | placed, routed, signed off, in `make test` | 0 detailed-route violations, DRC/LVS clean (issue 13) | with generator v2 the flow routes it to the end: 5_2_route 0 violations, 0 antenna violations (session 5, `make block NPROC=4`, by hand); no sign-off yet; not in `make test` |
| `block/signoff/` | sign-off of the routed block | in `make test` (issue 13) | exercised on kit-only blocks by hand; needs a routed block |
| semi-static cells (th23, th23w2, th24comp, th33, th33w2, th34w2, th44, th54w22, thand0) | delay vs kit composite (`reports/kit_compare.md`) | faster than the smallest kit composite (issue 14) | 1.5-2.2x slower at tt (session 5, `reports/kit_compare.md`; 1.6-2.1x in session 3, before generator v2) |
| th44ndr_1 | mismatch Monte Carlo (`make mc`, 200 samples) | 200/200 functional | tt 193/200, ss 198/200 (`reports/ndr_mc.md`); `make mc` is not in `make test`: 4450 s on 4 cores |
| th44ndr_1 | skew corners sf / fs (schematic, study/ndr) | functional at sf and fs | fails: sf 61 steps, fs 2 steps (study/ndr/README.md) |
