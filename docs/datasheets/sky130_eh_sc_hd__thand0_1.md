# sky130_eh_sc_hd__thand0_1

**Function.** THAND0: set function given as a sum of products. Y goes to 1 when the set function **AB+AD+BC** is true (DATA) and holds 1 until every input is 0 (NULL); from 0 it holds until the set function is true. Symbol: `Y = THAND0(A, B, C, D)`; state: Y⁺ = AB+AD+BC + Y·(A+B+C+D).

| A | B | C | D | Y⁺ |
|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 0 |
| 0 | 0 | 0 | 1 | Y (hold) |
| 0 | 0 | 1 | 0 | Y (hold) |
| 0 | 0 | 1 | 1 | Y (hold) |
| 0 | 1 | 0 | 0 | Y (hold) |
| 0 | 1 | 0 | 1 | Y (hold) |
| 0 | 1 | 1 | 0 | 1 |
| 0 | 1 | 1 | 1 | 1 |
| 1 | 0 | 0 | 0 | Y (hold) |
| 1 | 0 | 0 | 1 | 1 |
| 1 | 0 | 1 | 0 | Y (hold) |
| 1 | 0 | 1 | 1 | 1 |
| 1 | 1 | 0 | 0 | 1 |
| 1 | 1 | 0 | 1 | 1 |
| 1 | 1 | 1 | 0 | 1 |
| 1 | 1 | 1 | 1 | 1 |

**Devices.** 16 transistors (2 of them dummies: source = drain, no function): 8 × `sky130_fd_pr__nfet_01v8`, 8 × `sky130_fd_pr__pfet_01v8_hvt`. The hand-written CDL `cells/sky130_eh_sc_hd__thand0_1/sky130_eh_sc_hd__thand0_1.cdl` is the LVS reference; circuit styles in `docs/circuits.md`.

| device | model | drain | gate | source | W um | L um |
|---|---|---|---|---|---|---|
| MNA1 | sky130_fd_pr__nfet_01v8 | m | A | VGND | 0.52 | 0.15 |
| MNA1B | sky130_fd_pr__nfet_01v8 | m | A | VGND | 0.52 | 0.15 |
| MNA2 | sky130_fd_pr__nfet_01v8 | yb | A | x | 0.52 | 0.15 |
| MNB | sky130_fd_pr__nfet_01v8 | yb | B | m | 0.52 | 0.15 |
| MNC | sky130_fd_pr__nfet_01v8 | m | C | VGND | 0.52 | 0.15 |
| MND | sky130_fd_pr__nfet_01v8 | x | D | VGND | 0.52 | 0.15 |
| MNI | sky130_fd_pr__nfet_01v8 | Y | yb | VGND | 0.52 | 0.15 |
| MNK | sky130_fd_pr__nfet_01v8 | yb | Y | VGND | 0.52 | 4.0 |
| MPA | sky130_fd_pr__pfet_01v8_hvt | t1 | A | t2 | 0.94 | 0.15 |
| MPAX | sky130_fd_pr__pfet_01v8_hvt | VPWR | A | VPWR | 0.94 | 0.15 |
| MPAY | sky130_fd_pr__pfet_01v8_hvt | VPWR | A | VPWR | 0.94 | 0.15 |
| MPB | sky130_fd_pr__pfet_01v8_hvt | t2 | B | t3 | 0.94 | 0.15 |
| MPC | sky130_fd_pr__pfet_01v8_hvt | t3 | C | VPWR | 0.94 | 0.15 |
| MPD | sky130_fd_pr__pfet_01v8_hvt | yb | D | t1 | 0.94 | 0.15 |
| MPI | sky130_fd_pr__pfet_01v8_hvt | Y | yb | VPWR | 0.94 | 0.15 |
| MPK | sky130_fd_pr__pfet_01v8_hvt | yb | Y | VPWR | 0.94 | 4.0 |

**Size.** 18 sites × 2.72 um = 8.28 × 2.72 um = 22.52 um² (kit composite a22o (AB+BC) + a21o (AD + it) + or4 + a21o: see `reports/kit_compare.md`).

### tt 25 °C 1.80 V

| pin | capacitance pF | rise pF | fall pF |
|---|---|---|---|
| A | 0.007551 | 0.007551 | 0.007390 |
| B | 0.002396 | 0.002340 | 0.002396 |
| C | 0.002299 | 0.002299 | 0.002267 |
| D | 0.002288 | 0.002288 | 0.002204 |

