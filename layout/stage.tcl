proc draw_vco_stage {} {
    set W 25.38
    load vco_stage

    # RAILS
    set vss_y 0.5
    set vdd_y 25.7
    foreach m {metal1 metal3} {
        lay::R $m 0 0 $W 1.0
        lay::R $m 0 25.2 $W 26.2
    }
    foreach x [list 0.8 [expr {$W - 0.8}]] {
        lay::stack 1 3 $x $vss_y
        lay::stack 1 3 $x $vdd_y
    }

    # DEVICES
    # Mirrored about x = 12.69, rows bottom up: tail, pair, loads.
    # Drain and source vias sit at opposite ends of the stripes, so that a node's stripes
    # meet its neighbours on metal1 only.
    lay::mos MT  nmos 13.2 0.5  4 10.42 1.6  [lay::split_vias -1]
    lay::mos MA  nmos 6    0.26 4 8.61  10.9 [lay::split_vias -1]
    lay::mos MB  nmos 6    0.26 4 13.19 10.9 [lay::split_vias -1]
    lay::mos1 MUN pmos 0.3 0.13 1.6 21.7
    lay::mos MLN pmos 12   0.26 4 4.0   20.0 [lay::split_vias 1]
    lay::mos MDN pmos 12   0.26 4 8.6   20.0 [lay::split_vias 1]
    lay::mos MDP pmos 12   0.26 4 13.2  20.0 [lay::split_vias 1]
    lay::mos MLP pmos 12   0.26 4 17.8  20.0 [lay::split_vias 1]
    set bw [expr {[lindex $lay::D(MUN,ur) 0] - [lindex $lay::D(MUN,ll) 0]}]
    lay::mos1 MUP pmos 0.3 0.13 [expr {$W - 1.6 - $bw}] 21.7
    lay::R nwell 0 19.3 $W 24.9

    # TRACKS
    # vbp and en run through for the next stage; outn and outp share one level, each over
    # its own half, so that the two outputs do not run side by side.
    set T(vbp) 18.9
    set T(en) 18.2
    set T(outn) 16.9
    set T(outp) 16.9
    foreach n {vbp en} { lay::R metal3 0 [expr {$T($n) - 0.2}] $W [expr {$T($n) + 0.2}] }

    # LOADS
    # outer stripes (a) are the sources on vdd, inner ones (b) the drains
    set drops(outn) {}
    set drops(outp) {}
    foreach {d net g gx} {MLN outn vbp -0.96 MDN outn outn -0.96 MDP outp outp 0.96 MLP outp vbp 0.96} {
        lassign [lay::sd $d a] x1 x2 y
        foreach x [list [expr {$x1 + 0.15}] [expr {$x2 - 0.15}]] {
            lay::V metal3 $x $y $vdd_y
        }
        lassign [lay::sd $d b] x1 x2 y
        set dx [expr {$lay::D($d,cx) - ($gx > 0 ? 0.6 : -0.6)}]
        lay::via 3 $dx $y
        lay::V metal4 $dx $y $T($net)
        lay::via 3 $dx $T($net)
        lappend drops($net) $dx
        lassign [lay::gate $d bot $gx] x y
        lay::via 3 $x $y
        lay::V metal4 $x $y $T($g)
        lay::via 3 $x $T($g)
        if {$g eq $net} { lappend drops($net) $x }
        lay::tie $d top $vdd_y
    }

    # start-up pull-ups, source on the outer side
    foreach {d src drn net} {MUN a b outn MUP b a outp} {
        lassign [lay::sd1 $d $src] x y
        lay::V metal3 $x $y $vdd_y
        lassign [lay::sd1 $d $drn] x y
        lay::via 3 $x $y
        lay::V metal4 $x $y $T($net)
        lay::via 3 $x $T($net)
        lappend drops($net) $x
        lassign [lay::gate1 $d] x y
        lay::via 3 $x $y
        lay::V metal4 $x $y $T(en)
        lay::via 3 $x $T(en)
    }

    # PAIR AND TAIL
    # drains (b) above the centre, raised to the outputs; sources (a) below, dropped to the
    # tail's drain strap
    lassign [lay::sd MT b 1] tx1 tx2 ty
    lay::H metal3 $ty 11.2 14.2
    lassign [lay::sd MT a -1] x1 x2 y
    foreach x [list [expr {$x1 + 0.15}] [expr {$x2 - 0.15}]] { lay::V metal3 $x $y $vss_y }
    foreach {d net in gx tx} {MA outn inp -0.96 11.2 MB outp inn 0.96 14.2} {
        lassign [lay::sd $d b 1] x1 x2 y
        set dx [expr {$lay::D($d,cx) - ($gx > 0 ? 0.6 : -0.6)}]
        lay::via 3 $dx $y
        lay::V metal4 $dx $y $T($net)
        lay::via 3 $dx $T($net)
        lappend drops($net) $dx
        lassign [lay::sd $d a -1] x1 x2 y
        lay::via 3 $tx $y
        lay::V metal4 $tx $y $ty
        lay::via 3 $tx $ty
        lassign [lay::gate $d top $gx] x y
        set pad($in) [list $x $y]
    }

    # output tracks, each just long enough for its drops
    foreach net {outn outp} {
        set xs [lsort -real $drops($net)]
        lay::H metal3 $T($net) [lindex $xs 0] [lindex $xs end]
    }

    # tail gate onto the vbn track, which runs through its pad
    lassign [lay::gate MT top -0.44] x vbn_y
    lay::R metal3 0 [expr {$vbn_y - 0.2}] $W [expr {$vbn_y + 0.2}]

    # substrate rings to vss: the tail's directly, the pair's by strips outside the tail
    lay::tie MT bot $vss_y
    foreach d {MA MB} {
        lassign $lay::D($d,ll) llx lly
        lassign $lay::D($d,ur) urx ury
        set x [expr {$d eq "MA" ? $llx - 0.6 : $urx + 0.6}]
        lay::R metal1 $x $vss_y [expr {$d eq "MA" ? $llx + 0.08 : $urx - 0.08}] [expr {$lly + 0.6}]
    }

    # PORTS
    lay::pin vdd metal1 0 25.2 $W 26.2
    lay::pin vss metal1 0 0 $W 1.0
    foreach n {vbp en} { lay::pin $n metal3 0 [expr {$T($n) - 0.15}] 0.3 [expr {$T($n) + 0.15}] input }
    lay::pin vbn metal3 0 [expr {$vbn_y - 0.15}] 0.3 [expr {$vbn_y + 0.15}] input
    foreach n {inp inn} {
        lassign $pad($n) x y
        lay::pin $n metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}] input
    }
    foreach n {outn outp} {
        set x [lindex [lsort -real $drops($n)] 0]
        lay::pin $n metal3 [expr {$x - 0.15}] [expr {$T($n) - 0.15}] [expr {$x + 0.15}] [expr {$T($n) + 0.15}] output
    }
    save vco_stage
}
