# TH33: threshold 3 of A B C with hysteresis (a 3-input C-element).
# Semi-static, 10 devices: A.B.C in series pull yb down (set), A'.B'.C' in
# series pull it up (reset), a keeper inverter with long gates (L 3 um, gate Y)
# holds yb, and an inverter drives Y. The static 16-device form found no
# routable placement in the row template (tools/explore.tcl); the keeper
# length is set by the reset stack at sf (yb 1.26 V at L 3, 0.62 V at L 2).
cell     sky130_eh_sc_hd__th33_1
sites    13
function threshold {A 1 B 1 C 1} 3
pin A input
pin B input
pin C input
pin Y output

#       name   model                       {d   g  s    b  }  W     L
device  MNI    sky130_fd_pr__nfet_01v8     {Y   yb VGND VNB}  0.52
device  MNC    sky130_fd_pr__nfet_01v8     {s2  C  VGND VNB}  0.52
device  MNB    sky130_fd_pr__nfet_01v8     {s1  B  s2   VNB}  0.52
device  MNA    sky130_fd_pr__nfet_01v8     {yb  A  s1   VNB}  0.52
device  MNK    sky130_fd_pr__nfet_01v8     {yb  Y  VGND VNB}  0.52  3.0
device  MPI    sky130_fd_pr__pfet_01v8_hvt {Y   yb VPWR VPB}  0.94
device  MPC    sky130_fd_pr__pfet_01v8_hvt {t2  C  VPWR VPB}  0.94
device  MPB    sky130_fd_pr__pfet_01v8_hvt {t1  B  t2   VPB}  0.94
device  MPA    sky130_fd_pr__pfet_01v8_hvt {yb  A  t1   VPB}  0.94
device  MPK    sky130_fd_pr__pfet_01v8_hvt {yb  Y  VPWR VPB}  0.94  3.0

# columns yb C B A Y(keeper);  n nodes: Y VGND s2 s1 yb VGND;  p: Y VPWR t2 t1 yb VPWR
row n {MNI MNC MNB MNA MNK}
row p {MPI MPC MPB MPA MPK}
link  Y 0
