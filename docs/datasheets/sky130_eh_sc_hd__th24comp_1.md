# sky130_eh_sc_hd__th24comp_1

**Function.** TH24COMP: set function given as a sum of products. Y goes to 1 when the set function **AC+AD+BC+BD** is true (DATA) and holds 1 until every input is 0 (NULL); from 0 it holds until the set function is true. Symbol: `Y = TH24COMP(A, B, C, D)`; state: Y⁺ = AC+AD+BC+BD + Y·(A+B+C+D).

| A | B | C | D | Y⁺ |
|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 0 |
| 0 | 0 | 0 | 1 | Y (hold) |
| 0 | 0 | 1 | 0 | Y (hold) |
| 0 | 0 | 1 | 1 | Y (hold) |
| 0 | 1 | 0 | 0 | Y (hold) |
| 0 | 1 | 0 | 1 | 1 |
| 0 | 1 | 1 | 0 | 1 |
| 0 | 1 | 1 | 1 | 1 |
| 1 | 0 | 0 | 0 | Y (hold) |
| 1 | 0 | 0 | 1 | 1 |
| 1 | 0 | 1 | 0 | 1 |
| 1 | 0 | 1 | 1 | 1 |
| 1 | 1 | 0 | 0 | Y (hold) |
| 1 | 1 | 0 | 1 | 1 |
| 1 | 1 | 1 | 0 | 1 |
| 1 | 1 | 1 | 1 | 1 |

**Devices.** 12 transistors: 6 × `sky130_fd_pr__nfet_01v8`, 6 × `sky130_fd_pr__pfet_01v8_hvt`. The hand-written CDL `cells/sky130_eh_sc_hd__th24comp_1/sky130_eh_sc_hd__th24comp_1.cdl` is the LVS reference; circuit styles in `docs/circuits.md`.

| device | model | drain | gate | source | W um | L um |
|---|---|---|---|---|---|---|
| MNA | sky130_fd_pr__nfet_01v8 | yb | A | x | 0.52 | 0.15 |
| MNB | sky130_fd_pr__nfet_01v8 | yb | B | x | 0.52 | 0.15 |
| MNC | sky130_fd_pr__nfet_01v8 | x | C | VGND | 0.52 | 0.15 |
| MND | sky130_fd_pr__nfet_01v8 | x | D | VGND | 0.52 | 0.15 |
| MNI | sky130_fd_pr__nfet_01v8 | Y | yb | VGND | 0.52 | 0.15 |
| MNK | sky130_fd_pr__nfet_01v8 | yb | Y | VGND | 0.52 | 4.0 |
| MPA | sky130_fd_pr__pfet_01v8_hvt | yb | A | t1 | 0.94 | 0.15 |
| MPB | sky130_fd_pr__pfet_01v8_hvt | t3 | B | VPWR | 0.94 | 0.15 |
| MPC | sky130_fd_pr__pfet_01v8_hvt | t1 | C | t2 | 0.94 | 0.15 |
| MPD | sky130_fd_pr__pfet_01v8_hvt | t2 | D | t3 | 0.94 | 0.15 |
| MPI | sky130_fd_pr__pfet_01v8_hvt | Y | yb | VPWR | 0.94 | 0.15 |
| MPK | sky130_fd_pr__pfet_01v8_hvt | yb | Y | VPWR | 0.94 | 4.0 |

**Size.** 16 sites × 2.72 um = 7.36 × 2.72 um = 20.02 um² (kit composite o22a ((A+B)(C+D)) + or4 + a21o: see `reports/kit_compare.md`).

### tt 25 °C 1.80 V

| pin | capacitance pF | rise pF | fall pF |
|---|---|---|---|
| A | 0.002382 | 0.002372 | 0.002382 |
| B | 0.002361 | 0.002312 | 0.002361 |
| C | 0.002315 | 0.002315 | 0.002293 |
| D | 0.002312 | 0.002312 | 0.002285 |

