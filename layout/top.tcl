proc draw_vco {} {
    set W 25.38
    set ring_w [expr {3 * $W}]
    set band_y 27.0
    set edge [expr {$ring_w + 0.5}]

    load vco

    # BIAS AND STAGES
    # The stages abut in a row, so their rails and bias tracks join the bias cell's.
    getcell vco_bias child 0 0 parent 0 0
    identify xbias
    for {set k 0} {$k < 3} {incr k} {
        set x [lay::fmt [expr {$k * $W}]]
        getcell vco_stage child 0 0 parent ${x}um 0um
        identify xstage[expr {$k + 1}]
    }

    # BAND CELLS
    # column k holds stage k's outn band at the left and its outp band at the right, each
    # above the column where that output comes down
    for {set k 0} {$k < 6} {incr k} {
        set x [lay::fmt [expr {$k * $W / 2.0}]]
        getcell vco_band child 0 0 parent ${x}um ${band_y}um
        identify xband$k
    }

    # NODE TRACKS
    # Every stage takes the one before crossed. A node runs on metal5 from its output's
    # column to the next stage's gate pad; the two nodes of a pair are drawn to one length,
    # the wrap from stage 3 back to stage 1 being the longest.
    set out_x {outn 5.0 outp 17.69}
    set out_y 16.9
    set in_x {inp 9.44 inn 15.94}
    set in_y 13.93
    set nodes {
        n1p 3.0  0 outp 1 inn
        n1n 9.0  0 outn 1 inp
        n2p 5.0  1 outp 2 inn
        n2n 11.0 1 outn 2 inp
        n3p 7.0  2 outp 0 inn
        n3n 13.0 2 outn 0 inp
    }
    foreach {node y from out to in} $nodes {
        set xo [expr {$from * $W + [dict get $out_x $out]}]
        set xi [expr {$to * $W + [dict get $in_x $in]}]
        set span($node) [list [expr {min($xo, $xi)}] [expr {max($xo, $xi)}]]
        set track_y($node) $y
        lay::via 3 $xo $out_y
        lay::V metal4 $xo $out_y $y
        lay::via 4 $xo $y
        lay::via 3 $xi $in_y
        lay::V metal4 $xi $in_y $y
        lay::via 4 $xi $y
        # band riser, 2 um of TopMetal1 from the band cell over this output down to its node
        set band [expr {2 * $from + ($out eq "outp" ? 1 : 0)}]
        set xr [expr {$band * $W / 2.0 + 5.0}]
        lay::R metal6 [expr {$xr - 1.0}] [expr {$y - 0.82}] [expr {$xr + 1.0}] [expr {$band_y + 0.5}]
        lay::via 5 $xr $y
    }
    foreach {p n} {n1p n1n n2p n2n n3p n3n} {
        lassign $span($p) p1 p2
        lassign $span($n) n1 n2
        set length [expr {max($p2 - $p1, $n2 - $n1)}]
        foreach node [list $p $n] {
            lassign $span($node) x1 x2
            # the shorter one ends in a stub
            set x2 [expr {$x1 + $length}]
            set span($node) [list $x1 $x2]
            lay::H metal5 $track_y($node) $x1 $x2
        }
    }

    # SUPPLIES
    # the band cells' rails join the stages' at the right end, on metal4
    set vss_x [expr {$edge + 0.3}]
    set vdd_x [expr {$edge + 1.5}]
    foreach {y} [list 0.5 [expr {$band_y + 0.5}]] {
        lay::H metal3 $y [expr {$ring_w - 0.5}] [expr {$vss_x + 0.3}] 1.0
        foreach dy {-0.25 0.25} { lay::via 3 $vss_x [expr {$y + $dy}] }
    }
    lay::V metal4 $vss_x 0.5 [expr {$band_y + 0.5}] 0.8
    foreach {y} [list 25.7 [expr {$band_y + 2.0}]] {
        lay::H metal3 $y [expr {$ring_w - 0.5}] [expr {$vdd_x + 0.3}] [expr {$y > 26 ? 0.8 : 1.0}]
        lay::via 3 $vdd_x $y
    }
    lay::V metal4 $vdd_x 25.7 [expr {$band_y + 2.0}] 0.8

    # PORTS
    lay::pin vss metal3 [expr {$ring_w - 0.5}] 0.0 $ring_w 1.0
    lay::pin vdd metal3 [expr {$ring_w - 0.5}] 25.2 $ring_w 26.2
    foreach {node pin} {n3p outp n3n outn} {
        set y $track_y($node)
        set x [lindex $span($node) 1]
        lay::pin $pin metal5 [expr {$x - 0.4}] [expr {$y - 0.2}] $x [expr {$y + 0.2}] output
    }
    lay::pin vctrl metal3 -39.0 14.55 -38.7 14.85 input
    lay::pin en metal3 -0.3 18.05 0 18.35 input
    lay::pin vbp metal3 -0.3 18.75 0 19.05
    lay::pin vbn metal3 -0.3 6.28 0 6.58 output
    foreach {bit y} {0 3.1 1 3.8 2 4.5} {
        set y [expr {$band_y + $y}]
        lay::H metal3 $y [expr {$ring_w - 0.5}] [expr {$ring_w + 0.0}]
        lay::pin band\[$bit\] metal3 [expr {$ring_w - 0.5}] [expr {$y - 0.2}] $ring_w [expr {$y + 0.2}] input
    }
    save vco
}
