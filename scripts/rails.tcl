# ==========================================================================
# rails.tcl   resistance extraction of a flat cell, Magic
# ==========================================================================

# Usage: magic -dnull -noconsole -rcfile KIT_MAGICRC scripts/rails.tcl
# from the output folder, with RAILS_GDS, RAILS_CELL and RAILS_STYLE set
# (the style's variant, empty for the typical values).

gds read $env(RAILS_GDS)
load $env(RAILS_CELL)
select top cell

extract style ngspice($env(RAILS_STYLE))
extract path .
extract no all
extract all

extresist all

ext2spice lvs
ext2spice cthresh infinite
ext2spice extresist on
ext2spice -o $env(RAILS_CELL).spice
quit -noprompt
