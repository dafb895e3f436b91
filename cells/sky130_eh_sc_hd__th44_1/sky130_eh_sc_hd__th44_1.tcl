# TH44: threshold 4 of A B C D with hysteresis (a 4-input C-element).
# Semi-static, 12 devices: A.B.C.D in series pull yb down (set), A'.B'.C'.D'
# in series pull it up (reset), a keeper inverter with long gates (L 4 um,
# gate Y) holds yb, an inverter drives Y. Keeper length from the reset stack
# at sf (yb 1.26 V at L 4, 0.74 V at L 3).
cell     sky130_eh_sc_hd__th44_1
sites    16
function threshold {A 1 B 1 C 1 D 1} 4
pin A input
pin B input
pin C input
pin D input
pin Y output

#       name   model                       {d   g  s    b  }  W     L
device  MNI    sky130_fd_pr__nfet_01v8     {Y   yb VGND VNB}  0.52
device  MND    sky130_fd_pr__nfet_01v8     {s3  D  VGND VNB}  0.52
device  MNC    sky130_fd_pr__nfet_01v8     {s2  C  s3   VNB}  0.52
device  MNB    sky130_fd_pr__nfet_01v8     {s1  B  s2   VNB}  0.52
device  MNA    sky130_fd_pr__nfet_01v8     {yb  A  s1   VNB}  0.52
device  MNK    sky130_fd_pr__nfet_01v8     {yb  Y  VGND VNB}  0.52  4.0
device  MPI    sky130_fd_pr__pfet_01v8_hvt {Y   yb VPWR VPB}  0.94
device  MPD    sky130_fd_pr__pfet_01v8_hvt {t3  D  VPWR VPB}  0.94
device  MPC    sky130_fd_pr__pfet_01v8_hvt {t2  C  t3   VPB}  0.94
device  MPB    sky130_fd_pr__pfet_01v8_hvt {t1  B  t2   VPB}  0.94
device  MPA    sky130_fd_pr__pfet_01v8_hvt {yb  A  t1   VPB}  0.94
device  MPK    sky130_fd_pr__pfet_01v8_hvt {yb  Y  VPWR VPB}  0.94  4.0

# columns yb D C B A Y(keeper)
row n {MNI MND MNC MNB MNA MNK}
row p {MPI MPD MPC MPB MPA MPK}
link  Y 0
