# ------------------------------------------------------------------------
# extract.tcl    Magic extraction of the routed th_ctrl GDS
# ------------------------------------------------------------------------

gds read $::env(FINAL_GDS)
load th_ctrl
select top cell
extract no all
extract do local
extract all
ext2spice lvs
ext2spice -o th_ctrl_layout.spice
quit -noprompt
