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

**Circuit** (from the cell file):

```
TH44: threshold 4 of A B C D with hysteresis (a 4-input C-element).
Semi-static, 12 devices: A.B.C.D in series pull yb down (set), A'.B'.C'.D'
in series pull it up (reset), a keeper inverter with long gates (L 4 um,
gate Y) holds yb, an inverter drives Y. Keeper length from the reset stack
at sf (yb 1.26 V at L 4, 0.74 V at L 3).
```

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
| A↑ → Y↑ | 0.001314 | 0.717374 | 0.543303 | 0.081806 |
| A↑ → Y↑ | 0.023858 | 0.929305 | 0.821368 | 0.084022 |
| A↓ → Y↓ | 0.001314 | 1.227637 | 0.501272 | 0.115787 |
| A↓ → Y↓ | 0.023858 | 1.385712 | 0.626188 | 0.120048 |
| B↑ → Y↑ | 0.001314 | 0.718228 | 0.544943 | 0.080486 |
| B↑ → Y↑ | 0.023858 | 0.930775 | 0.823257 | 0.082664 |
| B↓ → Y↓ | 0.001314 | 1.280487 | 0.501473 | 0.117422 |
| B↓ → Y↓ | 0.023858 | 1.440197 | 0.627651 | 0.121689 |
| C↑ → Y↑ | 0.001314 | 0.719195 | 0.543273 | 0.079609 |
| C↑ → Y↑ | 0.023858 | 0.931406 | 0.821612 | 0.081734 |
| C↓ → Y↓ | 0.001314 | 1.300141 | 0.501557 | 0.118813 |
| C↓ → Y↓ | 0.023858 | 1.459693 | 0.626410 | 0.123049 |
| D↑ → Y↑ | 0.001314 | 0.722570 | 0.543318 | 0.079238 |
| D↑ → Y↑ | 0.023858 | 0.934906 | 0.821413 | 0.081322 |
| D↓ → Y↓ | 0.001314 | 1.312121 | 0.499633 | 0.120748 |
| D↓ → Y↓ | 0.023858 | 1.471965 | 0.624987 | 0.124930 |

Leakage: 0.015630 nW mean over 30 held states (from 0.012292 to 0.026895 nW).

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
| A↑ → Y↑ | 0.001314 | 1.095182 | 0.774334 | 0.064114 |
| A↑ → Y↑ | 0.023858 | 1.389242 | 1.152937 | 0.065886 |
| A↓ → Y↓ | 0.001314 | 1.720590 | 0.726120 | 0.084342 |
| A↓ → Y↓ | 0.023858 | 1.952025 | 0.927735 | 0.089731 |
| B↑ → Y↑ | 0.001314 | 1.095733 | 0.775882 | 0.062735 |
| B↑ → Y↑ | 0.023858 | 1.391125 | 1.154577 | 0.064449 |
| B↓ → Y↓ | 0.001314 | 1.789515 | 0.727680 | 0.084883 |
| B↓ → Y↓ | 0.023858 | 2.021908 | 0.930114 | 0.090623 |
| C↑ → Y↑ | 0.001314 | 1.105050 | 0.774584 | 0.062340 |
| C↑ → Y↑ | 0.023858 | 1.400555 | 1.152599 | 0.064007 |
| C↓ → Y↓ | 0.001314 | 1.823276 | 0.727512 | 0.085877 |
| C↓ → Y↓ | 0.023858 | 2.056503 | 0.925413 | 0.091767 |
| D↑ → Y↑ | 0.001314 | 1.112775 | 0.774403 | 0.062300 |
| D↑ → Y↑ | 0.023858 | 1.408760 | 1.151969 | 0.063960 |
| D↓ → Y↓ | 0.001314 | 1.845369 | 0.725763 | 0.087365 |
| D↓ → Y↓ | 0.023858 | 2.080078 | 0.923781 | 0.093367 |

Leakage: 0.018287 nW mean over 30 held states (from 0.013397 to 0.031822 nW).

### Layout

![sky130_eh_sc_hd__th44_1 layout: li1, met1 and the devices](sky130_eh_sc_hd__th44_1.png)

Generated by `tools/datasheet.tcl` from `cells/sky130_eh_sc_hd__th44_1/sky130_eh_sc_hd__th44_1.tcl` and `lib/*.lib`.
