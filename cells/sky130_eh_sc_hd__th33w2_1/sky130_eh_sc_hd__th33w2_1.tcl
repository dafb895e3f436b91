# TH33w2: threshold 3 of A B C with weights 2 1 1, hysteresis: set AB+AC,
# hold to NULL. Semi-static, 10 devices: A.(B+C) pulls yb down (set); A', B',
# C' in series pull it up (reset); a long-gate keeper (L 3 um) holds yb.
cell     sky130_eh_sc_hd__th33w2_1
sites    13
function threshold {A 2 B 1 C 1} 3
pin A input
pin B input
pin C input
pin Y output

#       name   model                       {d   g  s    b  }  W     L
device  MNA    sky130_fd_pr__nfet_01v8     {yb  A  x    VNB}  0.52
device  MNB    sky130_fd_pr__nfet_01v8     {x   B  VGND VNB}  0.52
device  MNC    sky130_fd_pr__nfet_01v8     {x   C  VGND VNB}  0.52
device  MNK    sky130_fd_pr__nfet_01v8     {yb  Y  VGND VNB}  0.52  3.0
device  MNI    sky130_fd_pr__nfet_01v8     {Y   yb VGND VNB}  0.52
device  MPA    sky130_fd_pr__pfet_01v8_hvt {yb  A  t1   VPB}  0.94
device  MPB    sky130_fd_pr__pfet_01v8_hvt {t1  B  t2   VPB}  0.94
device  MPC    sky130_fd_pr__pfet_01v8_hvt {t2  C  VPWR VPB}  0.94
device  MPK    sky130_fd_pr__pfet_01v8_hvt {yb  Y  VPWR VPB}  0.94  3.0
device  MPI    sky130_fd_pr__pfet_01v8_hvt {Y   yb VPWR VPB}  0.94

row n {MNC MNB MNA MNK MNI}
row p {MPC MPB MPA MPK MPI}
link  Y 5
