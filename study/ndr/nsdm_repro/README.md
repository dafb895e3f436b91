# nsdm.1 in the th22ndr_1 abutment bench: reproduced with kit cells only

`drc-klayout` of th22ndr_1 reports one nsdm.1 in `_arr` at (1428.01..1428.3, 5.63):
row 2 has dfrbp_1 (mirrored) | tapvpwrvgnd_1 | th22ndr_1 (mirrored), row 1 below
has tap + clkinv_1 (FS). The flagged sliver (1427.83,5.55)-(1428.01,5.635) sits in
the bench's top cell, not in th22ndr_1, whose nsdm is the kit band 0..W x -0.19..1.015.
`b.tcl` (magic) rebuilds the same neighbourhood with kit inv_1 in place of the NDR
cell; `sky130A_mr.drc -rd feol=1` gives the same edge pair:
    inv_1: edge-pair (11.5,5.63;11.5,5.881)|(11.21,5.635;11.21,5.63)   (nsdm.1)
(with inv_4 there: 0). The bench arrangement, not the cell, makes it.
