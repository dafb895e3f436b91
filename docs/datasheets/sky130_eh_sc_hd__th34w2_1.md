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

**Circuit** (from the cell file):

```
TH34w2: threshold 3 of A B C D with weights 2 1 1 1, hysteresis: set
AB+AC+AD+BCD = A.(B+C+D) + B.C.D, hold to NULL. Semi-static: A in series
with (B|C|D), parallel to B.C.D in series, pulls yb down (set, 7 nfets);
A', B', C', D' in series pull it up (reset, four deep); a long-gate keeper
(L 4 um) holds yb; an inverter drives Y. The p halves of the doubled B, C
and D gate columns are dummy pfets on VPWR (source = drain).
```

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
| B | 0.005774 | 0.005774 | 0.005742 |
| C | 0.005358 | 0.005358 | 0.005326 |
| D | 0.004283 | 0.004283 | 0.004236 |

Arcs at input slew 0.122474 ns (each input decides Y from the state its arc starts in; energies are the Liberty's internal energy per transition):

| arc | load pF | delay ns | transition ns | internal energy pJ |
|---|---|---|---|---|
| A↑ → Y↑ | 0.001314 | 0.617369 | 0.477738 | 0.083725 |
| A↑ → Y↑ | 0.023858 | 0.827234 | 0.752948 | 0.085973 |
| A↓ → Y↓ | 0.001314 | 1.423700 | 0.527750 | 0.126908 |
| A↓ → Y↓ | 0.023858 | 1.599894 | 0.651506 | 0.132016 |
| B↑ → Y↑ | 0.001314 | 0.614026 | 0.477563 | 0.077480 |
| B↑ → Y↑ | 0.023858 | 0.824560 | 0.752879 | 0.079747 |
| B↓ → Y↓ | 0.001314 | 1.491680 | 0.528030 | 0.133361 |
| B↓ → Y↓ | 0.023858 | 1.668705 | 0.654295 | 0.138563 |
| C↑ → Y↑ | 0.001314 | 0.620743 | 0.483098 | 0.078153 |
| C↑ → Y↑ | 0.023858 | 0.831892 | 0.758570 | 0.080446 |
| C↓ → Y↓ | 0.001314 | 1.503757 | 0.527377 | 0.133683 |
| C↓ → Y↓ | 0.023858 | 1.681119 | 0.652972 | 0.138878 |
| D↑ → Y↑ | 0.001314 | 0.618028 | 0.483101 | 0.078041 |
| D↑ → Y↑ | 0.023858 | 0.829071 | 0.758546 | 0.080324 |
| D↓ → Y↓ | 0.001314 | 1.507592 | 0.527589 | 0.135210 |
| D↓ → Y↓ | 0.023858 | 1.685534 | 0.652402 | 0.140416 |

Leakage: 0.016704 nW mean over 23 held states (from 0.012828 to 0.025882 nW).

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
| A↑ → Y↑ | 0.001314 | 0.903340 | 0.664488 | 0.065689 |
| A↑ → Y↑ | 0.023858 | 1.191074 | 1.037831 | 0.067356 |
| A↓ → Y↓ | 0.001314 | 2.017955 | 0.767064 | 0.088444 |
| A↓ → Y↓ | 0.023858 | 2.272268 | 0.963979 | 0.097769 |
| B↑ → Y↑ | 0.001314 | 0.898615 | 0.664289 | 0.060780 |
| B↑ → Y↑ | 0.023858 | 1.188209 | 1.037948 | 0.062471 |
| B↓ → Y↓ | 0.001314 | 2.118936 | 0.767196 | 0.092027 |
| B↓ → Y↓ | 0.023858 | 2.375352 | 0.970680 | 0.102564 |
| C↑ → Y↑ | 0.001314 | 0.904115 | 0.670309 | 0.061320 |
| C↑ → Y↑ | 0.023858 | 1.194120 | 1.043833 | 0.063038 |
| C↓ → Y↓ | 0.001314 | 2.134981 | 0.764591 | 0.091989 |
| C↓ → Y↓ | 0.023858 | 2.393367 | 0.969949 | 0.102721 |
| D↑ → Y↑ | 0.001314 | 0.899425 | 0.670174 | 0.061219 |
| D↑ → Y↑ | 0.023858 | 1.189389 | 1.044055 | 0.062934 |
| D↓ → Y↓ | 0.001314 | 2.136189 | 0.764445 | 0.093060 |
| D↓ → Y↓ | 0.023858 | 2.396854 | 0.969731 | 0.103815 |

Leakage: 0.020116 nW mean over 23 held states (from 0.013396 to 0.034294 nW).

### Layout

![sky130_eh_sc_hd__th34w2_1 layout: li1, met1 and the devices](sky130_eh_sc_hd__th34w2_1.png)

Generated by `tools/datasheet.tcl` from `cells/sky130_eh_sc_hd__th34w2_1/sky130_eh_sc_hd__th34w2_1.tcl` and `lib/*.lib`.
