proc draw_vco_band {} {
    set W 12.69
    load vco_band

    # RAILS AND BIT BUSES
    # Drawn with lay::R so that they end exactly on the cell edges and abut cleanly.
    set vss_y 0.5
    set vdd_y 2.0
    foreach m {metal1 metal3} {
        lay::R $m 0 0 $W 1.0
        lay::R $m 0 1.6 $W 2.4
    }
    foreach x [list 0.8 [expr {$W - 0.8}]] {
        lay::stack 1 3 $x $vss_y
        lay::stack 1 3 $x $vdd_y
    }
    array set bus {0 3.1 1 3.8 2 4.5}
    foreach k {0 1 2} {
        lay::R metal3 0 [expr {$bus($k) - 0.2}] $W [expr {$bus($k) + 0.2}]
    }

    # CAPACITORS
    # One column, bottom plates of a group abutting on metal5, 0.6 apart between groups.
    # The column sits 0.5 in from the left edge to keep metal5 off the abutment.
    foreach {name y} {C00 5.5 C10 12.8 C11 19.5 C20 26.8 C21 33.5 C22 40.2 C23 46.9} {
        box values 0.5um ${y}um 0.5um ${y}um
        magic::gencell sg13g2::cap_cmim $name w 5.5 l 5.5
    }

    # node sheet over the top plate contacts, and its strip down to the bottom edge
    lay::R metal6 1.3 6.3 6.4 52.8
    lay::R metal6 1.3 0 5.9 6.3

    # SWITCHES
    # Per group, bottom up: MS with its gate below, then MR in its own well. Drains meet on a
    # metal3 riser at plate_x, which climbs onto a metal5 tab of the bottom plate.
    set plate_x 7.85
    set vss_x 12.15
    foreach {k ng wtot y col} {0 1 2.75 5.6 8.99  1 2 5.5 13.3 10.75  2 2 5.5 27.3 11.45} {
        set ms MS$k
        set mr MR$k
        lay::mos $ms nmos $wtot 0.13 $ng 8.2 $y
        lassign $lay::D($ms,ur) urx ury

        # drain left, source right
        if {$ng == 1} {
            set dy [lindex [lay::sd $ms a] 2]
            lassign [lay::sd $ms b] sx sx0 sy
            lay::via 1 $sx $sy
        } else {
            lassign [lay::sd $ms b 1] x1 x2 dy
            lay::H metal3 $dy $plate_x $x1
            lassign [lay::sd $ms a -1] x1 sx0 sy
            set sx [expr {$urx + 0.35}]
            lay::stack 1 3 $sx $sy
        }
        lay::stack 3 5 $plate_x $dy
        lay::R metal5 7.0 [expr {$dy - 0.3}] [expr {$plate_x + 0.2}] [expr {$dy + 0.3}]

        # source and ring to vss
        lay::R metal1 $urx [expr {$sy - 0.2}] $sx [expr {$sy + 0.2}]
        lay::H metal3 $sy $sx0 $vss_x
        lay::via 3 $vss_x $sy

        # gate onto the bit line
        # The riser must sit on a gate contact: beside one it falls short of metal2 spacing.
        set dx [expr {$k == 0 ? $col - $lay::D($ms,cx) : 0.255}]
        lassign [lay::gate $ms bot $dx] gx gy
        if {$ng == 1} {
            # pad the unused top gate bar of the single finger up to metal2 minimum area
            set cx $lay::D($ms,cx)
            set ty [expr {$lay::D($ms,cy) + $lay::D($ms,wf) / 2.0 + 0.22}]
            lay::R metal2 [expr {$cx - 0.255}] [expr {$ty - 0.15}] [expr {$cx + 0.255}] [expr {$ty + 0.15}]
        }
        lay::H metal3 $gy $gx $col
        lay::via 3 $col $gy

        # reset device
        lay::mos1 $mr pmos 0.15 0.3 8.16 [expr {$ury + 1.2}] ;# drain pad lands on plate_x
        set cyr $lay::D($mr,cy)
        lay::sd1 $mr a
        lay::V metal3 $plate_x $dy $cyr
        lassign [lay::sd1 $mr b] nx ny
        # Drop the node's TopVia1 and its branch 0.3 below the source: level with it, the
        # branch's upper edge comes within 0.6 of the next MIM in groups 1 and 2 (MIM.e).
        set vy [expr {$ny - 0.3}]
        lay::via 3 $nx $ny
        lay::V metal4 $nx $ny $vy
        lay::stack 4 6 $nx $vy
        lay::R metal6 5.9 [expr {$vy - 0.82}] $nx [expr {$vy + 0.82}]
        lassign [lay::gate1 $mr] rx ry
        lay::H metal3 $ry $rx $col
        lay::via 3 $col $ry

        # well and tap
        lay::R nwell 8.0 [expr {$cyr - 0.7}] 12.35 [expr {$cyr + 0.7}]
        lay::R nsubdiff 11.1 [expr {$cyr - 0.3}] 12.1 [expr {$cyr + 0.3}]
        lay::R nsubdiffcont 11.17 [expr {$cyr - 0.08}] 12.03 [expr {$cyr + 0.08}]
        lay::R metal1 11.1 [expr {$cyr - 0.2}] 12.35 [expr {$cyr + 0.2}]

        # bit line up from its bus
        lay::via 3 $col $bus($k)
        lay::V metal4 $col $bus($k) $ry
    }

    # supply risers
    lay::via 3 $vss_x $vss_y
    lay::V metal4 $vss_x $vss_y $sy
    lay::R metal1 12.05 1.6 12.35 [expr {$cyr + 0.2}]

    # PORTS
    lay::pin node metal6 1.3 0 5.9 1.0
    foreach k {0 1 2} {
        lay::pin band\[$k\] metal3 0 [expr {$bus($k) - 0.15}] 0.3 [expr {$bus($k) + 0.15}] input
    }
    lay::pin vdd metal1 0 1.6 $W 2.4
    lay::pin vss metal1 0 0 $W 1.0
    save vco_band
}