Arcs at input slew 0.122474 ns (each input decides Y from the state its arc starts in; energies are the Liberty's internal energy per transition):

| arc | load pF | delay ns | transition ns | internal energy pJ |
|---|---|---|---|---|
| A↑ → Y↑ | 0.001314 | 0.580384 | 0.477115 | 0.080609 |
| A↑ → Y↑ | 0.023858 | 0.780576 | 0.743463 | 0.082462 |
| A↓ → Y↓ | 0.001314 | 1.478912 | 0.534077 | 0.137341 |
| A↓ → Y↓ | 0.023858 | 1.655423 | 0.662569 | 0.142252 |
| B↑ → Y↑ | 0.001314 | 0.580326 | 0.477114 | 0.085043 |
| B↑ → Y↑ | 0.023858 | 0.780088 | 0.743444 | 0.086998 |
| B↓ → Y↓ | 0.001314 | 1.494278 | 0.533266 | 0.131512 |
| B↓ → Y↓ | 0.023858 | 1.671710 | 0.661414 | 0.136476 |
| C↑ → Y↑ | 0.001314 | 0.630683 | 0.489166 | 0.086463 |
| C↑ → Y↑ | 0.023858 | 0.833568 | 0.753506 | 0.088786 |
| C↓ → Y↓ | 0.001314 | 1.486228 | 0.533690 | 0.132420 |
| C↓ → Y↓ | 0.023858 | 1.664105 | 0.662008 | 0.137353 |
| D↑ → Y↑ | 0.001314 | 0.606598 | 0.487812 | 0.085928 |
| D↑ → Y↑ | 0.023858 | 0.808161 | 0.755326 | 0.088073 |
| D↓ → Y↓ | 0.001314 | 1.376645 | 0.536378 | 0.126176 |
| D↓ → Y↓ | 0.023858 | 1.552461 | 0.663722 | 0.131026 |

Leakage: 0.016755 nW mean over 23 held states (from 0.012845 to 0.025937 nW).

### ss 100 °C 1.60 V

| pin | capacitance pF | rise pF | fall pF |
|---|---|---|---|
| A | 0.007403 | 0.007403 | 0.007247 |
| B | 0.002341 | 0.002293 | 0.002341 |
| C | 0.002249 | 0.002249 | 0.002223 |
| D | 0.002240 | 0.002240 | 0.002153 |

Arcs at input slew 0.122474 ns (each input decides Y from the state its arc starts in; energies are the Liberty's internal energy per transition):

| arc | load pF | delay ns | transition ns | internal energy pJ |
|---|---|---|---|---|
| A↑ → Y↑ | 0.001314 | 0.843618 | 0.654308 | 0.063357 |
| A↑ → Y↑ | 0.023858 | 1.119175 | 1.017751 | 0.064679 |
| A↓ → Y↓ | 0.001314 | 2.110173 | 0.773736 | 0.103040 |
| A↓ → Y↓ | 0.023858 | 2.363027 | 0.974131 | 0.107210 |
| B↑ → Y↑ | 0.001314 | 0.834489 | 0.654291 | 0.067112 |
| B↑ → Y↑ | 0.023858 | 1.108831 | 1.018494 | 0.068505 |
| B↓ → Y↓ | 0.001314 | 2.128578 | 0.773167 | 0.098352 |
| B↓ → Y↓ | 0.023858 | 2.383283 | 0.974211 | 0.102576 |
| C↑ → Y↑ | 0.001314 | 0.929181 | 0.678575 | 0.067804 |
| C↑ → Y↑ | 0.023858 | 1.210148 | 1.045589 | 0.069516 |
| C↓ → Y↓ | 0.001314 | 2.115537 | 0.773631 | 0.099033 |
| C↓ → Y↓ | 0.023858 | 2.371710 | 0.974133 | 0.103223 |
| D↑ → Y↑ | 0.001314 | 0.892372 | 0.679009 | 0.067261 |
| D↑ → Y↑ | 0.023858 | 1.169231 | 1.042181 | 0.068784 |
| D↓ → Y↓ | 0.001314 | 1.956944 | 0.772039 | 0.094488 |
| D↓ → Y↓ | 0.023858 | 2.208272 | 0.977938 | 0.098458 |

Leakage: 0.020244 nW mean over 23 held states (from 0.013408 to 0.035054 nW).

### Layout

![sky130_eh_sc_hd__thand0_1 layout: li1, met1 and the devices](sky130_eh_sc_hd__thand0_1.png)

Generated by `tools/datasheet.tcl` from `cells/sky130_eh_sc_hd__thand0_1/sky130_eh_sc_hd__thand0_1.tcl` and `lib/*.lib`.
