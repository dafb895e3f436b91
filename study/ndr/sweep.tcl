# sweep.tcl -- schematic DC study of the MOS-NDR load (and one input pfet).
# usage: tclsh sweep.tcl key=val ...   (wn wp l1 lb lp lpi pmodel corners)
set P [dict create wn 0.52 wp 0.94 l1 0.5 lb 4 lp 1.0 li 0.15 pm sky130_fd_pr__pfet_01v8_hvt corners {tt ss sf fs} tag x]
foreach a $argv {lassign [split $a =] k v; dict set P $k $v}
set C {tt {tt 25 1.8} ss {ss 100 1.6} sf {sf 25 1.8} fs {fs 25 1.8} ff {ff -40 1.95} ssc {ss -40 1.6} tth {tt 125 1.8}}
set lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
dict with P {}
set jobs {}
foreach c $corners {
  lassign [dict get $C $c] sec temp vdd
  set f dc_${tag}_$c.sp
  set fh [open $f w]
  puts $fh "* NDR dc $c
.lib \"$lib\" $sec
.temp $temp
VDD vdd 0 $vdd
* sense inverter (the output inverter) and the NDR pair
XMIN y x 0 0 sky130_fd_pr__nfet_01v8 w=$wn l=$li
XMIP y x vdd vdd sky130_fd_pr__pfet_01v8_hvt w=$wp l=$li
XM1 x y 0 0 sky130_fd_pr__nfet_01v8 w=$wn l=$l1
* bleeder, gate on the tie-high node hi (pfet MPH on, gate lo; lo a diode nfet)
XMB x hi 0 0 sky130_fd_pr__nfet_01v8 w=$wn l=$lb
XMPH hi lo vdd vdd sky130_fd_pr__pfet_01v8_hvt w=$wp l=$li
XMNL lo lo 0 0 sky130_fd_pr__nfet_01v8 w=$wn l=$li
VX x 0 0
* one input pfet (gate 0) from vdd to a swept drain
XP1 q 0 vdd vdd $pm w=$wp l=$lp
EQ q 0 x 0 1
.control
dc VX 0 $vdd 0.005
set wr_singlescale
let indr = -vx#branch
let ipm = -eq#branch
wrdata dc_${tag}_$c.dat indr ipm
.endc
.end"
  close $fh
  lappend jobs [list $c $f]
}
proc run {f} { catch {exec ngspice -b $f > [file rootname $f].log 2>@1} }
foreach j $jobs { run [lindex $j 1] }
foreach j $jobs {
  lassign $j c f
  set vdd [lindex [dict get $C $c] 2]
  set fh [open [file rootname $f].dat]; set d [read $fh]; close $fh
  set V {}; set I {}; set IP {}
  foreach line [split [string trim $d] \n] { lassign $line v i ip; lappend V $v; lappend I $i; lappend IP [expr {-$ip}] }
  # VQ is at q; pfet current into q flows out of VQ+ : ip = -i(VQ) sign check
  set pk 0; set ipk 0
  for {set k 1} {$k < [llength I]} {incr k} {}
  set n [llength $V]
  # the first local maximum: the current falls 20 % below it further on
  for {set k 0} {$k < $n} {incr k} { if {[lindex $I $k] > [lindex $I $pk]} {set pk $k} elseif {[lindex $V $k] > 0.2 && [lindex $I $k] < 0.8*[lindex $I $pk]} break }
  set vl $pk
  for {set k $pk} {$k < $n} {incr k} { if {[lindex $I $k] < [lindex $I $vl]} {set vl $k} }
  if {$vl == $pk} {puts "$c: NO negative-slope region"}
  set Ip [lindex $I $pk]; set Iv [lindex $I $vl]
  # one pfet current at Vds = vdd - Vpeak, i.e. drain at Vpeak
  set ipp [expr {abs([lindex $IP $pk])}]
  # held high with one input pfet on: the highest V where Ip >= Indr (+4 uA disturb)
  set vh ""; set vhd ""
  for {set k [expr {$n-1}]} {$k > $pk} {incr k -1} {
    set ip [expr {abs([lindex $IP $k])}]
    if {$vh eq "" && $ip >= [lindex $I $k]} {set vh [lindex $V $k]; set ih [lindex $I $k]}
    if {$vhd eq "" && $ip >= [lindex $I $k] + 4e-6} {set vhd [lindex $V $k]}
  }
  # lowest V above the peak where the one-pfet margin is lost (<4 uA)
  set vlost ""
  for {set k $vl} {$k < $n} {incr k} {
    if {$vhd eq "" || [lindex $V $k] > $vhd} break
    if {abs([lindex $IP $k]) < [lindex $I $k] + 4e-6} {set vlost [lindex $V $k]; break}
  }
  puts [format "    H2 (one pfet) %s V, I %.1f uA; with -4 uA %s V; margin lost at %s  | set: valley-4uA = %.1f uA" $vh [expr {$ih*1e6}] $vhd $vlost [expr {($Iv-4e-6)*1e6}]]
  puts [format "%-3s peak %6.1f uA @ %.3f V  valley %6.2f uA @ %.3f V  PVCR %5.1f  Ipmos(Vpk) %6.1f uA  ratio %.2f  I(vdd)=%5.1f" $c [expr {$Ip*1e6}] [lindex $V $pk] [expr {$Iv*1e6}] [lindex $V $vl] [expr {$Ip/$Iv}] [expr {$ipp*1e6}] [expr {$Ip/$ipp}] [expr {[lindex $I end]*1e6}]]
}
