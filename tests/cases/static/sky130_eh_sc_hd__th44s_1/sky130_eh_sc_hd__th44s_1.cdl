* sky130_eh_sc_hd__th44s_1 -- TH44, Smith's static form (generator proof).
* Hand-written from the circuit; the LVS reference. Pins in the kit's order.
* The hold networks are written out per input: Y.A + Y.B + Y.C + Y.D.
.SUBCKT sky130_eh_sc_hd__th44s_1 A B C D VGND VNB VPB VPWR Y
* set: A.B.C.D pulls yb low
XMND yb D s3 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMNC s3 C s2 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMNB s2 B s1 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMNA s1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
* hold 1: Y.A + Y.B + Y.C + Y.D keeps yb low
XMNHA yb A h2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNY2 h2 Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNHB yb B h1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNY1 h1 Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNHC yb C h4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNY4 h4 Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNHD yb D h3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNY3 h3 Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* reset: A'.B'.C'.D' pulls yb high
XMPD yb D t3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
XMPC t3 C t2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
XMPB t2 B t1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
XMPA t1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
* hold 0: Y'.A' + Y'.B' + Y'.C' + Y'.D' keeps yb high
XMPHA yb A q2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPY2 q2 Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPHB yb B q1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPY1 q1 Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPHC yb C q4 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPY4 q4 Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPHD yb D q3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPY3 q3 Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverter
XMNI Y yb VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPI Y yb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
.ENDS
