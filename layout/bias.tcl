drc off
snap internal
load bias -force
units microns

set hooks {}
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

# one diffusion strip of fingers under one gate bar; strips of the nets in
# tracks meet metal3 tracks over the diffusion, the others drop to tracks of
# their own under the row; the end fingers are dummies tied to their outer strip
proc mosrow {name gen w l strips tracks under gatenet cx cy} {
    set nf [expr {[llength $strips] - 1}]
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
    set xs0 [expr {$cx - $nf * $p / 2}]
    set xs1 [expr {$cx + $nf * $p / 2}]

    # tracks over the diffusion
    set k [llength $tracks]
    set span [expr {$w / 2 - 0.285}]
    set pitch [expr {$k == 1 ? 1.0 : 2 * $span / ($k - 1)}]
    set tw [expr {min(0.6, $pitch - 0.25)}]
    array set ty {}
    for {set i 0} {$i < $k} {incr i} {
        set yc [expr {$k == 1 ? $cy : $cy - $span + $i * $pitch}]
        set net [lindex $tracks $i]
        set ty($net) $yc
        rect metal3 [expr {$xs0 - 0.2}] [expr {$yc - $tw / 2}] [expr {$xs1 + 0.2}] [expr {$yc + $tw / 2}]
        hook $net [expr {$yc - $tw / 2}] [expr {$yc + $tw / 2}] [expr {$xs0 - 0.2}]
    }

    # tracks under the row
    set i 0
    foreach net $under {
        set yc [expr {$bot - 0.6 - 0.8 * $i}]
        set ty($net) $yc
        incr i
        rect metal3 [expr {$xs0 - 0.2}] [expr {$yc - 0.2}] [expr {$xs1 + 0.2}] [expr {$yc + 0.2}]
        hook $net [expr {$yc - 0.2}] [expr {$yc + 0.2}] [expr {$xs0 - 0.2}]
    }

    # metal2 only where a strip meets its track
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$xs0 + $i * $p}]
        set yc $ty([lindex $strips $i])
        if {$yc < $bot} {
            set yv [expr {$bot + 0.35}]
        } else {
            set yv [expr {$yc < $cy ? $yc + 0.3 : $yc - 0.3}]
        }
        rect metal2 [expr {$x - 0.13}] [expr {min($yc, $yv) - 0.2}] [expr {$x + 0.13}] [expr {max($yc, $yv) + 0.2}]
        cut via1 $x $yv 0.1 0.1
        cut via2 $x $yc 0.1 0.1
    }

    # gate bar
    set first [expr {$xs0 + 1.5 * $p}]
    set last [expr {$xs1 - 1.5 * $p}]
    set yb [expr {$top + $::baroff}]
    rect poly [expr {$first - 0.15}] [expr {$yb - 0.18}] [expr {$last + 0.15}] [expr {$yb + 0.18}]
    foreach m {metal1 metal2 metal3} {
        rect $m [expr {$first - 0.13}] [expr {$yb - 0.13}] [expr {$last + 0.13}] [expr {$yb + 0.13}]
    }
    for {set j 1} {$j < $nf - 1} {incr j} {
        set x [expr {$xs0 + ($j + 0.5) * $p}]
        rect poly [expr {$x - $l / 2}] $top [expr {$x + $l / 2}] $yb
        cut polycont $x $yb 0.08 0.08
    }
    set n 0
    for {set x [expr {$first + $p / 2}]} {$x < $last} {set x [expr {$x + $p}]} {
        cut [expr {$n % 2 ? "via2" : "via1"}] $x $yb 0.1 0.1
        incr n
    }
    hook $gatenet [expr {$yb - 0.13}] [expr {$yb + 0.13}] [expr {$first - 0.13}]

    # dummies: gate, outer strip and edge strip on one net
    foreach j [list 0 [expr {$nf - 1}]] o [list 0 $nf] {
        set x [expr {$xs0 + ($j + 0.5) * $p}]
        set xo [expr {$xs0 + $o * $p}]
        rect poly [expr {$x - $l / 2}] $top [expr {$x + $l / 2}] $yb
        rect poly [expr {$x - 0.15}] [expr {$yb - 0.15}] [expr {$x + 0.15}] [expr {$yb + 0.15}]
        rect metal1 [expr {min($x, $xo) - 0.13}] [expr {$yb - 0.13}] [expr {max($x, $xo) + 0.13}] [expr {$yb + 0.13}]
        rect metal1 [expr {$xo - 0.13}] [expr {$top - 0.2}] [expr {$xo + 0.13}] $yb
        cut polycont $x $yb 0.08 0.08
    }
    return [list [expr {$bot - 0.8 * [llength $under]}] [expr {$yb + 0.18}] $xs0 $xs1]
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

