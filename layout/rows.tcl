# placement and channel routing of kit devices in two rows (nmos below, pmos and capacitors above) with one
# routing channel between them: m2 straps on each device, m3 stubs down or up to one m4 track a net.
# grid 0.005 um; every figure below in um.

proc q {v} { return [expr {round($v * 200.0) / 200.0}] }
proc rect {layer x1 y1 x2 y2} {
    box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}
proc sq {layer x y a} { set h [expr {$a / 2.0}]; rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] }
proc via1 {x y} {
    rect m1 [expr {$x - 0.19}] [expr {$y - 0.13}] [expr {$x + 0.19}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.13}] [expr {$x + 0.19}] [expr {$y + 0.13}]
    sq via1 $x $y 0.26
}
proc mcon {x y} { sq li $x $y 0.29; sq m1 $x $y 0.29; sq mcon $x $y 0.17 }
proc via2 {x y} { rect m2 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]; sq m3 $x $y 0.5; sq via2 $x $y 0.28 }
proc via3 {x y} { sq m3 $x $y 0.5; sq m4 $x $y 0.5; sq via3 $x $y 0.32 }

set ::lay(pitch) 1.6
set ::lay(devs) {}
set ::lay(nets) {}

# a mosfet: type nfet|pfet (lvt), width a finger, length, fingers, gate, drain, source
proc dev {name type w l nf g d s} {
    lappend ::lay(devs) [list $name mos $type $w $l $nf $g $d $s]
}
# a mim capacitor (top plate first) and a res_high_po bar of a kit width
proc cap {name w l top bot} { lappend ::lay(devs) [list $name cap $w $l $top $bot] }

# empty width in a row (n or p), so that the rows' devices line up
proc gap {row w} { lappend ::lay(devs) [list gap$row gap $row $w] }

proc addnet {n} { if {[lsearch -exact $::lay(nets) $n] < 0} { lappend ::lay(nets) $n } }

# nets a device reaches, each with its strap: mos gate strap above the fingers, source and drain straps across them
proc terms {d} {
    set kind [lindex $d 1]
    if {$kind eq "gap"} { return {} }
    if {$kind eq "mos"} {
        lassign $d name kind type w l nf g dr s
        set t {}
        foreach {net which} [list $g g $s s $dr d] {
            set i [lsearch -exact [lmap x $t {lindex $x 0}] $net]
            if {$i < 0} { lappend t [list $net $which] } else { lset t $i [concat [lindex $t $i] $which] }
        }
        return $t
    }
    lassign $d name kind w l top bot
    return [list [list $top top] [list $bot bot]]
}

proc width_of {d} {
    set kind [lindex $d 1]
    if {$kind eq "gap"} { return [expr {ceil([lindex $d 3] / $::lay(pitch)) * $::lay(pitch)}] }
    if {$kind eq "mos"} {
        lassign $d name kind type w l nf
        set ring [expr {2.0 * ($nf * ($l + 0.29) / 2.0 + 0.57)}]
    } else {
        lassign $d name kind w l
        set ring [expr {$w + 5.5}]
    }
    set n [llength [terms $d]]
    set need [expr {$n * $::lay(pitch)}]
    set wd [expr {max($ring + 1.4, $need)}]
    # less a trifle: 3 x 1.6 is 4.800000000000001, which would round up to a fourth pitch
    return [expr {ceil($wd / $::lay(pitch) - 1e-6) * $::lay(pitch)}]
}

proc row_of {d} {
    if {[lindex $d 1] eq "gap"} { return [lindex $d 2] }
    if {[lindex $d 1] eq "mos" && [lindex $d 2] eq "nfet"} { return n }
    return p
}

