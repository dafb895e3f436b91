# measure.tcl -- levels of yb, static supply current per held state and delays
# of an NDR cell (extracted R+C netlist or schematic), one deck per corner.
# usage: tclsh measure.tcl CELL NETLIST CORNER...
# Sequence (4 ns steps, 50 ps ramps, 5 fF on Y), inputs in pin order:
#   NULL, one input 1 (hold 0), all but one (hold 0, one pfet on), DATA (set),
#   all but one back to 0 ... see 'seq'.
lassign $argv cell net
set C {tt {tt 25 1.8} ss {ss 100 1.6} sf {sf 25 1.8} fs {fs 25 1.8}}
set lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
set n [expr {[string match *th44* $cell] ? 4 : 2}]
set pins [lrange {A B C D} 0 [expr {$n-1}]]
# states: {bits label}
set all1 [string repeat 1 $n]; set all0 [string repeat 0 $n]
set one1 "1[string repeat 0 [expr {$n-1}]]"
set allbut1 "[string repeat 1 [expr {$n-1}]]0"
set seq [list [list $all0 "NULL, Y=0"] [list $one1 "1 input at 1, hold Y=0"] \
             [list $allbut1 "N-1 inputs at 1 (1 pfet on), hold Y=0"] [list $all1 "DATA, Y=1 (set)"] \
             [list $allbut1 "N-1 inputs at 1 (1 pfet on), hold Y=1"] [list $one1 "1 input at 1 (N-1 pfets on), hold Y=1"] \
             [list $all0 "NULL (reset), Y=0"]]
set T 4e-9
foreach corner [lrange $argv 2 end] {
  lassign [dict get $C $corner] sec temp vdd
  set f meas_${cell}_$corner.sp
  set s "* $cell $corner\n.lib \"$lib\" $sec\n.temp $temp\n.include \"[file normalize $net]\"\nVDD vdd 0 $vdd\n"
  append s "X1 [join $pins { }] 0 0 vdd vdd Y $cell\nCL Y 0 5f\n"
  set i 0
  foreach p $pins {
    set pts "0 0"; set prev 0; set k 0
    foreach st $seq {
      set v [string index [lindex $st 0] $i]
      if {$v != $prev} {lappend pts [format %.4fn [expr {$k*$T*1e9}]] [expr {$prev*$vdd}] [format %.4fn [expr {($k*$T+50e-12)*1e9}]] [expr {$v*$vdd}]; set prev $v}
      incr k
    }
    append s "V$p $p 0 PWL([join $pts { }])\n"
    incr i
  }
  set k 0
  foreach st $seq {
    set t [format %.4fn [expr {($k+0.95)*$T*1e9}]]
    append s ".meas tran yb$k FIND v(X1.yb) AT=$t\n.meas tran y$k FIND v(Y) AT=$t\n.meas tran i$k FIND i(VDD) AT=$t\n"
    incr k
  }
  set h [expr {$vdd/2}]
  # set: the last input rises at step 3; reset: the last input falls at step 6
  append s ".meas tran tset TRIG v([lindex $pins end]) VAL=$h RISE=1 TARG v(Y) VAL=$h RISE=1\n"
  append s ".meas tran treset TRIG v([lindex $pins 0]) VAL=$h FALL=1 TARG v(Y) VAL=$h FALL=1\n"
  append s ".tran 2p [format %.4fn [expr {[llength $seq]*$T*1e9}]]\n.end\n"
  set fh [open $f w]; puts -nonewline $fh $s; close $fh
  catch {exec ngspice -b $f > [file rootname $f].log 2>@1}
  set fh [open [file rootname $f].log]; set log [read $fh]; close $fh
  set r {}
  foreach {- k v} [regexp -all -inline -line {^\s*([a-z0-9]+)\s*=\s*([-+0-9.eE]+)} $log] {dict set r $k $v}
  puts "== $cell $corner ($temp C, $vdd V) [file tail $net]"
  set k 0
  foreach st $seq {
    if {![dict exists $r yb$k]} {puts "  step $k: no result (see [file rootname $f].log)"; incr k; continue}
    puts [format "  %-*s %-42s yb %.3f V  Y %.3f V  I(VDD) %7.2f uA" $n [lindex $st 0] [lindex $st 1] [dict get $r yb$k] [dict get $r y$k] [expr {-[dict get $r i$k]*1e6}]]
    incr k
  }
  foreach m {tset treset} {puts [format "  %s %s ps" $m [expr {[dict exists $r $m] ? [format %.0f [expr {[dict get $r $m]*1e12}]] : "n/a"}]]}
}
