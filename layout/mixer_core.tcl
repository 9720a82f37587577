drc off
snap internal
load mixer_core -force
units microns

set hooks {}

# gate bars sit well clear of the tracks over the diffusion, which carry the other phase
set baroff 1.0

proc f {v} { format %.3f [expr {round($v / 0.005) * 0.005}] }

proc rect {layer x1 y1 x2 y2} {
    box [f $x1] [f $y1] [f $x2] [f $y2]
    paint $layer
}

proc cut {layer xc yc dx dy} {
    rect $layer [expr {$xc - $dx}] [expr {$yc - $dy}] [expr {$xc + $dx}] [expr {$yc + $dy}]
}

proc hook {net y1 y2 x} {
    lappend ::hooks [list $net $y1 $y2 $x]
}

proc place {name gen params x y} {
    box [f $x] [f $y] [f $x] [f $y]
    magic::gencell sg13g2::$gen $name {*}$params
    select cell $name
    set bb [box values]
    select clear
    return $bb
}

# one diffusion strip of fingers; gates go to a bar above (top) or below (bot),
# the end fingers are dummies tied to their outer strip
proc mosrow {name gen w l gates strips tracks topnet botnet cx cy} {
    set nf [llength $gates]
    set p [expr {$l + 0.38}]
    set params [dict merge [sg13g2::${gen}_defaults] \
        [list w $w l $l nf $nf guard 0 topc 0 botc 0 viasrc 0 viadrn 0]]
    set bb [place $name $gen $params 0 0]
    set bw [expr {[lindex $bb 2] - [lindex $bb 0]}]
    set bh [expr {[lindex $bb 3] - [lindex $bb 1]}]
    select cell $name
    move to [f [expr {$cx - $bw / 2}]] [f [expr {$cy - $bh / 2}]]
    select clear
    set top [expr {$cy + $w / 2}]
    set bot [expr {$cy - $w / 2}]

    # tracks over the diffusion
    set k [llength $tracks]
    set span [expr {$w / 2 - 0.285}]
    if {$k == 1} {
        set pitch 1.0
    } else {
        set pitch [expr {2 * $span / ($k - 1)}]
    }
    set tw [expr {min(0.6, $pitch - 0.25)}]
    set xs0 [expr {$cx - $nf * $p / 2}]
    set xs1 [expr {$cx + $nf * $p / 2}]
    array set ty {}
    for {set i 0} {$i < $k} {incr i} {
        set yc [expr {$k == 1 ? $cy : $cy - $span + $i * $pitch}]
        set net [lindex $tracks $i]
        set ty($net) $yc
        rect metal3 [expr {$xs0 - 0.2}] [expr {$yc - $tw / 2}] [expr {$xs1 + 0.2}] [expr {$yc + $tw / 2}]
        hook $net [expr {$yc - $tw / 2}] [expr {$yc + $tw / 2}] [expr {$xs0 - 0.2}]
    }
    # metal2 only where a strip meets its track, to keep drain-source coupling low
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$xs0 + $i * $p}]
        set yc $ty([lindex $strips $i])
        set yv [expr {$yc < $cy ? $yc + 0.3 : $yc - 0.3}]
        rect metal2 [expr {$x - 0.13}] [expr {min($yc, $yv) - 0.2}] [expr {$x + 0.13}] [expr {max($yc, $yv) + 0.2}]
        cut via1 $x $yv 0.1 0.1
        cut via2 $x $yc 0.1 0.1
    }

    # gate bars
    set first [expr {$xs0 + 1.5 * $p}]
    set last [expr {$xs1 - 1.5 * $p}]
    foreach side {top bot} net [list $topnet $botnet] {
        if {$net eq ""} continue
        set s [expr {$side eq "top" ? 1 : -1}]
        set edge [expr {$side eq "top" ? $top : $bot}]
        set yb [expr {$edge + $s * $::baroff}]
        rect poly [expr {$first - 0.15}] [expr {$yb - 0.18}] [expr {$last + 0.15}] [expr {$yb + 0.18}]
        foreach m {metal1 metal2 metal3} {
            rect $m [expr {$first - 0.13}] [expr {$yb - 0.13}] [expr {max($last + 0.13, $first + 0.45)}] [expr {$yb + 0.13}]
        }
        for {set j 1} {$j < $nf - 1} {incr j} {
            set x [expr {$xs0 + ($j + 0.5) * $p}]
            if {[lindex $gates $j] eq $side} {
                rect poly [expr {$x - $l / 2}] [expr {min($edge, $yb)}] [expr {$x + $l / 2}] [expr {max($edge, $yb)}]
                cut polycont $x $yb 0.08 0.08
            }
        }
        set n 0
        for {set x [expr {$first + $p / 2}]} {$x < $last} {set x [expr {$x + $p}]} {
            cut [expr {$n % 2 ? "via2" : "via1"}] $x $yb 0.1 0.1
            incr n
        }
        hook $net [expr {$yb - 0.13}] [expr {$yb + 0.13}] [expr {$first - 0.13}]
    }

    # dummies: gate, outer strip and edge strip on one net
    foreach j [list 0 [expr {$nf - 1}]] o [list 0 $nf] {
        set x [expr {$xs0 + ($j + 0.5) * $p}]
        set xo [expr {$xs0 + $o * $p}]
        set yb [expr {$top + $::baroff}]
        rect poly [expr {$x - $l / 2}] $top [expr {$x + $l / 2}] $yb
        rect poly [expr {$x - 0.15}] [expr {$yb - 0.15}] [expr {$x + 0.15}] [expr {$yb + 0.15}]
        rect metal1 [expr {min($x, $xo) - 0.13}] [expr {$yb - 0.13}] [expr {max($x, $xo) + 0.13}] [expr {$yb + 0.13}]
        rect metal1 [expr {$xo - 0.13}] [expr {$top - 0.2}] [expr {$xo + 0.13}] $yb
        cut polycont $x $yb 0.08 0.08
    }
    return [list [expr {$bot - $::baroff - 0.18}] [expr {$top + $::baroff + 0.18}] $xs0 $xs1]
}

