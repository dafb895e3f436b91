# TH44 as an inverted MOS-NDR C-element (after Nunez, Avedillo, Quintana,
# "Compact and Power Efficient MOS-NDR Muller C-elements"): one long input
# pfet per input in parallel pulls yb up; a MOS-NDR load pulls it down; an
# inverter drives Y = not yb (yb is low when Y = 1, as in every cell).
# MOS-NDR load, biased from the rails inside the cell (no bias pin):
#   MN1  yb -> VGND, gate Y: the output inverter is the NDR's sense stage;
#        MN1 conducts while yb is below the inverter threshold and stops
#        once Y falls: the peak;
#   MNB  yb -> VGND, gate hi, long: the valley current (a current source),
#        which pulls yb down when every input pfet is off;
#   MPH, MNL  tie-high: MNL a diode (lo to ~0 V), MPH on, hi = VPWR.
# Design window: NDR peak / one input pfet current between N-1 = 3 and N = 4.
# The row template straps each column's n and p gate: the input columns carry
# dummy nfets (source = drain = VGND), the hi and Y columns dummy pfets on
# VPWR; a dummy takes its partner's L (a column of two lengths leaves a poly
# notch at the strap).
cell     sky130_eh_sc_hd__th44ndr_1
sites    20
function threshold {A 1 B 1 C 1 D 1} 4
pin A input
pin B input
pin C input
pin D input
pin Y output

#       name   model                       {d    g  s    b  }  W     L
device  MNI    sky130_fd_pr__nfet_01v8     {Y    yb VGND VNB}  0.52
device  MNAX   sky130_fd_pr__nfet_01v8     {VGND A  VGND VNB}  0.52  0.5
device  MNBX   sky130_fd_pr__nfet_01v8     {VGND B  VGND VNB}  0.52  0.5
device  MNCX   sky130_fd_pr__nfet_01v8     {VGND C  VGND VNB}  0.52  0.5
device  MNDX   sky130_fd_pr__nfet_01v8     {VGND D  VGND VNB}  0.52  0.5
device  MNB    sky130_fd_pr__nfet_01v8     {yb   hi VGND VNB}  0.52  3.0
device  MN1    sky130_fd_pr__nfet_01v8     {yb   Y  VGND VNB}  0.52  0.4
device  MNL    sky130_fd_pr__nfet_01v8     {lo   lo VGND VNB}  0.52
device  MPI    sky130_fd_pr__pfet_01v8_hvt {Y    yb VPWR VPB}  0.94
device  MPA    sky130_fd_pr__pfet_01v8_hvt {yb   A  VPWR VPB}  0.94  0.5
device  MPB    sky130_fd_pr__pfet_01v8_hvt {yb   B  VPWR VPB}  0.94  0.5
device  MPC    sky130_fd_pr__pfet_01v8_hvt {yb   C  VPWR VPB}  0.94  0.5
device  MPD    sky130_fd_pr__pfet_01v8_hvt {yb   D  VPWR VPB}  0.94  0.5
device  MPHX   sky130_fd_pr__pfet_01v8_hvt {VPWR hi VPWR VPB}  0.94  3.0
device  MPYX   sky130_fd_pr__pfet_01v8_hvt {VPWR Y  VPWR VPB}  0.94  0.4
device  MPH    sky130_fd_pr__pfet_01v8_hvt {hi   lo VPWR VPB}  0.94

# columns lo A B C D hi Y yb
# n nodes: lo VGND VGND VGND VGND VGND yb VGND Y
# p nodes: hi VPWR yb VPWR yb VPWR VPWR VPWR Y
row n {MNL MNAX MNBX MNCX MNDX MNB MN1 MNI}
row p {MPH MPA MPB MPC MPD MPHX MPYX MPI}
link  Y 8
# lo: its n0 landing and the met1 drop to its gate pad would leave a 0.025 um
# notch at the minimum column pitch; 0.355 keeps them 0.14 apart
widen 0 0.355
