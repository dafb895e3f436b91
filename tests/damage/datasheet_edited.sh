# damage: one delay in a copy of th22_1's committed datasheet page changed by one digit: the datasheets-same check must fail
source $ROOT/tests/damage/common.inc
mkdir -p $D/ds
cp $ROOT/docs/datasheets/*.md $D/ds/
# the first delay value of the page's first tt arc row
awk 'BEGIN{done=0} !done && /^\| A↑ → Y↑ \| / {n=split($0, f, "|"); f[4]=" 9" substr(f[4], 3); line=f[1]; for (i=2; i<=n; i++) line=line "|" f[i]; print line; done=1; next} {print}' \
  $ROOT/docs/datasheets/$C.md > $D/ds/$C.md
cmp -s $ROOT/docs/datasheets/$C.md $D/ds/$C.md && { echo "the edit changed nothing"; exit 0; }
diff $ROOT/docs/datasheets/$C.md $D/ds/$C.md
check same-files $TMPD/res committed=$D/ds built=$ROOT/build/datasheets files="README.md $C.md"
