# MOS-NDR inverted C-elements (issue 5) -- the design study

The two cells designed here, `sky130_eh_sc_hd__th22ndr_1` and
`sky130_eh_sc_hd__th44ndr_1`, are now in the library (`cells/`), with the
library's checks, Liberty and datasheets. This folder keeps the study decks
and what they measured, on schematics and before the cells were built.

## Circuit (the same for both cells; TH44 sizes in brackets)
`VPWR -[N input pfets in parallel, hvt W 0.94 L 0.5]- yb -[inverter, L 0.15]- Y`.
The MOS-NDR load from yb to VGND has these parts:
- **Peak.** MN1 (nfet W 0.52, L 1.4 [0.4], gate Y). The output inverter is also
  the NDR's sense stage.
- **Valley.** MNB (nfet W 0.52, L 3, gate hi), a long current source.
- **hi.** A tie-high made from the rails: MNL is a diode-connected nfet to
  VGND, and MPH is a pfet from VPWR with its gate on lo. There is no bias pin.
- **Dummies.** The row template pairs every gate column, so the empty halves
  are filled with dummy devices (source = drain on a rail) of their partner's L.

## Measured (helper session of 2026-12-16, study decks here)

**Schematic DC sweep** (`sweep.tcl`): peak / valley / PVCR / peak over one
input pfet's current. The design window is 1..2 for TH22 and 3..4 for TH44.

| corner | TH22 | TH44 |
|---|---|---|
| tt | 59.3 µA at 0.705 V / 21.2 µA at 0.825 V / 2.8 / 1.66 | 133.7 µA / 21.2 µA / 6.3 / 3.73 |
| ss | 31.5 µA / 11.0 µA / 2.9 / 1.47 | 72.1 µA / 11.1 µA / 6.5 / 3.36 |
| sf | 58.2 µA / 21.3 µA / 2.7 / 1.88 | 134.8 µA / 21.3 µA / 6.3 / 4.35 (outside) |
| fs | 58.9 µA / 20.6 µA / 2.9 / 1.41 | 128.8 µA / 20.6 µA / 6.3 / 3.07 |

**Pipeline checks** (at the time of the study; all pass now, see below).
- **th44ndr_1** (16 devices, 20 sites) passes drc-magic, drc-klayout, lvs,
  rowinv, kitxor, func-tt, func-ss and lef-same.
- **th22ndr_1** (12 devices, 19 sites) passes all of these except
  drc-klayout. That check reports one nsdm.1 in the abutment bench, between a
  mirrored dfrbp_1, a tap and the mirrored cell. The same error appears with
  kit inv_1 in the cell's place (`nsdm_repro/`): it comes from the bench's
  neighbours, not from the cell. It stays a failing check until the bench is
  fixed. Only use neighbours that are conflict-free among themselves; see
  ../shared/TOOLCHAIN.md.

**Extracted levels of yb** (tt): NULL 1.65 V; hold 0 with one pfet on 1.46 V;
hold 1 with one pfet on 0.33 V; DATA 0 V. Y is rail to rail.

**Static current.** 12-41 µA in every held state (ss-tt), against nA for the
CMOS cells.

**Delays** (tt, 5 fF load): TH22 set 686 ps and reset 883 ps; TH44 set
595 ps and reset 753 ps.

**TH44 fails the skew corners** (schematic walk): sf 61 steps (no reset) and
fs 2 steps. The peak/pfet ratio spreads about 1.33x across corners, which is
TH44's whole window.

## Since then
- The nsdm.1 came from the abutment bench's own neighbours. A mirrored
  dfrbp_1 beside a tap, above a flipped clkinv_1, makes it without our cell.
  Both kit cells left `verify/array.tcl`'s list, and th22ndr_1 passes.
- The extracted DC sweep, the levels against the output inverter's noise
  margins, the comparison and the Monte Carlo are library checks and
  reports now. See the top-level README, "MOS-NDR cells".
- Still open: a TH44 that tracks across the skew corners (sf/fs).
