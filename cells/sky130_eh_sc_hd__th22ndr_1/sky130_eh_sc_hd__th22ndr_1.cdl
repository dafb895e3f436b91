* sky130_eh_sc_hd__th22ndr_1 -- TH22 as an inverted MOS-NDR C-element, 12 devices.
* Hand-written from the circuit; the LVS reference. Pins in the kit's order.
.SUBCKT sky130_eh_sc_hd__th22ndr_1 A B VGND VNB VPB VPWR Y
* input pfets in parallel pull yb up
XMPA yb A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.5
XMPB yb B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.5
* MOS-NDR load: MN1 gated by the sense inverter's output Y (peak),
* MNB a long current source on the tie-high node hi (valley)
XMN1 yb Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=1.4
XMNB yb hi VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=3
* tie-high bias: diode nfet holds lo at ~0 V, pfet drives hi to VPWR
XMNL lo lo VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPH hi lo VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
* output inverter (the NDR's sense stage)
XMNI Y yb VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPI Y yb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
* dummies: the other halves of strapped gate columns, source = drain
XMNAX VGND A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.5
XMNBX VGND B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.5
XMPHX VPWR hi VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=3
XMPYX VPWR Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=1.4
.ENDS
