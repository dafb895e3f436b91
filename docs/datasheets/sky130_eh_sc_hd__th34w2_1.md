# sky130_eh_sc_hd__th34w2_1

**Function.** TH34W2: weighted inputs A×2, B, C, D, threshold 3. Y goes to 1 when the set function **AB+AC+AD+BCD** is true (DATA) and holds 1 until every input is 0 (NULL); from 0 it holds until the set function is true. Symbol: `Y = TH34W2(A, B, C, D)`; state: Y⁺ = AB+AC+AD+BCD + Y·(A+B+C+D).

| A | B | C | D | Y⁺ |
|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 0 |
| 0 | 0 | 0 | 1 | Y (hold) |
| 0 | 0 | 1 | 0 | Y (hold) |
| 0 | 0 | 1 | 1 | Y (hold) |
| 0 | 1 | 0 | 0 | Y (hold) |
| 0 | 1 | 0 | 1 | Y (hold) |
| 0 | 1 | 1 | 0 | Y (hold) |
| 0 | 1 | 1 | 1 | 1 |
| 1 | 0 | 0 | 0 | Y (hold) |
| 1 | 0 | 0 | 1 | 1 |
| 1 | 0 | 1 | 0 | 1 |
| 1 | 0 | 1 | 1 | 1 |
| 1 | 1 | 0 | 0 | 1 |
| 1 | 1 | 0 | 1 | 1 |
| 1 | 1 | 1 | 0 | 1 |
| 1 | 1 | 1 | 1 | 1 |

**Devices.** 18 transistors (3 of them dummies: source = drain, no function): 9 × `sky130_fd_pr__nfet_01v8`, 9 × `sky130_fd_pr__pfet_01v8_hvt`. The hand-written CDL `cells/sky130_eh_sc_hd__th34w2_1/sky130_eh_sc_hd__th34w2_1.cdl` is the LVS reference; circuit styles in `docs/circuits.md`.

| device | model | drain | gate | source | W um | L um |
|---|---|---|---|---|---|---|
| MNA | sky130_fd_pr__nfet_01v8 | yb | A | m | 0.52 | 0.15 |
| MNB1 | sky130_fd_pr__nfet_01v8 | m | B | VGND | 0.52 | 0.15 |
| MNB2 | sky130_fd_pr__nfet_01v8 | yb | B | x1 | 0.52 | 0.15 |
| MNC1 | sky130_fd_pr__nfet_01v8 | m | C | VGND | 0.52 | 0.15 |
| MNC2 | sky130_fd_pr__nfet_01v8 | x1 | C | x2 | 0.52 | 0.15 |
| MND1 | sky130_fd_pr__nfet_01v8 | m | D | VGND | 0.52 | 0.15 |
| MND2 | sky130_fd_pr__nfet_01v8 | x2 | D | VGND | 0.52 | 0.15 |
| MNI | sky130_fd_pr__nfet_01v8 | Y | yb | VGND | 0.52 | 0.15 |
| MNK | sky130_fd_pr__nfet_01v8 | yb | Y | VGND | 0.52 | 4.0 |
| MPA | sky130_fd_pr__pfet_01v8_hvt | yb | A | t1 | 0.94 | 0.15 |
| MPB | sky130_fd_pr__pfet_01v8_hvt | t1 | B | t2 | 0.94 | 0.15 |
| MPBX | sky130_fd_pr__pfet_01v8_hvt | VPWR | B | VPWR | 0.94 | 0.15 |
| MPC | sky130_fd_pr__pfet_01v8_hvt | t2 | C | t3 | 0.94 | 0.15 |
| MPCX | sky130_fd_pr__pfet_01v8_hvt | VPWR | C | VPWR | 0.94 | 0.15 |
| MPD | sky130_fd_pr__pfet_01v8_hvt | t3 | D | VPWR | 0.94 | 0.15 |
| MPDX | sky130_fd_pr__pfet_01v8_hvt | VPWR | D | VPWR | 0.94 | 0.15 |
| MPI | sky130_fd_pr__pfet_01v8_hvt | Y | yb | VPWR | 0.94 | 0.15 |
| MPK | sky130_fd_pr__pfet_01v8_hvt | yb | Y | VPWR | 0.94 | 4.0 |

**Size.** 19 sites × 2.72 um = 8.74 × 2.72 um = 23.77 um² (kit composite o31a (A(B+C+D)) + a31o (BCD + it) + or4 + a21o: see `reports/kit_compare.md`).

### tt 25 °C 1.80 V

| pin | capacitance pF | rise pF | fall pF |
|---|---|---|---|
| A | 0.002357 | 0.002348 | 0.002357 |
| B | 0.005774 | 0.005774 | 0.005743 |
| C | 0.005358 | 0.005358 | 0.005326 |
| D | 0.004283 | 0.004283 | 0.004236 |

