# sky130_eh_sc_hd__th44ndr_1 — TH44 as an inverted MOS-NDR C-element (datasheet stub)

**Function.** Y rises when A = B = C = D = 1, falls when all are 0, holds otherwise.

**Circuit**: as th22ndr_1 with four input pfets (hvt W0.94 L0.5) in parallel and
MN1 at L 0.4 (peak / one pfet between N-1 = 3 and N = 4); MNB W0.52 L3 on the
tie-high node; inverter Y = not yb. 16 devices (8 working + 2 bias + 6 dummies).

    VPWR -[MPA(A)|MPB(B)|MPC(C)|MPD(D)]- yb -[MNI/MPI]- Y
    yb -[MN1(Y) L0.4]- VGND ; yb -[MNB(hi) L3]- VGND ; hi = MPH(gate lo), lo = diode MNL

**MOS-NDR device alone** (schematic):

| corner | peak | valley | PVCR | one pfet at Vpeak | ratio (window 3..4) |
|---|---|---|---|---|---|
| tt | 133.7 uA @ 0.685 V | 21.2 uA @ 0.825 V | 6.3 | 35.8 uA | 3.73 |
| ss | 72.1 uA @ 0.645 V | 11.1 uA @ 0.765 V | 6.5 | 21.5 uA | 3.36 |
| sf | 134.8 uA @ 0.615 V | 21.3 uA @ 0.735 V | 6.3 | 31.0 uA | 4.35 (out) |
| fs | 128.8 uA @ 0.760 V | 20.6 uA @ 0.925 V | 6.3 | 41.9 uA | 3.07 (edge) |

**Extracted (R+C)**, yb / I(VDD):

| corner | NULL | hold 0 (ABC=1) | hold 1 (ABC=1) | hold 1 (A=1) | set / reset |
|---|---|---|---|---|---|
| tt | 1.726 V / 23.0 uA | 1.463 V / 22.9 uA | 0.135 V / 35.5 uA | 0.473 V / 102 uA | 595 / 753 ps |
| ss | 1.546 V / 11.9 uA | 1.358 V / 11.9 uA | 0.134 V / 21.3 uA | 0.504 V / 62 uA | 1068 / 663 ps |
| sf | 1.714 V / 24.7 uA | 1.369 V / 24.5 uA | 0.110 V / 30.7 uA | 0.364 V / 89 uA | 603 ps / no reset |
| fs | 1.737 V / 21.4 uA | 1.528 V / 21.4 uA | 0.170 V / 41.5 uA | 0.691 V / 119 uA | 585 / 294 ps |

Walk: extracted tt 129/129, ss 129/129. Schematic sf 61 fails (no reset: four
pfets do not exceed the peak), fs 2 fails (three pfets + the 4 uA disturb exceed
the peak): the 1.33x window does not cover the skew corners.

| | value |
|---|---|
| sites | 20 (9.20 × 2.72 = 25.02 um²); th44_1 is 16 sites |

Status: in the library since 2026-12-16. It passes every per-cell check
(both DRC decks between taps and in the abutment bench, LVS, row invariants,
kit XOR, the extracted walks at tt and ss, LEF), the proof, the Liberty
checks, `ndr-sweep` and `ndr-levels` at tt and ss. The generated datasheet,
`docs/datasheets/sky130_eh_sc_hd__th44ndr_1.md`, supersedes the numbers above:
they came from the study decks. The comparison is in `reports/ndr_compare.md`.
