# sky130_eh_sc_hd__th44ndr_1

**Function.** TH44NDR: weighted inputs A, B, C, D, threshold 4. Y goes to 1 when the set function **ABCD** is true (DATA) and holds 1 until every input is 0 (NULL); from 0 it holds until the set function is true. Symbol: `Y = TH44NDR(A, B, C, D)`; state: Y⁺ = ABCD + Y·(A+B+C+D).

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
TH44 as an inverted MOS-NDR C-element (after Nunez, Avedillo, Quintana,
"Compact and Power Efficient MOS-NDR Muller C-elements"): one long input
pfet per input in parallel pulls yb up; a MOS-NDR load pulls it down; an
inverter drives Y = not yb (yb is low when Y = 1, as in every cell).
MOS-NDR load, biased from the rails inside the cell (no bias pin):
  MN1  yb -> VGND, gate Y: the output inverter is the NDR's sense stage;
       MN1 conducts while yb is below the inverter threshold and stops
       once Y falls: the peak;
  MNB  yb -> VGND, gate hi, long: the valley current (a current source),
       which pulls yb down when every input pfet is off;
  MPH, MNL  tie-high: MNL a diode (lo to ~0 V), MPH on, hi = VPWR.
Design window: NDR peak / one input pfet current between N-1 = 3 and N = 4.
The row template straps each column's n and p gate: the input columns carry
dummy nfets (source = drain = VGND), the hi and Y columns dummy pfets on
VPWR; a dummy takes its partner's L (a column of two lengths leaves a poly
notch at the strap).
```

**MOS-NDR load, DC sweep** (the extracted cell, every input high so the input pfets are off, yb forced from 0 to VDD; `make test` check `ndr-sweep`):

| corner | peak µA | at V | valley µA | at V | peak/valley |
|---|---|---|---|---|---|
| tt | 127.0 | 0.710 | 21.1 | 0.825 | 6.03 |
| ss | 69.6 | 0.660 | 11.0 | 0.765 | 6.33 |

![sky130_eh_sc_hd__th44ndr_1 MOS-NDR load I(V) at tt and ss](sky130_eh_sc_hd__th44ndr_1_iv.png)

**Devices.** 16 transistors (6 of them dummies: source = drain, no function): 8 × `sky130_fd_pr__nfet_01v8`, 8 × `sky130_fd_pr__pfet_01v8_hvt`. The hand-written CDL `cells/sky130_eh_sc_hd__th44ndr_1/sky130_eh_sc_hd__th44ndr_1.cdl` is the LVS reference; circuit styles in `docs/circuits.md`.

| device | model | drain | gate | source | W um | L um |
|---|---|---|---|---|---|---|
| MN1 | sky130_fd_pr__nfet_01v8 | yb | Y | VGND | 0.52 | 0.4 |
| MNAX | sky130_fd_pr__nfet_01v8 | VGND | A | VGND | 0.52 | 0.5 |
| MNB | sky130_fd_pr__nfet_01v8 | yb | hi | VGND | 0.52 | 3.0 |
| MNBX | sky130_fd_pr__nfet_01v8 | VGND | B | VGND | 0.52 | 0.5 |
| MNCX | sky130_fd_pr__nfet_01v8 | VGND | C | VGND | 0.52 | 0.5 |
| MNDX | sky130_fd_pr__nfet_01v8 | VGND | D | VGND | 0.52 | 0.5 |
| MNI | sky130_fd_pr__nfet_01v8 | Y | yb | VGND | 0.52 | 0.15 |
| MNL | sky130_fd_pr__nfet_01v8 | lo | lo | VGND | 0.52 | 0.15 |
| MPA | sky130_fd_pr__pfet_01v8_hvt | yb | A | VPWR | 0.94 | 0.5 |
| MPB | sky130_fd_pr__pfet_01v8_hvt | yb | B | VPWR | 0.94 | 0.5 |
| MPC | sky130_fd_pr__pfet_01v8_hvt | yb | C | VPWR | 0.94 | 0.5 |
| MPD | sky130_fd_pr__pfet_01v8_hvt | yb | D | VPWR | 0.94 | 0.5 |
| MPH | sky130_fd_pr__pfet_01v8_hvt | hi | lo | VPWR | 0.94 | 0.15 |
| MPHX | sky130_fd_pr__pfet_01v8_hvt | VPWR | hi | VPWR | 0.94 | 3.0 |
| MPI | sky130_fd_pr__pfet_01v8_hvt | Y | yb | VPWR | 0.94 | 0.15 |
| MPYX | sky130_fd_pr__pfet_01v8_hvt | VPWR | Y | VPWR | 0.94 | 0.4 |

**Size.** 20 sites × 2.72 um = 9.20 × 2.72 um = 25.02 um² (kit composite and4 + or4 + a21o: see `reports/kit_compare.md`).

### tt 25 °C 1.80 V

| pin | capacitance pF | rise pF | fall pF |
|---|---|---|---|
| A | 0.004914 | 0.004696 | 0.004914 |
| B | 0.004961 | 0.004744 | 0.004961 |
| C | 0.004955 | 0.004738 | 0.004955 |
| D | 0.004972 | 0.004771 | 0.004972 |

Arcs at input slew 0.122474 ns (each input decides Y from the state its arc starts in; energies are the Liberty's internal energy per transition):

| arc | load pF | delay ns | transition ns | internal energy pJ |
|---|---|---|---|---|
| A↑ → Y↑ | 0.001314 | 0.471786 | 0.198806 | 0.024343 |
| A↑ → Y↑ | 0.023858 | 0.775834 | 0.483047 | 0.024586 |
| A↓ → Y↓ | 0.001314 | 0.865989 | 0.103333 | 0.192375 |
| A↓ → Y↓ | 0.023858 | 1.459426 | 0.280125 | 0.292431 |
| B↑ → Y↑ | 0.001314 | 0.467502 | 0.199377 | 0.024142 |
| B↑ → Y↑ | 0.023858 | 0.771256 | 0.483077 | 0.024385 |
| B↓ → Y↓ | 0.001314 | 0.843174 | 0.104772 | 0.189552 |
| B↓ → Y↓ | 0.023858 | 1.432172 | 0.279316 | 0.288652 |
| C↑ → Y↑ | 0.001314 | 0.466834 | 0.199474 | 0.024105 |
| C↑ → Y↑ | 0.023858 | 0.770588 | 0.483103 | 0.024350 |
| C↓ → Y↓ | 0.001314 | 0.842200 | 0.104710 | 0.189423 |
| C↓ → Y↓ | 0.023858 | 1.431353 | 0.279229 | 0.288560 |
| D↑ → Y↑ | 0.001314 | 0.471661 | 0.198714 | 0.023981 |
| D↑ → Y↑ | 0.023858 | 0.775704 | 0.482971 | 0.024234 |
| D↓ → Y↓ | 0.001314 | 0.862153 | 0.103094 | 0.191708 |
| D↓ → Y↓ | 0.023858 | 1.490647 | 0.275986 | 0.298454 |

Leakage: 77140.292426 nW mean over 30 held states (from 0.018791 to 184071.060000 nW).

### ss 100 °C 1.60 V

| pin | capacitance pF | rise pF | fall pF |
|---|---|---|---|
| A | 0.004821 | 0.004651 | 0.004821 |
| B | 0.004867 | 0.004704 | 0.004867 |
| C | 0.004862 | 0.004698 | 0.004862 |
| D | 0.004876 | 0.004721 | 0.004876 |

Arcs at input slew 0.122474 ns (each input decides Y from the state its arc starts in; energies are the Liberty's internal energy per transition):

| arc | load pF | delay ns | transition ns | internal energy pJ |
|---|---|---|---|---|
| A↑ → Y↑ | 0.001314 | 0.895821 | 0.317940 | 0.019094 |
| A↑ → Y↑ | 0.023858 | 1.366269 | 0.714560 | 0.019299 |
| A↓ → Y↓ | 0.001314 | 0.675239 | 0.143927 | 0.088579 |
| A↓ → Y↓ | 0.023858 | 1.080256 | 0.405783 | 0.117342 |
| B↑ → Y↑ | 0.001314 | 0.894808 | 0.317873 | 0.019055 |
| B↑ → Y↑ | 0.023858 | 1.365236 | 0.714546 | 0.019260 |
| B↓ → Y↓ | 0.001314 | 0.654353 | 0.143939 | 0.087073 |
| B↓ → Y↓ | 0.023858 | 1.059189 | 0.404722 | 0.115813 |
| C↑ → Y↑ | 0.001314 | 0.893856 | 0.317811 | 0.019025 |
| C↑ → Y↑ | 0.023858 | 1.364288 | 0.714530 | 0.019231 |
| C↓ → Y↓ | 0.001314 | 0.653383 | 0.144158 | 0.087009 |
| C↓ → Y↓ | 0.023858 | 1.057949 | 0.404805 | 0.115722 |
| D↑ → Y↑ | 0.001314 | 0.898307 | 0.318088 | 0.018904 |
| D↑ → Y↑ | 0.023858 | 1.368882 | 0.714561 | 0.019115 |
| D↓ → Y↓ | 0.001314 | 0.678973 | 0.143704 | 0.089073 |
| D↓ → Y↓ | 0.023858 | 1.092800 | 0.405025 | 0.118745 |

Leakage: 40151.711578 nW mean over 30 held states (from 0.019351 to 99470.240000 nW).

### Layout

![sky130_eh_sc_hd__th44ndr_1 layout: li1, met1 and the devices](sky130_eh_sc_hd__th44ndr_1.png)

Generated by `tools/datasheet.tcl` from `cells/sky130_eh_sc_hd__th44ndr_1/sky130_eh_sc_hd__th44ndr_1.tcl` and `lib/*.lib`.
