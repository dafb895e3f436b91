# sky130_eh_sc_hd__th24comp_1

**Function.** TH24COMP: set function given as a sum of products. Y goes to 1 when the set function **AC+AD+BC+BD** is true (DATA) and holds 1 until every input is 0 (NULL); from 0 it holds until the set function is true. Symbol: `Y = TH24COMP(A, B, C, D)`; state: Y⁺ = AC+AD+BC+BD + Y·(A+B+C+D).

| A | B | C | D | Y⁺ |
|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 0 |
| 0 | 0 | 0 | 1 | Y (hold) |
| 0 | 0 | 1 | 0 | Y (hold) |
| 0 | 0 | 1 | 1 | Y (hold) |
| 0 | 1 | 0 | 0 | Y (hold) |
| 0 | 1 | 0 | 1 | 1 |
| 0 | 1 | 1 | 0 | 1 |
| 0 | 1 | 1 | 1 | 1 |
| 1 | 0 | 0 | 0 | Y (hold) |
| 1 | 0 | 0 | 1 | 1 |
| 1 | 0 | 1 | 0 | 1 |
| 1 | 0 | 1 | 1 | 1 |
| 1 | 1 | 0 | 0 | Y (hold) |
| 1 | 1 | 0 | 1 | 1 |
| 1 | 1 | 1 | 0 | 1 |
| 1 | 1 | 1 | 1 | 1 |

**Circuit** (from the cell file):

```
TH24comp: set AC+BC+AD+BD = (A+B).(C+D), hold to NULL. Semi-static, 12
devices: (A|B) in series with (C|D) pulls yb down (set); A', B', C', D' in
series pull it up (reset); a long-gate keeper (L 4 um) holds yb.
```

**Devices.** 12 transistors: 6 × `sky130_fd_pr__nfet_01v8`, 6 × `sky130_fd_pr__pfet_01v8_hvt`. The hand-written CDL `cells/sky130_eh_sc_hd__th24comp_1/sky130_eh_sc_hd__th24comp_1.cdl` is the LVS reference; circuit styles in `docs/circuits.md`.

| device | model | drain | gate | source | W um | L um |
|---|---|---|---|---|---|---|
| MNA | sky130_fd_pr__nfet_01v8 | yb | A | x | 0.52 | 0.15 |
| MNB | sky130_fd_pr__nfet_01v8 | yb | B | x | 0.52 | 0.15 |
| MNC | sky130_fd_pr__nfet_01v8 | x | C | VGND | 0.52 | 0.15 |
| MND | sky130_fd_pr__nfet_01v8 | x | D | VGND | 0.52 | 0.15 |
| MNI | sky130_fd_pr__nfet_01v8 | Y | yb | VGND | 0.52 | 0.15 |
| MNK | sky130_fd_pr__nfet_01v8 | yb | Y | VGND | 0.52 | 4.0 |
| MPA | sky130_fd_pr__pfet_01v8_hvt | yb | A | t1 | 0.94 | 0.15 |
| MPB | sky130_fd_pr__pfet_01v8_hvt | t3 | B | VPWR | 0.94 | 0.15 |
| MPC | sky130_fd_pr__pfet_01v8_hvt | t1 | C | t2 | 0.94 | 0.15 |
| MPD | sky130_fd_pr__pfet_01v8_hvt | t2 | D | t3 | 0.94 | 0.15 |
| MPI | sky130_fd_pr__pfet_01v8_hvt | Y | yb | VPWR | 0.94 | 0.15 |
| MPK | sky130_fd_pr__pfet_01v8_hvt | yb | Y | VPWR | 0.94 | 4.0 |

**Size.** 16 sites × 2.72 um = 7.36 × 2.72 um = 20.02 um² (kit composite o22a ((A+B)(C+D)) + or4 + a21o: see `reports/kit_compare.md`).

### tt 25 °C 1.80 V

| pin | capacitance pF | rise pF | fall pF |
|---|---|---|---|
| A | 0.002353 | 0.002351 | 0.002353 |
| B | 0.002356 | 0.002321 | 0.002356 |
| C | 0.002287 | 0.002287 | 0.002249 |
| D | 0.002301 | 0.002301 | 0.002254 |

