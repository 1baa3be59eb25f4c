# ------------------------------------------------------------------------------
# integrator1.tcl -- first-integrator layout from the kit's generators
# ------------------------------------------------------------------------------
# Each block is a stack of device rows with a channel of met2 tracks, one per
# net, above and below every row. Straight straps drop onto the tracks, and met3
# trunks at the block's left join the tracks of a net and carry its port.

# Start from an empty folder, since load would read back cells of a former run
file delete -force build/layout
file mkdir build/layout
cd build/layout
units internal
snap internal
drc off

set pitch  1.0
set margin 0.6
set tpitch 2.0

# ---------------------------------------------------------------- primitives
proc u {v} { expr {int(round($v * 200.0))} }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {kind x y} {
    switch $kind {
        mcon {
            rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
            rect mcon   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
        1 {
            rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
            rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
            rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        }
        2 {
            rect metal2 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
            rect metal3 [expr {$x - 0.2}]  [expr {$y - 0.2}]  [expr {$x + 0.2}]  [expr {$y + 0.2}]
            rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        }
        3 {
            rect metal3 [expr {$x - 0.2}]  [expr {$y - 0.22}] [expr {$x + 0.2}]  [expr {$y + 0.22}]
            rect metal4 [expr {$x - 0.2}]  [expr {$y - 0.2}]  [expr {$x + 0.2}]  [expr {$y + 0.2}]
            rect via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        }
    }
}

# ---------------------------------------------------------------- device cells
# One cell per size, drawn once by the kit's generator and placed as instances.
proc devcell {kind args} {
    set name [string map {. p} [join [list $kind {*}$args] _]]
    if {[cellname list exists $name] != 0} { return $name }
    set here [cellname list self]
    load $name
    box values 0 0 0 0
    switch $kind {
        n - p {
            lassign $args w l nf
            set gen [expr {$kind eq "n" ? "sky130::sky130_fd_pr__nfet_01v8" : "sky130::sky130_fd_pr__pfet_01v8"}]
            ${gen}_draw [dict merge [${gen}_defaults] [list w $w l $l nf $nf guard 1 topc 1 botc 0]]
        }
        c {
            lassign $args w
            set gen sky130::sky130_fd_pr__cap_mim_m3_1
            ${gen}_draw [dict merge [${gen}_defaults] [list w $w l $w]]
        }
        r {
            lassign $args l
            set gen sky130::sky130_fd_pr__res_high_po_0p35
            ${gen}_draw [dict merge [${gen}_defaults] [list l $l]]
        }
    }
    save $name
    load $here
    return $name
}

# ---------------------------------------------------------------- item geometry
# Specs: {n|p w l nf source drain gate body}, {c w top bottom} with top "-" for
# a dummy shorted to its bottom plate, {r l top bottom body} and
# {i cell {port net up|down ...}}. An item gives its cell, its bounds, its ring
# half-width for abutment, the straps {net direction x y0 layer} and the extra
# shapes drawn around it.
proc item {spec} {
    set kind [lindex $spec 0]
    set extra {}
    set straps {}
    switch $kind {
        n - p {
            lassign $spec kind w l nf s d g b
            set cell [devcell $kind $w $l $nf]
            set step [expr {$l + 0.29}]
            set half [expr {$nf * $step / 2.0}]
            set rx [expr {$half + 0.655}]
            set ry [expr {$w / 2.0 + ($kind eq "n" ? 0.715 : 0.74)}]
            set top [expr {$w / 2.0 - ($kind eq "n" ? 0.155 : 0.18)}]
            set pad [expr {$top + ($kind eq "n" ? 0.16 : 0.205)}]
            set well [expr {$kind eq "p" ? 0.18 : 0.0}]
            for {set k 0} {$k <= $nf} {incr k} {
                lappend straps [list [expr {$k % 2 ? $d : $s}] down [expr {-$half + $k * $step}] $top 1]
            }
            set gate [expr {-$half + ($nf / 2 + 0.5) * $step}]
            lappend straps [list $g up $gate $pad 1]
            set corner [list [expr {-$rx + 0.085}] [expr {-$ry + 0.085}]]
            lappend straps [list $b down {*}$corner 1]
            lappend extra [list via mcon {*}$corner]
            if {$nf > 1} {
                set hw [expr {max(0.145, ($l - 0.04) / 2.0)}]
                lappend extra [list rect metal1 [expr {-$half + 0.5 * $step - $hw}] $pad [expr {$half - 0.5 * $step + $hw}] [expr {$pad + 0.23}]]
            }
            set bounds [list [expr {-$rx - $well}] [expr {-$ry - $well}] [expr {$rx + $well}] [expr {$ry + $well}]]
            set ring $rx
            set body "$kind$b"
        }
        c {
            lassign $spec kind w t b
            set cell [devcell c $w]
            set cx -0.73
            set px [expr {$w / 2.0 + 0.93}]
            set py [expr {$w / 2.0 + 0.2}]
            set yv [expr {$py + 1.5}]
            if {$t eq "-"} {
                lappend extra [list rect metal4 [expr {$w / 2.0 - 1.2}] -0.5 [expr {$w / 2.0 + 0.9}] 0.5]
            } else {
                lappend extra [list rect metal4 [expr {$cx - 0.5}] 0 [expr {$cx + 0.5}] [expr {$yv + 0.2}]]
                lappend extra [list via 3 $cx $yv]
                lappend straps [list $t up $cx $yv 3]
            }
            set bx [expr {$t eq "-" ? 5.0 : $cx}]
            lappend straps [list $b down $bx [expr {-$py + 0.2}] 3]
            set bounds [list [expr {-$px - 1.2}] [expr {-$py - 1.2}] [expr {$px + 0.3}] [expr {$yv + 0.25}]]
            set ring $px
            set body c
        }
        r {
            lassign $spec kind l t b body
            set cell [devcell r $l]
            set ry [expr {$l / 2.0 + 2.73}]
            lappend straps [list $t up 0 [expr {$l / 2.0 + 1.0}] 1]
            lappend straps [list $b down 0 [expr {-$l / 2.0 - 1.0}] 1]
            set corner [list -0.74 [expr {-$ry + 0.085}]]
            lappend straps [list $body down {*}$corner 1]
            lappend extra [list via mcon {*}$corner]
            set bounds [list -0.86 [expr {-$ry - 0.04}] 0.86 [expr {$ry + 0.04}]]
            set ring 0.825
            set body r
        }
        i {
            lassign $spec kind cell ports
            global blocks
            lassign [dict get $blocks $cell] bounds trunks
            foreach {port net dir} $ports {
                set x [dict get $trunks $port]
                lappend straps [list $net $dir $x [expr {$dir eq "up" ? [lindex $bounds 3] - 0.2 : [lindex $bounds 1] + 0.2}] 3]
            }
            set ring [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 2.0}]
            set body i
        }
    }
    return [list $cell $bounds $ring $body $straps $extra]
}

