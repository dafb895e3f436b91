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
| A↑ → Y↑ | 0.001314 | 0.657922 | 0.507853 | 0.084822 |
| A↑ → Y↑ | 0.023858 | 0.869497 | 0.782704 | 0.087114 |
| A↓ → Y↓ | 0.001314 | 1.298225 | 0.510790 | 0.117695 |
| A↓ → Y↓ | 0.023858 | 1.458673 | 0.636696 | 0.122082 |
| B↑ → Y↑ | 0.001314 | 0.654236 | 0.509042 | 0.083382 |
| B↑ → Y↑ | 0.023858 | 0.866322 | 0.784099 | 0.085666 |
| B↓ → Y↓ | 0.001314 | 1.335907 | 0.513644 | 0.118729 |
| B↓ → Y↓ | 0.023858 | 1.497386 | 0.634689 | 0.123148 |
| C↑ → Y↑ | 0.001314 | 0.658448 | 0.507850 | 0.082547 |
| C↑ → Y↑ | 0.023858 | 0.870903 | 0.782605 | 0.084820 |
| C↓ → Y↓ | 0.001314 | 1.366491 | 0.510861 | 0.120579 |
| C↓ → Y↓ | 0.023858 | 1.528457 | 0.635006 | 0.124978 |
| D↑ → Y↑ | 0.001314 | 0.671287 | 0.512617 | 0.082524 |
| D↑ → Y↑ | 0.023858 | 0.884411 | 0.788919 | 0.084836 |
| D↓ → Y↓ | 0.001314 | 1.379631 | 0.510534 | 0.122622 |
| D↓ → Y↓ | 0.023858 | 1.542165 | 0.634547 | 0.127040 |

Leakage: 0.015086 nW mean over 28 held states (from 0.012403 to 0.024725 nW).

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
| A↑ → Y↑ | 0.001314 | 0.983301 | 0.717317 | 0.066385 |
| A↑ → Y↑ | 0.023858 | 1.274505 | 1.093410 | 0.068101 |
| A↓ → Y↓ | 0.001314 | 1.813388 | 0.744836 | 0.087811 |
| A↓ → Y↓ | 0.023858 | 2.046599 | 0.939529 | 0.091346 |
| B↑ → Y↑ | 0.001314 | 0.978528 | 0.718197 | 0.064994 |
| B↑ → Y↑ | 0.023858 | 1.270829 | 1.094591 | 0.066688 |
| B↓ → Y↓ | 0.001314 | 1.867493 | 0.747389 | 0.088472 |
| B↓ → Y↓ | 0.023858 | 2.102846 | 0.946375 | 0.092064 |
| C↑ → Y↑ | 0.001314 | 0.987831 | 0.717523 | 0.064653 |
| C↑ → Y↑ | 0.023858 | 1.281504 | 1.093430 | 0.066326 |
| C↓ → Y↓ | 0.001314 | 1.912907 | 0.742623 | 0.089915 |
| C↓ → Y↓ | 0.023858 | 2.149679 | 0.947922 | 0.093536 |
| D↑ → Y↑ | 0.001314 | 1.003042 | 0.723959 | 0.064668 |
| D↑ → Y↑ | 0.023858 | 1.297383 | 1.099682 | 0.066353 |
| D↓ → Y↓ | 0.001314 | 1.930474 | 0.742700 | 0.091421 |
| D↓ → Y↓ | 0.023858 | 2.168214 | 0.947129 | 0.095077 |

Leakage: 0.017771 nW mean over 28 held states (from 0.013404 to 0.031506 nW).

### Layout

![sky130_eh_sc_hd__th54w22_1 layout: li1, met1 and the devices](sky130_eh_sc_hd__th54w22_1.png)

Generated by `tools/datasheet.tcl` from `cells/sky130_eh_sc_hd__th54w22_1/sky130_eh_sc_hd__th54w22_1.tcl` and `lib/*.lib`.
