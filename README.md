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
device generators (`tcl/gen.tcl`, a list of named steps: devices, contacts,
poly, wiring, frame, labels); the wiring is derived from the nets by a
deterministic router (`tcl/route.tcl`). Nothing is hand-drawn.

**Generator v2** (issue 12). A row may be several diffusion chains (`|` in a
row of the cell file puts a break there) and its devices may have different
W. Contacts are drawn per node: n contacts in the middle of the narrower
neighbour, p contacts in one row near the top, so the lower p row is free
for an li1 track. The router is a two-layer grid maze router (li1 and met1,
mcon vias) with negotiated congestion (every net rerouted each iteration,
conflicts grow dearer; at most 40 iterations, a count): li1 costs 1 per um,
met1 2.5, so nets go in li1 wherever li1 can carry them. Every signal pin is
wired, in li1, to a via landing (an L1M1 with the M1M2 via stacked on it)
whose box, +-0.30 um and 0.65 um on one side, holds no met1 of the cell: the
block's router reaches every pin in every row orientation (`pinaccess-*`
below). Routing takes 0.2-4 s per cell (`tries`/`routetime` in
`build/<cell>/<cell>.wires`, the wiring as data; `reports/cells.md`).

Cells (see `reports/cells.md` for size, kit comparison and check status):
th12_1, th12_2, th13_1, th22_1, th22_2 (static); th23_1, th23w2_1,
th24comp_1, th33_1, th33w2_1, th34w2_1, th44_1, th54w22_1, thand0_1
(semi-static, long-gate keeper, dummy pfets where the set network doubles an
input; why in `docs/circuits.md`): all twelve NCL gates at drive 1, TH12 and
TH22 at drive 2. And th22ndr_1 and th44ndr_1: TH22 and TH44 built as inverted
MOS-NDR C-elements (input pfets in parallel, a MOS-NDR load biased from the
rails inside the cell, a restoring inverter; see their datasheets). They
draw a static current in most held states (tens of µA):
`reports/ndr_compare.md` and `reports/ndr_mc.md`.

## Prerequisites

A `chip` machine: `PDK_ROOT=/opt/pdk` with `sky130A`, Magic 8.3, netgen,
KLayout (and its Python module), ngspice 45, tclsh, GNU make. `.ci/run`
checks for them and installs the KLayout Python module if it is missing.

## The two commands

    make -j$(nproc)     # build the library under build/: every cell's layout and LEF, merged LEF, GDS,
                        # Verilog, and the Liberty of both corners (characterized from the extracted cells)
    make test           # every check of every cell and of the library views, damage tests, bad-input cases

`make test` ends with a line `N passed, N failed`. `UNMET.md` at the root is
the one list of figures the project states as goals and has not met (cell,
figure, goal, measured, and the run that measured it); `.ci/run` prints it
after the tests and repeats the tally as its last line. A target with a check
that is not in `make test` is a row there with its reason; a row leaves only
with the run that meets it, and no release is tagged while the list holds one. The committed views are
regenerated and compared byte for byte by the tests; after a deliberate change
copy them over with `make views` (LEF, Verilog), `make libviews` (Liberty),
`make compare` (`reports/kit_compare.md`) and `make datasheets`
(`docs/datasheets/`).

## Layout

