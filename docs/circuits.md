# Circuit styles of the library

Two styles, chosen per gate with measurements (ngspice, kit models, the
extracted layouts of this library).

## Static (TH12, TH13, TH22)
yb is driven at every input state: TH12/TH13 are NOR + inverter; TH22 pulls yb
down through A·(B+Y) + B·Y and up through the same network of hvt pfets on
A', B', Y' (12 devices). No ratioed fight, no keeper.

## Semi-static with a long-gate keeper (the other gates)
- **set network** (nfets, the gate's set function) pulls yb down;
- **reset network** (hvt pfets, every input in series, conducting only at
  NULL) pulls yb up; where the set network uses an input twice the reset chain
  doubles that pfet (in series or in parallel) so that n and p rows pair up
  column by column (the row template straps each column's n and p gate);
- a **keeper** inverter on yb with gate Y, both devices long (L 3 um behind a
  three-deep reset stack, L 4 um behind four), holds yb between set and reset;
- an **inverter** drives Y.

Keeper length comes from a DC fight of the series hvt reset stack (W 0.94)
against the keeper nfet (W 0.52): yb must rise well above mid-rail at sf, the
weak-pfet corner.

| reset stack | keeper L | yb at sf | at tt | at ss (1.6 V) |
|---|---|---|---|---|
| 2 | 0.8 | 0.36 V | | |
| 2 | 2.0 | 1.24 V | 1.41 V | 1.34 V |
| 3 | 2.0 | 0.62 V | 1.03 V | 1.14 V |
| 3 | 3.0 | 1.26 V | 1.42 V | 1.34 V |
| 4 | 3.0 | 0.74 V | 1.21 V | 1.22 V |
| 4 | 4.0 | 1.26 V | 1.42 V | 1.34 V |
| 5 | 5.0 | 1.25 V | 1.42 V | 1.34 V |

## Dummy pfets: reset stacks as deep as the inputs, not the set network
The row template straps each gate column's n and p gate, so a set network
that uses an input twice gave the p row a second device on that input. The
first TH23 put both in the reset series (A A B C B, five deep): it needed an
L 5 keeper, was 20 sites, and failed the ss walk in 15 of 49 steps (reset not
done within a 4 ns step, Y 0.83-0.96 V where 0 is due; the L 5 pfet keeper gave
way to the 4 uA disturb, Y 1.47 V).

Now the p half of every doubled column is a **dummy pfet** whose source and
drain are one net (VPWR where the chain allows, else the node beside it): it
adds gate capacitance and nothing else, and the reset stack is as deep as
the number of inputs. Measured (`make test` verdicts, R+C extracted walks,
4 ns steps, 4 uA disturb):

| cell | set network | devices (dummies) | reset stack | keeper L | sites | walk tt / ss |
|---|---|---|---|---|---|---|
| th23_1 | (A+B).(C+A.B) | 14 (2) | 3 | 3.0 | 15 | 49/49, 49/49 |
| thand0_1 | B.(A+A+C) + A.D | 16 (2) | 4 | 4.0 | 18 | 129/129, 129/129 |
| th34w2_1 | A.(B+C+D) + B.C.D | 18 (3) | 4 | 4.0 | 19 | 129/129, 129/129 |

Two placement facts found on the way:
- **One diffusion chain needs at most two odd-degree nodes** in the n row's
  graph (set network + keeper + inverter nfet). B.(A+C)+A.D leaves four (yb,
  VGND, m, Y); a second A device from m to VGND, in parallel with the first,
  leaves two (yb and Y) and costs one column, which a poly bridge joins.
- **The set network of TH34w2 is an Euler circuit through VGND**; opened at yb
  it walks B.C.D first, then D, C, B to m and A back to yb, so the two D columns
  meet (one bridge) and the three dummies sit together on VPWR. The first
  order tried (keeper at the left, the dummies at the right of the real chain
  but no bridge) left six nets for five met1 lanes and did not route.
- An end node that met1 must reach needs its mcon landing 0.14 um from the
  cell edge; `tcl/floorplan.tcl` now keeps such a node at 0.285 um or more
  from the edge (no existing cell moved: every committed LEF regenerated
  byte-equal).

## Why not static everywhere (yet)
With generator v1 the static forms of TH33 (16 devices) and TH23w2 (14) found
no routable placement in the row template: `tools/explore.tcl` enumerated
the n-row diffusion chains, the p-row chains with the same gate sequence,
output links and li1 crossings, and the v1 met1 router (five lanes) failed
on every one (TH33: 48 chains, 52 placements; TH23w2: 32 chains, 8
placements). The limit was the template: li1 strips over every contact, one
diffusion chain per row, one W per row and five met1 lanes.

Generator v2 (issue 12) lifts those limits: contacts drawn per node (p
contacts high, an li1 track under them), diffusion breaks, mixed widths and a
two-layer maze router. The static forms are now proof cells in
`tests/cases/static/`: TH33 with its hold networks at W 0.42 builds in 12
sites (the semi-static th33_1 takes 13), DRC- and LVS-clean with pin access
(`make test`). They replace the semi-static cells in the static-gates issue.

TH44 shows where the template still binds: with Smith's hold network as
drawn, Y.(A+B+C+D) with one Y device, the hold node h joins five devices,
so it takes three diffusion nodes of the n row (hp likewise in the p row),
and the router found no wiring for any of ~800 placements (session 5).
Written out per input, Y.A + Y.B + Y.C + Y.D (and Y'.A' + ... in the p
row: the same function, four more devices per row), every hold node joins
exactly two devices, each row is one diffusion chain in which only yb comes
back, and n and p carry the same nets above each other. That wires:
th44s_1, 15 sites (26 devices; the semi-static th44_1 takes 16, the
smallest kit composite 15), router 18 s. The order was chosen with a
throwaway enumeration of the paired n/p chains that kept those with at most
three nets over any column; a first order with four wired only at 16 sites
(router 89 s).

TH54w22 keeps a node of degree three in its set network, A.B.(C+D) (x,
where B, C and D meet), and its p hold network Y'.(A'+B'+C'.D') has C' and
D' in series, so the per-input form leaves A, B, C, D and Y all crossing the
middle of the cell with nested spans; none of its orders wired (16-18
sites, 13-123 edges left in conflict; session 6, with a helper). A
factoring wires: pull-down (C+D).(A.B + Y) + Y.A + Y.B, pull-up
C'.D'.(A'.B' + Y') + Y'.A' + Y'.B' (the same two functions), with the
x-to-VGND and m-to-VPWR Y devices doubled so that x sits on three nodes with
only yb or VGND between them and m on two with VPWR between. Only A, B and
Y then need the middle tracks; x takes a short met1 run over the n row and
m the li1 track over the p row. th54w22s_1: 11 columns, 22 devices, 16
sites with every column at 0.27 (the semi-static th54w22_1 takes 16, the
smallest kit composite 15), router 7 iterations / 30 s. Measured on the
same placement: at 16 sites widen 0.27-0.29 wire and 0.30 does not; at 15
sites only 0.28 wires (at the last column offset tried); 14 sites do not.

## The cost of the keeper
Long keepers make wide cells (TH33 13 sites, TH44 16) and slow resets at ss
(a 4 ns walk step is needed; 2 ns failed TH33 at ss). Against the kit
composites in `reports/cells.md` the semi-static cells are 0.72-0.84 of
the composite area; TH12/TH13/TH22 are 1.0-1.2 of theirs.
