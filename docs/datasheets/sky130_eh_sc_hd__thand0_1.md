# sky130_eh_sc_hd__thand0_1

**Function.** THAND0: set function given as a sum of products. Y goes to 1 when the set function **AB+AD+BC** is true (DATA) and holds 1 until every input is 0 (NULL); from 0 it holds until the set function is true. Symbol: `Y = THAND0(A, B, C, D)`; state: Y⁺ = AB+AD+BC + Y·(A+B+C+D).

| A | B | C | D | Y⁺ |
|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 0 |
| 0 | 0 | 0 | 1 | Y (hold) |
| 0 | 0 | 1 | 0 | Y (hold) |
| 0 | 0 | 1 | 1 | Y (hold) |
| 0 | 1 | 0 | 0 | Y (hold) |
| 0 | 1 | 0 | 1 | Y (hold) |
| 0 | 1 | 1 | 0 | 1 |
| 0 | 1 | 1 | 1 | 1 |
| 1 | 0 | 0 | 0 | Y (hold) |
| 1 | 0 | 0 | 1 | 1 |
| 1 | 0 | 1 | 0 | Y (hold) |
| 1 | 0 | 1 | 1 | 1 |
| 1 | 1 | 0 | 0 | 1 |
| 1 | 1 | 0 | 1 | 1 |
| 1 | 1 | 1 | 0 | 1 |
| 1 | 1 | 1 | 1 | 1 |

**Circuit** (from the cell file):

```
THand0: set AB+BC+AD = B.(A+C) + A.D, hold to NULL. Semi-static: B in
series with (A|A|C) and A in series with D pull yb down (set); A', B', C',
D' in series pull it up (reset, four deep); a long-gate keeper (L 4 um)
holds yb; an inverter drives Y.
The n row is one diffusion chain only if every node but its two ends has
even degree; B.(A+C)+A.D alone leaves four odd nodes with the keeper and
the inverter, so A between m and VGND is doubled (MNA1, MNA1B in parallel,
one poly bridge). The p row pairs every gate column with a dummy pfet on
VPWR (source = drain) where the reset stack needs no device.
```

**Devices.** 16 transistors (2 of them dummies: source = drain, no function): 8 × `sky130_fd_pr__nfet_01v8`, 8 × `sky130_fd_pr__pfet_01v8_hvt`. The hand-written CDL `cells/sky130_eh_sc_hd__thand0_1/sky130_eh_sc_hd__thand0_1.cdl` is the LVS reference; circuit styles in `docs/circuits.md`.

| device | model | drain | gate | source | W um | L um |
|---|---|---|---|---|---|---|
| MNA1 | sky130_fd_pr__nfet_01v8 | m | A | VGND | 0.52 | 0.15 |
| MNA1B | sky130_fd_pr__nfet_01v8 | m | A | VGND | 0.52 | 0.15 |
| MNA2 | sky130_fd_pr__nfet_01v8 | yb | A | x | 0.52 | 0.15 |
| MNB | sky130_fd_pr__nfet_01v8 | yb | B | m | 0.52 | 0.15 |
| MNC | sky130_fd_pr__nfet_01v8 | m | C | VGND | 0.52 | 0.15 |
| MND | sky130_fd_pr__nfet_01v8 | x | D | VGND | 0.52 | 0.15 |
| MNI | sky130_fd_pr__nfet_01v8 | Y | yb | VGND | 0.52 | 0.15 |
| MNK | sky130_fd_pr__nfet_01v8 | yb | Y | VGND | 0.52 | 4.0 |
| MPA | sky130_fd_pr__pfet_01v8_hvt | t1 | A | t2 | 0.94 | 0.15 |
| MPAX | sky130_fd_pr__pfet_01v8_hvt | VPWR | A | VPWR | 0.94 | 0.15 |
| MPAY | sky130_fd_pr__pfet_01v8_hvt | VPWR | A | VPWR | 0.94 | 0.15 |
| MPB | sky130_fd_pr__pfet_01v8_hvt | t2 | B | t3 | 0.94 | 0.15 |
| MPC | sky130_fd_pr__pfet_01v8_hvt | t3 | C | VPWR | 0.94 | 0.15 |
| MPD | sky130_fd_pr__pfet_01v8_hvt | yb | D | t1 | 0.94 | 0.15 |
| MPI | sky130_fd_pr__pfet_01v8_hvt | Y | yb | VPWR | 0.94 | 0.15 |
| MPK | sky130_fd_pr__pfet_01v8_hvt | yb | Y | VPWR | 0.94 | 4.0 |

**Size.** 18 sites × 2.72 um = 8.28 × 2.72 um = 22.52 um² (kit composite a22o (AB+BC) + a21o (AD + it) + or4 + a21o: see `reports/kit_compare.md`).

### tt 25 °C 1.80 V

