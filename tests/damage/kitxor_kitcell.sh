# damage: a kit cell (inv_1) offered as our own: the not-a-kit-cell XOR must fail
source $ROOT/tests/damage/common.inc
python3 - <<PY
import klayout.db as db, os
ly = db.Layout(); ly.read(os.environ["PDK_ROOT"] + "/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
c = ly.cell("sky130_fd_sc_hd__inv_1"); c.name = "sky130_eh_sc_hd__inv_1"
c.write("$D/copy.gds")
PY
check kitxor $TMPD/res cell=sky130_eh_sc_hd__inv_1 gds=$D/copy.gds
