# damage: just inside: one net's parasitics (ki_out, a well-formed SPEF otherwise) removed: STA must fail on the unannotated net
source $ROOT/tests/damage/block.inc
source $ROOT/tests/damage/timing.inc
need_block
id=$(awk '$2 == "ki_out" && $1 ~ /^\*[0-9]+$/ {print $1; exit}' $F/6_final.spef)
[ -n "$id" ] || { echo "net ki_out not in the SPEF's name map"; exit 0; }
awk -v id="$id" '$1 == "*D_NET" && $2 == id {skip = 1} !skip {print} skip && $1 == "*END" {skip = 0}' $F/6_final.spef > $D/onenet.spef
changed $F/6_final.spef $D/onenet.spef
run_sta EH_SPEF=$D/onenet.spef
because "SPEF .*onenet.spef. leaves 1 driven nets unannotated"
