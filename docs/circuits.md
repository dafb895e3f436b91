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

TH23 (set network (A+B)(C+AB), five-deep reset stack A A B C B, L 5 keepers)
was built, DRC/LVS clean, and failed the ss walk in 15 of 49 steps: the reset
does not complete within a 4 ns step (Y 0.83-0.96 V where 0 is due) and the
L 5 pfet keeper gives way to the walk's 4 uA disturb (Y 1.47 V). TH23 is not
in the library yet; its cell file is kept out of `cells/`.

## Why not static everywhere
The static forms of TH33 (16 devices) and TH23w2 (14) found no routable
placement in the row template: `tools/explore.tcl` enumerates the n-row
diffusion chains, the p-row chains with the same gate sequence, output links
and li1 crossings, and the met1 router (`tcl/route.tcl`, five lanes) fails on
every one (TH33: 48 chains, 52 placements; TH23w2: 32 chains, 8 placements).
The template's limit is the generator's contact on every diffusion node: the
li1 strips over the contacts leave no li1 routing in the rows, so every net
that is not a shared diffusion node needs met1, and one pad band and five met1
lanes do not carry the four or five long nets of those networks.

## The cost of the keeper
Long keepers make wide cells (TH33 13 sites, TH44 16) and slow resets at ss
(a 4 ns walk step is needed; 2 ns failed TH33 at ss). Against the kit
composites in `reports/cells.md` the semi-static cells are still 0.76-0.81 of
the composite area; TH12/TH13/TH22 are 1.0-1.2 of theirs.
