# ncl_add4 — the routed block (issues 6, 13)

A dual-rail (NCL) 4-bit ripple-carry adder with input and output registers,
the four-phase acknowledge handshake and completion detection, written as a
structural netlist of the library's cells (`ncl_add4.v`, 80 of ours, 7 kit
cells). It is the proof that the library routes in a real block.

**Status (issue 13):** placed and routed by OpenROAD-flow-scripts to 0
detailed-route violations, signed off from its GDS (the kit's KLayout deck
and Magic's full DRC: 0 errors; LVS against the hand-written CDLs and the
kit's SPICE: match), simulated after routing at gate level (512 vectors) and
at transistor level (the extracted layout, tt and ss, 8 vectors), timed by
OpenSTA at tt and ss with the routed SPEF; all of it in `make test`. Beside
it a dense stress block (`stress/`) of every cell at 65 % utilisation is
routed and signed off the same way. Not met yet (`UNMET.md`): at ss 48 pins
exceed the 0.75 ns max_transition (our semi-static cells' own output edges),
and the worst path is longer than the SDC's 10 ns period (tt 10.84 ns, ss
15.69 ns). Figures of the run below: `reports/block.md`.

![ncl_add4, routed](ncl_add4.png)

## Ports and handshake
Every signal is a dual-rail pair `<x>1` / `<x>0` (both low = NULL).
`a1/a0[3:0]`, `b1/b0[3:0]`, `cin1/cin0` in; `s1/s0[3:0]`, `cout1/cout0` out;
`ko` = 1 asks the sender for DATA, 0 for NULL; `ki` = 1 from the receiver
asks for DATA, 0 for NULL; `rst` = 1 pulls both registers' acknowledge
inputs low. The environment holds its outputs NULL while `rst` is high, so
every rail falls to NULL and `ko` rises.

## Where each cell is used, and why
| cell | n | where | why |
|---|---|---|---|
| th22_1 | 16 | input register, a and b rails | the NCL register: a rail passes when the acknowledge asks for it and holds until both fall |
| th22_2 | 12 | input register cin rails; output register (s, cout) | cin fans out to four minterm gates of bit 0 and the completion gate; the output rails leave the block |
| th33_1 | 8 | bit 0: one per minterm of (a, b, cin) | DIMS (delay-insensitive minterm synthesis), the textbook input-complete adder |
| th13_1 | 4 | bit 0: s and carry rails, OR of three | each output rail is an OR of four mutually exclusive minterms: TH13 + TH12, no hysteresis needed |
| th12_1 | 12 | bit 0 (4), completion of the a rails (4) and of s (4) | OR of two minterms; a rail pair's "DATA present" |
| th12_2 | 4 | completion of the b rails | drives the MOS-NDR TH44's input pfets, twice a TH44's input capacitance (4.9 fF vs 2.4 fF, tt Liberty) |
| th24comp_1 | 8 | bits 1 and 2: propagate p = a xor b, sum = p xor c | (A+B)(C+D) is the NCL XOR of two dual-rail pairs (the two impossible products vanish) |
| thand0_1 | 2 | bit 1: carry | AB+BC+AD with A=a1, B=c1, C=p1, D=b1 gives a1 b1 + a1 c1 + p1 c1, the carry without a separate generate gate |
| th54w22_1 | 2 | bit 2: generate g = a1 b1 and kill k = a0 b0 | AB(C+D): the product waits for the incoming carry to be present, so the carry out is input-complete |
| th23w2_1 | 2 | bit 2: carry = g + p1 c | A + BC with the generate/kill weighted 2 |
| th23_1 | 2 | bit 3: carry = majority(a, b, c) | the classic NCL full adder |
| th34w2_1 | 2 | bit 3: sum | s1 = c0' (a1+b1+c1) + a1 b1 c1 from the carry out of the same bit (weight 2) |
| th44_1 | 2 | completion trees: a rails, s rails | four "present" signals joined with hysteresis |
| th44ndr_1 | 1 | completion tree: b rails | the MOS-NDR C-element as a completion gate (its use in the paper) |
| th22ndr_1 | 1 | completion tree: joins the a and b trees | the same, two inputs |
| th33w2_1 | 2 | last completion gate, input and output side | A(B+C) = TH22(A, TH12(B, C)) with the same hysteresis: folds the cin (cout) pair's TH12 into the tree's last gate |
| kit inv_1 | 2 | ko = not(done_in); ki inverted for the reset gate | no NCL cell inverts |
| kit nor2_1 | 2 | acknowledges gated by rst | the reset |
| kit buf_2 | 3 | the acknowledges: input register 10 and 8 loads, output register 10 | buffers (max_fanout 10, max_transition 0.75 ns) |

Each full adder bit is built in another NCL style, so that every cell has a
natural place; all four are correct for every input (simulation below).

## Function (`make test`: `block-func`)
`tb_ncl_add4.v` is a four-phase environment: the sender waits for `ko`,
drives DATA then NULL; the receiver waits for all five output pairs DATA,
checks them against a + b + cin, lowers `ki`, waits for NULL, raises `ki`.
Both sides wait a pseudo-random 0-3 ns before each move. A rail pair at 11,
an output moving while held, or a handshake stuck for 200 ns fails it.
With our models (specify delays from the tt Liberty, `iverilog -gspecify`)
and the kit's for the kit cells: `tb: PASS 512 vectors` (7.7 us simulated,
0.3 s). Damage case `block_func_carry` (bit 2's carry gate reads the wrong
rail): `FAIL`, caught.

