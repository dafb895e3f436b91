# TH13: threshold 1 of 3 inputs -- Y = A + B + C. T = 1: set equals hold,
# no state; NOR3 into an inverter (8 devices).
cell     sky130_eh_sc_hd__th13_1
sites    6
function threshold {A 1 B 1 C 1} 1
pin A input
pin B input
pin C input
pin Y output

#       name   model                       {d   g  s    b  }  W
device  MNC    sky130_fd_pr__nfet_01v8     {yb  C  VGND VNB}  0.52
device  MNB    sky130_fd_pr__nfet_01v8     {yb  B  VGND VNB}  0.52
device  MNA    sky130_fd_pr__nfet_01v8     {yb  A  VGND VNB}  0.52
device  MNY    sky130_fd_pr__nfet_01v8     {Y   yb VGND VNB}  0.52
device  MPC    sky130_fd_pr__pfet_01v8_hvt {yb  C  m2   VPB}  0.94
device  MPB    sky130_fd_pr__pfet_01v8_hvt {m2  B  m1   VPB}  0.94
device  MPA    sky130_fd_pr__pfet_01v8_hvt {m1  A  VPWR VPB}  0.94
device  MPY    sky130_fd_pr__pfet_01v8_hvt {Y   yb VPWR VPB}  0.94

# columns C B A yb;  n nodes: yb VGND yb VGND Y;  p: yb m2 m1 VPWR Y
row n {MNC MNB MNA MNY}
row p {MPC MPB MPA MPY}
link  yb 0
link  Y  4
