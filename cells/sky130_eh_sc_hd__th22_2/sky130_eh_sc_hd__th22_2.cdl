* sky130_eh_sc_hd__th22_2 -- TH22 (Muller C-element), static, drive 2: two output inverters.
* Hand-written from the circuit; the LVS reference. Pins in the kit's order.
.SUBCKT sky130_eh_sc_hd__th22_2 A B VGND VNB VPB VPWR Y
* yb pulled down by A.(B+Y) + B.Y
XMNA yb A m VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMNB1 m B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMNY1 m Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMNB2 yb B k VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMNY2 k Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
* yb pulled up by A'.(B'+Y') + B'.Y'
XMPA yb A mp VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
XMPB1 mp B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
XMPY1 mp Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
XMPB2 yb B kp VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
XMPY2 kp Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
* output inverter
XMNI Y yb VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPI Y yb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
XMNI2 Y yb VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPI2 Y yb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
.ENDS
