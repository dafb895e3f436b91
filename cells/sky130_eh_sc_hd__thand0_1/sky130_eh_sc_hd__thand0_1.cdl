* sky130_eh_sc_hd__thand0_1 -- THand0 (set AB+BC+AD, hold to NULL), semi-static.
* Hand-written from the circuit; the LVS reference. Pins in the kit's order.
.SUBCKT sky130_eh_sc_hd__thand0_1 A B C D VGND VNB VPB VPWR Y
* set: B and (A or C), or A and D, pull yb low; A to m doubled
XMNB yb B m VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMNA1 m A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMNA1B m A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMNC m C VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMNA2 yb A x VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMND x D VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
* reset: D, A, B, C in series (all inputs 0) pull yb high
XMPD yb D t1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
XMPA t1 A t2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
XMPB t2 B t3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
XMPC t3 C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
* dummies: the p halves of the A columns the reset stack does not need
XMPAX VPWR A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
XMPAY VPWR A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
* weak keeper: yb follows not Y
XMNK yb Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=4
XMPK yb Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=4
* output inverter
XMNI Y yb VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPI Y yb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
.ENDS