# substrate or well tie along a row
proc tap {type net x1 x2 y} {
    set c [expr {$type eq "psd" ? "psc" : "nsc"}]
    rect $type $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect metal1 [expr {$x1 + 0.05}] [expr {$y - 0.15}] [expr {$x2 - 0.05}] [expr {$y + 0.15}]
    foreach m {metal2 metal3} {
        rect $m [expr {$x1 + 0.05}] [expr {$y - 0.15}] [expr {$x2 - 0.05}] [expr {$y + 0.15}]
    }
    rect $c [expr {$x1 + 0.1}] [expr {$y - 0.08}] [expr {$x2 - 0.1}] [expr {$y + 0.08}]
    set n 0
    for {set x [expr {$x1 + 0.6}]} {$x < $x2 - 0.5} {set x [expr {$x + 1.0}]} {
        cut [expr {$n % 2 ? "via2" : "via1"}] $x $y 0.1 0.1
        incr n
    }
    hook $net [expr {$y - 0.15}] [expr {$y + 0.15}] [expr {$x1 + 0.05}]
}

# strips of units placed side by side; a unit is {gate first other fingers}
proc unitstrips {list} {
    set gates {}
    set strips {}
    foreach u $list {
        lassign $u g a b n
        if {[llength $strips] && [lindex $strips end] ne $a} {
            error "unit $u does not abut on [lindex $strips end]"
        }
        if {![llength $strips]} { lappend strips $a }
        for {set i 0} {$i < $n} {incr i} {
            lappend gates $g
            lappend strips [expr {$i % 2 ? $a : $b}]
        }
    }
    set gates [concat dummy $gates dummy]
    set strips [concat [lindex $strips 0] $strips [lindex $strips end]]
    return [list $gates $strips]
}

