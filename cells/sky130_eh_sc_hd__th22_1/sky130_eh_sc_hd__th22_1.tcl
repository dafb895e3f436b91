# TH22: threshold 2 of 2 inputs with hysteresis (a Muller C-element).
# Static, 12 devices: yb is pulled down by  A.(B+Y) + B.Y  (= maj(A,B,Y)) and
# up by the same network of pfets on A', B', Y'; the inverter gives Y.
# Measured alternatives (see README): a weak-keeper TH22 needs keeper L >= 2 um
# to hold against the hvt pull-up at sf (10 sites); the static form takes 8.
cell     sky130_eh_sc_hd__th22_1
sites    8
function threshold {A 1 B 1} 2
pin A input
pin B input
pin Y output

#       name   model                       {d   g  s    b  }  W
device  MNY1   sky130_fd_pr__nfet_01v8     {m   Y  VGND VNB}  0.52
device  MNB1   sky130_fd_pr__nfet_01v8     {m   B  VGND VNB}  0.52
device  MNA    sky130_fd_pr__nfet_01v8     {yb  A  m    VNB}  0.52
device  MNB2   sky130_fd_pr__nfet_01v8     {yb  B  k    VNB}  0.52
device  MNY2   sky130_fd_pr__nfet_01v8     {k   Y  VGND VNB}  0.52
device  MNI    sky130_fd_pr__nfet_01v8     {Y   yb VGND VNB}  0.52
device  MPY1   sky130_fd_pr__pfet_01v8_hvt {mp  Y  VPWR VPB}  0.94
device  MPB1   sky130_fd_pr__pfet_01v8_hvt {mp  B  VPWR VPB}  0.94
device  MPA    sky130_fd_pr__pfet_01v8_hvt {yb  A  mp   VPB}  0.94
device  MPB2   sky130_fd_pr__pfet_01v8_hvt {yb  B  kp   VPB}  0.94
device  MPY2   sky130_fd_pr__pfet_01v8_hvt {kp  Y  VPWR VPB}  0.94
device  MPI    sky130_fd_pr__pfet_01v8_hvt {Y   yb VPWR VPB}  0.94

# columns yb Y B A Y B;  n nodes: Y VGND k yb m VGND m;  p: Y VPWR kp yb mp VPWR mp
# (tools/explore.tcl with the v2 router: 8 sites)
row n {MNI MNY2 MNB2 MNA MNY1 MNB1}
row p {MPI MPY2 MPB2 MPA MPY1 MPB1}
link  Y 0
