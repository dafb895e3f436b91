# UNMET — figures the project states as goals and has not met

One list for the whole project. `.ci/run` prints it at the end of every run.
A row leaves only when a run that can be named meets the goal (the run is
cited in the commit that removes the row). No release is tagged while a row
is here. Nothing else may be skipped: a make target with a check is in
`make test` or is a row below with its reason.

| cell / target | figure | goal | measured (run) |
|---|---|---|---|
| 14 of 16 cells (all but th13_1, th22ndr_1) | pin access, `make pinaccess` | every signal pin reached in N, FN, FS, S, alone and crowded (issue 12) | no access point for an input (session 4, `make pinaccess`); not in `make test` |
| `make block` (ncl_add4) | placed, routed, signed off | 0 detailed-route violations, DRC/LVS clean (issue 13) | stops at 5_1_grt, DRT-0073 on 24 pins (session 4); not in `make test` |
| `block/signoff/` | sign-off of the routed block | in `make test` (issue 13) | exercised on kit-only blocks by hand; needs a routed block |
| semi-static cells (th23, th23w2, th24comp, th33, th33w2, th34w2, th44, th54w22, thand0) | delay vs kit composite (`reports/kit_compare.md`) | faster than the smallest kit composite (issue 14) | 1.6-2.1x slower at tt (session 3) |
| th44ndr_1 | mismatch Monte Carlo (`make mc`, 200 samples) | 200/200 functional | tt 193/200, ss 198/200 (`reports/ndr_mc.md`); `make mc` is not in `make test`: 4450 s on 4 cores |
| th44ndr_1 | skew corners sf / fs (schematic, study/ndr) | functional at sf and fs | fails: sf 61 steps, fs 2 steps (study/ndr/README.md) |
| static-form TH33 / TH44 / TH23w2 / TH54w22 in the generator | build DRC/LVS clean with pin access (issue 12, item 5) | every one | not laid out: diffusion breaks and mixed widths unsupported |
