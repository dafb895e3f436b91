# damage: th22_1's cell_rise table (A -> Y) halved in a copy of the tt Liberty: the interpolation check (a re-simulated off-grid point) must fail
source $ROOT/tests/damage/common.inc
L=$ROOT/build/sky130_eh_sc_hd__tt_025C_1v80.lib
awk -v cell="$C" '
  $0 ~ "cell \\(\"" cell "\"\\)" {incell=1}
  incell && /related_pin : "A";/ {}
  incell && /timing \(\) \{/ {intim=1; rel=""; buf=""}
  { if (intim) { buf = buf $0 "\n" } else print }
  intim && /related_pin : "A";/ {rel="A"}
  intim && /^   \}$/ {
      # end of a timing group: halve the cell_rise values if it is A -> Y
      n = split(buf, L, "\n"); inrise=0
      for (i = 1; i < n; i++) {
          line = L[i]
          if (line ~ /cell_rise \(/) inrise=1
          if (inrise && rel == "A" && line ~ /values\(|^ +"/) {
              out = ""; rest = line
              while (match(rest, /[0-9]+\.[0-9]+/)) {
                  out = out substr(rest, 1, RSTART - 1) sprintf("%.6f", substr(rest, RSTART, RLENGTH) / 2)
                  rest = substr(rest, RSTART + RLENGTH)
              }
              line = out rest
          }
          if (inrise && line ~ /\}$/ && line !~ /values/) inrise=0
          print line
      }
      intim=0; if (rel == "A") incell=0
  }' $L > $D/lib.lib
cmp -s $L $D/lib.lib && { echo "the edit changed nothing"; exit 0; }
diff $L $D/lib.lib | head -4
check lib-interp $TMPD/res cell=$C corner=tt lib=$D/lib.lib spec=$ROOT/cells/$C/$C.tcl netlist=$B/$C.rc.spice dir=$D/interp
