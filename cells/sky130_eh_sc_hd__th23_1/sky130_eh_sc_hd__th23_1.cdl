* sky130_eh_sc_hd__th23_1 -- TH23 (set AB+AC+BC, hold to NULL), semi-static.
* Hand-written from the circuit; the LVS reference. Pins in the kit's order.
.SUBCKT sky130_eh_sc_hd__th23_1 A B C VGND VNB VPB VPWR Y
* set: (A or B) and (C or A.B) pull yb low
XMNA1 yb A x VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMNB1 yb B x VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMNC x C VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMNA2 x A s VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMNB2 s B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
* reset: A, B, C in series (all inputs 0) pull yb high
XMPA yb A t1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
XMPB t1 B t2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
XMPC t2 C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
* dummies: the p halves of the doubled A and B gate columns, source = drain
XMPAX yb A yb VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
XMPBX VPWR B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
* weak keeper: yb follows not Y
XMNK yb Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=3
XMPK yb Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=3
* output inverter
XMNI Y yb VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPI Y yb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
.ENDS
