# TH23: threshold 2 of A B C with hysteresis: set AB+AC+BC, hold to NULL.
# Semi-static: (A+B).(C + A.B) pulls yb down (set, 5 nfets); A', B', C' in
# series pull it up (reset, three deep). The row template straps each gate
# column's n and p gate, and the set network uses A and B twice: the p row
# carries one dummy pfet per doubled input, its source and drain on one net
# (MPBX on VPWR, MPAX on yb), so the reset stack stays three deep and the
# keeper can be as short as TH33's (L 3 um).
cell     sky130_eh_sc_hd__th23_1
sites    15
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
device  MNK    sky130_fd_pr__nfet_01v8     {yb  Y  VGND VNB}  0.52  3.0
device  MNI    sky130_fd_pr__nfet_01v8     {Y   yb VGND VNB}  0.52
device  MPBX   sky130_fd_pr__pfet_01v8_hvt {VPWR B VPWR VPB}  0.94
device  MPC    sky130_fd_pr__pfet_01v8_hvt {t2  C  VPWR VPB}  0.94
device  MPB    sky130_fd_pr__pfet_01v8_hvt {t1  B  t2   VPB}  0.94
device  MPA    sky130_fd_pr__pfet_01v8_hvt {yb  A  t1   VPB}  0.94
device  MPAX   sky130_fd_pr__pfet_01v8_hvt {yb  A  yb   VPB}  0.94
device  MPK    sky130_fd_pr__pfet_01v8_hvt {yb  Y  VPWR VPB}  0.94  3.0
device  MPI    sky130_fd_pr__pfet_01v8_hvt {Y   yb VPWR VPB}  0.94

# columns B C B A A Y(keeper) yb
# n nodes: yb x VGND s x yb VGND Y;  p nodes: VPWR VPWR t2 t1 yb yb VPWR Y
row n {MNB1 MNC MNB2 MNA2 MNA1 MNK MNI}
row p {MPBX MPC MPB MPA MPAX MPK MPI}
link  Y 7
