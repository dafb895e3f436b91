# TH12: threshold 1 of 2 inputs -- Y = A + B. T = 1 makes set and hold the
# same function, so TH12 is a static OR: NOR2 into an inverter (6 devices).
cell     sky130_eh_sc_hd__th12_1
sites    5
function threshold {A 1 B 1} 1
pin A input
pin B input
pin Y output

#       name   model                       {d   g  s    b  }  W     L
device  MNB    sky130_fd_pr__nfet_01v8     {yb  B  VGND VNB}  0.52
device  MNA    sky130_fd_pr__nfet_01v8     {yb  A  VGND VNB}  0.52
device  MNY    sky130_fd_pr__nfet_01v8     {Y   yb VGND VNB}  0.52
device  MPB    sky130_fd_pr__pfet_01v8_hvt {yb  B  mp   VPB}  0.94
device  MPA    sky130_fd_pr__pfet_01v8_hvt {mp  A  VPWR VPB}  0.94
device  MPY    sky130_fd_pr__pfet_01v8_hvt {Y   yb VPWR VPB}  0.94

# columns B A yb; nodes  n: VGND yb VGND Y   p: yb mp VPWR Y
row n {MNB MNA MNY}
row p {MPB MPA MPY}
link  Y 3
