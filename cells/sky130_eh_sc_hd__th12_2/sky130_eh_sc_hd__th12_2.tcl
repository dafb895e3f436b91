# TH12 at drive 2: Y = A + B; NOR2 into two parallel inverters (twice the
# th12_1 output stage, as the kit's _2 cells relate to _1). 8 devices.
extends  sky130_eh_sc_hd__th12_1
cell     sky130_eh_sc_hd__th12_2
sites    7

#       name   model                       {d   g  s    b  }  W
device  MNY2   sky130_fd_pr__nfet_01v8     {Y   yb VGND VNB}  0.52
device  MPY2   sky130_fd_pr__pfet_01v8_hvt {Y   yb VPWR VPB}  0.94

# columns B A yb yb;  n nodes: VGND yb VGND Y VGND;  p: yb mp VPWR Y VPWR
row n {MNB MNA MNY MNY2}
row p {MPB MPA MPY MPY2}
# Y sits between the two output devices and crosses the pad band in li1
widen 2 0.34
widen 3 0.34
link  Y 3
