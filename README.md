# ever-hold — `sky130_eh_sc_hd`

A SKY130 standard-cell library of Null Convention Logic (NCL) threshold gates
with hysteresis, built to sit in rows of `sky130_fd_sc_hd` cells: same row
height (2.72 um), unithd site (0.46 um), rails, wells and implant bands, li1
pins on the router's track crossings, no taps inside (the kit's tap cell is
used).

Every cell is one Tcl file of devices, sizes, nets and their placement in the
two diffusion rows (`cells/<cell>/<cell>.tcl`) and a hand-written CDL
(`cells/<cell>/<cell>.cdl`, the LVS reference). The layout is generated from
the Tcl file only, by one set of Tcl procedures that call Magic's sky130
device generators (`tcl/gen.tcl`); the met1 wiring is derived from the nets by
a deterministic lane router (`tcl/route.tcl`). Nothing is hand-drawn.

Cells (see `reports/cells.md` for size, kit comparison and check status):
th12_1, th12_2, th13_1, th22_1, th22_2 (static); th23_1, th23w2_1,
th24comp_1, th33_1, th33w2_1, th34w2_1, th44_1, th54w22_1, thand0_1
(semi-static, long-gate keeper, dummy pfets where the set network doubles an
input; why in `docs/circuits.md`): all twelve NCL gates at drive 1, TH12 and
TH22 at drive 2.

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
| `tcl/` | cell-file reader (`cellspec.tcl`), row template (`floorplan.tcl`), met1 router (`route.tcl`), Magic generator (`gen.tcl`), NCL behaviour (`ncl.tcl`), Verilog models (`verilog.tcl`), LEF merge |
| `verify/` | DRC benches and checks (Magic, KLayout deck), extraction, LVS, row invariants, kit XOR, the check driver `check.tcl` |
| `char/` | the one ngspice bench harness (`bench.tcl`) and the one-session proof (`proof.tcl`) |
| `tools/` | stage timer, `explore.tcl` (proposes routable row orders for a cell's devices), `report.tcl` |
| `docs/` | circuit styles and their measurements |
| `reports/` | `cells.md`: one table of every cell (`make report` after `make test`) |
| `tests/` | bad-input cases (`cases/`), damage tests (`damage/`), the summary |
| `lib/` | merged views (committed: LEF, Verilog) |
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

Library-wide: the set function of every gate derived from its weights and
threshold against the published table (`tests/cases/ncl_gates.txt`); the
Verilog models (state as a latch; specify delays from the committed tt
Liberty once it exists, until then placeholders said in the file) in iverilog and Verilator -Wall, with and without power pins; the
merged LEF and Verilog equal to the committed ones; and **the proof**: every
gate, extracted with R and C, walked in one ngspice session per corner (tt
25 C 1.80 V, ss 100 C 1.60 V) through every input subset raised from NULL in
two orders and lowered back, a 4 uA disturb pushing each gate's state node
against its held value mid-step, compared step by step with the same walk of
the Verilog models in iverilog. It takes about 320 s per corner for 14 gates
(2 cores, both corners in parallel; there `make test`, 146 checks, took 28 min).

Each check is shown to fail on a damaged copy (`tests/damage/`), including
the planted faults: A and B swapped on th23w2 (LVS and the proof fail) and
th33's hold path opened (the proof fails).

## Liberty (`make liberty`, `make libviews`, `make libtest`) -- work in progress

The libraries of all 14 cells are committed (`lib/*.lib`, from one
`make liberty` run, 848 s on 6 cores, 2120 s + 2077 s of job time for tt and
ss) and the Verilog specify delays come from the tt one. Not yet part of
`make test`: that job time is about 35 minutes on 2 cores, over the 20 that
issue 4 allows, and CI would re-characterize. `make libtest` runs the Liberty checks below on their own.


`char/liberty.tcl` characterizes one cell at one corner (tt 25 C 1.80 V, ss
100 C 1.60 V) from its R+C extracted netlist in ONE ngspice session (models
loaded once; a control loop of small transients, one per table point, one
cell instance per input: 13x faster than all points as parallel instances in
one deck), through procedures of the one bench harness `char/bench.tcl`.
Tables are 7x7 on the kit's own indices for hd cells of the same drive
(or2_1 / or2_2): cell_rise/fall, rise/fall_transition, output internal_power;
input pin capacitance (rise, fall) and input internal_power; leakage_power per
held state (inputs and Y). Each arc starts from a state derived from the
cell's `function`: A↑ with the smallest set of other inputs high that leaves
Y = 0 held but sets it with A; A↓ with A the last input high (Y = 1 held).
Every walk is checked against the NCL model step by step before a number is
kept. The state is written as the kit writes dlclkp: an internal node `IQ`
and a statetable (H on the set function, L on NULL, N otherwise); TH12/TH13
have a plain `function`. Each cell has its own footprint.

Checks (`make libtest`): `lib-liberty-same-*` (the regenerated library equals `lib/` byte for
byte), `lib-sta-*` (OpenSTA reads it without a warning and lists every
arc), per cell `lib-interp-*` (the first input's arc re-simulated at a slew
and load between grid points, within 10 % of the bilinear interpolation),
and the damage test `liberty_delay_halved`.

## Cells

See `cells/<cell>/README.md` and `reports/`.
