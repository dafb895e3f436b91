* sky130_eh_sc_hd__th34w2_1 -- TH34w2 (weights 2 1 1 1, T 3: set AB+AC+AD+BCD,
* hold to NULL), semi-static. Hand-written from the circuit; the LVS reference.
.SUBCKT sky130_eh_sc_hd__th34w2_1 A B C D VGND VNB VPB VPWR Y
* set: A and (B or C or D), or B.C.D, pull yb low
XMNA yb A m VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMNB1 m B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMNC1 m C VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMND1 m D VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMNB2 yb B x1 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMNC2 x1 C x2 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMND2 x2 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
* reset: A, B, C, D in series (all inputs 0) pull yb high
XMPA yb A t1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
XMPB t1 B t2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
XMPC t2 C t3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
XMPD t3 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
* dummies: the p halves of the doubled B, C and D gate columns
XMPBX VPWR B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
XMPCX VPWR C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
XMPDX VPWR D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
* weak keeper: yb follows not Y
XMNK yb Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=4
XMPK yb Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=4
* output inverter
XMNI Y yb VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPI Y yb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
.ENDS
