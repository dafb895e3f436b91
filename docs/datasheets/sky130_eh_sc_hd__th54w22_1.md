# sky130_eh_sc_hd__th54w22_1

**Function.** TH54W22: weighted inputs A×2, B×2, C, D, threshold 5. Y goes to 1 when the set function **ABC+ABD** is true (DATA) and holds 1 until every input is 0 (NULL); from 0 it holds until the set function is true. Symbol: `Y = TH54W22(A, B, C, D)`; state: Y⁺ = ABC+ABD + Y·(A+B+C+D).

| A | B | C | D | Y⁺ |
|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 0 |
| 0 | 0 | 0 | 1 | Y (hold) |
| 0 | 0 | 1 | 0 | Y (hold) |
| 0 | 0 | 1 | 1 | Y (hold) |
| 0 | 1 | 0 | 0 | Y (hold) |
| 0 | 1 | 0 | 1 | Y (hold) |
| 0 | 1 | 1 | 0 | Y (hold) |
| 0 | 1 | 1 | 1 | Y (hold) |
| 1 | 0 | 0 | 0 | Y (hold) |
| 1 | 0 | 0 | 1 | Y (hold) |
| 1 | 0 | 1 | 0 | Y (hold) |
| 1 | 0 | 1 | 1 | Y (hold) |
| 1 | 1 | 0 | 0 | Y (hold) |
| 1 | 1 | 0 | 1 | 1 |
| 1 | 1 | 1 | 0 | 1 |
| 1 | 1 | 1 | 1 | 1 |

**Circuit** (from the cell file):

```
TH54w22: threshold 5 of A B C D with weights 2 2 1 1, hysteresis: set
ABC+ABD = A.B.(C+D), hold to NULL. Semi-static, 12 devices: A.B.(C|D) pulls
yb down (set); A', B', C', D' in series pull it up (reset); a long-gate
keeper (L 4 um) holds yb.
```

**Devices.** 12 transistors: 6 × `sky130_fd_pr__nfet_01v8`, 6 × `sky130_fd_pr__pfet_01v8_hvt`. The hand-written CDL `cells/sky130_eh_sc_hd__th54w22_1/sky130_eh_sc_hd__th54w22_1.cdl` is the LVS reference; circuit styles in `docs/circuits.md`.

| device | model | drain | gate | source | W um | L um |
|---|---|---|---|---|---|---|
| MNA | sky130_fd_pr__nfet_01v8 | yb | A | s1 | 0.52 | 0.15 |
| MNB | sky130_fd_pr__nfet_01v8 | s1 | B | x | 0.52 | 0.15 |
| MNC | sky130_fd_pr__nfet_01v8 | x | C | VGND | 0.52 | 0.15 |
| MND | sky130_fd_pr__nfet_01v8 | x | D | VGND | 0.52 | 0.15 |
| MNI | sky130_fd_pr__nfet_01v8 | Y | yb | VGND | 0.52 | 0.15 |
| MNK | sky130_fd_pr__nfet_01v8 | yb | Y | VGND | 0.52 | 4.0 |
| MPA | sky130_fd_pr__pfet_01v8_hvt | yb | A | t1 | 0.94 | 0.15 |
| MPB | sky130_fd_pr__pfet_01v8_hvt | t1 | B | t2 | 0.94 | 0.15 |
| MPC | sky130_fd_pr__pfet_01v8_hvt | t2 | C | t3 | 0.94 | 0.15 |
| MPD | sky130_fd_pr__pfet_01v8_hvt | t3 | D | VPWR | 0.94 | 0.15 |
| MPI | sky130_fd_pr__pfet_01v8_hvt | Y | yb | VPWR | 0.94 | 0.15 |
| MPK | sky130_fd_pr__pfet_01v8_hvt | yb | Y | VPWR | 0.94 | 4.0 |

**Size.** 16 sites × 2.72 um = 7.36 × 2.72 um = 20.02 um² (kit composite o211a (AB(C+D)) + or4 + a21o: see `reports/kit_compare.md`).

### tt 25 °C 1.80 V

| pin | capacitance pF | rise pF | fall pF |
|---|---|---|---|
| A | 0.002299 | 0.002299 | 0.002295 |
| B | 0.002362 | 0.002362 | 0.002218 |
| C | 0.003000 | 0.003000 | 0.002977 |
| D | 0.002179 | 0.002179 | 0.002121 |

