proc draw_vco_bias {} {
    set L -39.0
    load vco_bias

    # RAILS
    set vss_y 0.5
    set vdd_y 25.7
    foreach m {metal1 metal3} {
        lay::R $m $L 0 0 1.0
        lay::R $m $L 25.2 0 26.2
    }
    foreach x [list [expr {$L + 0.8}] -19.6 -0.8] {
        lay::stack 1 3 $x $vss_y
        lay::stack 1 3 $x $vdd_y
    }

    # DEVICES
    # replica of the stage's half
    lay::mos MLR pmos 6   0.26 2 -3.3   20.0
    lay::mos MDR pmos 6   0.26 2 -6.6   20.0
    lay::mos MAR nmos 3   0.26 2 -4.95  9.4
    lay::mos MTR nmos 6.6 0.5  2 -5.19  1.6
    # op-amp
    lay::mos MOA pmos 2 0.5 1 -9.5  20.0
    lay::mos MOB pmos 2 0.5 1 -12.8 20.0
    lay::mos MOT pmos 2 1   1 -16.6 20.0
    lay::mos MOM nmos 1 0.5 1 -8.49  1.6
    lay::mos MON nmos 1 0.5 1 -11.79 1.6
    # enable and start-up
    lay::mos MOFFP pmos 2 0.13 1 -19.53  20.0
    lay::mos MOFFN nmos 1 0.13 1 -11.965 9.4
    lay::mos MSS   nmos 1 0.5  1 -15.09  1.6
    lay::mos MSK   nmos 1 0.13 1 -18.83  1.6
    lay::mos1 MEN nmos 0.3  0.13 -9.9  9.9
    lay::mos1 MSC nmos 0.3  0.13 -6.3  10.0
    # The nmos generator sets these contacts 0.095 below the box centre; move the recorded
    # centre onto them so that sd1 and gate1 land on the contacts.
    foreach d {MEN MSC} { set lay::D($d,cy) [expr {$lay::D($d,cy) - 0.095}] }
    lay::mos1 MSP pmos 0.15 6    -17.0 26.7
    lay::mos1 MEP pmos 0.5  0.13 -8.3  26.7
    # vbp drive
    lay::mos MDV pmos 30 0.26 10 -27.95 20.0
    lay::mos MLV pmos 30 0.26 10 -36.57 20.0
    lay::mos MTV nmos 33 0.5  10 -29.92 1.6
    lay::mos MAV nmos 15 0.26 10 -38.34 2.35
    box values -25.98um 8.0um -25.98um 8.0um
    getcell vbp_res
    identify RVBP
    set rx -24.42
    set ry 10.39

    # wells: the row, and the start-up pull-up and enable inverter above the vdd rail
    lay::R nwell -37.1 19.3 0 24.9
    lay::R nwell -17.9 24.5 -6.0 28.3

    # CHANNEL TRACKS
    set T(vbp) 18.9 ; set T(en) 18.2 ; set T(net3) 17.5 ; set T(net1) 16.8
    set T(net2) 16.1 ; set T(vbpd) 15.4 ; set T(vctrl) 14.7
    lay::R metal3 -25.12 18.7 0 19.1
    lay::R metal3 -18.965 18.0 0 18.4
    lay::H metal3 $T(net3) -8.55 -2.85
    lay::H metal3 $T(net1) -15.4 -5.895
    lay::H metal3 $T(net2) -18.065 -6.55
    lay::H metal3 $T(vbpd) -35.91 -23.92
    lay::R metal3 $L 14.5 -11.65 14.9

    # REPLICA
    # loads: sources strapped above the centre to vdd, drains below it dropped to net3
    foreach d {MLR MDR} {
        lassign [lay::sd $d a] x1 x2 y
        foreach x [list [expr {$x1 + 0.15}] [expr {$x2 - 0.15}]] { lay::V metal3 $x $y $vdd_y }
        lay::tie $d top $vdd_y
    }
    lassign [lay::sd MLR b] x1 x2 y
    set cx $lay::D(MLR,cx)
    set dx [expr {$cx - 0.7}]
    lay::H metal3 $y $dx $cx
    lay::via 3 $dx $y
    lay::V metal4 $dx $y $T(net3)
    lay::via 3 $dx $T(net3)
    lassign [lay::gate MLR bot 0.32] x y
    lay::via 3 $x $y
    lay::V metal4 $x $y $T(vbp)
    lay::via 3 $x $T(vbp)
    lassign [lay::sd MDR b] x1 x2 y
    set cx $lay::D(MDR,cx)
    lassign [lay::gate MDR bot 0.32] x gy
    lay::via 3 $cx $y
    lay::via 3 $x $gy
    lay::V metal4 $cx $y $T(net3)
    lay::via 3 $cx $T(net3)

    # pair device: drain up to net3, source down to the tail, gate to vdd between the loads
    set cx $lay::D(MAR,cx)
    lassign [lay::sd MAR b 1] x1 x2 y
    set dx [expr {$lay::D(MLR,cx) - 0.7}]
    lay::H metal3 $y $cx $dx
    lay::via 3 $dx $y
    lay::V metal4 $dx $y $T(net3)
    lay::via 3 $dx $T(net3)
    lassign [lay::sd MTR b 1] x1 x2 ty
    lassign [lay::sd MAR a -1] x1 x2 y
    lay::via 3 $cx $y
    lay::V metal4 $cx $y $ty
    lay::via 3 $cx $ty
    lassign [lay::gate MAR top -0.32] x y
    lay::via 3 $x $y
    lay::V metal4 $x $y $vdd_y
    lay::via 3 $x $vdd_y
    lassign [lay::sd MTR a -1] x1 x2 y
    foreach x [list [expr {$x1 + 0.15}] [expr {$x2 - 0.15}]] { lay::V metal3 $x $y $vss_y }
    lassign [lay::gate MTR top 0.44] x vbn_y
    lay::tie MTR bot $vss_y
    lay::R metal1 [expr {$cx - 0.5}] [lindex $lay::D(MTR,ur) 1] [expr {$cx + 0.5}] [lindex $lay::D(MAR,ll) 1]

    # vbn track from the edge to the drive tail
    set gx [expr {$lay::D(MTV,cx) + 0.44}]
    lay::R metal3 [expr {$gx - 0.2}] [expr {$vbn_y - 0.2}] 0 [expr {$vbn_y + 0.2}]

    # OP-AMP
    # tail and the two inputs share net5 on metal3 above the row
    lassign [lay::sd MOT a] x x y
    lay::V metal3 $x $y $vdd_y
    lassign [lay::sd MOT b] xt x y
    lassign [lay::sd MOA a] xa x y
    lassign [lay::sd MOB b] xb x y
    lay::H metal3 $y $xb $xa
    set mx [expr {($xa + $xb) / 2.0}]
    lay::V metal3 $xt $y 23.7
    lay::H metal3 23.7 $xt $mx
    lay::V metal3 $mx 23.7 $y
    foreach {d net} {MOT net1 MOA net3 MOB vctrl} {
        lassign [lay::gate $d bot] x y
        lay::via 3 $x $y
        lay::V metal4 $x $y $T($net)
        lay::via 3 $x $T($net)
        lay::tie $d top $vdd_y
    }
    # mirror: net6 bar over the mirror gates, fed from the MOA drain
    lassign [lay::gate MOM top] xm y6
    lassign [lay::gate MON top] xn y6
    lassign [lay::sd MOM b] xd x y
    lay::V metal3 $xd $y $y6
    lay::H metal3 $y6 $xn $xd
    lassign [lay::sd MOA b] x x y
    lay::via 3 $x $y
    lay::V metal4 $x $y $y6
    lay::via 3 $x $y6
    foreach {d side} {MOM a MON b} {
        lassign [lay::sd $d $side] x x y
        lay::V metal3 $x $y $vss_y
        lay::tie $d bot $vss_y
    }
    lassign [lay::sd MON a] x x y
    lay::V metal3 $x $y $vbn_y
    lassign [lay::sd MOB a] xv x y
    lay::via 3 $xv $y
    lay::V metal4 $xv $y $vbn_y
    lay::via 3 $xv $vbn_y

    # ENABLE AND START-UP
    lassign [lay::sd MOFFP a] x x y
    lay::V metal3 $x $y $vdd_y
    lassign [lay::sd MOFFP b] x x y
    lay::via 3 $x $y
    lay::V metal4 $x $y $T(vbp)
    lay::via 3 $x $T(vbp)
    lassign [lay::gate MOFFP bot] x y
    lay::via 3 $x $y
    lay::V metal4 $x $y $T(en)
    lay::via 3 $x $T(en)
    lay::tie MOFFP top $vdd_y

    # MOFFN: drain onto the MOB vbn drop, source to its own ring, ring down to the MON ring
    lassign [lay::sd MOFFN a] x x y
    lay::via 3 $x $y
    lay::H metal4 $y $xv $x
    set sx [lay::stripe MOFFN 1]
    lassign $lay::D(MOFFN,ur) urx ury
    lay::R metal1 $sx [expr {$y - 0.1}] $urx [expr {$y + 0.1}]
    lay::sd MOFFN b
    lassign [lay::gate MOFFN top] x y
    lay::via 3 $x $y
    lay::V metal4 $x $y $T(net1)
    lay::via 3 $x $T(net1)
    lay::R metal1 -11.6 [lindex $lay::D(MON,ur) 1] -10.9 [lindex $lay::D(MOFFN,ll) 1]

    # MEN beside the MOFFN ring, MSC beside the MAR ring; sources to those rings
    set cy $lay::D(MEN,cy)
    lay::R metal1 $urx [expr {$cy - 0.09}] [lay::stripe MEN 0] [expr {$cy + 0.09}]
    lassign [lay::sd1 MEN b] x y
    lay::via 3 $x $y
    lay::V metal4 $x $y $T(net1)
    lay::via 3 $x $T(net1)
    lassign [lay::gate1 MEN] x y
    lay::via 3 $x $y
    lay::V metal4 $x $y $T(en)
    lay::via 3 $x $T(en)
    set cy $lay::D(MSC,cy)
    lay::R metal1 [lay::stripe MSC 1] [expr {$cy - 0.09}] [lindex $lay::D(MAR,ll) 0] [expr {$cy + 0.09}]
    lassign [lay::sd1 MSC a 0.4] x y
    lay::via 3 $x $y
    lay::V metal4 $x $y $T(net2)
    lay::via 3 $x $T(net2)
    lassign [lay::gate1 MSC] x y
    lay::via 3 $x $y
    lay::V metal4 $x $y $T(net1)
    lay::via 3 $x $T(net1)

    # MSS and MSK in the tail row
    lassign [lay::sd MSS b] x x y
    lay::V metal3 $x $y $vss_y
    lassign [lay::sd MSS a] x x y
    lay::via 3 $x $y
    lay::V metal4 $x $y $T(net2)
    lay::via 3 $x $T(net2)
    lassign [lay::gate MSS top] x y
    lay::V metal3 $x $y $vbn_y
    lassign [lay::sd MSK a] x x y
    lay::V metal3 $x $y $vbn_y
    lassign [lay::gate MSK top] x y
    lay::via 3 $x $y
    lay::V metal4 $x $y $T(net2)
    lay::via 3 $x $T(net2)
    # MSK drain goes up to the vdd pad of MOT, which sits right above it
    lassign [lay::sd MSK b] x x y
    lay::via 3 $x $y
    lay::V metal4 $x $y $lay::D(MOT,cy)
    lay::via 3 $x $lay::D(MOT,cy)
    foreach d {MSS MSK} { lay::tie $d bot $vss_y }

    # above the rail: MSP drain to net2 on metal3, net1 and en across on metal4
    lassign [lay::sd1 MSP a] x y
    lay::V metal3 $x $y $vdd_y
    lassign [lay::sd1 MEP a] x y
    lay::V metal3 $x $y $vdd_y
    lassign [lay::sd1 MSP b] x y
    lay::V metal3 $x $y 28.9
    lay::H metal3 28.9 $x -16.2
    lay::via 3 -16.2 28.9
    lay::V metal4 -16.2 28.9 $T(net2)
    lay::via 3 -16.2 $T(net2)
    lassign [lay::gate1 MSP] x y
    lay::via 3 $x $y
    lay::V metal4 $x $y 29.3
    lassign [lay::sd1 MEP b] x y
    lay::via 3 $x $y
    lay::V metal4 $x $y 29.3
    lay::H metal4 29.3 $x -14.3
    lay::V metal4 -14.3 29.3 $T(net1)
    lay::via 3 -14.3 $T(net1)
    lassign [lay::gate1 MEP] x y
    lay::via 3 $x $y
    lay::H metal4 $y $x -10.2
    lay::V metal4 -10.2 $y $T(en)
    lay::via 3 -10.2 $T(en)

    # VBP DRIVE
    # diode loads: sources to vdd above, drains and gates dropped together to vbp_drive
    foreach d {MDV MLV} {
        lassign [lay::sd $d a] x1 x2 y
        foreach x [list [expr {$x1 + 0.15}] [expr {$x2 - 0.15}]] { lay::V metal3 $x $y $vdd_y }
        lassign [lay::sd $d b] x1 x2 y
        lassign [lay::gate $d bot 0.32] x gy
        lay::via 3 $x $y
        lay::via 3 $x $gy
        lay::V metal4 $x $y $T(vbpd)
        lay::via 3 $x $T(vbpd)
        lay::tie $d top $vdd_y
    }
    # tail: source to vss, drain joined to the pair's source strap on metal3
    lassign [lay::sd MTV a -1] x1 x2 y
    foreach x [list [expr {$x1 + 0.15}] [expr {$x2 - 0.15}]] { lay::V metal3 $x $y $vss_y }
    lassign [lay::sd MTV b 1] tx1 tx2 ty
    lay::gate MTV top 0.44
    lassign [lay::sd MAV a 1] x1 x2 y
    # MAV's narrower fingers put its strap off the tail's, so a wider piece joins the two
    lay::R metal3 [expr {$x2 - 0.3}] [expr {min($y, $ty) - 0.2}] $tx1 [expr {max($y, $ty) + 0.2}]
    lassign [lay::sd MAV b -1] x1 x2 y
    set x [expr {$lay::D(MAV,cx) - 1.28}]
    lay::via 3 $x $y
    lay::V metal4 $x $y $T(vbpd)
    lay::via 3 $x $T(vbpd)
    # MAV gate to vdd: jog over the tail row, then up between the loads
    set xg [expr {([lindex $lay::D(MLV,ur) 0] + [lindex $lay::D(MDV,ll) 0]) / 2.0}]
    lassign [lay::gate MAV top 2.24] x y
    lay::via 3 $x $y
    lay::V metal4 $x $y 7.6
    lay::H metal4 7.6 $x $xg
    lay::V metal4 $xg 7.6 $vdd_y
    lay::via 3 $xg $vdd_y
    foreach d {MTV MAV} { lay::tie $d bot $vss_y }

    # resistor: R1 up to vbp, R2 to vbp_drive, guard ring onto the MTV ring
    set x1 [expr {$rx - 0.5}]
    set y1 [expr {$ry + 1.64}]
    lay::stack 2 4 $x1 $y1
    lay::V metal4 $x1 $y1 $T(vbp)
    lay::via 3 $x1 $T(vbp)
    set x2 [expr {$rx + 0.5}]
    set y2 [expr {$ry - 1.64}]
    lay::stack 2 4 $x2 $y2
    lay::V metal4 $x2 $y2 $T(vbpd)
    lay::via 3 $x2 $T(vbpd)
    lay::R metal1 [expr {$rx - 0.5}] [lindex $lay::D(MTV,ur) 1] [expr {$rx + 0.5}] [expr {$ry - 2.39}]

    # Pad out the unused gate contact of the short single-finger devices, which alone
    # is under the metal2 minimum area.
    foreach {d side} {MOFFN -1 MSK -1 MOFFP 1} {
        set cx $lay::D($d,cx)
        set gy [expr {$lay::D($d,cy) + $side * ($lay::D($d,wf) / 2.0 + 0.22)}]
        lay::R metal2 [expr {$cx - 0.1}] $gy [expr {$cx + 0.1}] [expr {$gy + $side * 0.6}]
    }

    # PORTS
    lay::pin vdd metal1 $L 25.2 0 26.2
    lay::pin vss metal1 $L 0 0 1.0
    foreach n {vbp en} { lay::pin $n metal3 -0.3 [expr {$T($n) - 0.15}] 0 [expr {$T($n) + 0.15}] input }
    lay::pin vbn metal3 -0.3 [expr {$vbn_y - 0.15}] 0 [expr {$vbn_y + 0.15}] output
    lay::pin vctrl metal3 $L [expr {$T(vctrl) - 0.15}] [expr {$L + 0.3}] [expr {$T(vctrl) + 0.15}] input
    save vco_bias
}
