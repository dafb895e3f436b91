# damage: th22_1 cut from a copy of our tt Liberty, the corner table pointing at it: STA must fail (an instance with no Liberty cell at tt)
source $ROOT/tests/damage/block.inc
source $ROOT/tests/damage/timing.inc
need_block
awk -v cell=sky130_eh_sc_hd__th22_1 '
  !skip && index($0, "cell (\"" cell "\")") { skip = 1; depth = 0 }
  skip { n = gsub(/\{/, "{"); m = gsub(/\}/, "}"); depth += n - m; if (depth <= 0 && (n || m)) skip = 0; next }
  { print }' $ROOT/lib/sky130_eh_sc_hd__tt_025C_1v80.lib > $D/cut.lib
changed $ROOT/lib/sky130_eh_sc_hd__tt_025C_1v80.lib $D/cut.lib > /dev/null
grep -c 'cell ("' $ROOT/lib/sky130_eh_sc_hd__tt_025C_1v80.lib $D/cut.lib
sed "/^tt /s#lib/sky130_eh_sc_hd__tt_025C_1v80.lib#$D/cut.lib#" $ROOT/block/corners.txt > $D/corners.txt
changed $ROOT/block/corners.txt $D/corners.txt
run_sta EH_CORNERS=$D/corners.txt
because "sky130_eh_sc_hd__th22_1.*(corner tt|at tt)"