| folder | concern |
|---|---|
| `cells/<cell>/` | the cell's Tcl source, CDL, committed LEF, datasheet stub (README.md) |
| `tcl/` | cell-file reader (`cellspec.tcl`), row template (`floorplan.tcl`), li1/met1 router (`route.tcl`), Magic generator (`gen.tcl`), NCL behaviour (`ncl.tcl`), Verilog models (`verilog.tcl`), LEF merge |
| `verify/` | DRC benches and checks (Magic, KLayout deck), extraction, LVS, row invariants, kit XOR, the check driver `check.tcl` |
| `char/` | the one ngspice bench harness (`bench.tcl`), the one-session proof (`proof.tcl`), Liberty (`liberty.tcl`), the kit comparison (`compare.tcl`, composites in `kitcomp.tcl`); method and convergence in `char/README.md` |
| `tools/` | stage timer, `explore.tcl` (proposes routable row orders for a cell's devices), `report.tcl`, `datasheet.tcl` |
| `docs/` | circuit styles and their measurements; `datasheets/`: one generated page per cell |
| `reports/` | `cells.md`: one table of every cell (`make report` after `make test`); `kit_compare.md`: ours against the kit composites; `block.md`: the routed blocks' figures (`make blockreport`) |
| `block/` | the routed blocks (issues 6, 13): `ncl_add4` (structural netlist of every cell, four-phase testbench, SDC and corner table, transistor-level bench in `spice/`), the stress block (`stress/`), the ORFS configs and hooks, the sign-off scripts (`signoff/`), the Make rules (`block.mk`); status in `block/README.md` |
| `tests/` | bad-input cases (`cases/`), the generator's proof cells (`cases/static/`: static TH33, TH44, TH23w2, TH54w22), damage tests (`damage/`), the summary |
| `lib/` | merged views (committed: LEF, Verilog, Liberty tt and ss) |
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
- `pinaccess-alone`, `pinaccess-crowded`: OpenROAD's detailed router
  (`pin_access` on the sky130hd tracks, `verify/pinaccess.tcl`) finds an
  access point on every signal pin (a) of the cell alone in N, FN, FS and S;
  (b) of every instance in four rows (N, FS, N, FS) where the cell abuts
  copies of itself and kit inv_1, nand2_1, a21oi_1, dfxtp_1 on both sides,
  plain and mirrored, every pin on a net of its own; in (b) the via each
  access point implies is also built and checked with the router's DRC
  against the neighbours. The kit cells named pass the same two checks (the
  reference line, `kit.*.pinaccess-*`). Damage cases: a met1 obstruction
  over an input's landing fails both; met1 on the cell's edge fails crowded.

The generator's proof cells (`tests/cases/static/`, issue 12): Smith's static
forms, with mixed widths and diffusion breaks, each built and checked like a
library cell (`drc-magic`, `drc-klayout`, `lvs`, `rowinv`, `func-tt`,
`pinaccess-alone`, `pinaccess-crowded`). They join the library in the
static-gates issue.

Library-wide: the set function of every gate derived from its weights and
threshold against the published table (`tests/cases/ncl_gates.txt`); the
Verilog models (state as a latch; specify delays from the committed tt
Liberty) in iverilog and Verilator -Wall, with and without power pins; the
merged LEF and Verilog equal to the committed ones; and **the proof**: every
gate, extracted with R and C, walked in one ngspice session per corner (tt
25 C 1.80 V, ss 100 C 1.60 V) through every input subset raised from NULL in
two orders and lowered back, a 4 uA disturb pushing each gate's state node
against its held value mid-step, compared step by step with the same walk of
the Verilog models in iverilog.

**Time.** On 2 cores, `CI=true taskset -c 0,1 bash .ci/run` on a clean
clone of 436c46f (2026-12-17, 337 checks, the routed blocks among them) took
1782 s (30 min) for `make test`: 337 passed, 0 failed, the machine
otherwise idle; the blocks' flows, sign-off, transistor-level runs and
damage cases are about 500 s of its job time (`block/README.md`). Before
the blocks, a84e387 (295 checks) took 1600 s. (A run of ab49aab took 1753 s and failed
`kit-compare-same` once: Magic's extraction under address-space
randomization moved a last digit; Magic now runs under `setarch -R`.) The
layouts take seconds (the router 0.2-7 s per library cell,
`reports/cells.md`; the proof cells 1-40 s); most of the time
is the Liberty of both corners and the proof.

The blocks (issue 13, `block/README.md`): `block-func` simulates
`block/ncl_add4.v` (a dual-rail 4-bit adder using every cell) in iverilog
with our models, all 512 (a, b, cin) through the four-phase handshake. The
adder and a dense stress block (4 of every cell among kit cells, 65 %
utilisation, `block/stress/`) are placed and routed by OpenROAD-flow-scripts
(sky130hd) and signed off from their GDS:
- `block-route` (0 detailed-route violations), `block-count` (every source
  instance, nothing swapped or added but taps and fill);
- `block-drc-klayout` (the kit deck, feol/beol/offgrid), `block-drc-magic`
  (`drc(full)`), `block-lvs` (Magic extraction against the powered routed
  netlist, our CDLs and the kit's SPICE), on the GDS with its I/O pins drawn;
- for the adder also `block-func-routed` (512 vectors on the routed
  netlist), `block-spec` (its SDC and corner table against the issue's
  values), `block-sta-tt` (OpenSTA, both corners with the routed SPEF: links,
  annotation, limits at tt, the worst path) and `block-spice-tt/ss` (the
  extracted layout through the handshake in ngspice, 8 vectors, the cycle
  time beside the STA estimate of the same loop); for the stress block
  `stress-netlist` (its generator deterministic, every input driven).

`make block` runs both blocks' checks alone (and `block-sta-ss`, which fails:
UNMET.md); `make stress` the stress block's; `make blockreport` writes
`reports/block.md` from the last run. `make pinaccess` runs the pin-access
checks alone.

Each check is shown to fail on a damaged copy (`tests/damage/`), including
the planted faults: A and B swapped on th23w2 (LVS and the proof fail) and
th33's hold path opened (the proof fails).

## Liberty

`lib/sky130_eh_sc_hd__tt_025C_1v80.lib` and `lib/sky130_eh_sc_hd__ss_100C_1v60.lib`
hold all 14 cells. The Verilog specify delays come from the tt library.

`char/liberty.tcl` characterizes one cell at one corner (tt 25 C 1.80 V, ss
100 C 1.60 V) from its R+C extracted netlist. It uses ONE ngspice session
(models loaded once), with a control loop of small transients: one per table
point and one cell instance per input. The procedures are those of the one
bench harness, `char/bench.tcl`. The method, and its convergence against a
10× tighter run, are in `char/README.md`.

**Tables.** 7×7 on the kit's own indices for hd cells of the same drive
(or2_1 / or2_2):
- cell_rise/fall, rise/fall_transition and output internal_power;
- input pin capacitance (rise, fall) and input internal_power;
- leakage_power per held state (inputs and Y).

**Arcs.** Each arc starts from a state derived from the cell's `function`:
- A↑ starts with the smallest set of other inputs high that leaves Y = 0
  held but sets it with A;
- A↓ starts with A the last input high (Y = 1 held).

Every walk is checked against the NCL model step by step before a number is
kept.

**State.** Written as the kit writes dlclkp: an internal node `IQ` and a
statetable (H on the set function, L on NULL, N otherwise). TH12/TH13 have a
plain `function`. Each cell has its own footprint.

**Checks** (in `make test`; `make libtest` runs them alone):
- `lib-liberty-same-*`: the regenerated library equals `lib/` byte for byte.
- `lib-sta-*`: OpenSTA reads it without a warning and lists every arc.
- per cell `lib-interp-*`: the first input's arc, re-simulated at a slew and
  load between grid points, is within 10 % of the bilinear interpolation.
- `lib-converge-tt` (th22_1, th44_1): the time-step settings against a 10×
  tighter run, within 3 %.
- damage tests `liberty_delay_halved` and `lib_converge_chgtol`.

**Time.** Both corners of the first 14 cells took 582 s on 2 cores
(`taskset -c 0,1 make -j2 liberty`, 2026-12-16; job time 542 s tt + 556 s ss,
machine otherwise idle). All 16 cells inside the CI run above: 752 s + 1004 s
of job time.

## Kit comparison and datasheets

`reports/kit_compare.md` (`char/compare.tcl`) runs each cell and its smallest
kit composite with the same set/hold behaviour side by side in the same
ngspice transients. Both come from extracted R+C netlists, with the same input
ramp and an FO4-like load. The report gives area, delay, energy per
NULL→DATA→NULL cycle and leakage, with ratios, at tt and ss. The test
`kit-compare-same` requires the regenerated report to equal the committed one.

`docs/datasheets/` holds one generated page per cell (function and state
table, devices, size, pin capacitances, delays/transitions/energies at both
corners, leakage, a layout picture). It is indexed by
`docs/datasheets/README.md`, and `datasheets-same` compares it.

## MOS-NDR cells

th22ndr_1 and th44ndr_1 pass every check the other cells pass, and these
three more:
- `ndr-sweep-tt/ss`: the MOS-NDR load of the extracted cell, swept alone
  (inputs high, yb forced). Its I(V) must have a peak before a valley with a
  peak/valley ratio of at least 1.5. The plot and the numbers are in the
  datasheet.
- `ndr-levels-tt/ss`: every state the gate can hold; the internal node yb
  must stay below the output inverter's V_IL when Y = 1 and above its V_IH
  when Y = 0. V_IL and V_IH are the unity-gain points of the cell's own
  Y(yb).
- `mc-small`: four Monte Carlo samples must be measured and must differ.

Their damage cases:
- MN1 deleted (no negative slope);
- input pfets shortened (a level breaks);
- the plain model section (no spread);
- the planted fault: the bias node `hi` loses its only contact, so LVS and
  the extracted walk fail.

`make mc` (not in `make test`) runs the mismatch Monte Carlo: `MCN`=200
samples per cell and corner, on the kit's `_mm` model sections, one ngspice
session per job. It writes `reports/ndr_mc.md`; it took 4450 s on 4 cores
(`make -j4 mc`), most of it the th44ndr jobs. Under mismatch th44ndr fails in
a few samples at both edges of its peak/pfet window.

`make compare` also writes `reports/ndr_compare.md`: power against cycle
rate, against th22_1 / th44_1 and the kit composites.

## Cells

See `cells/<cell>/README.md` and `reports/`.