Arcs at input slew 0.122474 ns (each input decides Y from the state its arc starts in; energies are the Liberty's internal energy per transition):

| arc | load pF | delay ns | transition ns | internal energy pJ |
|---|---|---|---|---|
| A↑ → Y↑ | 0.001314 | 0.598025 | 0.477149 | 0.083871 |
| A↑ → Y↑ | 0.023858 | 0.807798 | 0.751408 | 0.086082 |
| A↓ → Y↓ | 0.001314 | 1.396142 | 0.525624 | 0.124544 |
| A↓ → Y↓ | 0.023858 | 1.569076 | 0.651809 | 0.129221 |
| B↑ → Y↑ | 0.001314 | 0.616942 | 0.484428 | 0.082927 |
| B↑ → Y↑ | 0.023858 | 0.827807 | 0.759745 | 0.085226 |
| B↓ → Y↓ | 0.001314 | 1.501886 | 0.523889 | 0.130710 |
| B↓ → Y↓ | 0.023858 | 1.675808 | 0.648321 | 0.135415 |
| C↑ → Y↑ | 0.001314 | 0.595262 | 0.477299 | 0.081565 |
| C↑ → Y↑ | 0.023858 | 0.805975 | 0.751532 | 0.083776 |
| C↓ → Y↓ | 0.001314 | 1.431759 | 0.525218 | 0.125426 |
| C↓ → Y↓ | 0.023858 | 1.605205 | 0.649339 | 0.130091 |
| D↑ → Y↑ | 0.001314 | 0.606673 | 0.482736 | 0.081630 |
| D↑ → Y↑ | 0.023858 | 0.818142 | 0.757663 | 0.083872 |
| D↓ → Y↓ | 0.001314 | 1.466887 | 0.525497 | 0.127553 |
| D↓ → Y↓ | 0.023858 | 1.640475 | 0.649332 | 0.132213 |

Leakage: 0.016759 nW mean over 22 held states (from 0.012866 to 0.025759 nW).

### ss 100 °C 1.60 V

| pin | capacitance pF | rise pF | fall pF |
|---|---|---|---|
| A | 0.002326 | 0.002326 | 0.002326 |
| B | 0.002308 | 0.002268 | 0.002308 |
| C | 0.002265 | 0.002265 | 0.002243 |
| D | 0.002264 | 0.002264 | 0.002237 |

Arcs at input slew 0.122474 ns (each input decides Y from the state its arc starts in; energies are the Liberty's internal energy per transition):

| arc | load pF | delay ns | transition ns | internal energy pJ |
|---|---|---|---|---|
| A↑ → Y↑ | 0.001314 | 0.871585 | 0.663409 | 0.065814 |
| A↑ → Y↑ | 0.023858 | 1.157968 | 1.037220 | 0.067346 |
| A↓ → Y↓ | 0.001314 | 1.965884 | 0.761368 | 0.092994 |
| A↓ → Y↓ | 0.023858 | 2.209929 | 0.961260 | 0.096833 |
| B↑ → Y↑ | 0.001314 | 0.897459 | 0.672173 | 0.065266 |
| B↑ → Y↑ | 0.023858 | 1.185877 | 1.045646 | 0.066914 |
| B↓ → Y↓ | 0.001314 | 2.116253 | 0.761260 | 0.097444 |
| B↓ → Y↓ | 0.023858 | 2.367713 | 0.961083 | 0.101572 |
| C↑ → Y↑ | 0.001314 | 0.868217 | 0.663270 | 0.063982 |
| C↑ → Y↑ | 0.023858 | 1.156804 | 1.037223 | 0.065528 |
| C↓ → Y↓ | 0.001314 | 2.020051 | 0.760701 | 0.093615 |
| C↓ → Y↓ | 0.023858 | 2.267133 | 0.959099 | 0.097530 |
| D↑ → Y↑ | 0.001314 | 0.881881 | 0.669967 | 0.064054 |
| D↑ → Y↑ | 0.023858 | 1.171358 | 1.043573 | 0.065619 |
| D↓ → Y↓ | 0.001314 | 2.068945 | 0.763703 | 0.095148 |
| D↓ → Y↓ | 0.023858 | 2.317694 | 0.963457 | 0.099145 |

Leakage: 0.019984 nW mean over 22 held states (from 0.013399 to 0.032582 nW).

### Layout

![sky130_eh_sc_hd__th24comp_1 layout: li1, met1 and the devices](sky130_eh_sc_hd__th24comp_1.png)

Generated by `tools/datasheet.tcl` from `cells/sky130_eh_sc_hd__th24comp_1/sky130_eh_sc_hd__th24comp_1.tcl` and `lib/*.lib`.
