# TH34w2: threshold 3 of A B C D with weights 2 1 1 1, hysteresis: set
# AB+AC+AD+BCD = A.(B+C+D) + B.C.D, hold to NULL. Semi-static: A in series
# with (B|C|D), parallel to B.C.D in series, pulls yb down (set, 7 nfets);
# A', B', C', D' in series pull it up (reset, four deep); a long-gate keeper
# (L 4 um) holds yb; an inverter drives Y. The p halves of the doubled B, C
# and D gate columns are dummy pfets on VPWR (source = drain).
cell     sky130_eh_sc_hd__th34w2_1
sites    19
function threshold {A 2 B 1 C 1 D 1} 3
pin A input
pin B input
pin C input
pin D input
pin Y output

#       name   model                       {d   g  s    b  }  W     L
device  MNB2   sky130_fd_pr__nfet_01v8     {yb  B  x1   VNB}  0.52
device  MNC2   sky130_fd_pr__nfet_01v8     {x1  C  x2   VNB}  0.52
device  MND2   sky130_fd_pr__nfet_01v8     {x2  D  VGND VNB}  0.52
device  MND1   sky130_fd_pr__nfet_01v8     {m   D  VGND VNB}  0.52
device  MNC1   sky130_fd_pr__nfet_01v8     {m   C  VGND VNB}  0.52
device  MNB1   sky130_fd_pr__nfet_01v8     {m   B  VGND VNB}  0.52
device  MNA    sky130_fd_pr__nfet_01v8     {yb  A  m    VNB}  0.52
device  MNK    sky130_fd_pr__nfet_01v8     {yb  Y  VGND VNB}  0.52  4.0
device  MNI    sky130_fd_pr__nfet_01v8     {Y   yb VGND VNB}  0.52
device  MPBX   sky130_fd_pr__pfet_01v8_hvt {VPWR B VPWR VPB}  0.94
device  MPCX   sky130_fd_pr__pfet_01v8_hvt {VPWR C VPWR VPB}  0.94
device  MPDX   sky130_fd_pr__pfet_01v8_hvt {VPWR D VPWR VPB}  0.94
device  MPD    sky130_fd_pr__pfet_01v8_hvt {t3  D  VPWR VPB}  0.94
device  MPC    sky130_fd_pr__pfet_01v8_hvt {t2  C  t3   VPB}  0.94
device  MPB    sky130_fd_pr__pfet_01v8_hvt {t1  B  t2   VPB}  0.94
device  MPA    sky130_fd_pr__pfet_01v8_hvt {yb  A  t1   VPB}  0.94
device  MPK    sky130_fd_pr__pfet_01v8_hvt {yb  Y  VPWR VPB}  0.94  4.0
device  MPI    sky130_fd_pr__pfet_01v8_hvt {Y   yb VPWR VPB}  0.94

# The set network alone is an Euler circuit through VGND; opening it at yb
# puts the series B.C.D last and lets the two D columns meet (one poly
# bridge). columns yb Y(keeper) A B C D D C B
# n nodes: Y VGND yb m VGND m VGND x2 x1 yb
# p nodes: Y VPWR yb t1 t2 t3 VPWR VPWR VPWR VPWR
# (order from tools/explore.tcl with the v2 router; 19 sites as with the
# lane router, whose order left no via landing for B)
row n {MNI MNK MNA MNB1 MNC1 MND1 MND2 MNC2 MNB2}
row p {MPI MPK MPA MPB MPC MPD MPDX MPCX MPBX}
link  Y 0
