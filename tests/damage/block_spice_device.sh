# damage: the routed adder's extracted netlist (parasitic C) with one transistor deleted: the transistor-level bench's device count must fail before it simulates
source $ROOT/tests/damage/block.inc
cp $ROOT/build/$BLK/$BLK.c.spice $D/ || { echo "no extracted netlist (make test builds build/$BLK/$BLK.c.spice)"; exit 0; }
awk '!done && /^X.* sky130_fd_pr__nfet_01v8 / {done = 1; next} {print}' $D/$BLK.c.spice > $D/cut.spice
cmp -s $D/$BLK.c.spice $D/cut.spice && { echo "the edit changed nothing"; exit 0; }
tclsh $ROOT/block/spice/bench.tcl corner=tt netlist=$D/cut.spice verilog=$F/6_final.v dir=$D/tt res=$TMPD/res
