# Bad-input case 'unroutable' (tests/cases/unroutable.case): a TH12-like cell
# whose input A sits between two inner li1 links (yb and Y) in a cell with no
# room to slide its columns, so A's pad can reach no li1 track crossing for a
# via landing: the router must stop with an error naming the cell and line.
cell     sky130_eh_sc_hd__th12_1
sites    6
function threshold {A 1 B 1} 1
pin A input
pin B input
pin Y output
device  MNB    sky130_fd_pr__nfet_01v8     {yb  B  VGND VNB}  0.52
device  MNA    sky130_fd_pr__nfet_01v8     {yb  A  Y    VNB}  0.52
device  MNY    sky130_fd_pr__nfet_01v8     {Y   yb VGND VNB}  0.52
device  MPB    sky130_fd_pr__pfet_01v8_hvt {yb  B  VPWR VPB}  0.94
device  MPA    sky130_fd_pr__pfet_01v8_hvt {yb  A  Y    VPB}  0.94
device  MPY    sky130_fd_pr__pfet_01v8_hvt {Y   yb VPWR VPB}  0.94
row n {MNB MNA MNY}
row p {MPB MPA MPY}
widen 0 0.34
widen 1 0.34
widen 2 0.34
link  yb 1
link  Y  2
