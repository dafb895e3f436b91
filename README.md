# ever-hold — `sky130_eh_sc_hd`

A SKY130 standard-cell library of Null Convention Logic (NCL) threshold gates
with hysteresis, built to sit in rows of `sky130_fd_sc_hd` cells: same row
height (2.72 um), unithd site (0.46 um), rails, wells and implant bands, li1
pins on the router's track crossings, no taps inside (the kit's tap cell is
used).

Every cell is one Tcl file of devices, sizes and nets (`cells/<cell>/<cell>.tcl`)
and a hand-written CDL (`cells/<cell>/<cell>.cdl`, the LVS reference). The
layout is generated from the Tcl file only, by one set of Tcl procedures that
call Magic's sky130 device generators (`tcl/gen.tcl`). Nothing is hand-drawn.

## Prerequisites

A `chip` machine: `PDK_ROOT=/opt/pdk` with `sky130A`, Magic 8.3, netgen,
KLayout (and its Python module), ngspice 45, tclsh, GNU make. `.ci/run`
checks for them and installs the KLayout Python module if it is missing.

## The two commands

    make -j$(nproc)     # build every cell: layout, LEF, merged LEF and GDS under build/
    make test           # every check of every cell, damage tests, bad-input cases

`make test` ends with a line `N passed, N failed`. `make views` copies the
regenerated LEF over the committed `cells/*/*.lef` and `lib/sky130_eh_sc_hd.lef`
(a test requires them to be byte-equal to what the generator writes).

## Layout

| folder | concern |
|---|---|
| `cells/<cell>/` | the cell's Tcl source, CDL, committed LEF, datasheet stub (README.md) |
| `tcl/` | cell-file reader (`cellspec.tcl`), row template (`floorplan.tcl`), Magic generator (`gen.tcl`), NCL behaviour (`ncl.tcl`), LEF merge |
| `verify/` | DRC benches and checks (Magic, KLayout deck), extraction, LVS, row invariants, kit XOR, the check driver `check.tcl` |
| `char/` | the one ngspice bench harness (`bench.tcl`) |
| `tests/` | bad-input cases (`cases/`), damage tests (`damage/`), the summary |
| `lib/` | merged views (committed: LEF) |
| `build/` | everything generated (never committed) |

## Checks per cell (`make test`)

- `drc-magic`, `drc-klayout`: Magic `drc(full)` and the kit deck `sky130A_mr.drc`
  (feol, beol, offgrid) on two benches: the cell between two
  `sky130_fd_sc_hd__tapvpwrvgnd_1`, and three rows (N, FS, N) where the cell
  abuts 44 kit cells on both sides, plain and mirrored, and itself.
- `lvs`: netgen with the kit setup, extracted layout vs the hand-written CDL;
  "Circuits match uniquely" and no property errors.
- `rowinv`: row invariants from the GDS and the LEF.
- `kitxor`: diff/poly/licon/li1/met1 XOR against every kit cell in four
  orientations finds none equal.
- `func-tt`, `func-ss`: the extracted netlist (parasitic R and C, Magic extresist) walked through
  every input subset, DATA→NULL→DATA in two orders, checked against the NCL
  model at tt (25 C, 1.80 V) and ss (100 C, 1.60 V).
- `lef-same`: committed LEF equals the regenerated one.

Each check is shown to fail on a damaged copy (`tests/damage/`).

## Cells

See `cells/<cell>/README.md` and `reports/`.