# ---------------------------------------------------------------- blocks
# rows: bottom to top, each {options items}; the option iso cuts the substrate
# under the row, so that its taps sit on vssd alone. full runs the port
# trunks over the whole height, shield puts a track of that net between
# the two halves of every inner channel, order places the trunks of the
# nets that it names first, next to the rows, and joins runs the trunk of
# each first net up to the top of the second, so that their labels meet.
proc block {name rows ports {full 1} {shield {}} {order {}} {joins {}}} {
    global pitch margin tpitch blocks
    load $name
    set placed {}
    set channels {}
    for {set k 0} {$k <= [llength $rows]} {incr k} { lappend channels [list {} {}] }

    # items along each row
    set r 0
    foreach row $rows {
        lassign $row options specs
        set last {}
        set items {}
        foreach spec $specs {
            lassign [item $spec] cell bounds ring body straps extra
            if {$last eq ""} {
                set cx [expr {-[lindex $bounds 0]}]
            } elseif {$body eq [lindex $last 0] && [string match {[np]*} $body]} {
                set cx [expr {[lindex $last 1] + [lindex $last 2] + $ring + 0.3}]
            } else {
                set cx [expr {[lindex $last 3] + 2.0 - [lindex $bounds 0]}]
            }
            set last [list $body $cx $ring [expr {$cx + [lindex $bounds 2]}]]
            lappend items [list $cell $cx $bounds $straps $extra]
            foreach strap $straps {
                set k [expr {[lindex $strap 1] eq "up" ? $r + 1 : $r}]
                set side [expr {[lindex $strap 1] eq "up" ? 0 : 1}]
                set nets [lindex $channels $k $side]
                if {[lsearch -exact $nets [lindex $strap 0]] < 0} { lset channels $k $side [concat $nets [list [lindex $strap 0]]] }
            }
        }
        lappend placed [list $options $items]
        incr r
    }

    # heights: channel, row, channel, ...
    set y 0.0
    set tracks {}
    set rowy {}
    for {set k 0} {$k <= [llength $rows]} {incr k} {
        set base [expr {$y + $margin}]
        set n 0
        set split 0.0
        foreach side {0 1} {
            foreach net [lindex $channels $k $side] {
                dict set tracks $k,$side,$net [expr {$base + $split + ($n + 0.5) * $pitch}]
                incr n
            }
            if {$n > 0} { set split 0.2 }
            if {$side == 0 && $shield ne "" && $k > 0 && $k < [llength $rows]} {
                dict set tracks $k,2,$shield [expr {$base + $split + ($n + 0.5) * $pitch}]
                incr n
            }
        }
        set y [expr {$base + max($split + $n * $pitch + $margin, 2.0 - $margin)}]
        if {$k == [llength $rows]} break
        set below 0.0
        set above 0.0
        foreach it [lindex $placed $k 1] {
            set below [expr {max($below, -[lindex $it 2 1])}]
            set above [expr {max($above, [lindex $it 2 3])}]
        }
        lappend rowy [expr {$y + $below}]
        set y [expr {$y + $below + $above}]
    }
    set height $y

    # trunks for nets on more than one track, and for every port
    set count {}
    dict for {key value} $tracks { dict incr count [lindex [split $key ,] 2] }
    set trunked {}
    foreach net [concat $order $ports] { if {[lsearch -exact $trunked $net] < 0} { lappend trunked $net } }
    dict for {net n} $count { if {$n > 1 && [lsearch -exact $trunked $net] < 0} { lappend trunked $net } }
    set trunks {}
    set j 0
    foreach net $trunked {
        dict set trunks $net [expr {-1.0 - $j * $tpitch}]
        incr j
    }

    # devices, straps and vias
    set spans {}
    set r 0
    foreach row $placed {
        lassign $row options items
        set cy [lindex $rowy $r]
        set left 1e9
        set right -1e9
        foreach it $items {
            lassign $it cell cx bounds straps extra
            box values [u $cx] [u $cy] [u $cx] [u $cy]
            getcell $cell child 0 0
            set left [expr {min($left, $cx + [lindex $bounds 0])}]
            set right [expr {max($right, $cx + [lindex $bounds 2])}]
            foreach shape $extra {
                switch [lindex $shape 0] {
                    rect { lassign $shape - layer x1 y1 x2 y2; rect $layer [expr {$cx + $x1}] [expr {$cy + $y1}] [expr {$cx + $x2}] [expr {$cy + $y2}] }
                    via  { lassign $shape - kind x y; via $kind [expr {$cx + $x}] [expr {$cy + $y}] }
                }
            }
            foreach strap $straps {
                lassign $strap net dir x y0 layer
                set x [expr {$cx + $x}]
                set y0 [expr {$cy + $y0}]
                set key [expr {$dir eq "up" ? $r + 1 : $r}],[expr {$dir eq "up" ? 0 : 1}],$net
                set yt [dict get $tracks $key]
                set reach [expr {$layer == 1 ? 0.16 : 0.2}]
                set end [expr {$dir eq "up" ? $yt + $reach : $yt - $reach}]
                if {$layer == 1} {
                    rect metal1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $end
                } else {
                    rect metal3 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $end
                }
                via [expr {$layer == 1 ? 1 : 2}] $x $yt
                dict lappend spans $key $x
            }
        }
        if {[dict exists $options iso]} {
            set lo 1e9
            set hi -1e9
            foreach it $items {
                set lo [expr {min($lo, $cy + [lindex $it 2 1])}]
                set hi [expr {max($hi, $cy + [lindex $it 2 3])}]
            }
            rect isosub [expr {$left - 0.5}] [expr {$lo - 0.3}] [expr {$right + 0.5}] [expr {$hi + 0.3}]
        }
        incr r
    }

    # tracks and trunks
    set right -1e9
    foreach row $placed { foreach it [lindex $row 1] { set right [expr {max($right, [lindex $it 1] + [lindex $it 2 2])}] } }
    set ends {}
    dict for {key yt} $tracks {
        set net [lindex [split $key ,] 2]
        if {[dict exists $spans $key]} {
            set xs [lsort -real [dict get $spans $key]]
        } else {
            set xs [list 0.0 $right]
        }
        set x1 [expr {[lindex $xs 0] - 0.2}]
        set x2 [expr {[lindex $xs end] + 0.2}]
        if {[dict exists $trunks $net]} {
            set xt [dict get $trunks $net]
            set x1 [expr {$xt - 0.2}]
            via 2 $xt $yt
            dict lappend ends $net $yt
        }
        rect metal2 $x1 [expr {$yt - 0.16}] $x2 [expr {$yt + 0.16}]
    }
    set vspan {}
    dict for {net xt} $trunks {
        if {$full && [lsearch -exact $ports $net] >= 0} {
            dict set vspan $net [list 0.0 $height]
        } elseif {[dict exists $ends $net]} {
            set ys [lsort -real [dict get $ends $net]]
            set y1 [expr {[lindex $ys 0] - 0.2}]
            dict set vspan $net [list $y1 [expr {max([lindex $ys end] + 0.2, $y1 + 1.0)}]]
        } else {
            dict set vspan $net {0.0 1.0}
        }
    }
    foreach {net other} $joins {
        lassign [dict get $vspan $net] y1 y2
        dict set vspan $net [list $y1 [expr {max($y2, [lindex [dict get $vspan $other] 1])}]]
    }
    dict for {net xt} $trunks {
        lassign [dict get $vspan $net] y1 y2
        rect metal3 [expr {$xt - 0.2}] $y1 [expr {$xt + 0.2}] $y2
    }

    # port labels on the trunk tops
    foreach net $ports {
        set xt [dict get $trunks $net]
        set y2 [lindex [dict get $vspan $net] 1]
        box values [u [expr {$xt - 0.2}]] [u [expr {$y2 - 0.4}]] [u [expr {$xt + 0.2}]] [u $y2]
        label $net c metal3
        port make
    }

    dict set blocks $name [list [list [expr {-1.0 - [llength $trunked] * $tpitch}] 0.0 $right $height] $trunks]
    save $name
    puts "BLOCK $name [format %.2f [expr {$right + 1.0 + [llength $trunked] * $tpitch}]] x [format %.2f $height] um"
}

