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
| A | 0.002330 | 0.002330 | 0.002329 |
| B | 0.002418 | 0.002418 | 0.002272 |
| C | 0.002408 | 0.002408 | 0.002268 |
| D | 0.003129 | 0.003129 | 0.003117 |

Arcs at input slew 0.122474 ns (each input decides Y from the state its arc starts in; energies are the Liberty's internal energy per transition):

| arc | load pF | delay ns | transition ns | internal energy pJ |
|---|---|---|---|---|
| A↑ → Y↑ | 0.001314 | 0.753618 | 0.576665 | 0.082711 |
| A↑ → Y↑ | 0.023858 | 0.979476 | 0.873736 | 0.085029 |
| A↓ → Y↓ | 0.001314 | 1.303581 | 0.516882 | 0.118249 |
| A↓ → Y↓ | 0.023858 | 1.472088 | 0.646019 | 0.122803 |
| B↑ → Y↑ | 0.001314 | 0.754725 | 0.578447 | 0.081314 |
| B↑ → Y↑ | 0.023858 | 0.981292 | 0.875405 | 0.083606 |
| B↓ → Y↓ | 0.001314 | 1.353389 | 0.520308 | 0.119701 |
| B↓ → Y↓ | 0.023858 | 1.523569 | 0.647595 | 0.124247 |
| C↑ → Y↑ | 0.001314 | 0.754367 | 0.577336 | 0.080513 |
| C↑ → Y↑ | 0.023858 | 0.980653 | 0.874532 | 0.082754 |
| C↓ → Y↓ | 0.001314 | 1.371547 | 0.518638 | 0.120892 |
| C↓ → Y↓ | 0.023858 | 1.541850 | 0.646928 | 0.125388 |
| D↑ → Y↑ | 0.001314 | 0.760046 | 0.576818 | 0.079864 |
| D↑ → Y↑ | 0.023858 | 0.986019 | 0.873586 | 0.082005 |
| D↓ → Y↓ | 0.001314 | 1.386959 | 0.515291 | 0.123342 |
| D↓ → Y↓ | 0.023858 | 1.556381 | 0.645315 | 0.127698 |

Leakage: 0.015653 nW mean over 30 held states (from 0.012326 to 0.026928 nW).

### ss 100 °C 1.60 V

| pin | capacitance pF | rise pF | fall pF |
|---|---|---|---|
| A | 0.002286 | 0.002286 | 0.002276 |
| B | 0.002384 | 0.002384 | 0.002235 |
| C | 0.002376 | 0.002376 | 0.002232 |
| D | 0.003078 | 0.003078 | 0.003071 |

Arcs at input slew 0.122474 ns (each input decides Y from the state its arc starts in; energies are the Liberty's internal energy per transition):

| arc | load pF | delay ns | transition ns | internal energy pJ |
|---|---|---|---|---|
| A↑ → Y↑ | 0.001314 | 1.144558 | 0.807742 | 0.064744 |
| A↑ → Y↑ | 0.023858 | 1.453659 | 1.207733 | 0.066587 |
| A↓ → Y↓ | 0.001314 | 1.821533 | 0.749626 | 0.084814 |
| A↓ → Y↓ | 0.023858 | 2.058158 | 0.949843 | 0.091315 |
| B↑ → Y↑ | 0.001314 | 1.144492 | 0.809348 | 0.063283 |
| B↑ → Y↑ | 0.023858 | 1.454958 | 1.209384 | 0.065072 |
| B↓ → Y↓ | 0.001314 | 1.884434 | 0.748462 | 0.085063 |
| B↓ → Y↓ | 0.023858 | 2.123074 | 0.951590 | 0.092031 |
| C↑ → Y↑ | 0.001314 | 1.152861 | 0.808181 | 0.062903 |
| C↑ → Y↑ | 0.023858 | 1.463035 | 1.207676 | 0.064643 |
| C↓ → Y↓ | 0.001314 | 1.915884 | 0.746680 | 0.085812 |
| C↓ → Y↓ | 0.023858 | 2.156006 | 0.951727 | 0.092978 |
| D↑ → Y↑ | 0.001314 | 1.164446 | 0.807620 | 0.062705 |
| D↑ → Y↑ | 0.023858 | 1.474757 | 1.206944 | 0.064384 |
| D↓ → Y↓ | 0.001314 | 1.945669 | 0.747390 | 0.087670 |
| D↓ → Y↓ | 0.023858 | 2.187080 | 0.952377 | 0.095010 |

Leakage: 0.018287 nW mean over 30 held states (from 0.013399 to 0.031824 nW).

### Layout

![sky130_eh_sc_hd__th44_1 layout: li1, met1 and the devices](sky130_eh_sc_hd__th44_1.png)

Generated by `tools/datasheet.tcl` from `cells/sky130_eh_sc_hd__th44_1/sky130_eh_sc_hd__th44_1.tcl` and `lib/*.lib`.