# a row with its tie below, and with "both" a second tie above, so that the two
# gate bars see the same surroundings
proc row {name gen w l unitlist tracks topnet botnet cx y {ties below}} {
    lassign [unitstrips $unitlist] gates strips
    set cy [expr {$y + 1.22 + $::baroff + $w / 2}]
    set ext [mosrow $name $gen $w $l $gates $strips $tracks $topnet $botnet $cx $cy]
    lassign $ext yb yt xs0 xs1
    set tapys [list [expr {$yb - 0.8}]]
    if {$ties eq "both"} {
        lappend tapys [expr {$yt + 0.8}]
    }
    foreach tapy $tapys {
        if {$gen eq "sg13_lv_pmos"} {
            tap nsd vdd [expr {$xs0 - 0.5}] [expr {$xs1 + 0.5}] $tapy
        } else {
            tap psd vss [expr {$xs0 - 0.5}] [expr {$xs1 + 0.5}] $tapy
        }
    }
    set ytop [expr {[lindex $tapys end] + ($ties eq "both" ? 0.2 : $yt - [lindex $tapys end])}]
    if {$gen eq "sg13_lv_pmos"} {
        rect nwell [expr {$xs0 - 1.0}] [expr {[lindex $tapys 0] - 0.6}] [expr {$xs1 + 1.0}] [expr {$ytop + 0.6}]
    }
    return [expr {$ytop + 1.6}]
}

# cap_cmim unit with both plates brought down to metal3 tracks below it
proc capunit {name w x y topnet botnet} {
    set params [dict merge [sg13g2::cap_cmim_defaults] [list w $w l $w]]
    set bb [place $name cap_cmim $params $x $y]
    lassign $bb x0 y0 x1 y1
    set xm [expr {($x0 + $x1) / 2}]
    set ym [expr {($y0 + $y1) / 2}]
    set h [expr {$w / 2 - 0.5}]
    rect metal6 [expr {$xm + 1.0}] [expr {$y0 - 5.6}] [expr {$xm + 9.0}] [expr {$ym - $h + 2.0}]
    rect metal5 [expr {$xm + 1.0}] [expr {$y0 - 9.0}] [expr {$xm + 9.0}] [expr {$y0 - 3.0}]
    rect via5 [expr {$xm + 1.6}] [expr {$y0 - 5.0}] [expr {$xm + 8.4}] [expr {$y0 - 3.6}]
    rect metal5 [expr {$xm - 9.0}] [expr {$y0 - 9.0}] [expr {$xm - 1.0}] $y0
    foreach xa [list [expr {$xm - 9.0}] [expr {$xm + 1.0}]] net [list $botnet $topnet] {
        rect metal4 [expr {$xa + 0.5}] [expr {$y0 - 9.0}] [expr {$xa + 7.5}] [expr {$y0 - 6.5}]
        rect via4 [expr {$xa + 1.0}] [expr {$y0 - 8.5}] [expr {$xa + 7.0}] [expr {$y0 - 7.0}]
        lappend ::capstubs [list $net [expr {$xa + 3.0}] [expr {$xa + 5.0}] [expr {$y0 - 6.5}]]
    }
    return $bb
}

# row of cap units with one metal3 track per net in the channel below, in the
# order given; a dash leaves an extra gap between the two sides' tracks
proc caprow {units w x y pitch order} {
    set ::capstubs {}
    set i 0
    foreach u $units {
        lassign $u name topnet botnet size
        if {$size eq ""} { set size $w }
        capunit $name $size [expr {$x + $i * $pitch}] $y $topnet $botnet
        incr i
    }
    array set ty {}
    array set xr {}
    set yt [expr {$y - 10.5}]
    foreach n $order {
        if {$n ne "-"} {
            set ty($n) $yt
            set xr($n) $x
        }
        set yt [expr {$yt - 1.5}]
    }
    foreach s $::capstubs {
        lassign $s n xa xb ytop
        set xr($n) [expr {max($xr($n), $xb + 1.0)}]
        rect metal4 $xa [expr {$ty($n) - 0.5}] $xb $ytop
        rect via3 [expr {$xa + 0.3}] [expr {$ty($n) - 0.4}] [expr {$xb - 0.3}] [expr {$ty($n) - 0.1}]
    }
    foreach n [array names ty] {
        rect metal3 $x [expr {$ty($n) - 0.5}] $xr($n) $ty($n)
        hook $n [expr {$ty($n) - 0.5}] $ty($n) $x
    }
}

proc channel {order} { expr {10.5 + 1.5 * ([llength $order] - 1) + 0.5 + 1.0} }

# rows of cap units stacked upward from y, each above the channel of its own
# tracks; returns the last row's y
proc capstack {y rows} {
    set gap 0.0
    foreach r $rows {
        lassign $r units order
        set y [expr {$y + $gap + [channel $order]}]
        caprow $units $::cw $::x0 $y $::cp $order
        set gap 27.0
    }
    return $y
}

