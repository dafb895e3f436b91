# damage: pin A of the LEF moved 0.6 um off its li1 shape: the row-invariant/LEF check must fail
source $ROOT/tests/damage/common.inc
awk 'BEGIN{p=0} /^  PIN A$/{p=1} /^  END A$/{p=0}
     p && $1=="RECT" {printf "        RECT %.3f %.3f %.3f %.3f ;\n", $2+0.6, $3, $4+0.6, $5; next} {print}' \
     $B/$C.lef > $D/$C.lef
cmp -s $B/$C.lef $D/$C.lef && { echo "the edit changed nothing"; exit 0; }
check rowinv $TMPD/res cell=$C gds=$B/$C.gds lef=$D/$C.lef
