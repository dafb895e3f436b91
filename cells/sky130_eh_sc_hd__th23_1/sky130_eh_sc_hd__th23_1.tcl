# TH23: threshold 2 of A B C with hysteresis: set AB+AC+BC, hold to NULL.
# Semi-static, 14 devices: (A+B).(C + A.B) pulls yb down (set); A', A', B',
# C', B' in series pull it up (reset: the gates of both rows pair up column by
# column; every parallel arrangement of the doubled pfets found no routable
# placement); a long-gate keeper (L 5 um, gate Y) holds yb against that
# five-deep stack (yb 1.25 V at sf, 0.82 V at L 4).
cell     sky130_eh_sc_hd__th23_1
sites    20
function threshold {A 1 B 1 C 1} 2
pin A input
pin B input
pin C input
pin Y output

#       name   model                       {d   g  s    b  }  W     L
device  MNA1   sky130_fd_pr__nfet_01v8     {yb  A  x    VNB}  0.52
device  MNB1   sky130_fd_pr__nfet_01v8     {yb  B  x    VNB}  0.52
device  MNC    sky130_fd_pr__nfet_01v8     {x   C  VGND VNB}  0.52
device  MNA2   sky130_fd_pr__nfet_01v8     {x   A  s    VNB}  0.52
device  MNB2   sky130_fd_pr__nfet_01v8     {s   B  VGND VNB}  0.52
device  MNK    sky130_fd_pr__nfet_01v8     {yb  Y  VGND VNB}  0.52  5.0
device  MNI    sky130_fd_pr__nfet_01v8     {Y   yb VGND VNB}  0.52
device  MPA1   sky130_fd_pr__pfet_01v8_hvt {yb  A  t1   VPB}  0.94
device  MPA2   sky130_fd_pr__pfet_01v8_hvt {t1  A  t2   VPB}  0.94
device  MPB1   sky130_fd_pr__pfet_01v8_hvt {t2  B  t3   VPB}  0.94
device  MPC    sky130_fd_pr__pfet_01v8_hvt {t3  C  t4   VPB}  0.94
device  MPB2   sky130_fd_pr__pfet_01v8_hvt {t4  B  VPWR VPB}  0.94
device  MPK    sky130_fd_pr__pfet_01v8_hvt {yb  Y  VPWR VPB}  0.94  5.0
device  MPI    sky130_fd_pr__pfet_01v8_hvt {Y   yb VPWR VPB}  0.94

# columns B C B A A Y(keeper) yb
row n {MNB1 MNC MNB2 MNA2 MNA1 MNK MNI}
row p {MPB2 MPC MPB1 MPA2 MPA1 MPK MPI}
link  Y 7