Arcs at input slew 0.122474 ns (each input decides Y from the state its arc starts in; energies are the Liberty's internal energy per transition):

| arc | load pF | delay ns | transition ns | internal energy pJ |
|---|---|---|---|---|
| A↑ → Y↑ | 0.001314 | 0.689738 | 0.531815 | 0.084436 |
| A↑ → Y↑ | 0.023858 | 0.915604 | 0.828919 | 0.086775 |
| A↓ → Y↓ | 0.001314 | 1.386632 | 0.535236 | 0.121821 |
| A↓ → Y↓ | 0.023858 | 1.552270 | 0.663071 | 0.126391 |
| B↑ → Y↑ | 0.001314 | 0.686370 | 0.532983 | 0.082897 |
| B↑ → Y↑ | 0.023858 | 0.912799 | 0.830081 | 0.085255 |
| B↓ → Y↓ | 0.001314 | 1.424673 | 0.535331 | 0.122712 |
| B↓ → Y↓ | 0.023858 | 1.590572 | 0.661343 | 0.127333 |
| C↑ → Y↑ | 0.001314 | 0.691828 | 0.531911 | 0.081881 |
| C↑ → Y↑ | 0.023858 | 0.918512 | 0.829094 | 0.084179 |
| C↓ → Y↓ | 0.001314 | 1.460430 | 0.533679 | 0.125154 |
| C↓ → Y↓ | 0.023858 | 1.626367 | 0.660006 | 0.129715 |
| D↑ → Y↑ | 0.001314 | 0.701812 | 0.537448 | 0.082134 |
| D↑ → Y↑ | 0.023858 | 0.929467 | 0.835012 | 0.084500 |
| D↓ → Y↓ | 0.001314 | 1.466827 | 0.533820 | 0.126247 |
| D↓ → Y↓ | 0.023858 | 1.633574 | 0.660155 | 0.130864 |

Leakage: 0.015095 nW mean over 28 held states (from 0.012430 to 0.024726 nW).

### ss 100 °C 1.60 V

| pin | capacitance pF | rise pF | fall pF |
|---|---|---|---|
| A | 0.002253 | 0.002253 | 0.002240 |
| B | 0.002323 | 0.002323 | 0.002177 |
| C | 0.002948 | 0.002948 | 0.002929 |
| D | 0.002131 | 0.002131 | 0.002078 |

Arcs at input slew 0.122474 ns (each input decides Y from the state its arc starts in; energies are the Liberty's internal energy per transition):

| arc | load pF | delay ns | transition ns | internal energy pJ |
|---|---|---|---|---|
| A↑ → Y↑ | 0.001314 | 1.022765 | 0.742278 | 0.066097 |
| A↑ → Y↑ | 0.023858 | 1.329877 | 1.140996 | 0.067849 |
| A↓ → Y↓ | 0.001314 | 1.918228 | 0.773401 | 0.085586 |
| A↓ → Y↓ | 0.023858 | 2.159765 | 0.974453 | 0.093336 |
| B↑ → Y↑ | 0.001314 | 1.017635 | 0.743825 | 0.064606 |
| B↑ → Y↑ | 0.023858 | 1.326055 | 1.142271 | 0.066352 |
| B↓ → Y↓ | 0.001314 | 1.970458 | 0.774830 | 0.085566 |
| B↓ → Y↓ | 0.023858 | 2.214055 | 0.971354 | 0.093795 |
| C↑ → Y↑ | 0.001314 | 1.030080 | 0.742704 | 0.064161 |
| C↑ → Y↑ | 0.023858 | 1.339717 | 1.141215 | 0.065838 |
| C↓ → Y↓ | 0.001314 | 2.026604 | 0.769819 | 0.086938 |
| C↓ → Y↓ | 0.023858 | 2.270501 | 0.973939 | 0.095654 |
| D↑ → Y↑ | 0.001314 | 1.040756 | 0.749319 | 0.064385 |
| D↑ → Y↑ | 0.023858 | 1.351465 | 1.147410 | 0.066108 |
| D↓ → Y↓ | 0.001314 | 2.032212 | 0.770449 | 0.087618 |
| D↓ → Y↓ | 0.023858 | 2.278249 | 0.973887 | 0.096429 |

Leakage: 0.017768 nW mean over 28 held states (from 0.013399 to 0.031505 nW).

### Layout

![sky130_eh_sc_hd__th54w22_1 layout: li1, met1 and the devices](sky130_eh_sc_hd__th54w22_1.png)

Generated by `tools/datasheet.tcl` from `cells/sky130_eh_sc_hd__th54w22_1/sky130_eh_sc_hd__th54w22_1.tcl` and `lib/*.lib`.