# strips of two-finger units that share the source strip, with a dummy at each end
proc unitstrips {source drains} {
    set strips [list $source $source]
    foreach d $drains {
        lappend strips $d $source
    }
    lappend strips $source
}

# a row with its tie below; returns the height above it for the next row
proc row {name gen w l drains tracks under gatenet cx y} {
    set source [expr {$gen eq "sg13_lv_pmos" ? "vdd" : "vss"}]
    set strips [unitstrips $source $drains]
    set cy [expr {$y + 1.22 + $::baroff + 0.8 * [llength $under] + $w / 2}]
    lassign [mosrow $name $gen $w $l $strips $tracks $under $gatenet $cx $cy] yb yt xs0 xs1
    set tapy [expr {$yb - $::baroff - 0.18 - 0.8}]
    if {$gen eq "sg13_lv_pmos"} {
        tap nsd vdd [expr {$xs0 - 0.5}] [expr {$xs1 + 0.5}] $tapy
        rect nwell [expr {$xs0 - 1.0}] [expr {$tapy - 0.6}] [expr {$xs1 + 1.0}] [expr {$yt + 0.6}]
    } else {
        tap psd vss [expr {$xs0 - 0.5}] [expr {$xs1 + 0.5}] $tapy
    }
    return [expr {$yt + 1.6}]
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

# row of cap units with one metal3 track per net in the channel below
proc caprow {units w x y pitch order} {
    set ::capstubs {}
    set i 0
    foreach u $units {
        lassign $u name topnet botnet
        capunit $name $w [expr {$x + $i * $pitch}] $y $topnet $botnet
        incr i
    }
    array set ty {}
    array set xr {}
    set yt [expr {$y - 10.5}]
    foreach n $order {
        set ty($n) $yt
        set xr($n) $x
        set yt [expr {$yt - 1.5}]
    }
    foreach s $::capstubs {
        lassign $s n xa xb ytop
        set xr($n) [expr {max($xr($n), $xb + 1.0)}]
        rect metal4 $xa [expr {$ty($n) - 0.5}] $xb $ytop
        rect via3 [expr {$xa + 0.3}] [expr {$ty($n) - 0.4}] [expr {$xb - 0.3}] [expr {$ty($n) - 0.1}]
    }
    foreach n $order {
        rect metal3 $x [expr {$ty($n) - 0.5}] $xr($n) $ty($n)
        hook $n [expr {$ty($n) - 0.5}] $ty($n) $x
    }
}

# bus of metal4 columns at the left, the sink outputs nearest the rows
set buscols {vss vdd vcm ibias nref ib_gm ib_lo ib_tia ib_dac ib_cmp}
set wide {vss 2.0 vdd 2.0}
set x 0.0
foreach n $buscols {
    set bw [expr {[dict exists $wide $n] ? [dict get $wide $n] : 0.6}]
    set bus($n) [list $x [expr {$x + $bw}]]
    set x [expr {$x + $bw + 1.0}]
}

# vcm divider between the bus and the rows, between poly dummies; R4 takes a
# middle place, since one unit cannot share the centroid of the other three.
# Its tracks lie below and above every hook of the rows, which cross it on metal3.
set rnames {R1 R2 R4 R3}
set rtop {vdd net2 vss net2}
set rbot {net1 net1 vcm vcm}
set rlen 48.0
set rpitch 2.0
set toptracks {vdd net2 vss}
set bottracks {net1 vcm}
set rhalf [expr {$rlen / 2 + 0.43}]
set ybt 0.5
set yr [expr {$ybt + 1.5 * [llength $bottracks] + 1.0 + $rhalf}]
set rx0 [expr {$x + 4.0}]
foreach n $bottracks i {0 1} {
    set ry($n) [expr {$ybt + 0.4 + 1.5 * $i}]
}
foreach n $toptracks i {0 1 2} {
    set ry($n) [expr {$yr + $rhalf + 1.5 + 1.5 * $i}]
}
foreach n [concat $bottracks $toptracks] {
    rect metal3 [expr {$rx0 - 2.0}] [expr {$ry($n) - 0.4}] [expr {$rx0 + 4 * $rpitch}] [expr {$ry($n) + 0.4}]
    if {$n ni {net1 net2}} {
        hook $n [expr {$ry($n) - 0.4}] [expr {$ry($n) + 0.4}] [expr {$rx0 - 2.0}]
    }
}
set params [dict merge [sg13g2::rppd_defaults] [list w 0.5 l $rlen bar 0 guard 0]]
foreach r $rnames t $rtop b $rbot i {0 1 2 3} {
    set xc [expr {$rx0 + $i * $rpitch}]
    place $r rppd $params [expr {$xc - 0.25}] [expr {$yr - $rhalf}]
    foreach s {1 -1} n [list $t $b] {
        set yp [expr {$yr + $s * ($rlen / 2 + 0.24)}]
        set yt $ry($n)
        rect metal2 [expr {$xc - 0.18}] [expr {min($yp, $yt) - 0.3}] [expr {$xc + 0.18}] [expr {max($yp, $yt) + 0.3}]
        cut via2 $xc $yt 0.1 0.1
    }
}
foreach i {-1 4} {
    set xc [expr {$rx0 + $i * $rpitch}]
    rect poly [expr {$xc - 0.25}] [expr {$yr - $rhalf}] [expr {$xc + 0.25}] [expr {$yr + $rhalf}]
}
set axis [expr {$rx0 + 4 * $rpitch + 3.0 + 32.0}]

# nmos mirror: the reference MN0 in the middle of the five sinks, the gm and
# dac sinks beside it and the comparator sink at the far end. Under the row the
# nref track lies lowest, next to the tie and the quiet dac line, and the
# comparator's line, which its latch kicks, lies farthest from nref and ib_gm.
set y [expr {$ry(vcm) + 1.5}]
set y [row mn sg13_lv_nmos 2.0 4.0 {ib_lo ib_dac nref ib_gm ib_tia ib_cmp} \
    {vss} {ib_cmp ib_lo ib_tia ib_gm ib_dac nref} nref $axis $y]

# pmos mirror, MP0 MP1 MP1 MP0 in units of two fingers
set y [row mp sg13_lv_pmos 2.0 2.0 {ibias nref nref ibias} {nref vdd ibias} {} ibias $axis $y]

# C1 as two units of 28.27 um, top plates on vcm
set cw 28.27
set y [expr {$y + 10.5 + 1.5 + 0.5 + 1.0}]
caprow {{C1a vcm vss} {C1b vcm vss}} $cw [expr {$axis - 31.0}] $y 32.0 {vcm vss}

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
foreach n $buscols {
    set ys [lsort -real $span($n)]
    set ylo($n) [expr {[lindex $ys 0] - 0.5}]
    lassign $bus($n) bx1 bx2
    rect metal4 $bx1 $ylo($n) $bx2 [expr {[lindex $ys end] + 0.5}]
}

# ports in the schematic's order, then the mirror's inner net
set i 1
foreach n {vdd vss ibias ib_gm ib_lo ib_tia ib_dac ib_cmp vcm nref} {
    lassign $bus($n) bx1 bx2
    set xl [expr {($bx1 + $bx2) / 2}]
    box [f $xl] [f $ylo($n)] [f $xl] [f [expr {$ylo($n) + 0.3}]]
    label $n FreeSans 0.3 0 0 0 c metal4
    if {$i <= 9} { port make $i }
    incr i
}

select top cell
puts "bias bbox [box values]"
select clear
writeall force
gds write bias
quit -noprompt
