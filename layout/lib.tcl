namespace eval lay {
    variable D
    array set D {}
}

# UNITS AND LAYERS
# Coordinates are in um on the kit's 5 nm grid. Metal2 stays inside the generated devices,
# metal3 runs across, metal4 up and down, metal5 carries the ring's nodes and TopMetal1
# (Magic's metal6) the band capacitors' top plates.

proc lay::fmt {v} { return [format %.3f $v] }

# a rectangle of one layer, corners in any order
proc lay::R {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
    paint $layer
}

# wires: across at y from x1 to x2, or up and down at x from y1 to y2; w wide
proc lay::H {layer y x1 x2 {w 0.4}} {
    set h [expr {$w / 2.0}]
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    R $layer [expr {$x1 - $h}] [expr {$y - $h}] [expr {$x2 + $h}] [expr {$y + $h}]
}
proc lay::V {layer x y1 y2 {w 0.4}} {
    set h [expr {$w / 2.0}]
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    R $layer [expr {$x - $h}] [expr {$y1 - $h}] [expr {$x + $h}] [expr {$y2 + $h}]
}

# one via from metal n to metal n+1 at (x, y): a single 0.19 um cut in 0.4 um pads,
# which meets the metals' minimum area; n = 5 is TopVia1 onto TopMetal1
proc lay::via {n x y} {
    if {$n == 5} {
        R metal5 [expr {$x - 0.41}] [expr {$y - 0.41}] [expr {$x + 0.41}] [expr {$y + 0.41}]
        R metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
        R via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        return
    }
    set m1 metal$n
    set m2 metal[expr {$n + 1}]
    R $m1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    R $m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    R via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# vias from metal n1 up to metal n2 at one point
proc lay::stack {n1 n2 x y} {
    for {set n $n1} {$n < $n2} {incr n} { via $n $x $y }
}

# A kit MOSFET (kind nmos or pmos, total width wtot over ng fingers) with its own guard ring,
# lower left corner of its ring's centre line at (x, y). Records its geometry in lay::D.
# vias sets how far the generator's via1 columns run up the stripes: lay::split_vias keeps
# drain and source metal2 apart where a node's capacitance counts.
proc lay::mos {name kind wtot l ng x y {vias {viasrc 80 viadrn 80}}} {
    variable D
    set wf [expr {double($wtot) / $ng}]
    box values [fmt $x]um [fmt $y]um [fmt $x]um [fmt $y]um
    magic::gencell sg13g2::sg13_lv_$kind $name w [format %g $wf] l [format %g $l] nf $ng \
        guard 1 conn_gates 1 {*}$vias
    lassign [instance list abutment $name] x1 y1 x2 y2
    set D($name,ll) [list $x1 $y1]
    set D($name,ur) [list $x2 $y2]
    set D($name,cx) [expr {($x1 + $x2) / 2.0}]
    set D($name,cy) [expr {($y1 + $y2) / 2.0}]
    set D($name,wf) $wf
    set D($name,ng) $ng
    set D($name,p) [expr {$l + 0.38}]
    set D($name,kind) $kind
}

# A small single-finger kit MOSFET with no ring of its own (its well or the substrate is tied
# by the rings beside it) and no vias: the generator's vias and ring crowd a finger this small.
# Its terminals are brought out on metal1 by lay::sd1 and lay::gate1.
proc lay::mos1 {name kind w l x y} {
    variable D
    box values [fmt $x]um [fmt $y]um [fmt $x]um [fmt $y]um
    magic::gencell sg13g2::sg13_lv_$kind $name w [format %g $w] l [format %g $l] nf 1 \
        guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
    lassign [instance list abutment $name] x1 y1 x2 y2
    set D($name,ll) [list $x1 $y1]
    set D($name,ur) [list $x2 $y2]
    set D($name,cx) [expr {($x1 + $x2) / 2.0}]
    set D($name,cy) [expr {($y1 + $y2) / 2.0}]
    set D($name,wf) $w
    set D($name,ng) 1
    set D($name,p) [expr {$l + 0.38}]
    set D($name,kind) $kind
}

# a small device's stripe a (left) or b (right) led out on metal1 to a via stack up to metal3,
# dx beyond the stripe; returns {x y}
proc lay::sd1 {name which {dx 0.8}} {
    variable D
    set cy $D($name,cy)
    set sign [expr {$which eq "a" ? -1 : 1}]
    set sx [stripe $name [expr {$which eq "a" ? 0 : 1}]]
    set px [expr {$sx + $sign * $dx}]
    R metal1 $sx [expr {$cy - 0.09}] $px [expr {$cy + 0.09}]
    stack 1 3 $px $cy
    return [list $px $cy]
}

# a small device's gate led up on metal1 from its top contact to a via stack up to metal3,
# dy above the contact; returns {x y}
proc lay::gate1 {name {dy 0.7}} {
    variable D
    set cx $D($name,cx)
    set gy [expr {$D($name,cy) + $D($name,wf) / 2.0 + 0.22}]
    set py [expr {$gy + $dy}]
    R metal1 [expr {$cx - 0.1}] $gy [expr {$cx + 0.1}] $py
    stack 1 3 $cx $py
    return [list $cx $py]
}

# generator options that put the even stripes' vias in their upper (side 1) or lower (-1)
# part and the odd stripes' in the other, under the straps of lay::sd
proc lay::split_vias {even_side} {
    set up "-40"
    set down "+40"
    if {$even_side > 0} {
        return [list viadrn $up viasrc $down]
    }
    return [list viadrn $down viasrc $up]
}

# x of source/drain stripe k (0 .. ng)
proc lay::stripe {name k} {
    variable D
    return [expr {$D($name,cx) + ($k - $D($name,ng) / 2.0) * $D($name,p)}]
}

# Source/drain terminal "a" (even stripes, the outer ones) or "b" (odd stripes) brought to metal3.
# With several fingers: a metal3 strap across the device, above the centre (side +1) or below it
# (side -1); returns {x1 x2 y} of the strap. With one finger: a metal2 tail out of the ring on
# that stripe's side and a via to metal3 there; returns {x x y} of that point.
proc lay::sd {name which {side 0}} {
    variable D
    set ng $D($name,ng)
    set cy $D($name,cy)
    lassign $D($name,ll) llx lly
    lassign $D($name,ur) urx ury
    if {$ng == 1} {
        if {$which eq "a"} {
            set sx [stripe $name 0]
            set px [expr {$llx - 0.35}]
        } else {
            set sx [stripe $name 1]
            set px [expr {$urx + 0.35}]
        }
        R metal2 $sx [expr {$cy - 0.1}] $px [expr {$cy + 0.1}]
        via 2 $px $cy
        return [list $px $px $cy]
    }
    if {$side == 0} { set side [expr {$which eq "a" ? 1 : -1}] }
    # Below 2 um a strap 0.6 off the centre would crowd the gate bar on metal2, so it sits
    # over the generator's vias a quarter finger off the centre.
    set offset [expr {$D($name,wf) < 2.0 ? 0.25 * $D($name,wf) : 0.6}]
    set y [expr {$cy + $side * $offset}]
    set k0 [expr {$which eq "a" ? 0 : 1}]
    set xs {}
    for {set k $k0} {$k <= $ng} {incr k 2} {
        set sx [stripe $name $k]
        lappend xs $sx
        R metal2 [expr {$sx - 0.15}] [expr {$y - 0.2}] [expr {$sx + 0.15}] [expr {$y + 0.2}]
        R metal3 [expr {$sx - 0.15}] [expr {$y - 0.2}] [expr {$sx + 0.15}] [expr {$y + 0.2}]
        R via2 [expr {$sx - 0.1}] [expr {$y - 0.1}] [expr {$sx + 0.1}] [expr {$y + 0.1}]
    }
    set x1 [expr {[lindex $xs 0] - 0.15}]
    set x2 [expr {[lindex $xs end] + 0.15}]
    H metal3 $y $x1 $x2 0.4
    return [list $x1 $x2 $y]
}

# Gate brought to metal3 just outside the ring, above (side top) or below (bot) the device,
# at x = centre + dx. Returns {x y}.
proc lay::gate {name side {dx 0}} {
    variable D
    set cy $D($name,cy)
    set wf $D($name,wf)
    lassign $D($name,ll) llx lly
    lassign $D($name,ur) urx ury
    set x [expr {$D($name,cx) + $dx}]
    if {$side eq "top"} {
        set gy [expr {$cy + $wf / 2.0 + 0.22}]
        set py [expr {$ury + 0.35}]
    } else {
        set gy [expr {$cy - $wf / 2.0 - 0.22}]
        set py [expr {$lly - 0.35}]
    }
    R metal2 [expr {$x - 0.15}] $gy [expr {$x + 0.15}] $py
    via 2 $x $py
    return [list $x $py]
}

# the guard ring's metal1 joined to a rail edge at y, by a strip across the ring's
# bottom (side bot) or top (top) edge
proc lay::tie {name side y} {
    variable D
    lassign $D($name,ll) llx lly
    lassign $D($name,ur) urx ury
    set cx $D($name,cx)
    set w [expr {min(1.0, ($urx - $llx) / 2.0)}]
    set ry [expr {$side eq "top" ? $ury : $lly}]
    R metal1 [expr {$cx - $w / 2}] $ry [expr {$cx + $w / 2}] $y
}

# a port label on metal of the current cell, over the rectangle given
proc lay::pin {name layer x1 y1 x2 y2 {dir inout}} {
    box values [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
    label $name c $layer
    select area label
    port make
    port $name class $dir
    select clear
}
