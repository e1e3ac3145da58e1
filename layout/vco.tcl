drc off
snap internal
set layout_dir [file dirname [file normalize [info script]]]
foreach part {lib stage band bias top} { source [file join $layout_dir $part.tcl] }

# VBP RESISTOR
# Magic writes an rppd without the EXTBlock that the kit's decks recognise it by, so the
# generated resistor goes out to GDS, gets the marker there, and comes back read-only,
# which keeps its layers as they are in that file.
cellname rename (UNNAMED) scratch
load scratch
box values 0um 0um 0um 0um
magic::gencell sg13g2::rppd RVBP w 2 l 2.8 bar 0
set generated [instance list celldef RVBP]
cellname rename $generated vbp_res
load vbp_res
gds write vbp_res.gds
load vco_stage
cellname delete scratch
cellname delete vbp_res
if {[catch {exec $env(PYTHON_EXE) [file join $layout_dir .. allstow extblock.py] vbp_res.gds} message]} {
    puts stderr "vbp_res: $message"
    quit -noprompt
}
gds readonly true
gds read vbp_res.gds
gds readonly false

# CELLS
draw_vco_stage
draw_vco_band
draw_vco_bias
draw_vco

writeall force
load vco
gds write vco.gds
quit -noprompt