| pin | capacitance pF | rise pF | fall pF |
|---|---|---|---|
| A | 0.007181 | 0.007181 | 0.006981 |
| B | 0.002349 | 0.002308 | 0.002349 |
| C | 0.002288 | 0.002288 | 0.002239 |
| D | 0.002224 | 0.002224 | 0.002140 |

Arcs at input slew 0.122474 ns (each input decides Y from the state its arc starts in; energies are the Liberty's internal energy per transition):

| arc | load pF | delay ns | transition ns | internal energy pJ |
|---|---|---|---|---|
| A↑ → Y↑ | 0.001314 | 0.624140 | 0.509239 | 0.086009 |
| A↑ → Y↑ | 0.023858 | 0.831823 | 0.789377 | 0.087997 |
| A↓ → Y↓ | 0.001314 | 1.600105 | 0.575149 | 0.141168 |
| A↓ → Y↓ | 0.023858 | 1.783804 | 0.707061 | 0.146906 |
| B↑ → Y↑ | 0.001314 | 0.625368 | 0.509363 | 0.090600 |
| B↑ → Y↑ | 0.023858 | 0.832812 | 0.789498 | 0.092694 |
| B↓ → Y↓ | 0.001314 | 1.623024 | 0.573910 | 0.135431 |
| B↓ → Y↓ | 0.023858 | 1.807590 | 0.706325 | 0.141290 |
| C↑ → Y↑ | 0.001314 | 0.678860 | 0.521513 | 0.091847 |
| C↑ → Y↑ | 0.023858 | 0.889869 | 0.805734 | 0.094332 |
| C↓ → Y↓ | 0.001314 | 1.612916 | 0.573528 | 0.136144 |
| C↓ → Y↓ | 0.023858 | 1.798020 | 0.706854 | 0.141953 |
| D↑ → Y↑ | 0.001314 | 0.654137 | 0.522741 | 0.091540 |
| D↑ → Y↑ | 0.023858 | 0.863572 | 0.805114 | 0.093795 |
| D↓ → Y↓ | 0.001314 | 1.510772 | 0.575799 | 0.130716 |
| D↓ → Y↓ | 0.023858 | 1.694265 | 0.709274 | 0.136338 |

Leakage: 0.016743 nW mean over 23 held states (from 0.012818 to 0.025878 nW).

### ss 100 °C 1.60 V

| pin | capacitance pF | rise pF | fall pF |
|---|---|---|---|
| A | 0.007034 | 0.007034 | 0.006833 |
| B | 0.002289 | 0.002261 | 0.002289 |
| C | 0.002239 | 0.002239 | 0.002194 |
| D | 0.002174 | 0.002174 | 0.002081 |

Arcs at input slew 0.122474 ns (each input decides Y from the state its arc starts in; energies are the Liberty's internal energy per transition):

| arc | load pF | delay ns | transition ns | internal energy pJ |
|---|---|---|---|---|
| A↑ → Y↑ | 0.001314 | 0.900955 | 0.693622 | 0.067557 |
| A↑ → Y↑ | 0.023858 | 1.185267 | 1.068505 | 0.069044 |
| A↓ → Y↓ | 0.001314 | 2.281646 | 0.826728 | 0.092221 |
| A↓ → Y↓ | 0.023858 | 2.542315 | 1.035256 | 0.107224 |
| B↑ → Y↑ | 0.001314 | 0.893487 | 0.693633 | 0.071428 |
| B↑ → Y↑ | 0.023858 | 1.176845 | 1.069221 | 0.072981 |
| B↓ → Y↓ | 0.001314 | 2.312475 | 0.827534 | 0.086904 |
| B↓ → Y↓ | 0.023858 | 2.574293 | 1.035487 | 0.102535 |
| C↑ → Y↑ | 0.001314 | 0.994780 | 0.719263 | 0.071981 |
| C↑ → Y↑ | 0.023858 | 1.284962 | 1.097609 | 0.073904 |
| C↓ → Y↓ | 0.001314 | 2.297079 | 0.827499 | 0.087811 |
| C↓ → Y↓ | 0.023858 | 2.560287 | 1.035678 | 0.103116 |
| D↑ → Y↑ | 0.001314 | 0.956422 | 0.715969 | 0.071655 |
| D↑ → Y↑ | 0.023858 | 1.242997 | 1.095861 | 0.073355 |
| D↓ → Y↓ | 0.001314 | 2.147758 | 0.828615 | 0.086963 |
| D↓ → Y↓ | 0.023858 | 2.408296 | 1.034015 | 0.099681 |

Leakage: 0.020223 nW mean over 23 held states (from 0.013364 to 0.035019 nW).

### Layout

![sky130_eh_sc_hd__thand0_1 layout: li1, met1 and the devices](sky130_eh_sc_hd__thand0_1.png)

Generated by `tools/datasheet.tcl` from `cells/sky130_eh_sc_hd__thand0_1/sky130_eh_sc_hd__thand0_1.tcl` and `lib/*.lib`.
