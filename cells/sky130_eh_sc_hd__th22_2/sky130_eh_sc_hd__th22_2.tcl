# TH22 at drive 2: the th22_1 network with two parallel output inverters
# (twice the th22_1 output stage, as the kit's _2 cells relate to _1).
extends  sky130_eh_sc_hd__th22_1
cell     sky130_eh_sc_hd__th22_2
sites    11

#       name   model                       {d   g  s    b  }  W
device  MNI2   sky130_fd_pr__nfet_01v8     {Y   yb VGND VNB}  0.52
device  MPI2   sky130_fd_pr__pfet_01v8_hvt {Y   yb VPWR VPB}  0.94

# columns Y B A B Y yb yb;  n nodes: m VGND m yb k VGND Y VGND;  p: likewise
row n {MNY1 MNB1 MNA MNB2 MNY2 MNI MNI2}
row p {MPY1 MPB1 MPA MPB2 MPY2 MPI MPI2}
# Y sits between the two output devices and crosses the band in li1 too
widen 5 0.34
widen 6 0.34
link  yb 3
link  Y  6
