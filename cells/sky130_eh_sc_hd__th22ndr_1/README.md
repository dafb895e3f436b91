# sky130_eh_sc_hd__th22ndr_1 — TH22 as an inverted MOS-NDR C-element (datasheet stub)

**Function.** Y rises when A = B = 1, falls when A = B = 0, holds otherwise.

**Circuit** (after Núñez, Avedillo, Quintana, *Compact and Power Efficient MOS-NDR
Muller C-elements*), 12 devices, 6 of them working (+2 tie-high, 4 dummies):

    VPWR -[MPA(A)]-+-[MPB(B)]- VPWR        input pfets in parallel, hvt W0.94 L0.5
                   yb ---[MNI/MPI]--- Y    output inverter = the NDR's sense stage
    yb -[MN1(gate Y) W0.52 L1.4]- VGND     NDR peak (on while Y = 1)
    yb -[MNB(gate hi) W0.52 L3]-  VGND     NDR valley: a current source
    lo = diode MNL to VGND; MPH(gate lo) ties hi to VPWR    (bias from the rails, no pin)

yb is the internal node: low (Y = 1) after DATA, high after NULL; one inverter
gives the TH22 polarity (Y = not yb). Design window: peak / one input pfet
between N-1 = 1 and N = 2. Dummies (S = D on a rail) are the strapped partners of
the A, B, hi and Y columns, each with its partner's L.

**MOS-NDR device alone** (MN1 + MNB + sense inverter + tie, schematic, combined
models, `study/ndr/sweep.tcl`):

| corner | peak | valley | PVCR | one pfet at Vpeak | ratio |
|---|---|---|---|---|---|
| tt 25 C 1.8 V | 59.3 uA @ 0.705 V | 21.2 uA @ 0.825 V | 2.8 | 35.8 uA | 1.66 |
| ss 100 C 1.6 V | 31.5 uA @ 0.660 V | 11.0 uA @ 0.760 V | 2.9 | 21.4 uA | 1.47 |
| sf 25 C | 58.2 uA @ 0.625 V | 21.3 uA @ 0.730 V | 2.7 | 31.0 uA | 1.88 |
| fs 25 C | 58.9 uA @ 0.780 V | 20.6 uA @ 0.925 V | 2.9 | 41.9 uA | 1.41 |

**Extracted (R+C), `study/ndr/measure.tcl`, 5 fF load:** yb / I(VDD)

| corner | NULL | hold Y=0 (A=1) | hold Y=1 (A=1) | DATA | set / reset |
|---|---|---|---|---|---|
| tt | 1.649 V / 22.9 uA | 1.464 V / 22.9 uA | 0.334 V / 35.4 uA | 0.000 V / ~0 | 686 / 883 ps |
| ss | 1.489 V / 11.9 uA | 1.359 V / 11.9 uA | 0.354 V / 21.3 uA | 0.000 V / ~0 | 1190 / 984 ps |
| sf | 1.622 V / 24.5 uA | 1.370 V / 24.4 uA | 0.267 V / 30.6 uA | 0.000 V / ~0 | 711 / 1965 ps |
| fs | 1.672 V / 21.3 uA | 1.528 V / 21.4 uA | 0.435 V / 41.4 uA | 0.000 V / ~0 | 665 / 550 ps |

Y is rail to rail (within 4 mV). Walk (char/bench.tcl, 4 uA disturb on yb):
extracted tt 17/17, ss 17/17; schematic sf 17/17, fs 17/17.

| | value |
|---|---|
| sites | 19 (8.74 × 2.72 = 23.77 um²); th22_1 is 9 sites |
| transistors | 12 (6 working + 2 bias + 4 dummies) |

Status: in the library since 2026-12-16. It passes every per-cell check
(both DRC decks between taps and in the abutment bench, LVS, row invariants,
kit XOR, the extracted walks at tt and ss, LEF), the proof, the Liberty
checks, `ndr-sweep` and `ndr-levels` at tt and ss. The generated datasheet,
`docs/datasheets/sky130_eh_sc_hd__th22ndr_1.md`, supersedes the numbers above:
they came from the study decks. The comparison is in `reports/ndr_compare.md`.
