#!/usr/bin/env bash
# damage.sh NAME RESFILE -- run tests/damage/NAME.sh: it builds a damaged copy
# in a temporary folder and runs one check on it. The damage test passes only
# when that check FAILS (exit non-zero) on the damaged copy.
set -u
name=$1; res=$2
root=$(cd "$(dirname "$0")/.." && pwd)
export ROOT=$root TMPD=$(mktemp -d)
trap 'rm -rf "$TMPD"' EXIT
# Magic as the Makefile runs it (exported there: no address-space
# randomization, so extraction is deterministic); run this through make
: "${MAGIC:?tests/damage.sh runs under make (make test), which sets MAGIC}"
export MAGIC
script=$root/tests/damage/$name.sh
what=$(sed -n 's/^# damage: //p' "$script")
bash "$script"
# the check's verdict on the damaged copy must be a FAIL it wrote itself
# (a check that crashed proves nothing)
verdict=$(head -1 "$TMPD/res" 2>/dev/null)
echo "verdict on the damaged copy: ${verdict:-none}"
mkdir -p "$(dirname "$res")"
if [[ $verdict == FAIL* ]]; then rc=1; else rc=0; fi
if [ $rc -ne 0 ]; then
  echo "PASS damage $name caught: $what" > "$res"
else
  echo "FAIL damage $name NOT caught: $what" > "$res"
fi
cat "$res"
[ $rc -ne 0 ]
