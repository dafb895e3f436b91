* sky130_eh_sc_hd__th13_1 -- TH13 (Y = A + B + C): NOR3 then inverter.
* Hand-written from the circuit; the LVS reference. Pins in the kit's order.
.SUBCKT sky130_eh_sc_hd__th13_1 A B C VGND VNB VPB VPWR Y
XMNA yb A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMNB yb B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMNC yb C VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPA m1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
XMPB m2 B m1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
XMPC yb C m2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
XMNY Y yb VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPY Y yb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
.ENDS
