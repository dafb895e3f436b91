# TH54w22 in static form (a proof of the generator; it joins the library in
# the static-gates issue). Threshold 5 of A B C D with weights 2 2 1 1: the
# set function is A.B.(C+D). yb is pulled down by A.B.(C+D) + Y.(A+B+C+D)
# and pulled up by A'.B'.C'.D' + Y'.(A'+B'+C'.D'); an inverter gives Y.
# Both networks are factored so that each row is one diffusion chain of
# eleven columns with few nets on more than one node:
#   pull-down (C+D).(A.B + Y) + Y.A + Y.B: C and D in parallel from yb to x,
#     then A.B in series, or Y, from x to VGND; the x-Y device is written as
#     two parallel devices (MNY0, MNY0B) so that x sits on three nodes with
#     only yb or VGND between them (x yb x VGND x);
#   pull-up C'.D'.(A'.B' + Y') + Y'.A' + Y'.B': C' D' in series from yb to m,
#     then B'.A' in series, or Y', from m to VPWR; the m-Y device is two
#     parallel devices (MPY0, MPY0B) so that m sits on two nodes with VPWR
#     between them (m VPWR m);
#   the hold terms Y.A and Y.B (Y'.A', Y'.B') are written out per input.
# The set/reset devices are 0.52 / 0.94, the hold devices (every Y-gated
# device and the per-input hold devices) minimum width 0.42.
# Every column stands 0.27 from its contacts (default 0.24). Measured with
# the router: at 16 sites widen 0.27, 0.28 and 0.29 wire, 0.30 does not; at
# 15 sites only 0.28 wires (0.26, 0.27 do not); at 14 sites the default
# pitch, 0.25 and 0.26 do not.
cell     sky130_eh_sc_hd__th54w22s_1
sites    16
function threshold {A 2 B 2 C 1 D 1} 5
pin A input
pin B input
pin C input
pin D input
pin Y output

#       name   model                       {d   g  s    b  }  W
device  MNC    sky130_fd_pr__nfet_01v8     {x   C  yb   VNB}  0.52
device  MND    sky130_fd_pr__nfet_01v8     {yb  D  x    VNB}  0.52
device  MNY0   sky130_fd_pr__nfet_01v8     {x   Y  VGND VNB}  0.42
device  MNY0B  sky130_fd_pr__nfet_01v8     {x   Y  VGND VNB}  0.42
device  MNB    sky130_fd_pr__nfet_01v8     {x   B  s    VNB}  0.52
device  MNA    sky130_fd_pr__nfet_01v8     {s   A  VGND VNB}  0.52
device  MNHA   sky130_fd_pr__nfet_01v8     {h1  A  VGND VNB}  0.42
device  MNY1   sky130_fd_pr__nfet_01v8     {yb  Y  h1   VNB}  0.42
device  MNHB   sky130_fd_pr__nfet_01v8     {yb  B  h2   VNB}  0.42
device  MNY2   sky130_fd_pr__nfet_01v8     {h2  Y  VGND VNB}  0.42
device  MNI    sky130_fd_pr__nfet_01v8     {Y   yb VGND VNB}  0.52
device  MPC    sky130_fd_pr__pfet_01v8_hvt {yb  C  r    VPB}  0.94
device  MPD    sky130_fd_pr__pfet_01v8_hvt {r   D  m    VPB}  0.94
device  MPY0   sky130_fd_pr__pfet_01v8_hvt {m   Y  VPWR VPB}  0.42
device  MPY0B  sky130_fd_pr__pfet_01v8_hvt {m   Y  VPWR VPB}  0.42
device  MPB    sky130_fd_pr__pfet_01v8_hvt {m   B  t    VPB}  0.94
device  MPA    sky130_fd_pr__pfet_01v8_hvt {t   A  VPWR VPB}  0.94
device  MPHA   sky130_fd_pr__pfet_01v8_hvt {q1  A  VPWR VPB}  0.42
device  MPY1   sky130_fd_pr__pfet_01v8_hvt {yb  Y  q1   VPB}  0.42
device  MPHB   sky130_fd_pr__pfet_01v8_hvt {yb  B  q2   VPB}  0.42
device  MPY2   sky130_fd_pr__pfet_01v8_hvt {q2  Y  VPWR VPB}  0.42
device  MPI    sky130_fd_pr__pfet_01v8_hvt {Y   yb VPWR VPB}  0.94

# columns C D Y Y B A A Y B Y yb
# n nodes x yb x VGND x s VGND h1 yb h2 VGND Y
# p nodes yb r m VPWR m t VPWR q1 yb q2 VPWR Y
row n {MNC MND MNY0 MNY0B MNB MNA MNHA MNY1 MNHB MNY2 MNI}
row p {MPC MPD MPY0 MPY0B MPB MPA MPHA MPY1 MPHB MPY2 MPI}
link  Y 11
widen 0 0.27
widen 1 0.27
widen 2 0.27
widen 3 0.27
widen 4 0.27
widen 5 0.27
widen 6 0.27
widen 7 0.27
widen 8 0.27
widen 9 0.27
widen 10 0.27