# bus of metal4 lines at the left, one column for each net or for nets whose
# spans do not overlap; the two sides lie either side of vdd, and the lo and
# gate nets of the bottom rows sit nearest the devices
set buscols {vss rf_p pgate_p ngate_p quad_p gm_out_p vdd gm_out_n quad_n
    {ngate_n sum_n} {pgate_n sum_p} {rf_n lo_n} {ib_gm lo_p} gate_n gate_p}
set wide {vss 2.0 vdd 2.0}
set busnets {}
set x 0.0
foreach col $buscols {
    set bw 0.6
    foreach n $col {
        if {[dict exists $wide $n]} { set bw [dict get $wide $n] }
        set bus($n) [list $x [expr {$x + $bw}]]
        lappend busnets $n
    }
    set x [expr {$x + $bw + 2.0}]
}
set x0 [expr {$x + 3.0}]
set axis [expr {$x0 + 30.0}]

# lo_driver: inverter p (a) and n (b) in abba units about the quad axis. Each
# output track lies beside its own input's gate bar, and the two rows give the
# phases opposite bars, so both phases see the same surroundings.
set y 0.0
set y [row lo_n sg13_lv_nmos 2.0 0.13 {
    {top vss gate_p 4} {bot vss gate_n 4} {bot vss gate_n 4} {top vss gate_p 4}
} {gate_n vss gate_p} lo_p lo_n $axis $y]

# the pmos units sit on two islands, so that one dummy a side lands on each output
set dx [expr {(12 * 0.51) / 2 + 1.0}]
row lo_p_left sg13_lv_pmos 2.2 0.13 {
    {bot gate_p vdd 5} {top vdd gate_n 5}
} {gate_p vdd gate_n} lo_n lo_p [expr {$axis - $dx}] $y
set y [row lo_p_right sg13_lv_pmos 2.2 0.13 {
    {top gate_n vdd 5} {bot vdd gate_p 5}
} {gate_p vdd gate_n} lo_n lo_p [expr {$axis + $dx}] $y]

# switch quad in two rows, m1 m2 m3 m4 over m4 m3 m2 m1, with the gate bars
# swapped between the rows. The quad tracks lie nearest the bars, so each phase
# must couple to quad_p in one row and to quad_n in the other: a femtofarad of
# difference feeds the lo into the rf side, where the quad mixes it to about
# 13 mV of if offset. The space right of the quad and driver rows, under the
# blocking capacitors, stays free for the quadrature quad and its driver.
set y [expr {$y + 0.5}]
set y [row quad_a sg13_lv_nmos 4.0 0.13 {
    {top sum_p quad_p 5} {bot quad_p sum_n 5} {top sum_n quad_n 5} {bot quad_n sum_p 5}
} {quad_p sum_p sum_n quad_n} gate_p gate_n $axis $y both]
set y [row quad_b sg13_lv_nmos 4.0 0.13 {
    {top sum_p quad_n 5} {bot quad_n sum_n 5} {top sum_n quad_p 5} {bot quad_p sum_p 5}
} {quad_p sum_p sum_n quad_n} gate_n gate_p $axis $y both]

# blocking capacitors, common centroid
set cw 25.8
set cp 30.0
set cbtracks {quad_p gm_out_p - gm_out_n quad_n}
set y [capstack $y [list \
    [list {{cb_n1 gm_out_n quad_n} {cb_p1 gm_out_p quad_p} {cb_p2 gm_out_p quad_p} {cb_n2 gm_out_n quad_n}} $cbtracks] \
    [list {{cb_p3 gm_out_p quad_p} {cb_n3 gm_out_n quad_n} {cb_n4 gm_out_n quad_n} {cb_p4 gm_out_p quad_p}} $cbtracks]]]
set y [expr {$y + 27.0 + 2.0}]

# gm inverters, abba
set y [row gm_n sg13_lv_nmos 5.0 0.13 {
    {top vss gm_out_p 10} {bot vss gm_out_n 10} {bot vss gm_out_n 10} {top vss gm_out_p 10}
} {gm_out_p vss gm_out_n} ngate_p ngate_n $axis $y]
set y [row gm_p sg13_lv_pmos 4.0 0.2 {
    {top vdd gm_out_p 20} {bot vdd gm_out_n 20} {bot vdd gm_out_n 20} {top vdd gm_out_p 20}
} {gm_out_p vdd gm_out_n} pgate_p pgate_n $axis $y]

