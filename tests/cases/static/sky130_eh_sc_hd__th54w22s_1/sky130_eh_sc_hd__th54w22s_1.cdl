* sky130_eh_sc_hd__th54w22s_1 -- TH54w22 (weights A 2 B 2 C 1 D 1, threshold
* 5), static form (generator proof). Hand-written from the circuit; the LVS
* reference. Pins in the kit's order.
* pull-down of yb: (C+D).(A.B + Y) + Y.A + Y.B = A.B.(C+D) + Y.(A+B+C+D)
* pull-up of yb:   C'.D'.(A'.B' + Y') + Y'.A' + Y'.B'
*                  = A'.B'.C'.D' + Y'.(A'+B'+C'.D')
.SUBCKT sky130_eh_sc_hd__th54w22s_1 A B C D VGND VNB VPB VPWR Y
* (C+D) from yb to x
XMNC x C yb VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMND yb D x VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
* x to VGND: A.B (set) or Y (hold; two parallel devices)
XMNB x B s VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMNA s A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMNY0 x Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNY0B x Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* hold 1: Y.A + Y.B keeps yb low
XMNY1 yb Y h1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNHA h1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNHB yb B h2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNY2 h2 Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* C'.D' in series from yb to m
XMPC yb C r VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
XMPD r D m VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
* m to VPWR: B'.A' (reset) or Y' (hold; two parallel devices)
XMPB m B t VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
XMPA t A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
XMPY0 m Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPY0B m Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* hold 0: Y'.A' + Y'.B' keeps yb high
XMPY1 yb Y q1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPHA q1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPHB yb B q2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPY2 q2 Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverter
XMNI Y yb VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPI Y yb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
.ENDS
