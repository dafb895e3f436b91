# TH23w2: threshold 2 of A B C with weights 2 1 1, hysteresis: set A + B.C,
# then hold until A = B = C = 0. Semi-static, 10 devices: A parallel to the
# series B.C pulls yb down (set), A'.B'.C' in series pull it up (reset), a
# long-gate keeper inverter (L 3 um, gate Y) holds yb, an inverter drives Y.
cell     sky130_eh_sc_hd__th23w2_1
sites    13
function threshold {A 2 B 1 C 1} 2
pin A input
pin B input
pin C input
pin Y output

#       name   model                       {d   g  s    b  }  W     L
device  MNI    sky130_fd_pr__nfet_01v8     {Y   yb VGND VNB}  0.52
device  MNA    sky130_fd_pr__nfet_01v8     {yb  A  VGND VNB}  0.52
device  MNB    sky130_fd_pr__nfet_01v8     {yb  B  s    VNB}  0.52
device  MNC    sky130_fd_pr__nfet_01v8     {s   C  VGND VNB}  0.52
device  MNK    sky130_fd_pr__nfet_01v8     {yb  Y  VGND VNB}  0.52  3.0
device  MPI    sky130_fd_pr__pfet_01v8_hvt {Y   yb VPWR VPB}  0.94
device  MPA    sky130_fd_pr__pfet_01v8_hvt {yb  A  t1   VPB}  0.94
device  MPC    sky130_fd_pr__pfet_01v8_hvt {t1  C  t2   VPB}  0.94
device  MPB    sky130_fd_pr__pfet_01v8_hvt {t2  B  VPWR VPB}  0.94
device  MPK    sky130_fd_pr__pfet_01v8_hvt {yb  Y  VPWR VPB}  0.94  3.0

row n {MNB MNC MNA MNK MNI}
row p {MPB MPC MPA MPK MPI}
link  Y 5