set blocks {}

# ---------------------------------------------------------------- tgate
block tgate {
    {{iso 1} {
        {n 1.5 0.15 1 a b gate vssd}
        {n 0.84 0.15 1 bottom a gate vssd}
        {n 0.5 0.15 1 bottom vssd onb vssd}
        {n 1 0.15 1 gate on vddd vssd}
        {n 0.42 0.15 1 ctrl bottom on vssd}
        {n 0.42 0.15 1 ctrl bottom gate vssd}
    }}
    {{} {
        {p 1.5 0.15 1 a b onb vddd}
        {p 0.42 0.15 1 ctrl vddd on vddd}
        {p 0.5 0.15 1 top vddd gate top}
        {p 0.5 0.15 1 gate top ctrl top}
    }}
    {{} {
        {c 6 top bottom}
    }}
} {a b on onb vddd vssd}

# ---------------------------------------------------------------- ota1
# The input pair is split into units of two fingers, crossed over two rows.
set pa {p 15 0.5 2 foldn tail inp tail}
set pb {p 15 0.5 2 foldp tail inn tail}
block ota1 [list \
    {{} {
        {n 3.9 6 20 vssa foldp vbn vssa}
        {n 3.9 6 10 vssa foldp cmfb vssa}
    }} \
    {{} {
        {n 3.9 6 20 vssa foldn vbn vssa}
        {n 3.9 6 10 vssa foldn cmfb vssa}
    }} \
    {{} {
        {n 12 1 6 foldp outp vcasn vssa}
        {n 12 1 6 foldn outn vcasn vssa}
    }} \
    {{} {
        {p 24 1 6 loadp outp vcasp vdda}
        {p 12 1 6 vdda loadp vbp vdda}
        {p 12 1 6 vdda loadn vbp vdda}
        {p 24 1 6 loadn outn vcasp vdda}
    }} \
    [list {} [list $pa $pb $pa $pb $pa]] \
    [list {} [list $pb $pa $pb $pa $pb]] \
    {{} {
        {p 12 1 24 vdda tail vbp vdda}
        {p 12 1 24 vdda tail vbp vdda}
    }} \
] {inp vssa inn vbn vdda outp vbp outn vcasp cmfb vcasn} 1 vssa

