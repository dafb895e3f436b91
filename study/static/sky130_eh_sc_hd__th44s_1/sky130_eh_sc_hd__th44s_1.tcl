# ATTEMPT (does not route): TH44 in Smith's static form. yb is pulled down by
# A.B.C.D, or by Y.(A+B+C+D) (Y at the rail); pulled up by A'.B'.C'.D', or
# by Y'.(A'+B'+C'+D'); an inverter gives Y.
# Each row has four nodes of odd degree (yb, h|hp, the rail, Y): both rows
# break once. The h nodes (four hold devices and MNY: three nodes) enclose
# yb nodes that can leave the n row only through a link or a break gap:
# yb 6 is linked, yb 7 rises in the gap. The router found no wiring for
# this or ~700 other placements at 13..17 sites (see the report).
cell     sky130_eh_sc_hd__th44s_1
sites    14
function threshold {A 1 B 1 C 1 D 1} 4
pin A input
pin B input
pin C input
pin D input
pin Y output

#       name   model                       {d   g  s    b  }  W
device  MND    sky130_fd_pr__nfet_01v8     {s3  D  VGND VNB}  0.52
device  MNC    sky130_fd_pr__nfet_01v8     {s2  C  s3   VNB}  0.52
device  MNB    sky130_fd_pr__nfet_01v8     {s1  B  s2   VNB}  0.52
device  MNA    sky130_fd_pr__nfet_01v8     {yb  A  s1   VNB}  0.52
device  MNHA   sky130_fd_pr__nfet_01v8     {yb  A  h    VNB}  0.42
device  MNHB   sky130_fd_pr__nfet_01v8     {yb  B  h    VNB}  0.42
device  MNHC   sky130_fd_pr__nfet_01v8     {yb  C  h    VNB}  0.42
device  MNHD   sky130_fd_pr__nfet_01v8     {yb  D  h    VNB}  0.42
device  MNY    sky130_fd_pr__nfet_01v8     {h   Y  VGND VNB}  0.42
device  MNI    sky130_fd_pr__nfet_01v8     {Y   yb VGND VNB}  0.52
device  MPD    sky130_fd_pr__pfet_01v8_hvt {t3  D  VPWR VPB}  0.94
device  MPC    sky130_fd_pr__pfet_01v8_hvt {t2  C  t3   VPB}  0.94
device  MPB    sky130_fd_pr__pfet_01v8_hvt {t1  B  t2   VPB}  0.94
device  MPA    sky130_fd_pr__pfet_01v8_hvt {yb  A  t1   VPB}  0.94
device  MPHA   sky130_fd_pr__pfet_01v8_hvt {yb  A  hp   VPB}  0.42
device  MPHB   sky130_fd_pr__pfet_01v8_hvt {yb  B  hp   VPB}  0.42
device  MPHC   sky130_fd_pr__pfet_01v8_hvt {yb  C  hp   VPB}  0.42
device  MPHD   sky130_fd_pr__pfet_01v8_hvt {yb  D  hp   VPB}  0.42
device  MPY    sky130_fd_pr__pfet_01v8_hvt {hp  Y  VPWR VPB}  0.42
device  MPI    sky130_fd_pr__pfet_01v8_hvt {Y   yb VPWR VPB}  0.94

# columns D C B A A B C | D Y yb
# n nodes VGND s3 s2 s1 yb h yb h {h|yb} h VGND Y
# p nodes VPWR t3 t2 t1 yb hp yb hp {hp|yb} hp VPWR Y
row n {MND MNC MNB MNA MNHA MNHB MNHC | MNHD MNY MNI}
row p {MPD MPC MPB MPA MPHA MPHB MPHC | MPHD MPY MPI}
link  Y 10
widen 5 0.34
widen 6 0.34
link  yb 6
