# sky130_eh_sc_hd__th22ndr_1

**Function.** TH22NDR: weighted inputs A, B, threshold 2. Y goes to 1 when the set function **AB** is true (DATA) and holds 1 until every input is 0 (NULL); from 0 it holds until the set function is true. Symbol: `Y = TH22NDR(A, B)`; state: Y⁺ = AB + Y·(A+B).

| A | B | Y⁺ |
|---|---|---|
| 0 | 0 | 0 |
| 0 | 1 | Y (hold) |
| 1 | 0 | Y (hold) |
| 1 | 1 | 1 |

**Circuit** (from the cell file):

```
TH22 as an inverted MOS-NDR C-element (after Nunez, Avedillo, Quintana,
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
Design window: NDR peak / one input pfet current between N-1 = 1 and N = 2.
The row template straps each column's n and p gate: the A, B columns carry
dummy nfets (source = drain = VGND), the hi and Y columns dummy pfets on VPWR;
a dummy takes its partner's L (a column of two lengths leaves a poly notch
at the strap: poly.2 in both decks).
```

**MOS-NDR load, DC sweep** (the extracted cell, every input high so the input pfets are off, yb forced from 0 to VDD; `make test` check `ndr-sweep`):

| corner | peak µA | at V | valley µA | at V | peak/valley |
|---|---|---|---|---|---|
| tt | 58.1 | 0.715 | 21.0 | 0.825 | 2.76 |
| ss | 31.1 | 0.665 | 11.0 | 0.760 | 2.83 |

![sky130_eh_sc_hd__th22ndr_1 MOS-NDR load I(V) at tt and ss](sky130_eh_sc_hd__th22ndr_1_iv.png)

**Devices.** 12 transistors (4 of them dummies: source = drain, no function): 6 × `sky130_fd_pr__nfet_01v8`, 6 × `sky130_fd_pr__pfet_01v8_hvt`. The hand-written CDL `cells/sky130_eh_sc_hd__th22ndr_1/sky130_eh_sc_hd__th22ndr_1.cdl` is the LVS reference; circuit styles in `docs/circuits.md`.

| device | model | drain | gate | source | W um | L um |
|---|---|---|---|---|---|---|
| MN1 | sky130_fd_pr__nfet_01v8 | yb | Y | VGND | 0.52 | 1.4 |
| MNAX | sky130_fd_pr__nfet_01v8 | VGND | A | VGND | 0.52 | 0.5 |
| MNB | sky130_fd_pr__nfet_01v8 | yb | hi | VGND | 0.52 | 3.0 |
| MNBX | sky130_fd_pr__nfet_01v8 | VGND | B | VGND | 0.52 | 0.5 |
| MNI | sky130_fd_pr__nfet_01v8 | Y | yb | VGND | 0.52 | 0.15 |
| MNL | sky130_fd_pr__nfet_01v8 | lo | lo | VGND | 0.52 | 0.15 |
| MPA | sky130_fd_pr__pfet_01v8_hvt | yb | A | VPWR | 0.94 | 0.5 |
| MPB | sky130_fd_pr__pfet_01v8_hvt | yb | B | VPWR | 0.94 | 0.5 |
| MPH | sky130_fd_pr__pfet_01v8_hvt | hi | lo | VPWR | 0.94 | 0.15 |
| MPHX | sky130_fd_pr__pfet_01v8_hvt | VPWR | hi | VPWR | 0.94 | 3.0 |
| MPI | sky130_fd_pr__pfet_01v8_hvt | Y | yb | VPWR | 0.94 | 0.15 |
| MPYX | sky130_fd_pr__pfet_01v8_hvt | VPWR | Y | VPWR | 0.94 | 1.4 |

**Size.** 19 sites × 2.72 um = 8.74 × 2.72 um = 23.77 um² (kit composite maj3_1, Y fed back: see `reports/kit_compare.md`).

### tt 25 °C 1.80 V

| pin | capacitance pF | rise pF | fall pF |
|---|---|---|---|
| A | 0.004879 | 0.004738 | 0.004879 |
| B | 0.004886 | 0.004751 | 0.004886 |

Arcs at input slew 0.122474 ns (each input decides Y from the state its arc starts in; energies are the Liberty's internal energy per transition):

| arc | load pF | delay ns | transition ns | internal energy pJ |
|---|---|---|---|---|
| A↑ → Y↑ | 0.001314 | 0.594005 | 0.324929 | 0.036453 |
| A↑ → Y↑ | 0.023858 | 0.848766 | 0.593662 | 0.036655 |
| A↓ → Y↓ | 0.001314 | 0.845980 | 0.210313 | 0.093336 |
| A↓ → Y↓ | 0.023858 | 1.107059 | 0.381826 | 0.107581 |
| B↑ → Y↑ | 0.001314 | 0.592947 | 0.324903 | 0.036244 |
| B↑ → Y↑ | 0.023858 | 0.847718 | 0.593558 | 0.036446 |
| B↓ → Y↓ | 0.001314 | 0.847221 | 0.210000 | 0.093438 |
| B↓ → Y↓ | 0.023858 | 1.111047 | 0.380970 | 0.107861 |

Leakage: 41542.111861 nW mean over 6 held states (from 0.011167 to 63657.396000 nW).

### ss 100 °C 1.60 V

| pin | capacitance pF | rise pF | fall pF |
|---|---|---|---|
| A | 0.004797 | 0.004688 | 0.004797 |
| B | 0.004803 | 0.004698 | 0.004803 |

Arcs at input slew 0.122474 ns (each input decides Y from the state its arc starts in; energies are the Liberty's internal energy per transition):

| arc | load pF | delay ns | transition ns | internal energy pJ |
|---|---|---|---|---|
| A↑ → Y↑ | 0.001314 | 1.073113 | 0.501456 | 0.028442 |
| A↑ → Y↑ | 0.023858 | 1.462126 | 0.884374 | 0.028620 |
| A↓ → Y↓ | 0.001314 | 0.954457 | 0.294208 | 0.062973 |
| A↓ → Y↓ | 0.023858 | 1.270364 | 0.548990 | 0.070836 |
| B↑ → Y↑ | 0.001314 | 1.072789 | 0.501402 | 0.028320 |
| B↑ → Y↑ | 0.023858 | 1.461808 | 0.884363 | 0.028498 |
| B↓ → Y↓ | 0.001314 | 0.957343 | 0.294242 | 0.063151 |
| B↓ → Y↓ | 0.023858 | 1.274887 | 0.548896 | 0.071078 |

Leakage: 20732.223447 nW mean over 6 held states (from 0.012682 to 34060.896000 nW).

### Layout

![sky130_eh_sc_hd__th22ndr_1 layout: li1, met1 and the devices](sky130_eh_sc_hd__th22ndr_1.png)

Generated by `tools/datasheet.tcl` from `cells/sky130_eh_sc_hd__th22ndr_1/sky130_eh_sc_hd__th22ndr_1.tcl` and `lib/*.lib`.
