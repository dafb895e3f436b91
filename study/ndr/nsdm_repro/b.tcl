addpath $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
set K sky130_fd_sc_hd__
foreach who {inv_1 inv_4} {
load bench_$who -silent
# row 1 (FS): tap and clkinv_1 as in the th22ndr_1 bench, x shifted by -1416.8
getcell ${K}tapvpwrvgnd_1 v child 0 0 parent 10.12um 5.44um
getcell ${K}clkinv_1 v child 0 0 parent 10.58um 5.44um
# row 2 (N): dfrbp_1 mirrored, tap, then a kit cell mirrored (in place of the NDR cell)
getcell ${K}tapvpwrvgnd_1 child 0 0 parent 0um 5.44um
getcell ${K}dfrbp_1 h child 0 0 parent 11.04um 5.44um
getcell ${K}tapvpwrvgnd_1 child 0 0 parent 11.04um 5.44um
set w [expr {$who eq "inv_1" ? 1.38 : 2.30}]
getcell ${K}$who h child 0 0 parent [expr {11.5 + $w}]um 5.44um
select top cell
gds write bench_$who.gds
}
quit -noprompt
