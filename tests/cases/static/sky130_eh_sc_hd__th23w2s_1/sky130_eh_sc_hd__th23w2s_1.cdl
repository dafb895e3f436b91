* sky130_eh_sc_hd__th23w2s_1 -- TH23w2, Smith's static form (generator proof).
* Hand-written from the circuit; the LVS reference. Pins in the kit's order.
.SUBCKT sky130_eh_sc_hd__th23w2s_1 A B C VGND VNB VPB VPWR Y
* set: A + B.C pulls yb low
XMNA yb A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMNB yb B s VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMNC s C VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
* hold 1: Y.(A+B+C) keeps yb low
XMNHA yb A h VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNHB yb B h VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNHC yb C h VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNY h Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* reset: A'.B'.C' pulls yb high
XMPB yb B t1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
XMPC t1 C t2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
XMPA t2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
* hold 0: Y'.A'.(B'+C') keeps yb high
XMPHB yb B q VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPHC yb C q VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPHA q A hp VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPY hp Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverter
XMNI Y yb VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPI Y yb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
.ENDS