# ---------------------------------------------------------------- sc_cmfb
set switches {
    outp botap p1 p1b  cmfb topap p1 p1b  outn botan p1 p1b  cmfb topan p1 p1b
    vcm_out botap p2 p2b  vcm_bias topap p2 p2b  vcm_out botan p2 p2b  vcm_bias topan p2 p2b
    outp botbp p2 p2b  cmfb topbp p2 p2b  outn botbn p2 p2b  cmfb topbn p2 p2b
    vcm_out botbp p1 p1b  vcm_bias topbp p1 p1b  vcm_out botbn p1 p1b  vcm_bias topbn p1 p1b
}
set nrow {}
set prow {}
foreach {x y on off} $switches {
    lappend nrow [list n 2 0.15 1 $x $y $on vssd]
    lappend prow [list p 2 0.15 1 $x $y $off vddd]
}
block sc_cmfb [list \
    [list {iso 1} $nrow] \
    [list {} $prow] \
    {{} {
        {c 8.5 cmfb outp}
        {c 8.5 cmfb outn}
        {c 12.2 topap botap}
        {c 12.2 topan botan}
        {c 12.2 topbp botbp}
        {c 12.2 topbn botbn}
    }} \
] {vdda vssa outp vddd outn vssd cmfb vcm_out vcm_bias p1 p1b p2 p2b}