# bias diode with its dummies
# the gate joins the drain through the right dummy's strap
set yb [expr {$y + 1.22 + $baroff + 1.33 + $baroff}]
set y [row mbias sg13_lv_pmos 1.33 0.2 {{top vdd ib_gm 1}} {vdd ib_gm} ib_gm "" $axis $y]
rect metal1 [expr {$axis - 0.13}] [expr {$yb - 0.13}] [expr {$axis + 0.71}] [expr {$yb + 0.13}]
cut via1 [expr {$axis + 0.25}] $yb 0.1 0.1

# feedback and bias resistors, interdigitated between poly dummies
set rnames {rfb_p rbias_n rbias_p rfb_n}
set rtop {ngate_p pgate_n pgate_p ngate_n}
set rbot {gm_out_p ib_gm ib_gm gm_out_n}
set rpitch 2.0
set toptracks {ngate_p ngate_n pgate_p pgate_n}
set bottracks {gm_out_p gm_out_n ib_gm}
set ybt [expr {$y + 0.5}]
set yr [expr {$ybt + 1.5 * [llength $bottracks] + 1.0 + 20.43}]
set rx0 [expr {$axis - 1.5 * $rpitch}]
foreach n $bottracks i {0 1 2} {
    set ry($n) [expr {$ybt + 0.4 + 1.5 * $i}]
}
foreach n $toptracks i {0 1 2 3} {
    set ry($n) [expr {$yr + 20.43 + 1.5 + 1.5 * $i}]
}
foreach n [concat $bottracks $toptracks] {
    rect metal3 [expr {$rx0 - 2.0}] [expr {$ry($n) - 0.4}] [expr {$rx0 + 4 * $rpitch}] [expr {$ry($n) + 0.4}]
    hook $n [expr {$ry($n) - 0.4}] [expr {$ry($n) + 0.4}] [expr {$rx0 - 2.0}]
}
set params [dict merge [sg13g2::rppd_defaults] {w 0.5 l 40 bar 0 guard 0}]
foreach r $rnames t $rtop b $rbot i {0 1 2 3} {
    set xc [expr {$rx0 + $i * $rpitch}]
    place $r rppd $params [expr {$xc - 0.25}] [expr {$yr - 20.43}]
    foreach s {1 -1} n [list $t $b] {
        set yp [expr {$yr + $s * 20.24}]
        set yt $ry($n)
        rect metal2 [expr {$xc - 0.18}] [expr {min($yp, $yt) - 0.3}] [expr {$xc + 0.18}] [expr {max($yp, $yt) + 0.3}]
        cut via2 $xc $yt 0.1 0.1
    }
}
foreach i {-1 4} {
    set xc [expr {$rx0 + $i * $rpitch}]
    rect poly [expr {$xc - 0.25}] [expr {$yr - 20.43}] [expr {$xc + 0.25}] [expr {$yr + 20.43}]
}

# antenna diodes right of the resistors: each gm nmos gate net reaches only its
# couplers and rfb, so no diffusion would drain the charge of the upper metals.
# p+ in an n-well to vdd, since the kit's n+ diode stalls ngspice's start-up
set dparams [dict merge [sg13g2::dpantenna_defaults] {w 0.78 l 0.78}]
foreach d {dant_p dant_n} n {ngate_p ngate_n} dx {9.0 12.0} {
    set xd [expr {$axis + $dx}]
    set yd [expr {$yr - 0.75}]
    place $d dpantenna $dparams $xd $yd
    set xc [expr {$xd + 0.75}]
    set yc [expr {$yd + 0.75}]
    rect metal3 [expr {$rx0 + 4 * $rpitch}] [expr {$ry($n) - 0.4}] [expr {$xc + 0.4}] [expr {$ry($n) + 0.4}]
    rect metal2 [expr {$xc - 0.2}] [expr {$yc - 0.2}] [expr {$xc + 0.2}] [expr {$ry($n) + 0.3}]
    cut via2 $xc $ry($n) 0.1 0.1
    rect metal1 [expr {$xd - 1.2}] [expr {$yc - 0.2}] [expr {$xd + 0.05}] [expr {$yc + 0.2}]
    rect metal2 [expr {$xd - 1.2}] [expr {$yc - 0.2}] [expr {$xd - 0.6}] [expr {$yc + 0.2}]
    cut via1 [expr {$xd - 0.9}] $yc 0.1 0.1
    cut via2 [expr {$xd - 0.9}] $yc 0.1 0.1
}
set ywell [expr {$yr - 0.75 + 0.75}]
rect nwell [expr {$axis + 9.0 - 0.46}] [expr {$yr - 0.75 - 0.46}] [expr {$axis + 12.0 + 1.96}] [expr {$yr - 0.75 + 1.96}]
rect metal3 [expr {$axis + 9.0 - 1.2}] [expr {$ywell - 0.2}] [expr {$axis + 12.0 - 0.6}] [expr {$ywell + 0.2}]
hook vdd [expr {$ywell - 0.2}] [expr {$ywell + 0.2}] [expr {$axis + 9.0 - 1.2}]

