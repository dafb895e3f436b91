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
| A | 0.002378 | 0.002377 | 0.002378 |
| B | 0.005959 | 0.005959 | 0.005882 |
| C | 0.004859 | 0.004859 | 0.004811 |
| D | 0.004340 | 0.004340 | 0.004278 |

Arcs at input slew 0.122474 ns (each input decides Y from the state its arc starts in; energies are the Liberty's internal energy per transition):

| arc | load pF | delay ns | transition ns | internal energy pJ |
|---|---|---|---|---|
| A↑ → Y↑ | 0.001314 | 0.641163 | 0.500308 | 0.084938 |
| A↑ → Y↑ | 0.023858 | 0.864745 | 0.794419 | 0.087134 |
| A↓ → Y↓ | 0.001314 | 1.452889 | 0.530767 | 0.127244 |
| A↓ → Y↓ | 0.023858 | 1.633355 | 0.664844 | 0.132403 |
| B↑ → Y↑ | 0.001314 | 0.640127 | 0.500345 | 0.079281 |
| B↑ → Y↑ | 0.023858 | 0.864444 | 0.794462 | 0.081501 |
| B↓ → Y↓ | 0.001314 | 1.522318 | 0.527350 | 0.133275 |
| B↓ → Y↓ | 0.023858 | 1.703154 | 0.660314 | 0.138518 |
| C↑ → Y↑ | 0.001314 | 0.640647 | 0.505216 | 0.079092 |
| C↑ → Y↑ | 0.023858 | 0.865422 | 0.799467 | 0.081332 |
| C↓ → Y↓ | 0.001314 | 1.514558 | 0.528771 | 0.133236 |
| C↓ → Y↓ | 0.023858 | 1.696079 | 0.661579 | 0.138450 |
| D↑ → Y↑ | 0.001314 | 0.641236 | 0.505247 | 0.079215 |
| D↑ → Y↑ | 0.023858 | 0.866142 | 0.799494 | 0.081481 |
| D↓ → Y↓ | 0.001314 | 1.526539 | 0.527556 | 0.134764 |
| D↓ → Y↓ | 0.023858 | 1.708692 | 0.659302 | 0.139995 |

Leakage: 0.016758 nW mean over 23 held states (from 0.012823 to 0.026013 nW).

### ss 100 °C 1.60 V

| pin | capacitance pF | rise pF | fall pF |
|---|---|---|---|
| A | 0.002331 | 0.002331 | 0.002319 |
| B | 0.005863 | 0.005863 | 0.005779 |
| C | 0.004793 | 0.004793 | 0.004745 |
| D | 0.004253 | 0.004253 | 0.004194 |

Arcs at input slew 0.122474 ns (each input decides Y from the state its arc starts in; energies are the Liberty's internal energy per transition):

| arc | load pF | delay ns | transition ns | internal energy pJ |
|---|---|---|---|---|
| A↑ → Y↑ | 0.001314 | 0.931241 | 0.683441 | 0.066590 |
| A↑ → Y↑ | 0.023858 | 1.233799 | 1.081919 | 0.068220 |
| A↓ → Y↓ | 0.001314 | 2.054475 | 0.766765 | 0.087523 |
| A↓ → Y↓ | 0.023858 | 2.311917 | 0.971665 | 0.097632 |
| B↑ → Y↑ | 0.001314 | 0.930534 | 0.683547 | 0.062154 |
| B↑ → Y↑ | 0.023858 | 1.235029 | 1.082030 | 0.063805 |
| B↓ → Y↓ | 0.001314 | 2.159309 | 0.764951 | 0.090573 |
| B↓ → Y↓ | 0.023858 | 2.418767 | 0.973934 | 0.102092 |
| C↑ → Y↑ | 0.001314 | 0.925892 | 0.688787 | 0.061996 |
| C↑ → Y↑ | 0.023858 | 1.230809 | 1.087900 | 0.063671 |
| C↓ → Y↓ | 0.001314 | 2.145607 | 0.765183 | 0.090727 |
| C↓ → Y↓ | 0.023858 | 2.406952 | 0.975106 | 0.102021 |
| D↑ → Y↑ | 0.001314 | 0.926792 | 0.688768 | 0.062091 |
| D↑ → Y↑ | 0.023858 | 1.231867 | 1.088020 | 0.063786 |
| D↓ → Y↓ | 0.001314 | 2.160562 | 0.765017 | 0.091583 |
| D↓ → Y↓ | 0.023858 | 2.424049 | 0.973410 | 0.103095 |

Leakage: 0.020111 nW mean over 23 held states (from 0.013369 to 0.034344 nW).

### Layout

![sky130_eh_sc_hd__th34w2_1 layout: li1, met1 and the devices](sky130_eh_sc_hd__th34w2_1.png)

Generated by `tools/datasheet.tcl` from `cells/sky130_eh_sc_hd__th34w2_1/sky130_eh_sc_hd__th34w2_1.tcl` and `lib/*.lib`.