## Place and route (`make block`, in `make test`)
`block.mk` runs the flow of every block (`config.mk` for the adder,
`stress/config.mk` for the stress block, shared settings in `common.mk`)
in a fresh folder, `build/flow/<block>`, with `NUM_CORES` the machine's
cores: ORFS sky130hd, the netlist as it is (`SYNTH_NETLIST_FILES`), our
cells through `ADDITIONAL_LEFS/LIBS/GDS` and in `DONT_USE_CELLS`, no port
buffers, no timing-driven placement or repair, taps and fill by the flow,
40 % utilisation. Every instance is `dont_touch` (`hooks.tcl`, before the
floorplan's `repair_timing`), lifted around `pdngen` (`hooks_pre_pdn.tcl`)
because the power grid's global connections skip dont_touch instances
(ODB-0383: our cells' VPWR/VGND/VPB/VNB stayed open and LVS failed) and set
again after it.

Checks (each writes a verdict; `tests/damage/block_*` shows each failing):
- `block-route`: the flow ran to its end and the detailed router's last
  count of violations is 0;
- `block-count`: the routed netlist has every source instance, by cell and
  name; only taps and fill are new (a swapped cell fails it);
- `block-func-routed`: `tb_ncl_add4.v` on the routed netlist (`6_final.v`,
  our models, the kit's for its cells, taps and fill): 512 vectors.

| figure (ncl_add4) | value |
|---|---|
| die, core | 54.31 x 54.31 um (2950 um²), core 2522 um² |
| cells and taps | 1132 um², 45 % of the core (40 % asked; the core snaps to whole rows and sites) |
| instances | 80 of ours (16 cells), 7 kit (3 buf_2, 2 inv_1, 2 nor2_1), 30 taps, 230 fill |
| routed wire length | 1719 um: met1 535, met2 870, met3 312 |
| detailed route | 5 iterations (79, 45, 69, 8, 0 violations), antenna 0 |

(`reports/block.md`, from the clean-clone run of 436c46f below; the same in
every run here: the flow's databases hash alike from run to run.)

The netlist was changed twice for the block's limits (STA below): the input
register's acknowledge is split over two buf_2 (18 loads, max_fanout 10),
and the output register's is buffered (the nor2_1 gave its 10 loads a
1.07 ns edge at tt).

## Sign-off of the routed GDS
The flow writes the block's I/O pins on the pin purpose (xx/16) only, so the
part of a pin its wire does not cover is on no mask (the kit's deck reads
drawing only; Magic reads both). `signoff/pins_drawn.py` draws them
(xx/20): `build/<block>/<block>.gds` is the sign-off GDS, and every check
below reads it.
- `block-drc-klayout` (`verify/drc_klayout.sh`, as for the cells): the kit's `sky130A_mr.drc`,
  feol, beol and offgrid on: 0 errors, and no pin shape left undrawn;
- `block-drc-magic` (`signoff/drc_magic.tcl`): Magic `drc(full)` of the
  whole hierarchy: 0 errors. Each error would be placed inside a cell (the
  same error on that cell alone) or over it; none is, in either block, so no
  kit cell's own error needed excusing;
- `block-lvs` (`signoff/lvs.sh`): Magic extraction of the GDS against the
  powered routed netlist (`write_verilog -include_pwr_gnd`), each of our
  cells' hand-written CDL and the kit's SPICE as reference: "Circuits match
  uniquely", no property errors.

## Timing (`ncl_add4.sdc`, `corners.txt`)
The SDC is the spec of issue 13 and nothing else: a virtual clock `vclk` of
10 ns with input and output delay 0 on every port, max_transition 0.75 ns,
max_capacitance 0.2 pF, max_fanout 10, derates 0.95 early / 1.05 late on
cell and net delays. `corners.txt` pairs each corner with our Liberty, the
kit's and the flow's OpenRCX SPEF (tt: tt_025C_1v80, ss: ss_100C_1v60);
`signoff/corners.tcl` is its one reader.
- `block-spec` (`spec_test.tcl`): every SDC command is a spec item with the
  spec's value, every spec item is there once; the table has the spec's
  corners and files, and each Liberty file says inside that it is of its
  corner (library name, nominal process/voltage/temperature, operating
  conditions, units);
- `block-sta-tt` (`signoff/sta.tcl`): OpenSTA reads both corners in one
  session with the SPEF, links every instance at every corner, requires
  every driven net annotated, prints the limit report and the worst path per
  corner, and fails on a limit violated at the judged corner. The slack is
  printed, not judged. `block-sta-ss`, the same at ss, fails (below) and is
  run by `make block`, not by `make test` (`UNMET.md`).

| corner | worst path | slack | limits |
|---|---|---|---|
| tt | 10.841 ns | -0.841 | met |
| ss | 15.685 ns | -5.685 | max_transition: 48 pins on 16 nets, worst b1c0/Y (thand0_1) 0.98 ns |

Both worst paths start at `rst` and run the NULL wave through the ripple
carry: kiinnor, kiinbuf, rega1_1 (th22_1), b1p1 (th24comp_1), b1c0
(thand0_1), b2g (th54w22_1), b2c1 (th23w2_1), b3c1 (th23_1), b3s0
(th34w2_1), regs0_3 (th22_2): 8 of our cells, falling edges of 1.3-2.0 ns
each at tt. At ss five of our semi-static cells have an output edge over
0.75 ns into 0.5 fF already (thand0 0.82, th44 0.80, th54w22 0.77, th34w2
0.77, th24comp 0.76 ns, ss Liberty): no buffering fixes that, faster cells
will (issue 14).

## Transistor level (`spice/bench.tcl`)
The sign-off GDS extracted flat with parasitic C (`signoff/lvs_extract.tcl`
with `EH_MODE=c`: 914 devices, 462 nets; its device list is checked against
the routed netlist's cells) runs in ngspice (one thread, the project's
corners from `char/bench.tcl`) inside an environment of XSPICE digital code
models: the sender drives the next DATA vector when `ko` rises and NULL when
it falls, the receiver lowers `ki` when all five output pairs are DATA and
raises it when all are NULL, each 0.1 ns after the edge with 0.1 ns ramps
(`::blockenv`). The 8 vectors give every bit all eight carry cases
(generate, kill, propagate from a and from b, each with carry-in 0 and 1),
both four-bit propagate chains among them; the bench checks that coverage,
the sums, no rail pair at 11, every rail's number of rises, and ko and ki
alternating 8 times each. `block-spice-tt` and `block-spice-ss`:

| corner | sums | DATA-to-DATA cycle (ko fall to ko fall), min / mean / max | STA estimate of the loop |
|---|---|---|---|
| tt | 8 of 8 | 12.16 / 15.47 / 16.44 ns | 20.89 ns |
| ss | 8 of 8 | 18.33 / 23.27 / 24.72 ns | 30.92 ns |

The estimate (`signoff/loop.tcl`) is a max-plus event graph of the
handshake (ko, inputs, input register, ki_in, output register, ki) whose
arcs are OpenSTA's worst path delays between those events (SPEF annotated,
the environment's delay from `::blockenv`); its critical circuit is the
block's own acknowledge loop: ki_in rise, input register, adder and output
register rise (5.2 ns), ki_in fall, the NULL wave (9.8 ns), ki_in rise. STA
takes the worst data and path over every vector, so it stands above the
simulated cycle; the environment is off the critical circuit (the same
estimate up to a 4 ns response).

## The stress block (`stress/`)
A generated netlist (fixed seed) of 4 instances of every cell of ours among
kit inv_1, nand2_1, nor2_1, a21oi_1, buf_1 and dfxtp_1, every input driven,
placed at 65 % (72 % with the taps), routed to 0 violations, both DRC decks
0, LVS match, instance count as generated. Its damage case covers th22_1's
pin A with a met1 obstruction in the LEF: the flow stops at pin access
(DRT-0073) on that pin. Details in `stress/README.md`.

## Damage cases (`tests/damage/block_*`, `stress_*`)
block_route_violations, block_count_swapped, block_func_routed_carry,
block_drc_met1_spacing (KLayout), block_drc_magic_met1_spacing,
block_drc_magic_in_cell (an error inside th12_1's own layout),
block_drc_pins_not_drawn (the flow's own GDS), block_lvs_wire_cut,
block_lvs_cdl_width (a property error), block_spec_corner_swap,
block_spec_liberty_name_lies, block_spec_sdc_limit, block_spec_sdc_limit_near,
block_spec_sdc_extra, block_sta_liberty_cell_cut, block_sta_corner_line_short,
block_sta_spef_half, block_sta_spef_one_net, block_sta_slew_limit,
block_sta_cap_limit, block_sta_fanout_limit, block_spice_swap,
block_spice_device; stress_pin_covered, stress_netlist_undriven,
stress_gen_clock_seed. Each must fail its check for its own reason.

## Times on 2 cores
Measured in `CI=true taskset -c 0,1 bash .ci/run` on a clean clone of
436c46f (2026-12-17: 337 passed, 0 failed), where the block jobs share the
two cores with the rest of `make test` (`build/stage-times.txt`,
`reports/block.md`):

| stage | ncl_add4 | stress |
|---|---|---|
| ORFS flow (make wall; its steps sum to) | 80.0 s (47 s: global place 11, global route 9, detailed route 22) | 125.9 s (95 s: detailed route 39) |
| KLayout DRC / Magic DRC / LVS | 4.6 / 1.9 / 1.5 s | 4.0 / 1.8 / 1.4 s |
| STA tt (both corners read) / loop estimate / spec | 0.7 / 1.5 / 0.1 s | - |
| gate-level routed simulation / netlist check | 0.5 s | 0.7 s |
| extraction (C, flat) / ngspice tt / ngspice ss | 1.1 / 62.4 / 55.4 s | - |
| total | 210 s | 134 s |

The adder's flow and sign-off take 3.5 minutes of job time on 2 cores,
within the issue's 10 (the run before, of 073dfff: 281 s, the flow 91 s;
the stress flow moved from 87 s to 126 s between the two runs with the same
result, by what else ran beside it). The 27 block damage cases add 160 s of
job time (the transistor-level one and the stress block's pin-access one
most of it). `make test` as a whole took 1782 s (README at the root).
