* sky130_eh_sc_hd__th44s_1 -- TH44, Smith's static form (generator proof).
* Hand-written from the circuit; the LVS reference. Pins in the kit's order.
* The hold networks are written out per input: Y.A + Y.B + Y.C + Y.D.
.SUBCKT sky130_eh_sc_hd__th44s_1 A B C D VGND VNB VPB VPWR Y
* set: A.B.C.D pulls yb low (B at yb)
XMNB yb B s1 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMNA s1 A s2 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMNC s2 C s3 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMND s3 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
* hold 1: Y.A + Y.B + Y.C + Y.D keeps yb low
XMNHA yb A ha VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNYA ha Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNHB yb B hb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNYB hb Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNYC yb Y hc VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNHC hc C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNHD yb D hd VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNYD hd Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* reset: A'.B'.C'.D' pulls yb high (B at yb)
XMPB yb B t1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
XMPA t1 A t2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
XMPC t2 C t3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
XMPD t3 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
* hold 0: Y'.A' + Y'.B' + Y'.C' + Y'.D' keeps yb high
XMPHA yb A qa VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPYA qa Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPHB yb B qb VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPYB qb Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPYC yb Y qc VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPHC qc C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPHD yb D qd VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPYD qd Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverter
XMNI Y yb VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPI Y yb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
.ENDS
