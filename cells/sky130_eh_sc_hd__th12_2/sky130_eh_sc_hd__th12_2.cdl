* sky130_eh_sc_hd__th12_2 -- TH12 (Y = A + B), drive 2: NOR2 then two inverters.
* Hand-written from the circuit; the LVS reference. Pins in the kit's order.
.SUBCKT sky130_eh_sc_hd__th12_2 A B VGND VNB VPB VPWR Y
XMNA yb A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMNB yb B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPA mp A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
XMPB yb B mp VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
XMNY1 Y yb VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMNY2 Y yb VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPY1 Y yb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
XMPY2 Y yb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
.ENDS
