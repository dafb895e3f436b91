# TH22 at drive 2: the th22_1 network with two parallel output inverters
# (twice the th22_1 output stage, as the kit's _2 cells relate to _1).
extends  sky130_eh_sc_hd__th22_1
cell     sky130_eh_sc_hd__th22_2
sites    10

#       name   model                       {d   g  s    b  }  W
device  MNI2   sky130_fd_pr__nfet_01v8     {Y   yb VGND VNB}  0.52
device  MPI2   sky130_fd_pr__pfet_01v8_hvt {Y   yb VPWR VPB}  0.94

# columns yb yb Y B A Y B;  n nodes: VGND Y VGND k yb m VGND m;  p: likewise
row n {MNI2 MNI MNY2 MNB2 MNA MNY1 MNB1}
row p {MPI2 MPI MPY2 MPB2 MPA MPY1 MPB1}
# Y sits between the two output devices and crosses the band in li1
widen 0 0.34
widen 1 0.34
link  Y  1