# draws everything; returns nothing. nmos row base y = 0, channel above it, pmos row above the channel
proc build {cell} {
    load $cell -silent
    snap internal
    set devs $::lay(devs)
    foreach d $devs { foreach t [terms $d] { addnet [lindex $t 0] } }
    addnet vss
    addnet vdda
    # heights
    set hn 0.0; set hp 0.0
    foreach d $devs {
        if {[lindex $d 1] eq "gap"} continue
        if {[lindex $d 1] eq "mos"} {
            set h [expr {[lindex $d 3] + 1.9}]
        } else {
            set h [expr {[lindex $d 3] + 1.0}]
        }
        if {[row_of $d] eq "n"} { set hn [expr {max($hn, $h)}] } else { set hp [expr {max($hp, $h)}] }
    }
    set ntr [llength $::lay(nets)]
    set ybase_n 0.0
    set ytop_n [expr {$hn + 1.0}]
    set ych0 [expr {$ytop_n + 0.8}]
    set ych1 [expr {$ych0 + $ntr * 0.9 + 0.4}]
    set ybase_p [expr {$ych1 + 0.8}]
    set ytop_p [expr {$ybase_p + $hp + 1.0}]
    set i 0
    foreach n $::lay(nets) { set ::lay(track,$n) [expr {$ych0 + 0.45 + $i * 0.9}]; incr i }
    # rail taps first, then devices, left to right in each row
    set xn 0.0; set xp 0.0
    set pitch $::lay(pitch)
    set stubs {}
    # vss tap: m1 rail at the bottom of the nmos row
    set x [expr {$xn + 0.4}]
    lappend stubs [list $x [expr {$ybase_n + 0.6}] vss rail]
    set xn [expr {$xn + 2 * $pitch}]
    set x [expr {$xp + 1.2}]
    lappend stubs [list $x [expr {$ytop_p - 0.6}] vdda rail]
    set xp [expr {$xp + 2 * $pitch}]
    set nwell_runs {}
    foreach d $devs {
        set r [row_of $d]
        set wd [width_of $d]
        if {$r eq "n"} { set x0 $xn; set xn [expr {$xn + $wd}]; set off 0.4 } else { set x0 $xp; set xp [expr {$xp + $wd}]; set off 1.2 }
        if {[lindex $d 1] eq "gap"} continue
        set cx [expr {$x0 + $wd / 2.0}]
        set tl [terms $d]
        # stub columns for this device, centred in its slot
        set n [llength $tl]
        set k0 [expr {int(floor(($wd / $pitch - $n) / 2.0))}]
        set sx {}
        for {set k 0} {$k < $n} {incr k} { lappend sx [expr {$x0 + ($k0 + $k) * $pitch + $off}] }
        set sl [expr {$x0 + 0.2}]; set sr [expr {$x0 + $wd - 0.2}]
        if {[lindex $d 1] eq "mos"} {
            lassign $d name kind type w l nf g dr s
            # kit generator, top gate contacts only, guard ring in li: origin offset from the diffusion's centre,
            # ring and gate pads as the generator draws them (n: dc -0.155, ring 0.39 below the diffusion,
            # pads 0.16 to 0.39 above it; p: dc -0.18, pads 0.205 to 0.435 above)
            set fp [expr {$l + 0.29}]
            set hx [expr {$nf * $fp / 2.0 + 0.57}]
            if {$type eq "nfet"} {
                set cy [expr {$ybase_n + 0.56 + $w / 2.0}]
                set oy [expr {$cy + 0.155}]
                set hy [expr {$w / 2.0 + 0.63}]
                set gc 0.275
                set model sky130_fd_pr__nfet_01v8_lvt
            } else {
                set cy [expr {$ytop_p - 0.92 - $w / 2.0}]
                set oy [expr {$cy + 0.18}]
                set hy [expr {$w / 2.0 + 0.655}]
                set gc 0.32
                set model sky130_fd_pr__pfet_01v8_lvt
                lappend nwell_runs [list [expr {$cx - $hx - 0.3}] [expr {$cx + $hx + 0.3}]]
            }
            box [q [expr {$cx - $hx}]]um [q [expr {$oy - $hy}]]um [q [expr {$cx - $hx}]]um [q [expr {$oy - $hy}]]um
            magic::gencell sky130::$model $name w $w l $l nf $nf guard 1 botc 0 viagb 0 viagt 0 viagl 0 viagr 0
            set half [expr {$nf * $fp / 2.0}]
            set yg [expr {$cy + $w / 2.0 + $gc}]
            set yd $cy
            set ys [expr {$cy - $w / 2.0 - 0.28}]
            for {set f 0} {$f < $nf} {incr f} { via1 [expr {$cx - $half + ($f + 0.5) * $fp}] $yg }
            for {set k 0} {$k <= $nf} {incr k} {
                set xs [expr {$cx - $half + $k * $fp}]
                if {$k % 2 == 0} {
                    rect m1 [expr {$xs - 0.115}] [expr {$ys - 0.13}] [expr {$xs + 0.115}] [expr {$cy - $w / 2.0 + 0.05}]
                    via1 $xs $ys
                } else {
                    via1 $xs $yd
                }
            }
            set ystrap(g) $yg; set ystrap(s) $ys; set ystrap(d) $yd
            foreach which {g s d} { rect m2 $sl [expr {$ystrap($which) - 0.13}] $sr [expr {$ystrap($which) + 0.13}] }
            set i 0
            foreach t $tl {
                set net [lindex $t 0]
                foreach which [lrange $t 1 end] { lappend stubs [list [lindex $sx $i] $ystrap($which) $net m2] }
                incr i
            }
        } else {
            lassign $d name kind w l top bot
            # the top plate's stub at the slot's first column, the plate right of it; the generator puts the
            # bottom plate's m4 strip on the plate's right
            set ax [expr {$x0 + $off}]
            set llx [expr {$x0 + 3.6}]  ;# capm keeps 1.34 um from unrelated metal3, here the top plate's stub
            set cy [expr {$ytop_p - $l / 2.0 - 1.0}]
            box [q $llx]um [q [expr {$cy - $l / 2.0 - 0.2}]]um [q $llx]um [q [expr {$cy - $l / 2.0 - 0.2}]]um
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
            select cell $name
            set bb [box values]
            set dx [q [expr {$llx - [lindex $bb 0] / 200.0}]]
            set dy [q [expr {$cy - $l / 2.0 - 0.2 - [lindex $bb 1] / 200.0}]]
            if {$dx != 0} { move right ${dx}um }
            if {$dy != 0} { move up ${dy}um }
            set bb [box values]
            set bx1 [expr {[lindex $bb 0] / 200.0}]; set by1 [expr {[lindex $bb 1] / 200.0}]
            set by2 [expr {[lindex $bb 3] / 200.0}]
            select clear
            set my [expr {($by1 + $by2) / 2.0}]
            set bxs [expr {$x0 + $off + $pitch * round(($llx + $w / 2.0 - $x0 - $off) / $pitch)}]
            lappend stubs [list $bxs [expr {$by1 + 0.3}] $bot plate]
            rect m4 [expr {$ax - 0.25}] [expr {$my - 0.25}] [expr {$bx1 + 1.6}] [expr {$my + 0.25}]
            via3 $ax $my
            lappend stubs [list $ax $my $top m3]
        }
    }
    # nwell over each pmos, joined across the row where they stand side by side
    set nw_y1 [expr {$ybase_p - 0.2}]
    set nw_y2 [expr {$ytop_p + 0.4}]
    set runs [lsort -real -index 0 $nwell_runs]
    set cur {}
    foreach r $runs {
        if {$cur ne {} && [lindex $r 0] - [lindex $cur 1] < 1.4} {
            set cur [list [lindex $cur 0] [lindex $r 1]]
        } else {
            if {$cur ne {}} { rect nwell [lindex $cur 0] $nw_y1 [lindex $cur 1] $nw_y2 }
            set cur $r
        }
    }
    if {$cur ne {}} { rect nwell [lindex $cur 0] $nw_y1 [lindex $cur 1] $nw_y2 }
    # rails: m1 along the nmos rings' bottoms and the pmos rings' tops
    set xr [expr {max($xn, $xp)}]
    rect li 0 $ybase_n $xn [expr {$ybase_n + 0.17}]
    rect li 0 [expr {$ytop_p - 0.17}] $xp $ytop_p
    # stubs: m3 from each landing to its net's track
    set used {}
    foreach st $stubs {
        lassign $st x y net how
        set ty $::lay(track,$net)
        if {$how eq "rail"} {
            # li rail up to m1 by an mcon, then via1 and via2 stacked
            set yr [expr {$y < $ty ? $y - 0.515 : $y + 0.515}]
            mcon $x $yr
            rect m1 [expr {$x - 0.19}] [expr {min($y, $yr) - 0.145}] [expr {$x + 0.19}] [expr {max($y, $yr) + 0.145}]
            rect li [expr {$x - 0.145}] [expr {min($yr, ($y < $ty ? $ybase_n : $ytop_p)) - 0.0}] [expr {$x + 0.145}] [expr {max($yr, ($y < $ty ? $ybase_n : $ytop_p))}]
            via1 $x $y; via2 $x $y
        }
        if {$how eq "m2"} { via2 $x $y }
        set y1 [expr {min($y, $ty) - 0.25}]
        set y2 [expr {max($y, $ty) + 0.25}]
        rect m3 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
        via3 $x $ty
        lappend used $net
    }
    # tracks: m4 over the span of their stubs only, labelled at the left end
    foreach net $::lay(nets) {
        set xs {}
        foreach st $stubs { if {[lindex $st 2] eq $net} { lappend xs [lindex $st 0] } }
        if {[llength $xs] == 0} continue
        set ty $::lay(track,$net)
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
        rect m4 $x1 [expr {$ty - 0.25}] $x2 [expr {$ty + 0.25}]
        set ::lay(trackx,$net) [list $x1 $x2]
    }
    return [list $xr $ytop_p]
}

# a port label on a net's track, at its left end
proc pin {net} {
    set ty $::lay(track,$net)
    set x [expr {[lindex $::lay(trackx,$net) 0] + 0.25}]
    box [q [expr {$x - 0.2}]]um [q [expr {$ty - 0.2}]]um [q [expr {$x + 0.2}]]um [q [expr {$ty + 0.2}]]um
    label $net FreeSans 0.2um 0 0 0 c m4
    port make
}