Arcs at input slew 0.122474 ns (each input decides Y from the state its arc starts in; energies are the Liberty's internal energy per transition):

| arc | load pF | delay ns | transition ns | internal energy pJ |
|---|---|---|---|---|
| A↑ → Y↑ | 0.001314 | 0.614777 | 0.497722 | 0.083751 |
| A↑ → Y↑ | 0.023858 | 0.836957 | 0.793060 | 0.085848 |
| A↓ → Y↓ | 0.001314 | 1.423261 | 0.528360 | 0.124066 |
| A↓ → Y↓ | 0.023858 | 1.596344 | 0.659868 | 0.128959 |
| B↑ → Y↑ | 0.001314 | 0.636586 | 0.508481 | 0.082747 |
| B↑ → Y↑ | 0.023858 | 0.860631 | 0.807087 | 0.084987 |
| B↓ → Y↓ | 0.001314 | 1.526247 | 0.527527 | 0.129437 |
| B↓ → Y↓ | 0.023858 | 1.700645 | 0.656976 | 0.134458 |
| C↑ → Y↑ | 0.001314 | 0.612425 | 0.497596 | 0.081264 |
| C↑ → Y↑ | 0.023858 | 0.835693 | 0.793174 | 0.083443 |
| C↓ → Y↓ | 0.001314 | 1.454894 | 0.530786 | 0.124643 |
| C↓ → Y↓ | 0.023858 | 1.629193 | 0.661495 | 0.129570 |
| D↑ → Y↑ | 0.001314 | 0.624043 | 0.503742 | 0.081331 |
| D↑ → Y↑ | 0.023858 | 0.847942 | 0.799492 | 0.083549 |
| D↓ → Y↓ | 0.001314 | 1.489031 | 0.529102 | 0.126497 |
| D↓ → Y↓ | 0.023858 | 1.663403 | 0.659348 | 0.131455 |

Leakage: 0.016763 nW mean over 22 held states (from 0.012883 to 0.025748 nW).

### ss 100 °C 1.60 V

| pin | capacitance pF | rise pF | fall pF |
|---|---|---|---|
| A | 0.002305 | 0.002305 | 0.002296 |
| B | 0.002304 | 0.002276 | 0.002304 |
| C | 0.002237 | 0.002237 | 0.002200 |
| D | 0.002253 | 0.002253 | 0.002207 |

Arcs at input slew 0.122474 ns (each input decides Y from the state its arc starts in; energies are the Liberty's internal energy per transition):

| arc | load pF | delay ns | transition ns | internal energy pJ |
|---|---|---|---|---|
| A↑ → Y↑ | 0.001314 | 0.886011 | 0.683365 | 0.065640 |
| A↑ → Y↑ | 0.023858 | 1.186988 | 1.076518 | 0.067195 |
| A↓ → Y↓ | 0.001314 | 1.978788 | 0.764382 | 0.086319 |
| A↓ → Y↓ | 0.023858 | 2.229319 | 0.966964 | 0.095178 |
| B↑ → Y↑ | 0.001314 | 0.914893 | 0.694970 | 0.065044 |
| B↑ → Y↑ | 0.023858 | 1.218346 | 1.093581 | 0.066747 |
| B↓ → Y↓ | 0.001314 | 2.127898 | 0.762197 | 0.088377 |
| B↓ → Y↓ | 0.023858 | 2.382308 | 0.963326 | 0.098985 |
| C↑ → Y↑ | 0.001314 | 0.884215 | 0.683350 | 0.063665 |
| C↑ → Y↑ | 0.023858 | 1.187667 | 1.076634 | 0.065294 |
| C↓ → Y↓ | 0.001314 | 2.028582 | 0.763042 | 0.086161 |
| C↓ → Y↓ | 0.023858 | 2.279674 | 0.966359 | 0.095534 |
| D↑ → Y↑ | 0.001314 | 0.898107 | 0.689713 | 0.063743 |
| D↑ → Y↑ | 0.023858 | 1.202363 | 1.085291 | 0.065398 |
| D↓ → Y↓ | 0.001314 | 2.076005 | 0.763099 | 0.086919 |
| D↓ → Y↓ | 0.023858 | 2.329502 | 0.961584 | 0.096840 |

Leakage: 0.019982 nW mean over 22 held states (from 0.013401 to 0.032583 nW).

### Layout

![sky130_eh_sc_hd__th24comp_1 layout: li1, met1 and the devices](sky130_eh_sc_hd__th24comp_1.png)

Generated by `tools/datasheet.tcl` from `cells/sky130_eh_sc_hd__th24comp_1/sky130_eh_sc_hd__th24comp_1.tcl` and `lib/*.lib`.
