# TH33 in Smith's static form (a proof of the generator, issue 12; it joins
# the library in the static-gates issue). yb is pulled down by the set
# network A.B.C, or by the hold network Y.(A+B+C) (Y at the rail); pulled up
# by A'.B'.C', or by Y'.(A'+B'+C'); an inverter gives Y. The hold networks
# are minimum width (W 0.42) beside the 0.52 / 0.94 set and reset devices:
# both rows mix widths.
cell     sky130_eh_sc_hd__th33s_1
sites    12
function threshold {A 1 B 1 C 1} 3
pin A input
pin B input
pin C input
pin Y output

#       name   model                       {d   g  s    b  }  W
device  MNC    sky130_fd_pr__nfet_01v8     {s2  C  VGND VNB}  0.52
device  MNB    sky130_fd_pr__nfet_01v8     {s1  B  s2   VNB}  0.52
device  MNA    sky130_fd_pr__nfet_01v8     {yb  A  s1   VNB}  0.52
device  MNHA   sky130_fd_pr__nfet_01v8     {yb  A  h    VNB}  0.42
device  MNHB   sky130_fd_pr__nfet_01v8     {yb  B  h    VNB}  0.42
device  MNHC   sky130_fd_pr__nfet_01v8     {yb  C  h    VNB}  0.42
device  MNY    sky130_fd_pr__nfet_01v8     {h   Y  VGND VNB}  0.42
device  MNI    sky130_fd_pr__nfet_01v8     {Y   yb VGND VNB}  0.52
device  MPC    sky130_fd_pr__pfet_01v8_hvt {t2  C  VPWR VPB}  0.94
device  MPB    sky130_fd_pr__pfet_01v8_hvt {t1  B  t2   VPB}  0.94
device  MPA    sky130_fd_pr__pfet_01v8_hvt {yb  A  t1   VPB}  0.94
device  MPHA   sky130_fd_pr__pfet_01v8_hvt {yb  A  hp   VPB}  0.42
device  MPHB   sky130_fd_pr__pfet_01v8_hvt {yb  B  hp   VPB}  0.42
device  MPHC   sky130_fd_pr__pfet_01v8_hvt {yb  C  hp   VPB}  0.42
device  MPY    sky130_fd_pr__pfet_01v8_hvt {hp  Y  VPWR VPB}  0.42
device  MPI    sky130_fd_pr__pfet_01v8_hvt {Y   yb VPWR VPB}  0.94

# columns C B A A B C Y yb; n nodes VGND s2 s1 yb h yb h VGND Y
row n {MNC MNB MNA MNHA MNHB MNHC MNY MNI}
row p {MPC MPB MPA MPHA MPHB MPHC MPY MPI}
# yb at node 5 rises through the band in li1 between the B and C pads
widen 4 0.34
widen 5 0.34
link  Y 8
