# char/ — simulation on the one bench harness

| file | what |
|---|---|
| `bench.tcl` | the harness: decks, ngspice runs, measurements (walks, characterization, comparison, the MOS-NDR DC sweep) |
| `liberty.tcl` | Liberty: one job per cell × corner (`cell`), the library merge (`merge`) |
| `proof.tcl` | the proof: every gate against its Verilog model in one session per corner |
| `compare.tcl`, `kitcomp.tcl` | the kit comparison and the MOS-NDR power comparison; the kit composites |
| `mc.tcl` | mismatch Monte Carlo of the MOS-NDR cells (`make mc`) |

## Characterization method (bench::charrun)

One ngspice session per job (models loaded once). For every grid point, one
transient drives one instance per input through its arcs: preconditioning
through the hold state, the set arc (p↑), the reset arc (p↓) and, at the
smallest load only, the no-switch toggles (input internal power). Then come the
leakage states, each held 1 ms before the supply current is read.

- Delays run from input 50 % to output 50 %, and transitions are 20–80 %.
  The table slew is the 20–80 % time of a linear ramp.
- Charges come from **charge meters**, not from sampled currents. A CCCS copies
  the supply current, or the measured input's current, into 1 pF, and the
  solver integrates it. The same integration is used for every device charge.
  Summing sampled currents afterwards (`meas INTEG`, used up to
  commit 6b9520f) misread input charges by 5–10 %.
- The meters have no DC path: `.ic` holds them at 0 for the operating point.
  A resistor to ground would put an MOS-NDR cell's static 20 µA × R on the
  node.
- Energies: rise = E(VDD) − C_load·VDD², and fall = E(VDD) over the step.
  Each also loses the static power the step ends with × the step. That static
  power is the new state's leakage: pW for CMOS cells, tens of µW for MOS-NDR
  ones. It belongs to leakage_power, not to the transition.
- The kit comparison's cycle energy is the supply energy of the arc walk's
  steps 1–4 (less the same static part), plus VDD × the charge the input
  drivers deliver while the inputs rise.
- `ndr_compare`'s power against rate keeps the static part: it is what the
  cell draws.
- Time-step control: `.option method=gear chgtol=1e-17`, with the largest step
  set to period/10. ngspice's default charge tolerance (1e-14 C) is larger
  than the whole charge on one of our internal nodes (a few fF × 1.8 V), so the
  step control never saw those nodes. Gear then took long steps through the
  output edges.
  - Up to commit 6b9520f this was patched with forced time points (PWL
    breakpoints) in a window after each input edge. That cost 2.5× the
    run time.
  - The window came from an a-priori model. For th44_1, whose output drives its
    own long keeper gates, the model was wrong: the edges fell outside the window.

## Convergence (check `lib-converge`, in `make test`)

The check runs the grid's four corner points with the settings above, and again
10× tighter (reltol 1e-4, chgtol 1e-19, max step period/100). Every quantity
must agree within 3 %.

Measured with th22_1 at tt on a 4 × 4 sub-grid (`/tmp` study, 2026-12-16).
Each setting is compared with the tight run; the tight run itself agrees with
one at reltol 1e-5 within 0.1 %.

| settings | delays | transitions | energies | pin charges | time points |
|---|---|---|---|---|---|
| old: forced points 12/edge, step per/50, INTEG | 0.2 % | 0.2 % | 4 % | 7 % | 20 429 |
| chgtol 1e-17, step per/10, meters (now) | 0.6 % | 1.8 % | 0.9 % | 0.0 % | 5 979 |
| chgtol 1e-18, step per/10, meters | 0.2 % | 0.7 % | 0.4 % | 0.0 % | 8 213 |
| ngspice default chgtol 1e-14, step per/10 | 11 % | 196 % | 13 % | 0.5 % | — |

The last row is the damage case `tests/damage/lib_converge_chgtol.sh`.
