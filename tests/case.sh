#!/usr/bin/env bash
# case.sh NAME RESFILE -- a malformed cell file must stop the build with an
# error that names the cell (or its file) and the problem, and leave nothing
# in the output folder. tests/cases/NAME.case gives the base cell, one sed
# edit that breaks it, and the words the error must contain. The edit must
# change the file (an edit that matches nothing would test the good cell).
# A case may instead name a whole cell file written for it (cellfile:).
set -u
name=$1; res=$2
root=$(cd "$(dirname "$0")/.." && pwd)
case=$root/tests/cases/$name.case
cell=$(sed -n 's/^base: //p' "$case")
expect=$(sed -n 's/^expect: //p' "$case")
edit=$(sed -n 's/^edit: //p' "$case")
# or a whole cell file written for the case (cellfile: PATH from the root)
cellfile=$(sed -n 's/^cellfile: //p' "$case")
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT
mkdir -p "$tmp/out"
if [ -n "$cellfile" ]; then
  cell=$(basename "$cellfile" .tcl)
  mkdir -p "$tmp/$cell"
  cp "$root/$cellfile" "$tmp/$cell/$cell.tcl" || { echo "FAIL case $name no file $cellfile" > "$res"; cat "$res"; exit 1; }
else
  # the other cells beside it (a cell may extend one)
  cp -r "$root/cells/." "$tmp/"
  sed -e "$edit" "$root/cells/$cell/$cell.tcl" > "$tmp/$cell/$cell.tcl"
  if cmp -s "$root/cells/$cell/$cell.tcl" "$tmp/$cell/$cell.tcl"; then
    echo "FAIL case $name the edit changed nothing" > "$res"; cat "$res"; exit 1
  fi
fi
log=$tmp/log
EH_CELLFILE=$tmp/$cell/$cell.tcl EH_OUTDIR=$tmp/out \
  magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
  "$root/tcl/gen.tcl" > "$log" 2>&1
rc=$?
msg=$(grep -m1 '^ERROR' "$log")
left=$(find "$tmp/out" -mindepth 1 | wc -l)
ok=1; why="stopped: ${msg#*$tmp/}"
[ $rc -ne 0 ] || { ok=0; why="build did not stop (exit 0)"; }
echo "$msg" | grep -qF -- "$expect" || { ok=0; why="error does not say '$expect': $msg"; }
echo "$msg" | grep -qF -- "$cell" || { ok=0; why="error does not name the cell: $msg"; }
[ "$left" -eq 0 ] || { ok=0; why="$left files left in the output folder"; }
mkdir -p "$(dirname "$res")"
if [ $ok = 1 ]; then echo "PASS case $name ${why:0:150}" > "$res"; else echo "FAIL case $name $why" > "$res"; fi
cat "$res"
[ $ok = 1 ]
