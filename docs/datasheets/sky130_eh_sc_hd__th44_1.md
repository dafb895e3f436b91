# sky130_eh_sc_hd__th44_1

**Function.** TH44: weighted inputs A, B, C, D, threshold 4. Y goes to 1 when the set function **ABCD** is true (DATA) and holds 1 until every input is 0 (NULL); from 0 it holds until the set function is true. Symbol: `Y = TH44(A, B, C, D)`; state: Y⁺ = ABCD + Y·(A+B+C+D).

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
| 1 | 1 | 0 | 1 | Y (hold) |
| 1 | 1 | 1 | 0 | Y (hold) |
| 1 | 1 | 1 | 1 | 1 |

**Devices.** 12 transistors: 6 × `sky130_fd_pr__nfet_01v8`, 6 × `sky130_fd_pr__pfet_01v8_hvt`. The hand-written CDL `cells/sky130_eh_sc_hd__th44_1/sky130_eh_sc_hd__th44_1.cdl` is the LVS reference; circuit styles in `docs/circuits.md`.

| device | model | drain | gate | source | W um | L um |
|---|---|---|---|---|---|---|
| MNA | sky130_fd_pr__nfet_01v8 | yb | A | s1 | 0.52 | 0.15 |
| MNB | sky130_fd_pr__nfet_01v8 | s1 | B | s2 | 0.52 | 0.15 |
| MNC | sky130_fd_pr__nfet_01v8 | s2 | C | s3 | 0.52 | 0.15 |
| MND | sky130_fd_pr__nfet_01v8 | s3 | D | VGND | 0.52 | 0.15 |
| MNI | sky130_fd_pr__nfet_01v8 | Y | yb | VGND | 0.52 | 0.15 |
| MNK | sky130_fd_pr__nfet_01v8 | yb | Y | VGND | 0.52 | 4.0 |
| MPA | sky130_fd_pr__pfet_01v8_hvt | yb | A | t1 | 0.94 | 0.15 |
| MPB | sky130_fd_pr__pfet_01v8_hvt | t1 | B | t2 | 0.94 | 0.15 |
| MPC | sky130_fd_pr__pfet_01v8_hvt | t2 | C | t3 | 0.94 | 0.15 |
| MPD | sky130_fd_pr__pfet_01v8_hvt | t3 | D | VPWR | 0.94 | 0.15 |
| MPI | sky130_fd_pr__pfet_01v8_hvt | Y | yb | VPWR | 0.94 | 0.15 |
| MPK | sky130_fd_pr__pfet_01v8_hvt | yb | Y | VPWR | 0.94 | 4.0 |

**Size.** 16 sites × 2.72 um = 7.36 × 2.72 um = 20.02 um² (kit composite and4 + or4 + a21o: see `reports/kit_compare.md`).

### tt 25 °C 1.80 V

| pin | capacitance pF | rise pF | fall pF |
|---|---|---|---|
| A | 0.002350 | 0.002350 | 0.002347 |
| B | 0.002420 | 0.002420 | 0.002291 |
| C | 0.002411 | 0.002411 | 0.002290 |
| D | 0.002383 | 0.002383 | 0.002346 |

