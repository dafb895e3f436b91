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

**Circuit** (from the cell file):

```
TH24comp: set AC+BC+AD+BD = (A+B).(C+D), hold to NULL. Semi-static, 12
devices: (A|B) in series with (C|D) pulls yb down (set); A', B', C', D' in
series pull it up (reset); a long-gate keeper (L 4 um) holds yb.
```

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
| A↑ → Y↑ | 0.001314 | 0.598186 | 0.477003 | 0.083876 |
| A↑ → Y↑ | 0.023858 | 0.807798 | 0.751408 | 0.086092 |
| A↓ → Y↓ | 0.001314 | 1.396622 | 0.526079 | 0.124299 |
| A↓ → Y↓ | 0.023858 | 1.568747 | 0.649566 | 0.129235 |
| B↑ → Y↑ | 0.001314 | 0.616919 | 0.484294 | 0.082865 |
| B↑ → Y↑ | 0.023858 | 0.827807 | 0.759745 | 0.085180 |
| B↓ → Y↓ | 0.001314 | 1.502691 | 0.524840 | 0.130351 |
| B↓ → Y↓ | 0.023858 | 1.676347 | 0.648606 | 0.135459 |
| C↑ → Y↑ | 0.001314 | 0.595440 | 0.477184 | 0.081571 |
| C↑ → Y↑ | 0.023858 | 0.805975 | 0.751532 | 0.083786 |
| C↓ → Y↓ | 0.001314 | 1.432928 | 0.525899 | 0.125144 |
| C↓ → Y↓ | 0.023858 | 1.605428 | 0.651373 | 0.130116 |
| D↑ → Y↑ | 0.001314 | 0.606760 | 0.482731 | 0.081633 |
| D↑ → Y↑ | 0.023858 | 0.818142 | 0.757663 | 0.083883 |
| D↓ → Y↓ | 0.001314 | 1.467343 | 0.524330 | 0.127234 |
| D↓ → Y↓ | 0.023858 | 1.640435 | 0.648301 | 0.132249 |

Leakage: 0.016760 nW mean over 22 held states (from 0.012869 to 0.025751 nW).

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
| A↑ → Y↑ | 0.001314 | 0.871585 | 0.663409 | 0.065835 |
| A↑ → Y↑ | 0.023858 | 1.157968 | 1.037220 | 0.067430 |
| A↓ → Y↓ | 0.001314 | 1.965518 | 0.760507 | 0.087371 |
| A↓ → Y↓ | 0.023858 | 2.209906 | 0.961254 | 0.095762 |
| B↑ → Y↑ | 0.001314 | 0.897459 | 0.672173 | 0.065225 |
| B↑ → Y↑ | 0.023858 | 1.185877 | 1.045646 | 0.066946 |
| B↓ → Y↓ | 0.001314 | 2.116417 | 0.760029 | 0.089991 |
| B↓ → Y↓ | 0.023858 | 2.367707 | 0.961089 | 0.100127 |
| C↑ → Y↑ | 0.001314 | 0.868217 | 0.663270 | 0.064002 |
| C↑ → Y↑ | 0.023858 | 1.156804 | 1.037223 | 0.065612 |
| C↓ → Y↓ | 0.001314 | 2.020225 | 0.761759 | 0.087389 |
| C↓ → Y↓ | 0.023858 | 2.267116 | 0.959110 | 0.096338 |
| D↑ → Y↑ | 0.001314 | 0.881881 | 0.669967 | 0.064077 |
| D↑ → Y↑ | 0.023858 | 1.171358 | 1.043573 | 0.065708 |
| D↓ → Y↓ | 0.001314 | 2.068767 | 0.763782 | 0.088334 |
| D↓ → Y↓ | 0.023858 | 2.317682 | 0.963467 | 0.097833 |

Leakage: 0.019986 nW mean over 22 held states (from 0.013399 to 0.032592 nW).

### Layout

![sky130_eh_sc_hd__th24comp_1 layout: li1, met1 and the devices](sky130_eh_sc_hd__th24comp_1.png)

Generated by `tools/datasheet.tcl` from `cells/sky130_eh_sc_hd__th24comp_1/sky130_eh_sc_hd__th24comp_1.tcl` and `lib/*.lib`.