Arcs at input slew 0.122474 ns (each input decides Y from the state its arc starts in; energies are the Liberty's internal energy per transition):

| arc | load pF | delay ns | transition ns | internal energy pJ |
|---|---|---|---|---|
| A↑ → Y↑ | 0.001314 | 0.617369 | 0.477738 | 0.083725 |
| A↑ → Y↑ | 0.023858 | 0.827234 | 0.752947 | 0.085962 |
| A↓ → Y↓ | 0.001314 | 1.423535 | 0.527752 | 0.127220 |
| A↓ → Y↓ | 0.023858 | 1.601134 | 0.655198 | 0.132057 |
| B↑ → Y↑ | 0.001314 | 0.614026 | 0.477563 | 0.077481 |
| B↑ → Y↑ | 0.023858 | 0.824560 | 0.752878 | 0.079736 |
| B↓ → Y↓ | 0.001314 | 1.491526 | 0.528036 | 0.133736 |
| B↓ → Y↓ | 0.023858 | 1.670086 | 0.652742 | 0.138611 |
| C↑ → Y↑ | 0.001314 | 0.620743 | 0.483098 | 0.078154 |
| C↑ → Y↑ | 0.023858 | 0.831892 | 0.758570 | 0.080434 |
| C↓ → Y↓ | 0.001314 | 1.503600 | 0.527377 | 0.134071 |
| C↓ → Y↓ | 0.023858 | 1.682552 | 0.652904 | 0.138927 |
| D↑ → Y↑ | 0.001314 | 0.618028 | 0.483101 | 0.078041 |
| D↑ → Y↑ | 0.023858 | 0.829071 | 0.758546 | 0.080313 |
| D↓ → Y↓ | 0.001314 | 1.507436 | 0.527589 | 0.135602 |
| D↓ → Y↓ | 0.023858 | 1.686843 | 0.652847 | 0.140465 |

Leakage: 0.016710 nW mean over 23 held states (from 0.012828 to 0.025904 nW).

### ss 100 °C 1.60 V

| pin | capacitance pF | rise pF | fall pF |
|---|---|---|---|
| A | 0.002301 | 0.002301 | 0.002299 |
| B | 0.005680 | 0.005680 | 0.005642 |
| C | 0.005289 | 0.005289 | 0.005254 |
| D | 0.004197 | 0.004197 | 0.004150 |

Arcs at input slew 0.122474 ns (each input decides Y from the state its arc starts in; energies are the Liberty's internal energy per transition):

| arc | load pF | delay ns | transition ns | internal energy pJ |
|---|---|---|---|---|
| A↑ → Y↑ | 0.001314 | 0.903340 | 0.664488 | 0.065664 |
| A↑ → Y↑ | 0.023858 | 1.191074 | 1.037831 | 0.067265 |
| A↓ → Y↓ | 0.001314 | 2.018031 | 0.766695 | 0.095044 |
| A↓ → Y↓ | 0.023858 | 2.272380 | 0.963217 | 0.099135 |
| B↑ → Y↑ | 0.001314 | 0.898615 | 0.664289 | 0.060756 |
| B↑ → Y↑ | 0.023858 | 1.188209 | 1.037948 | 0.062380 |
| B↓ → Y↓ | 0.001314 | 2.118666 | 0.766560 | 0.099959 |
| B↓ → Y↓ | 0.023858 | 2.375314 | 0.971901 | 0.104219 |
| C↑ → Y↑ | 0.001314 | 0.904115 | 0.670309 | 0.061294 |
| C↑ → Y↑ | 0.023858 | 1.194120 | 1.043833 | 0.062944 |
| C↓ → Y↓ | 0.001314 | 2.135202 | 0.765302 | 0.100160 |
| C↓ → Y↓ | 0.023858 | 2.393333 | 0.971123 | 0.104433 |
| D↑ → Y↑ | 0.001314 | 0.899425 | 0.670174 | 0.061194 |
| D↑ → Y↑ | 0.023858 | 1.189389 | 1.044055 | 0.062841 |
| D↓ → Y↓ | 0.001314 | 2.136420 | 0.765326 | 0.101248 |
| D↓ → Y↓ | 0.023858 | 2.396823 | 0.970894 | 0.105538 |

Leakage: 0.020113 nW mean over 23 held states (from 0.013388 to 0.034308 nW).

### Layout

![sky130_eh_sc_hd__th34w2_1 layout: li1, met1 and the devices](sky130_eh_sc_hd__th34w2_1.png)

Generated by `tools/datasheet.tcl` from `cells/sky130_eh_sc_hd__th34w2_1/sky130_eh_sc_hd__th34w2_1.tcl` and `lib/*.lib`.
