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
| A | 0.007551 | 0.007551 | 0.007390 |
| B | 0.002396 | 0.002340 | 0.002396 |
| C | 0.002299 | 0.002299 | 0.002267 |
| D | 0.002288 | 0.002288 | 0.002204 |

Arcs at input slew 0.122474 ns (each input decides Y from the state its arc starts in; energies are the Liberty's internal energy per transition):

| arc | load pF | delay ns | transition ns | internal energy pJ |
|---|---|---|---|---|
| A↑ → Y↑ | 0.001314 | 0.580384 | 0.477115 | 0.080543 |
| A↑ → Y↑ | 0.023858 | 0.780576 | 0.743463 | 0.082404 |
| A↓ → Y↓ | 0.001314 | 1.478912 | 0.534077 | 0.136961 |
| A↓ → Y↓ | 0.023858 | 1.655422 | 0.662552 | 0.142256 |
| B↑ → Y↑ | 0.001314 | 0.580326 | 0.477114 | 0.084977 |
| B↑ → Y↑ | 0.023858 | 0.780088 | 0.743444 | 0.086939 |
| B↓ → Y↓ | 0.001314 | 1.494278 | 0.533266 | 0.131116 |
| B↓ → Y↓ | 0.023858 | 1.671698 | 0.661423 | 0.136479 |
| C↑ → Y↑ | 0.001314 | 0.630683 | 0.489166 | 0.086311 |
| C↑ → Y↑ | 0.023858 | 0.833568 | 0.753506 | 0.088647 |
| C↓ → Y↓ | 0.001314 | 1.486228 | 0.533690 | 0.132032 |
| C↓ → Y↓ | 0.023858 | 1.664103 | 0.661997 | 0.137357 |
| D↑ → Y↑ | 0.001314 | 0.606598 | 0.487812 | 0.085928 |
| D↑ → Y↑ | 0.023858 | 0.808161 | 0.755326 | 0.088079 |
| D↓ → Y↓ | 0.001314 | 1.376645 | 0.536378 | 0.125886 |
| D↓ → Y↓ | 0.023858 | 1.552457 | 0.663749 | 0.131029 |

Leakage: 0.016691 nW mean over 23 held states (from 0.012815 to 0.025841 nW).

### ss 100 °C 1.60 V

| pin | capacitance pF | rise pF | fall pF |
|---|---|---|---|
| A | 0.007403 | 0.007403 | 0.007247 |
| B | 0.002342 | 0.002293 | 0.002342 |
| C | 0.002249 | 0.002249 | 0.002223 |
| D | 0.002240 | 0.002240 | 0.002153 |

Arcs at input slew 0.122474 ns (each input decides Y from the state its arc starts in; energies are the Liberty's internal energy per transition):

| arc | load pF | delay ns | transition ns | internal energy pJ |
|---|---|---|---|---|
| A↑ → Y↑ | 0.001314 | 0.843618 | 0.654308 | 0.063296 |
| A↑ → Y↑ | 0.023858 | 1.119175 | 1.017750 | 0.064662 |
| A↓ → Y↓ | 0.001314 | 2.110173 | 0.773735 | 0.095053 |
| A↓ → Y↓ | 0.023858 | 2.362639 | 0.981588 | 0.105609 |
| B↑ → Y↑ | 0.001314 | 0.834489 | 0.654291 | 0.067051 |
| B↑ → Y↑ | 0.023858 | 1.108831 | 1.018494 | 0.068486 |
| B↓ → Y↓ | 0.001314 | 2.128578 | 0.773166 | 0.090096 |
| B↓ → Y↓ | 0.023858 | 2.383222 | 0.980460 | 0.100914 |
| C↑ → Y↑ | 0.001314 | 0.929181 | 0.678575 | 0.067650 |
| C↑ → Y↑ | 0.023858 | 1.210148 | 1.045589 | 0.069425 |
| C↓ → Y↓ | 0.001314 | 2.115537 | 0.773630 | 0.090967 |
| C↓ → Y↓ | 0.023858 | 2.371453 | 0.981259 | 0.101597 |
| D↑ → Y↑ | 0.001314 | 0.892372 | 0.679009 | 0.067282 |
| D↑ → Y↑ | 0.023858 | 1.169231 | 1.042182 | 0.068852 |
| D↓ → Y↓ | 0.001314 | 1.956944 | 0.772039 | 0.088469 |
| D↓ → Y↓ | 0.023858 | 2.208171 | 0.976726 | 0.097258 |

Leakage: 0.020230 nW mean over 23 held states (from 0.013367 to 0.035048 nW).

### Layout

![sky130_eh_sc_hd__thand0_1 layout: li1, met1 and the devices](sky130_eh_sc_hd__thand0_1.png)

Generated by `tools/datasheet.tcl` from `cells/sky130_eh_sc_hd__thand0_1/sky130_eh_sc_hd__thand0_1.tcl` and `lib/*.lib`.