set y [expr {$ry(pgate_n) + 3.0}]

# rf couplers, two rows a side in a common centroid, and the bias decoupling capacitor
set ptracks {rf_p ngate_p pgate_p}
set ntracks {rf_n ngate_n pgate_n}
set lasttracks {rf_n ngate_n pgate_n - ib_gm vdd}
set y [capstack $y [list \
    [list {{cn_p1 rf_p ngate_p} {cp_p1 rf_p pgate_p} {cp_p2 rf_p pgate_p} {cn_p2 rf_p ngate_p}} $ptracks] \
    [list {{cp_p3 rf_p pgate_p} {cn_p3 rf_p ngate_p} {cn_p4 rf_p ngate_p} {cp_p4 rf_p pgate_p}} $ptracks] \
    [list {{cn_n1 rf_n ngate_n} {cp_n1 rf_n pgate_n} {cp_n2 rf_n pgate_n} {cn_n2 rf_n ngate_n}} $ntracks] \
    [list {{cp_n3 rf_n pgate_n} {cn_n3 rf_n ngate_n} {cn_n4 rf_n ngate_n} {cp_n4 rf_n pgate_n} {cdec ib_gm vdd 20.0}} $lasttracks]]]
set ytop [expr {$y + 28.0}]

# bus lines and their taps
foreach h $hooks {
    lassign $h n y1 y2 xr
    lassign $bus($n) bx1 bx2
    set yc [expr {($y1 + $y2) / 2}]
    rect metal3 $bx1 $y1 $xr $y2
    rect metal3 $bx1 [expr {min($y1, $yc - 0.25)}] $bx2 [expr {max($y2, $yc + 0.25)}]
    rect via3 [expr {$bx1 + 0.1}] [expr {$yc - 0.15}] [expr {$bx2 - 0.1}] [expr {$yc + 0.15}]
    lappend span($n) $y1 $y2
}
foreach n $busnets {
    set ys [lsort -real $span($n)]
    set ylo($n) [expr {[lindex $ys 0] - 0.5}]
    set yhi($n) [expr {[lindex $ys end] + 0.5}]
}
foreach col $buscols {
    foreach a $col b [lrange $col 1 end] {
        if {$b ne "" && $ylo($b) < $yhi($a) + 2.0 && $ylo($a) < $yhi($b) + 2.0} {
            error "bus nets $a and $b overlap in one column"
        }
    }
}
foreach n $busnets {
    lassign $bus($n) bx1 bx2
    rect metal4 $bx1 $ylo($n) $bx2 $yhi($n)
}

# ports in the schematic's order, then the inner nets that the benches probe
set i 1
foreach n {vdd vss rf_p rf_n lo_p lo_n ib_gm sum_p sum_n gate_p gate_n gm_out_p gm_out_n quad_p quad_n
        ngate_p ngate_n pgate_p pgate_n} {
    lassign $bus($n) bx1 bx2
    set xl [expr {($bx1 + $bx2) / 2}]
    box [f $xl] [f $ylo($n)] [f $xl] [f [expr {$ylo($n) + 0.3}]]
    label $n FreeSans 0.3 0 0 0 c metal4
    if {$i <= 9} { port make $i }
    incr i
}

select top cell
puts "mixer_core bbox [box values]"
select clear
writeall force
gds write mixer_core
quit -noprompt
