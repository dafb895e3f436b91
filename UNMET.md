# UNMET — figures the project states as goals and has not met

One list for the whole project. `.ci/run` prints it at the end of every run.
A row leaves only when a run that can be named meets the goal (the run is
cited in the commit that removes the row). No release is tagged while a row
is here. Nothing else may be skipped: a make target with a check is in
`make test` or is a row below with its reason.

| cell / target | figure | goal | measured (run) |
|---|---|---|---|
| ncl_add4 (routed) | STA at ss: max_transition (`make block` runs `block-sta-ss`; not in `make test`) | no limit violation at either corner (issue 13) | 48 pins on 16 nets over 0.75 ns at ss, worst b1c0/Y (thand0_1) 0.98 ns; tt meets every limit. Five semi-static cells exceed 0.75 ns at ss even into 0.5 fF (ss Liberty: thand0 0.82, th44 0.80, th54w22 0.77, th34w2 0.77, th24comp 0.76 ns): no netlist fixes it, faster cells do (issue 14) (session 7, `make block`) |
| ncl_add4 (routed) | STA worst path against the SDC's virtual clock (10 ns) | slack >= 0 at tt and ss | tt 10.84 ns (slack -0.84), ss 15.69 ns (-5.69): rst -> input register -> the NULL wave through the ripple carry, 8 of our cells' falling edges (thand0 1.99, th24comp 1.70, th54w22 1.75 ns at tt); reported by `block-sta-*`, not a gate of the issue (session 7, `make block`) |
| semi-static cells (th23, th23w2, th24comp, th33, th33w2, th34w2, th44, th54w22, thand0) | delay vs kit composite (`reports/kit_compare.md`) | faster than the smallest kit composite (issue 14) | 1.5-2.2x slower at tt (session 5, `reports/kit_compare.md`; 1.6-2.1x in session 3, before generator v2) |
| th44ndr_1 | mismatch Monte Carlo (`make mc`, 200 samples) | 200/200 functional | tt 193/200, ss 198/200 (`reports/ndr_mc.md`); `make mc` is not in `make test`: 4450 s on 4 cores |
| th44ndr_1 | skew corners sf / fs (schematic, study/ndr) | functional at sf and fs | fails: sf 61 steps, fs 2 steps (study/ndr/README.md) |
