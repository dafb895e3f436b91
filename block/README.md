# ncl_add4 — the routed block (issue 6)

A dual-rail (NCL) 4-bit ripple-carry adder with input and output registers,
the four-phase acknowledge handshake and completion detection, written as a
structural netlist of the library's cells (`ncl_add4.v`, 80 of ours, 7 kit
cells). It is the proof that the library routes in a real block.

**Status:** the netlist simulates correctly (below). Place-and-route with
OpenROAD-flow-scripts ran through floorplan, placement and CTS and then
stopped at the detailed router's pin access (session 4); generator v2 fixed
the cells' pin access (below), and routing the block is issue 13.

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

## Place and route (`make block`)
`config.mk`: ORFS sky130hd, the netlist as it is (`SYNTH_NETLIST_FILES`),
our cells through `ADDITIONAL_LEFS/LIBS/GDS` and in `DONT_USE_CELLS`, no port
buffers, no timing-driven placement or repair, every instance `dont_touch`
(`hooks.tcl`), 40 % utilisation. `ncl_add4.sdc` has a virtual clock only, so
that STA times every path through our arcs.

Measured (2026-12-16, NUM_CORES=2): floorplan, placement and CTS in 45 s.
After CTS, every cell's instance count equals the source's (85 of ours, 2
inv_1, 2 nor2_1, 1 buf_2; plus 30 tap cells from the flow). Then `5_1_grt`
stops at the detailed router's pin access: DRT-0073 on 24 instance pins of
14 of our cell types.

## Pin access (fixed by generator v2, issue 12)
Session 4 found the block stopped at the detailed router's pin access:
every input was its gate pad's li1 in the pad band, and the cell's met1
lanes, the n-to-p verticals and neighbouring mcons left no via landing.
Generator v2 wires each net in li1 first and met1 only where li1 cannot,
and keeps one via landing per pin with a met1-free box around it
(`tcl/route.tcl`). `make test` now checks every cell's pins with OpenROAD's
`pin_access` alone (N, FN, FS, S) and crowded (abutting itself and kit
cells, both sides, plain and mirrored, both row flips): all 16 cells pass
both, as do the kit cells inv_1, nand2_1, a21oi_1, dfxtp_1.

Routing the block, signing it off and putting it in `make test` is the next
issue (13); its status is in `UNMET.md`.

## Sign-off scripts (`signoff/`)
These are ready for the routed GDS, but so far exercised only by hand, on
two kit-only blocks routed by ORFS (156 and ~20 cells):
- `drc_klayout.sh`: the kit deck, feol/beol/offgrid;
- `drc_magic.tcl`: full style, each error placed inside a cell (proved by
  checking that cell alone) or over it;
- `lvs.sh`: Magic extraction, netgen against the powered netlist with our
  CDLs and the kit's SPICE;
- `sta.tcl`: both corners, fails on unlinked cells or unannotated nets;
- the PNG: not here; the block picture will come from `verify/render.py` (the one renderer, used for the datasheets), given the upper metals.

On those blocks each one was shown to fail on a damaged input: swapped pins,
a changed W, a met1 spacing error, a short, a missing Liberty, a cut SPEF.
They join `make test` when the block routes.
