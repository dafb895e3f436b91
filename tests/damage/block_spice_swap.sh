# damage: the routed adder's extracted netlist (parasitic C) with its bit-2 sum rails s1[2] and s0[2] exchanged (as if the router had swapped the two pins): the transistor-level handshake at tt must fail (wrong sums)
source $ROOT/tests/damage/block.inc
cp $ROOT/build/$BLK/$BLK.c.spice $D/ || { echo "no extracted netlist (make test builds build/$BLK/$BLK.c.spice)"; exit 0; }
# the nets, not the port list: the bench connects the ports by name
awk 'hdr && !/^\+/ {hdr = 0} /^\.subckt / {hdr = 1}
     !hdr {gsub(/s1\[2\]/, "@S1@"); gsub(/s0\[2\]/, "s1[2]"); gsub(/@S1@/, "s0[2]")} {print}' $D/$BLK.c.spice > $D/swapped.spice
cmp -s $D/$BLK.c.spice $D/swapped.spice && { echo "the edit changed nothing"; exit 0; }
diff $D/$BLK.c.spice $D/swapped.spice | head -4
tclsh $ROOT/block/spice/bench.tcl corner=tt netlist=$D/swapped.spice verilog=$F/6_final.v dir=$D/tt res=$TMPD/res
