* sky130_eh_sc_hd__th44s_1 -- TH44, Smith's static form (generator proof).
* Hand-written from the circuit; the LVS reference. Pins in the kit's order.
.SUBCKT sky130_eh_sc_hd__th44s_1 A B C D VGND VNB VPB VPWR Y
* set: A.B.C.D pulls yb low
XMNA yb A s1 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMNB s1 B s2 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMNC s2 C s3 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMND s3 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
* hold 1: Y.(A+B+C+D) keeps yb low
XMNHA yb A h VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNHB yb B h VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNHC yb C h VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNHD yb D h VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNY h Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* reset: A'.B'.C'.D' pulls yb high
XMPA yb A t1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
XMPB t1 B t2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
XMPC t2 C t3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
XMPD t3 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
* hold 0: Y'.(A'+B'+C'+D') keeps yb high
XMPHA yb A hp VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPHB yb B hp VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPHC yb C hp VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPHD yb D hp VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPY hp Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverter
XMNI Y yb VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPI Y yb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
.ENDS