# ---------------------------------------------------------------- integrator1
# bootstrapped switches, a b on onb each
set tgates {
    outp  outn rst  rstb
    inp   bap  in1  in1b    vcm   bap  ca1  ca1b    vrefp bap  d2p  d2pb
    inn   ban  in1  in1b    vcm   ban  ca1  ca1b    vrefp ban  d2n  d2nb
    inp   bbp  in2  in2b    vcm   bbp  ca2  ca2b    vrefp bbp  d1p  d1pb
    inn   bbn  in2  in2b    vcm   bbn  ca2  ca2b    vrefp bbn  d1n  d1nb
}
set switchrow {}
foreach {a b on onb} $tgates {
    lappend switchrow [list i tgate [list a $a up b $b up on $on down onb $onb down vddd vddd down vssd vssd down]]
}

# Cint1 (p: sumn/outp, n: sump/outn) and C1 units, one common centroid, in a ring of dummies
set units {
    d - vssa  p sumn outp  n sump outn  bp tbp bbp  ap tap bap  n sump outn
    p sumn outp  an tan ban  bn tbn bbn  p sumn outp  n sump outn  d - vssa
}
set active {}
set dummies {}
foreach {unit top bottom} $units {
    lappend active [list c 22.21 $top $bottom]
    lappend dummies [list c 22.21 - vssa]
}

