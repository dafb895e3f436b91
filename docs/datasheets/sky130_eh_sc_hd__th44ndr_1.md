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
| A | 0.004933 | 0.004726 | 0.004933 |
| B | 0.004963 | 0.004757 | 0.004963 |
| C | 0.004954 | 0.004749 | 0.004954 |
| D | 0.004967 | 0.004770 | 0.004967 |

Arcs at input slew 0.122474 ns (each input decides Y from the state its arc starts in; energies are the Liberty's internal energy per transition):

| arc | load pF | delay ns | transition ns | internal energy pJ |
|---|---|---|---|---|
| A↑ → Y↑ | 0.001314 | 0.484907 | 0.199528 | 0.023581 |
| A↑ → Y↑ | 0.023858 | 0.783698 | 0.472625 | 0.023751 |
| A↓ → Y↓ | 0.001314 | 0.684530 | 0.099240 | 0.163780 |
| A↓ → Y↓ | 0.023858 | 1.095157 | 0.267706 | 0.230830 |
| B↑ → Y↑ | 0.001314 | 0.482601 | 0.199386 | 0.023505 |
| B↑ → Y↑ | 0.023858 | 0.781531 | 0.472656 | 0.023674 |
| B↓ → Y↓ | 0.001314 | 0.672466 | 0.098299 | 0.162327 |
| B↓ → Y↓ | 0.023858 | 1.081643 | 0.267350 | 0.229093 |
| C↑ → Y↑ | 0.001314 | 0.482595 | 0.199410 | 0.023511 |
| C↑ → Y↑ | 0.023858 | 0.781569 | 0.472679 | 0.023683 |
| C↓ → Y↓ | 0.001314 | 0.671826 | 0.098169 | 0.162219 |
| C↓ → Y↓ | 0.023858 | 1.080989 | 0.267317 | 0.228984 |
| D↑ → Y↑ | 0.001314 | 0.485320 | 0.199590 | 0.023341 |
| D↑ → Y↑ | 0.023858 | 0.784170 | 0.472618 | 0.023520 |
| D↓ → Y↓ | 0.001314 | 0.682565 | 0.099236 | 0.163518 |
| D↓ → Y↓ | 0.023858 | 1.103949 | 0.268028 | 0.232741 |

Leakage: 78743.227827 nW mean over 30 held states (from 0.018795 to 187992.900000 nW).

### ss 100 °C 1.60 V

| pin | capacitance pF | rise pF | fall pF |
|---|---|---|---|
| A | 0.004837 | 0.004676 | 0.004837 |
| B | 0.004867 | 0.004710 | 0.004867 |
| C | 0.004858 | 0.004702 | 0.004858 |
| D | 0.004869 | 0.004718 | 0.004869 |

Arcs at input slew 0.122474 ns (each input decides Y from the state its arc starts in; energies are the Liberty's internal energy per transition):

| arc | load pF | delay ns | transition ns | internal energy pJ |
|---|---|---|---|---|
| A↑ → Y↑ | 0.001314 | 0.918961 | 0.321184 | 0.018475 |
| A↑ → Y↑ | 0.023858 | 1.384938 | 0.705837 | 0.018652 |
| A↓ → Y↓ | 0.001314 | 0.614629 | 0.140433 | 0.085041 |
| A↓ → Y↓ | 0.023858 | 0.983598 | 0.391133 | 0.110981 |
| B↑ → Y↑ | 0.001314 | 0.918935 | 0.321211 | 0.018480 |
| B↑ → Y↑ | 0.023858 | 1.384933 | 0.705848 | 0.018658 |
| B↓ → Y↓ | 0.001314 | 0.602383 | 0.140441 | 0.084114 |
| B↓ → Y↓ | 0.023858 | 0.971466 | 0.392776 | 0.110036 |
| C↑ → Y↑ | 0.001314 | 0.919097 | 0.321214 | 0.018485 |
| C↑ → Y↑ | 0.023858 | 1.385135 | 0.705874 | 0.018664 |
| C↓ → Y↓ | 0.001314 | 0.601915 | 0.140394 | 0.084072 |
| C↓ → Y↓ | 0.023858 | 0.970675 | 0.392967 | 0.109956 |
| D↑ → Y↑ | 0.001314 | 0.921228 | 0.321000 | 0.018340 |
| D↑ → Y↑ | 0.023858 | 1.387446 | 0.706115 | 0.018522 |
| D↓ → Y↓ | 0.001314 | 0.616318 | 0.140494 | 0.085347 |
| D↓ → Y↓ | 0.023858 | 0.988036 | 0.391185 | 0.111591 |

Leakage: 40778.037979 nW mean over 30 held states (from 0.019364 to 101004.176000 nW).

### Layout

![sky130_eh_sc_hd__th44ndr_1 layout: li1, met1 and the devices](sky130_eh_sc_hd__th44ndr_1.png)

Generated by `tools/datasheet.tcl` from `cells/sky130_eh_sc_hd__th44ndr_1/sky130_eh_sc_hd__th44ndr_1.tcl` and `lib/*.lib`.
