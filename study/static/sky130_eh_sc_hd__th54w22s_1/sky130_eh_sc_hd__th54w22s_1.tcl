# ATTEMPT (does not route): TH54w22 in Smith's static form. Threshold 5 of
# A B C D with weights 2 2 1 1. yb is pulled down by the set network
# A.B.(C+D), or by Y.(A+B+C+D) (Y at the rail); pulled up by A'.B'.C'.D',
# or by Y'.(A'+B'+C'.D') (the dual of the set network); an inverter gives Y.
# The p row is one diffusion chain (its node r spans the n row's break);
# the n row has four nodes of odd degree (yb, x, h, Y) and breaks once.
# yb 6 is linked, yb 7 rises in the gap. The router found no wiring for this
# or the 75 best other placements at 14..16 sites (see the report).
cell     sky130_eh_sc_hd__th54w22s_1
sites    14
function threshold {A 2 B 2 C 1 D 1} 5
pin A input
pin B input
pin C input
pin D input
pin Y output

#       name   model                       {d   g  s    b  }  W
device  MNA    sky130_fd_pr__nfet_01v8     {yb  A  s1   VNB}  0.52
device  MNB    sky130_fd_pr__nfet_01v8     {s1  B  x    VNB}  0.52
device  MNC    sky130_fd_pr__nfet_01v8     {x   C  VGND VNB}  0.52
device  MND    sky130_fd_pr__nfet_01v8     {x   D  VGND VNB}  0.52
device  MNHA   sky130_fd_pr__nfet_01v8     {yb  A  h    VNB}  0.42
device  MNHB   sky130_fd_pr__nfet_01v8     {yb  B  h    VNB}  0.42
device  MNHC   sky130_fd_pr__nfet_01v8     {yb  C  h    VNB}  0.42
device  MNHD   sky130_fd_pr__nfet_01v8     {yb  D  h    VNB}  0.42
device  MNY    sky130_fd_pr__nfet_01v8     {h   Y  VGND VNB}  0.42
device  MNI    sky130_fd_pr__nfet_01v8     {Y   yb VGND VNB}  0.52
device  MPA    sky130_fd_pr__pfet_01v8_hvt {yb  A  t1   VPB}  0.94
device  MPB    sky130_fd_pr__pfet_01v8_hvt {t1  B  t2   VPB}  0.94
device  MPD    sky130_fd_pr__pfet_01v8_hvt {t2  D  t3   VPB}  0.94
device  MPC    sky130_fd_pr__pfet_01v8_hvt {t3  C  VPWR VPB}  0.94
device  MPHA   sky130_fd_pr__pfet_01v8_hvt {yb  A  hp   VPB}  0.42
device  MPHB   sky130_fd_pr__pfet_01v8_hvt {yb  B  hp   VPB}  0.42
device  MPHC   sky130_fd_pr__pfet_01v8_hvt {hp  C  r    VPB}  0.42
device  MPHD   sky130_fd_pr__pfet_01v8_hvt {r   D  yb   VPB}  0.42
device  MPY    sky130_fd_pr__pfet_01v8_hvt {hp  Y  VPWR VPB}  0.42
device  MPI    sky130_fd_pr__pfet_01v8_hvt {Y   yb VPWR VPB}  0.94

# columns C D B A A B D | C Y yb
# n nodes x VGND x s1 yb h yb h {h|yb} h VGND Y
# p nodes VPWR t3 t2 t1 yb hp yb r(spans) hp VPWR Y
row n {MNC MND MNB MNA MNHA MNHB MNHD | MNHC MNY MNI}
row p {MPC MPD MPB MPA MPHA MPHB MPHD MPHC MPY MPI}
link  Y 10
widen 5 0.34
widen 6 0.34
link  yb 6
