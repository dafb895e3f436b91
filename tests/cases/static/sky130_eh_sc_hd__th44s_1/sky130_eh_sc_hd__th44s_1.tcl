# TH44 in Smith's static form (a proof of the generator, issue 12; it joins
# the library in the static-gates issue). yb is pulled down by the set
# network A.B.C.D, or by the hold network Y.(A+B+C+D) (Y at the rail); pulled
# up by A'.B'.C'.D', or by Y'.(A'+B'+C'+D'); an inverter gives Y.
# The hold networks are written out as Y.A + Y.B + Y.C + Y.D (and their p
# duals): four Y-gated devices, each in series with one input, so every
# hold node joins exactly two devices and each row is one diffusion chain
# with no node visited twice but yb. With one shared Y device (Smith's 5+5
# hold devices) the hold node h has three diffusion nodes in the n row, and
# no placement of ~800 routed wired (study/static/README.md, session 5).
# The hold devices are minimum width (W 0.42) beside the 0.52 / 0.94 set and
# reset devices: both rows mix widths.
cell     sky130_eh_sc_hd__th44s_1
sites    16
function threshold {A 1 B 1 C 1 D 1} 4
pin A input
pin B input
pin C input
pin D input
pin Y output

#       name   model                       {d   g  s    b  }  W
device  MNI    sky130_fd_pr__nfet_01v8     {Y   yb VGND VNB}  0.52
device  MNY1   sky130_fd_pr__nfet_01v8     {h1  Y  VGND VNB}  0.42
device  MNHB   sky130_fd_pr__nfet_01v8     {yb  B  h1   VNB}  0.42
device  MNHA   sky130_fd_pr__nfet_01v8     {yb  A  h2   VNB}  0.42
device  MNY2   sky130_fd_pr__nfet_01v8     {h2  Y  VGND VNB}  0.42
device  MNA    sky130_fd_pr__nfet_01v8     {s1  A  VGND VNB}  0.52
device  MNB    sky130_fd_pr__nfet_01v8     {s2  B  s1   VNB}  0.52
device  MNC    sky130_fd_pr__nfet_01v8     {s3  C  s2   VNB}  0.52
device  MND    sky130_fd_pr__nfet_01v8     {yb  D  s3   VNB}  0.52
device  MNHD   sky130_fd_pr__nfet_01v8     {yb  D  h3   VNB}  0.42
device  MNY3   sky130_fd_pr__nfet_01v8     {h3  Y  VGND VNB}  0.42
device  MNY4   sky130_fd_pr__nfet_01v8     {h4  Y  VGND VNB}  0.42
device  MNHC   sky130_fd_pr__nfet_01v8     {yb  C  h4   VNB}  0.42
device  MPI    sky130_fd_pr__pfet_01v8_hvt {Y   yb VPWR VPB}  0.94
device  MPY1   sky130_fd_pr__pfet_01v8_hvt {q1  Y  VPWR VPB}  0.42
device  MPHB   sky130_fd_pr__pfet_01v8_hvt {yb  B  q1   VPB}  0.42
device  MPHA   sky130_fd_pr__pfet_01v8_hvt {yb  A  q2   VPB}  0.42
device  MPY2   sky130_fd_pr__pfet_01v8_hvt {q2  Y  VPWR VPB}  0.42
device  MPA    sky130_fd_pr__pfet_01v8_hvt {t1  A  VPWR VPB}  0.94
device  MPB    sky130_fd_pr__pfet_01v8_hvt {t2  B  t1   VPB}  0.94
device  MPC    sky130_fd_pr__pfet_01v8_hvt {t3  C  t2   VPB}  0.94
device  MPD    sky130_fd_pr__pfet_01v8_hvt {yb  D  t3   VPB}  0.94
device  MPHD   sky130_fd_pr__pfet_01v8_hvt {yb  D  q3   VPB}  0.42
device  MPY3   sky130_fd_pr__pfet_01v8_hvt {q3  Y  VPWR VPB}  0.42
device  MPY4   sky130_fd_pr__pfet_01v8_hvt {q4  Y  VPWR VPB}  0.42
device  MPHC   sky130_fd_pr__pfet_01v8_hvt {yb  C  q4   VPB}  0.42

# columns yb Y B A Y A B C D D Y Y C
# n nodes Y VGND h1 yb h2 VGND s1 s2 s3 yb h3 VGND h4 yb (p: the same with
# VPWR, q, t): both rows one chain, the same nets above each other
row n {MNI MNY1 MNHB MNHA MNY2 MNA MNB MNC MND MNHD MNY3 MNY4 MNHC}
row p {MPI MPY1 MPHB MPHA MPY2 MPA MPB MPC MPD MPHD MPY3 MPY4 MPHC}
link  Y 0
