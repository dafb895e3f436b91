# THand0: set AB+BC+AD = B.(A+C) + A.D, hold to NULL. Semi-static: B in
# series with (A|A|C) and A in series with D pull yb down (set); A', B', C',
# D' in series pull it up (reset, four deep); a long-gate keeper (L 4 um)
# holds yb; an inverter drives Y.
# The n row is one diffusion chain only if every node but its two ends has
# even degree; B.(A+C)+A.D alone leaves four odd nodes with the keeper and
# the inverter, so A between m and VGND is doubled (MNA1, MNA1B in parallel,
# one poly bridge). The p row pairs every gate column with a dummy pfet on
# VPWR (source = drain) where the reset stack needs no device.
cell     sky130_eh_sc_hd__thand0_1
sites    18
function sop {{A B} {B C} {A D}}
pin A input
pin B input
pin C input
pin D input
pin Y output

#       name   model                       {d   g  s    b  }  W     L
device  MNI    sky130_fd_pr__nfet_01v8     {Y   yb VGND VNB}  0.52
device  MNA1   sky130_fd_pr__nfet_01v8     {m   A  VGND VNB}  0.52
device  MNA1B  sky130_fd_pr__nfet_01v8     {m   A  VGND VNB}  0.52
device  MNC    sky130_fd_pr__nfet_01v8     {m   C  VGND VNB}  0.52
device  MNB    sky130_fd_pr__nfet_01v8     {yb  B  m    VNB}  0.52
device  MNA2   sky130_fd_pr__nfet_01v8     {yb  A  x    VNB}  0.52
device  MND    sky130_fd_pr__nfet_01v8     {x   D  VGND VNB}  0.52
device  MNK    sky130_fd_pr__nfet_01v8     {yb  Y  VGND VNB}  0.52  4.0
device  MPI    sky130_fd_pr__pfet_01v8_hvt {Y   yb VPWR VPB}  0.94
device  MPAX   sky130_fd_pr__pfet_01v8_hvt {VPWR A VPWR VPB}  0.94
device  MPAY   sky130_fd_pr__pfet_01v8_hvt {VPWR A VPWR VPB}  0.94
device  MPC    sky130_fd_pr__pfet_01v8_hvt {t3  C  VPWR VPB}  0.94
device  MPB    sky130_fd_pr__pfet_01v8_hvt {t2  B  t3   VPB}  0.94
device  MPA    sky130_fd_pr__pfet_01v8_hvt {t1  A  t2   VPB}  0.94
device  MPD    sky130_fd_pr__pfet_01v8_hvt {yb  D  t1   VPB}  0.94
device  MPK    sky130_fd_pr__pfet_01v8_hvt {yb  Y  VPWR VPB}  0.94  4.0

# columns Y(keeper) D A B C A A yb
# n nodes: yb VGND x yb m VGND m VGND Y;  p nodes: VPWR yb t1 t2 t3 VPWR VPWR VPWR Y
row n {MNK MND MNA2 MNB MNC MNA1B MNA1 MNI}
row p {MPK MPD MPA MPB MPC MPAY MPAX MPI}
link  Y 8
