# TH44 in Smith's static form (a proof of the generator, issue 12; it joins
# the library in the static-gates issue). yb is pulled down by the set
# network A.B.C.D, or by the hold network Y.(A+B+C+D); pulled up by
# A'.B'.C'.D', or by Y'.(A'+B'+C'+D'); an inverter gives Y.
# The hold networks are written out per input, Y.A + Y.B + Y.C + Y.D (and
# Y'.A' + ... in the p row): four Y-gated devices, each in series with one
# input (the series order is free: hold C has its Y device at yb), so every
# hold node joins exactly two devices and each row is one diffusion chain in
# which only yb comes back. With one shared Y device the hold node h takes
# three diffusion nodes of the n row, and no placement of ~800 routed wired
# (session 5; docs/circuits.md). The hold devices are minimum width (W 0.42)
# beside the 0.52 / 0.94 set and reset devices: both rows mix widths.
# Placement: the 15-site orders with at most three nets over any column
# (a design-aid enumeration, session 6), the first that wired.
cell     sky130_eh_sc_hd__th44s_1
sites    15
function threshold {A 1 B 1 C 1 D 1} 4
pin A input
pin B input
pin C input
pin D input
pin Y output

#       name   model                       {d   g  s    b  }  W
device  MNHA   sky130_fd_pr__nfet_01v8     {yb  A  ha   VNB}  0.42
device  MNYA   sky130_fd_pr__nfet_01v8     {ha  Y  VGND VNB}  0.42
device  MNYB   sky130_fd_pr__nfet_01v8     {VGND Y hb   VNB}  0.42
device  MNHB   sky130_fd_pr__nfet_01v8     {hb  B  yb   VNB}  0.42
device  MNB    sky130_fd_pr__nfet_01v8     {yb  B  s1   VNB}  0.52
device  MNA    sky130_fd_pr__nfet_01v8     {s1  A  s2   VNB}  0.52
device  MNC    sky130_fd_pr__nfet_01v8     {s2  C  s3   VNB}  0.52
device  MND    sky130_fd_pr__nfet_01v8     {s3  D  VGND VNB}  0.52
device  MNHC   sky130_fd_pr__nfet_01v8     {VGND C hc   VNB}  0.42
device  MNYC   sky130_fd_pr__nfet_01v8     {hc  Y  yb   VNB}  0.42
device  MNHD   sky130_fd_pr__nfet_01v8     {yb  D  hd   VNB}  0.42
device  MNYD   sky130_fd_pr__nfet_01v8     {hd  Y  VGND VNB}  0.42
device  MNI    sky130_fd_pr__nfet_01v8     {VGND yb Y   VNB}  0.52
device  MPHA   sky130_fd_pr__pfet_01v8_hvt {yb  A  qa   VPB}  0.42
device  MPYA   sky130_fd_pr__pfet_01v8_hvt {qa  Y  VPWR VPB}  0.42
device  MPYB   sky130_fd_pr__pfet_01v8_hvt {VPWR Y qb   VPB}  0.42
device  MPHB   sky130_fd_pr__pfet_01v8_hvt {qb  B  yb   VPB}  0.42
device  MPB    sky130_fd_pr__pfet_01v8_hvt {yb  B  t1   VPB}  0.94
device  MPA    sky130_fd_pr__pfet_01v8_hvt {t1  A  t2   VPB}  0.94
device  MPC    sky130_fd_pr__pfet_01v8_hvt {t2  C  t3   VPB}  0.94
device  MPD    sky130_fd_pr__pfet_01v8_hvt {t3  D  VPWR VPB}  0.94
device  MPHC   sky130_fd_pr__pfet_01v8_hvt {VPWR C qc   VPB}  0.42
device  MPYC   sky130_fd_pr__pfet_01v8_hvt {qc  Y  yb   VPB}  0.42
device  MPHD   sky130_fd_pr__pfet_01v8_hvt {yb  D  qd   VPB}  0.42
device  MPYD   sky130_fd_pr__pfet_01v8_hvt {qd  Y  VPWR VPB}  0.42
device  MPI    sky130_fd_pr__pfet_01v8_hvt {VPWR yb Y   VPB}  0.94

# columns A Y Y B B A C D C Y D Y yb
# n nodes yb ha VGND hb yb s1 s2 s3 VGND hc yb hd VGND Y (p: the same with
# VPWR, q, t): both rows one chain, the same nets above each other
row n {MNHA MNYA MNYB MNHB MNB MNA MNC MND MNHC MNYC MNHD MNYD MNI}
row p {MPHA MPYA MPYB MPHB MPB MPA MPC MPD MPHC MPYC MPHD MPYD MPI}
link  Y 13
