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
| tt | 58.0 | 0.715 | 21.0 | 0.825 | 2.76 |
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
| A | 0.004841 | 0.004693 | 0.004841 |
| B | 0.004918 | 0.004781 | 0.004918 |

Arcs at input slew 0.122474 ns (each input decides Y from the state its arc starts in; energies are the Liberty's internal energy per transition):

| arc | load pF | delay ns | transition ns | internal energy pJ |
|---|---|---|---|---|
| A↑ → Y↑ | 0.001314 | 0.572428 | 0.321460 | 0.034297 |
| A↑ → Y↑ | 0.023858 | 0.832639 | 0.600590 | 0.034507 |
| A↓ → Y↓ | 0.001314 | 0.873672 | 0.214418 | 0.094158 |
| A↓ → Y↓ | 0.023858 | 1.153266 | 0.387339 | 0.109251 |
| B↑ → Y↑ | 0.001314 | 0.572148 | 0.321237 | 0.033992 |
| B↑ → Y↑ | 0.023858 | 0.832252 | 0.600438 | 0.034197 |
| B↓ → Y↓ | 0.001314 | 0.877065 | 0.214121 | 0.094321 |
| B↓ → Y↓ | 0.023858 | 1.162602 | 0.388395 | 0.109795 |

Leakage: 41072.152845 nW mean over 6 held states (from 0.011069 to 63046.908000 nW).

### ss 100 °C 1.60 V

| pin | capacitance pF | rise pF | fall pF |
|---|---|---|---|
| A | 0.004762 | 0.004647 | 0.004762 |
| B | 0.004836 | 0.004731 | 0.004836 |

Arcs at input slew 0.122474 ns (each input decides Y from the state its arc starts in; energies are the Liberty's internal energy per transition):

| arc | load pF | delay ns | transition ns | internal energy pJ |
|---|---|---|---|---|
| A↑ → Y↑ | 0.001314 | 1.034224 | 0.494129 | 0.026687 |
| A↑ → Y↑ | 0.023858 | 1.429622 | 0.887078 | 0.026872 |
| A↓ → Y↓ | 0.001314 | 0.961436 | 0.293752 | 0.062741 |
| A↓ → Y↓ | 0.023858 | 1.292001 | 0.558124 | 0.071017 |
| B↑ → Y↑ | 0.001314 | 1.036171 | 0.494200 | 0.026518 |
| B↑ → Y↑ | 0.023858 | 1.431514 | 0.886911 | 0.026704 |
| B↓ → Y↓ | 0.001314 | 0.968194 | 0.293845 | 0.063059 |
| B↓ → Y↓ | 0.023858 | 1.302480 | 0.559498 | 0.071471 |

Leakage: 20560.602112 nW mean over 6 held states (from 0.012674 to 33827.232000 nW).

### Layout

![sky130_eh_sc_hd__th22ndr_1 layout: li1, met1 and the devices](sky130_eh_sc_hd__th22ndr_1.png)

Generated by `tools/datasheet.tcl` from `cells/sky130_eh_sc_hd__th22ndr_1/sky130_eh_sc_hd__th22ndr_1.tcl` and `lib/*.lib`.
