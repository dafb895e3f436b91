# TH24comp: set AC+BC+AD+BD = (A+B).(C+D), hold to NULL. Semi-static, 12
# devices: (A|B) in series with (C|D) pulls yb down (set); A', B', C', D' in
# series pull it up (reset); a long-gate keeper (L 4 um) holds yb.
cell     sky130_eh_sc_hd__th24comp_1
sites    16
function sop {{A C} {B C} {A D} {B D}}
pin A input
pin B input
pin C input
pin D input
pin Y output

#       name   model                       {d   g  s    b  }  W     L
device  MNA    sky130_fd_pr__nfet_01v8     {yb  A  x    VNB}  0.52
device  MNB    sky130_fd_pr__nfet_01v8     {yb  B  x    VNB}  0.52
device  MNC    sky130_fd_pr__nfet_01v8     {x   C  VGND VNB}  0.52
device  MND    sky130_fd_pr__nfet_01v8     {x   D  VGND VNB}  0.52
device  MNK    sky130_fd_pr__nfet_01v8     {yb  Y  VGND VNB}  0.52  4.0
device  MNI    sky130_fd_pr__nfet_01v8     {Y   yb VGND VNB}  0.52
device  MPA    sky130_fd_pr__pfet_01v8_hvt {yb  A  t1   VPB}  0.94
device  MPC    sky130_fd_pr__pfet_01v8_hvt {t1  C  t2   VPB}  0.94
device  MPD    sky130_fd_pr__pfet_01v8_hvt {t2  D  t3   VPB}  0.94
device  MPB    sky130_fd_pr__pfet_01v8_hvt {t3  B  VPWR VPB}  0.94
device  MPK    sky130_fd_pr__pfet_01v8_hvt {yb  Y  VPWR VPB}  0.94  4.0
device  MPI    sky130_fd_pr__pfet_01v8_hvt {Y   yb VPWR VPB}  0.94

# (order from tools/explore.tcl with the v2 router)
row n {MNI MNK MNA MNC MND MNB}
row p {MPI MPK MPA MPC MPD MPB}
link  Y 0
