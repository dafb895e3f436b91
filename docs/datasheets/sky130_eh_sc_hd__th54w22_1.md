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
| A | 0.002338 | 0.002338 | 0.002334 |
| B | 0.002365 | 0.002365 | 0.002238 |
| C | 0.002278 | 0.002278 | 0.002242 |
| D | 0.002225 | 0.002225 | 0.002169 |

Arcs at input slew 0.122474 ns (each input decides Y from the state its arc starts in; energies are the Liberty's internal energy per transition):

| arc | load pF | delay ns | transition ns | internal energy pJ |
|---|---|---|---|---|
| A↑ → Y↑ | 0.001314 | 0.657922 | 0.507853 | 0.084824 |
| A↑ → Y↑ | 0.023858 | 0.869497 | 0.782704 | 0.087130 |
| A↓ → Y↓ | 0.001314 | 1.298286 | 0.511084 | 0.117735 |
| A↓ → Y↓ | 0.023858 | 1.458616 | 0.637087 | 0.122088 |
| B↑ → Y↑ | 0.001314 | 0.654236 | 0.509042 | 0.083302 |
| B↑ → Y↑ | 0.023858 | 0.866322 | 0.784099 | 0.085603 |
| B↓ → Y↓ | 0.001314 | 1.336004 | 0.513572 | 0.118705 |
| B↓ → Y↓ | 0.023858 | 1.497225 | 0.634686 | 0.123085 |
| C↑ → Y↑ | 0.001314 | 0.658448 | 0.507850 | 0.082545 |
| C↑ → Y↑ | 0.023858 | 0.870903 | 0.782605 | 0.084831 |
| C↓ → Y↓ | 0.001314 | 1.366520 | 0.510627 | 0.120621 |
| C↓ → Y↓ | 0.023858 | 1.528383 | 0.634826 | 0.124984 |
| D↑ → Y↑ | 0.001314 | 0.671287 | 0.512617 | 0.082522 |
| D↑ → Y↑ | 0.023858 | 0.884411 | 0.788919 | 0.084849 |
| D↓ → Y↓ | 0.001314 | 1.379756 | 0.510644 | 0.122665 |
| D↓ → Y↓ | 0.023858 | 1.542113 | 0.634636 | 0.127046 |

Leakage: 0.015085 nW mean over 28 held states (from 0.012402 to 0.024719 nW).

### ss 100 °C 1.60 V

| pin | capacitance pF | rise pF | fall pF |
|---|---|---|---|
| A | 0.002293 | 0.002293 | 0.002281 |
| B | 0.002328 | 0.002328 | 0.002200 |
| C | 0.002227 | 0.002227 | 0.002197 |
| D | 0.002177 | 0.002177 | 0.002125 |

Arcs at input slew 0.122474 ns (each input decides Y from the state its arc starts in; energies are the Liberty's internal energy per transition):

| arc | load pF | delay ns | transition ns | internal energy pJ |
|---|---|---|---|---|
| A↑ → Y↑ | 0.001314 | 0.983301 | 0.717317 | 0.066431 |
| A↑ → Y↑ | 0.023858 | 1.274505 | 1.093410 | 0.068213 |
| A↓ → Y↓ | 0.001314 | 1.814029 | 0.746217 | 0.084586 |
| A↓ → Y↓ | 0.023858 | 2.046607 | 0.939547 | 0.090789 |
| B↑ → Y↑ | 0.001314 | 0.978528 | 0.718197 | 0.065010 |
| B↑ → Y↑ | 0.023858 | 1.270829 | 1.094591 | 0.066768 |
| B↓ → Y↓ | 0.001314 | 1.868036 | 0.747642 | 0.084822 |
| B↓ → Y↓ | 0.023858 | 2.102854 | 0.946345 | 0.091388 |
| C↑ → Y↑ | 0.001314 | 0.987831 | 0.717523 | 0.064687 |
| C↑ → Y↑ | 0.023858 | 1.281504 | 1.093430 | 0.066426 |
| C↓ → Y↓ | 0.001314 | 1.913653 | 0.741843 | 0.085968 |
| C↓ → Y↓ | 0.023858 | 2.149687 | 0.947894 | 0.092847 |
| D↑ → Y↑ | 0.001314 | 1.003042 | 0.723959 | 0.064706 |
| D↑ → Y↑ | 0.023858 | 1.297383 | 1.099682 | 0.066459 |
| D↓ → Y↓ | 0.001314 | 1.931150 | 0.743195 | 0.087336 |
| D↓ → Y↓ | 0.023858 | 2.168222 | 0.947102 | 0.094362 |

Leakage: 0.017771 nW mean over 28 held states (from 0.013402 to 0.031505 nW).

### Layout

![sky130_eh_sc_hd__th54w22_1 layout: li1, met1 and the devices](sky130_eh_sc_hd__th54w22_1.png)

Generated by `tools/datasheet.tcl` from `cells/sky130_eh_sc_hd__th54w22_1/sky130_eh_sc_hd__th54w22_1.tcl` and `lib/*.lib`.
