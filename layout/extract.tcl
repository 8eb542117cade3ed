# louvra_core: flat C-only extraction of the built GDS, fingers left apart for scripts/merge_fingers.py
# Run from build/layout after louvra_core.tcl.

crashbackups stop
drc off
gds read louvra_core.gds
load louvra_core
flatten louvra_core_flat
load louvra_core_flat
select top cell

extract do local
extract no resistance
extract all

ext2spice lvs
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge none
ext2spice -o louvra_core_flat.spice
quit -noprompt
