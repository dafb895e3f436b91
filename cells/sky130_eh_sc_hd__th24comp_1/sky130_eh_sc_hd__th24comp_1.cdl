* sky130_eh_sc_hd__th24comp_1 -- TH24comp (set (A+B).(C+D), hold to NULL), semi-static.
* Hand-written from the circuit; the LVS reference. Pins in the kit's order.
.SUBCKT sky130_eh_sc_hd__th24comp_1 A B C D VGND VNB VPB VPWR Y
* set: (A or B) and (C or D) pull yb low
XMNA yb A x VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMNB yb B x VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMNC x C VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMND x D VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
* reset: A, B, C, D all 0 pull yb high (series order A C D B)
XMPA yb A t1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
XMPC t1 C t2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
XMPD t2 D t3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
XMPB t3 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
* weak keeper: yb follows not Y
XMNK yb Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=4
XMPK yb Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=4
* output inverter
XMNI Y yb VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPI Y yb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
.ENDS