Arcs at input slew 0.122474 ns (each input decides Y from the state its arc starts in; energies are the Liberty's internal energy per transition):

| arc | load pF | delay ns | transition ns | internal energy pJ |
|---|---|---|---|---|
| A↑ → Y↑ | 0.001314 | 0.717357 | 0.543320 | 0.081788 |
| A↑ → Y↑ | 0.023858 | 0.929305 | 0.821368 | 0.083988 |
| A↓ → Y↓ | 0.001314 | 1.227668 | 0.501230 | 0.115733 |
| A↓ → Y↓ | 0.023858 | 1.385838 | 0.626140 | 0.120024 |
| B↑ → Y↑ | 0.001314 | 0.718211 | 0.544961 | 0.080571 |
| B↑ → Y↑ | 0.023858 | 0.930775 | 0.823257 | 0.082731 |
| B↓ → Y↓ | 0.001314 | 1.280534 | 0.501525 | 0.117470 |
| B↓ → Y↓ | 0.023858 | 1.440082 | 0.627776 | 0.121775 |
| C↑ → Y↑ | 0.001314 | 0.719178 | 0.543270 | 0.079680 |
| C↑ → Y↑ | 0.023858 | 0.931406 | 0.821612 | 0.081794 |
| C↓ → Y↓ | 0.001314 | 1.300181 | 0.501534 | 0.118861 |
| C↓ → Y↓ | 0.023858 | 1.459608 | 0.626274 | 0.123133 |
| D↑ → Y↑ | 0.001314 | 0.722554 | 0.543306 | 0.079254 |
| D↑ → Y↑ | 0.023858 | 0.934906 | 0.821413 | 0.081324 |
| D↓ → Y↓ | 0.001314 | 1.312154 | 0.499575 | 0.120686 |
| D↓ → Y↓ | 0.023858 | 1.471520 | 0.624344 | 0.124898 |

Leakage: 0.015632 nW mean over 30 held states (from 0.012302 to 0.026902 nW).

### ss 100 °C 1.60 V

| pin | capacitance pF | rise pF | fall pF |
|---|---|---|---|
| A | 0.002306 | 0.002306 | 0.002296 |
| B | 0.002386 | 0.002386 | 0.002256 |
| C | 0.002378 | 0.002378 | 0.002254 |
| D | 0.002332 | 0.002332 | 0.002302 |

Arcs at input slew 0.122474 ns (each input decides Y from the state its arc starts in; energies are the Liberty's internal energy per transition):

| arc | load pF | delay ns | transition ns | internal energy pJ |
|---|---|---|---|---|
| A↑ → Y↑ | 0.001314 | 1.095182 | 0.774333 | 0.064026 |
| A↑ → Y↑ | 0.023858 | 1.389243 | 1.152948 | 0.065754 |
| A↓ → Y↓ | 0.001314 | 1.721691 | 0.727948 | 0.086751 |
| A↓ → Y↓ | 0.023858 | 1.952032 | 0.927739 | 0.090122 |
| B↑ → Y↑ | 0.001314 | 1.095733 | 0.775882 | 0.062682 |
| B↑ → Y↑ | 0.023858 | 1.391125 | 1.154589 | 0.064351 |
| B↓ → Y↓ | 0.001314 | 1.789530 | 0.727466 | 0.087737 |
| B↓ → Y↓ | 0.023858 | 2.021916 | 0.930100 | 0.091164 |
| C↑ → Y↑ | 0.001314 | 1.105050 | 0.774583 | 0.062246 |
| C↑ → Y↑ | 0.023858 | 1.400555 | 1.152613 | 0.063876 |
| C↓ → Y↓ | 0.001314 | 1.823430 | 0.726954 | 0.088895 |
| C↓ → Y↓ | 0.023858 | 2.056511 | 0.925393 | 0.092322 |
| D↑ → Y↑ | 0.001314 | 1.112775 | 0.774402 | 0.062247 |
| D↑ → Y↑ | 0.023858 | 1.408761 | 1.151985 | 0.063862 |
| D↓ → Y↓ | 0.001314 | 1.844881 | 0.726815 | 0.090455 |
| D↓ → Y↓ | 0.023858 | 2.080097 | 0.923797 | 0.093886 |

Leakage: 0.018287 nW mean over 30 held states (from 0.013397 to 0.031823 nW).

### Layout

![sky130_eh_sc_hd__th44_1 layout: li1, met1 and the devices](sky130_eh_sc_hd__th44_1.png)

Generated by `tools/datasheet.tcl` from `cells/sky130_eh_sc_hd__th44_1/sky130_eh_sc_hd__th44_1.tcl` and `lib/*.lib`.