block integrator1 [list \
    {{} {
        {r 50 vrefp vcm vssa}
        {r 50 vcm vrefn vssa}
        {c 30 vcm vssa}
    }} \
    {{iso 1} {
        {n 0.42 0.15 1 rstb vssd rst vssd}
        {n 0.42 0.15 1 calb vssd cal_short vssd}
        {n 0.84 0.15 1 in1 vssd p1db vssd}
        {n 0.84 0.15 1 in1 vssd cal_short vssd}
        {n 0.84 0.15 1 in1b vssd in1 vssd}
        {n 0.84 0.15 1 in2 vssd p2db vssd}
        {n 0.84 0.15 1 in2 vssd cal_short vssd}
        {n 0.84 0.15 1 in2b vssd in2 vssd}
        {n 0.84 0.15 1 ca1 vssd p1db vssd}
        {n 0.84 0.15 1 ca1 vssd calb vssd}
        {n 0.84 0.15 1 ca1b vssd ca1 vssd}
        {n 0.84 0.15 1 ca2 vssd p2db vssd}
        {n 0.84 0.15 1 ca2 vssd calb vssd}
        {n 0.84 0.15 1 ca2b vssd ca2 vssd}
        {n 0.84 0.15 1 d1nb vssd d1n vssd}
        {n 0.84 0.15 1 d2nb vssd d2n vssd}
        {n 4 0.15 1 bap vrefn d2n vssd}
        {n 4 0.15 1 ban vrefn d2p vssd}
        {n 4 0.15 1 bbp vrefn d1n vssd}
        {n 4 0.15 1 bbn vrefn d1p vssd}
    }} \
    {{} {
        {p 0.84 0.15 1 rstb vddd rst vddd}
        {p 0.84 0.15 1 calb vddd cal_short vddd}
        {p 3.36 0.15 1 vddd i1x p1db vddd}
        {p 3.36 0.15 1 i1x in1 cal_short vddd}
        {p 1.68 0.15 1 in1b vddd in1 vddd}
        {p 3.36 0.15 1 vddd i2x p2db vddd}
        {p 3.36 0.15 1 i2x in2 cal_short vddd}
        {p 1.68 0.15 1 in2b vddd in2 vddd}
        {p 3.36 0.15 1 vddd c1x p1db vddd}
        {p 3.36 0.15 1 c1x ca1 calb vddd}
        {p 1.68 0.15 1 ca1b vddd ca1 vddd}
        {p 3.36 0.15 1 vddd c2x p2db vddd}
        {p 3.36 0.15 1 c2x ca2 calb vddd}
        {p 1.68 0.15 1 ca2b vddd ca2 vddd}
        {p 1.68 0.15 1 d1nb vddd d1n vddd}
        {p 1.68 0.15 1 d2nb vddd d2n vddd}
    }} \
    [list {} $switchrow] \
    {{} {
        {n 2 0.15 1 tap vcm_sum p1e vssa}
        {n 2 0.15 1 tap sumn p2e vssa}
        {n 2 0.15 1 tan vcm_sum p1e vssa}
        {n 2 0.15 1 tan sump p2e vssa}
        {n 2 0.15 1 tbp vcm_sum p2e vssa}
        {n 2 0.15 1 tbp sumn p1e vssa}
        {n 2 0.15 1 tbn vcm_sum p2e vssa}
        {n 2 0.15 1 tbn sump p1e vssa}
        {n 2 0.15 1 sump sumn rst vssa}
    }} \
    [list {} $dummies] \
    [list {} $active] \
    [list {} $dummies] \
    {{} {
        {i ota1 {inp gp down vssa vssa down inn gn down vdda vdda down outp outp down vbp vbp down outn outn down vcasp vcasp down cmfb cmfb down vcasn vcasn down vbn vbn down}}
        {i sc_cmfb {vddd vddd down vssd vssd down outp outp down outn outn down cmfb cmfb down vcm_out vcm down vcm_bias vcm_bias down p1 p1e down p1b p1eb down p2 p2e down p2b p2eb down}}
    }} \
] {sump gp sumn gn outp outn vdda vssa vddd vssd inp inn vrefp vrefn vcm vcm_sum vcm_bias
   cmfb cal_short rst p1e p1eb p1d p1db p2e p2eb p2d p2db d1p d1pb d1n d2p d2pb d2n
   vbp vcasp vcasn vbn} 0 vssa {sump gp tap tbp sumn gn tan tbn vssa outp outn vcm_sum} {sump gp sumn gn}

quit -noprompt
