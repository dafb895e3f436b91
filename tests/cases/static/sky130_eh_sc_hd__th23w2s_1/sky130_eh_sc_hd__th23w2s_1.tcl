# TH23w2 in Smith's static form (a proof of the generator, issue 12; it joins
# the library in the static-gates issue). Threshold 2 of A B C with weights
# 2 1 1. yb is pulled down by the set network A + B.C, or by the hold network
# Y.(A+B+C) (Y at the rail); pulled up by A'.B'.C' (reset), or by
# Y'.A'.(B'+C') (the dual of the set network, Y at the rail); an inverter
# gives Y. The hold networks are minimum width (W 0.42) beside the 0.52 /
# 0.94 set and reset devices.
# The n row is one diffusion chain; the p row has four nodes of odd degree
# (q, yb, VPWR, Y) and breaks once: the n node yb spans that break. All
# columns stand 0.25 from their contacts (default 0.24): at the minimum
# pitch the router found no wiring.
cell     sky130_eh_sc_hd__th23w2s_1
sites    12
function threshold {A 2 B 1 C 1} 2
pin A input
pin B input
pin C input
pin Y output

#       name   model                       {d   g  s    b  }  W
device  MNA    sky130_fd_pr__nfet_01v8     {yb  A  VGND VNB}  0.52
device  MNB    sky130_fd_pr__nfet_01v8     {yb  B  s    VNB}  0.52
device  MNC    sky130_fd_pr__nfet_01v8     {s   C  VGND VNB}  0.52
device  MNHA   sky130_fd_pr__nfet_01v8     {yb  A  h    VNB}  0.42
device  MNHB   sky130_fd_pr__nfet_01v8     {yb  B  h    VNB}  0.42
device  MNHC   sky130_fd_pr__nfet_01v8     {yb  C  h    VNB}  0.42
device  MNY    sky130_fd_pr__nfet_01v8     {h   Y  VGND VNB}  0.42
device  MNI    sky130_fd_pr__nfet_01v8     {Y   yb VGND VNB}  0.52
device  MPB    sky130_fd_pr__pfet_01v8_hvt {yb  B  t1   VPB}  0.94
device  MPC    sky130_fd_pr__pfet_01v8_hvt {t1  C  t2   VPB}  0.94
device  MPA    sky130_fd_pr__pfet_01v8_hvt {t2  A  VPWR VPB}  0.94
device  MPHB   sky130_fd_pr__pfet_01v8_hvt {yb  B  q    VPB}  0.42
device  MPHC   sky130_fd_pr__pfet_01v8_hvt {yb  C  q    VPB}  0.42
device  MPHA   sky130_fd_pr__pfet_01v8_hvt {q   A  hp   VPB}  0.42
device  MPY    sky130_fd_pr__pfet_01v8_hvt {hp  Y  VPWR VPB}  0.42
device  MPI    sky130_fd_pr__pfet_01v8_hvt {Y   yb VPWR VPB}  0.94

# columns A C B B C A Y yb
# n nodes yb VGND s yb h yb h VGND Y
# p nodes VPWR t2 t1 yb q {yb|q} hp VPWR Y
row n {MNA MNC MNB MNHB MNHC MNHA MNY MNI}
row p {MPA MPC MPB MPHB MPHC | MPHA MPY MPI}
link  Y 8
widen 0 0.25
widen 1 0.25
widen 2 0.25
widen 3 0.25
widen 4 0.25
widen 5 0.25
widen 6 0.25
widen 7 0.25
