yosys -import

set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/gates
file mkdir $out

# READ
read_liberty -lib $liberty
read_slang -D ALLSTOW_KIT_CELLS --top allstow_ctrl {*}[lsort [glob rtl/*.sv]]
hierarchy -check -top allstow_ctrl

# SYNTHESIS TO KIT CELLS
synth -top allstow_ctrl -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use sg13g2_sighold -dont_use sg13g2_dlygate4sd1_1 -dont_use sg13g2_dlygate4sd2_1 \
    -dont_use sg13g2_dlygate4sd3_1
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
tee -o $out/allstow_ctrl.stat stat -liberty $liberty
write_verilog -noattr $out/allstow_ctrl.v

# SUPPLY PINS
# The Liberty cells carry no supply pins, so every cell is given the port order of its
# SPICE subcircuit and its VDD and VSS are joined to two new ports of the logic.
set order {}
set spice [open $kit/spice/sg13g2_stdcell.spice]
while {[gets $spice line] >= 0} {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} {
        dict set order $name [regexp -all -inline {\S+} $ports]
    }
}
close $spice

tee -q -o $out/cell_types.txt select -list-mod =A:blackbox
set used {}
foreach type [lsort -unique [regexp -all -inline {sg13g2_\w+} [read [open $out/cell_types.txt]]]] {
    if {![dict exists $order $type]} { error "the kit's SPICE has no subcircuit $type" }
    set ports [dict get $order $type]
    set text "(* blackbox *)\nmodule $type ([join $ports {, }]);\n"
    foreach port $ports { append text "  inout $port;\n" }
    append text "endmodule\n"
    lappend used $text
}
set boxes [open $out/cell_boxes.v w]
puts $boxes [join $used "\n"]
close $boxes
read_verilog -overwrite -lib $out/cell_boxes.v

yosys cd allstow_ctrl
add -input vdd 1
add -input vss 1
tee -q -o $out/cells.txt select -list t:sg13g2_*
foreach cell [regexp -all -inline {\S+} [read [open $out/cells.txt]]] {
    set cell [lindex [split $cell /] end]
    connect -port $cell VDD vdd
    connect -port $cell VSS vss
}
yosys cd

# SPICE
setattr -mod -unset top allstow_ctrl
write_spice -big_endian -pos vdd -neg vss $out/allstow_ctrl.spice
