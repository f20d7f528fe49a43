# Amplifier of mdac1 (cell mdac1_ota): device rows, metal3 channels and metal4 columns

namespace eval ota {
    variable pitch 0.7
    variable terms {}
    variable columns [dict create]
    variable blocked {}
    variable labels {}
    variable width 140.0
}

# A terminal: metal2 (or metal4) from (x, y) to the net's track in a channel
proc ota::term {net channel x y {layer m2}} {
    lappend ota::terms [list $net $channel $x $y $layer]
}

# Ring half sizes of a kit transistor as the generator draws it
proc ota::ring {model wf l nf} {
    if {$nf == 1} {
        set pitch [expr {$l + 0.29}]
    } else {
        set pitch [expr {max($l, 0.19) + 0.29}]
    }
    set x [expr {$nf * $pitch / 2.0 + 0.655}]
    if {[string match *pfet* $model]} {
        set y [expr {$wf / 2.0 + 0.945}]
    } else {
        set y [expr {$wf / 2.0 + 0.9}]
    }
    return [list $x $y]
}

# Transistor with its drain, gate, source and body taken to channel ch on side
# dir (1 up, -1 down): source strips exit left, drain strips right
proc ota::fet {spec x y dir ch} {
    lassign $spec name model wf l nf nets
    lassign $nets dn gn sn bn
    set d [mos $model $wf $l $nf $x $y]
    lassign [ota::ring $model $wf $l $nf] rx ry
    set strips [dict get $d strips]
    if {$nf == 1} {
        set dy_s 0.0
        set dy_d 0.0
    } else {
        set dy_s [expr {-$dir * min(0.6, $wf / 2.0 - 0.3)}]
        set dy_d [expr {-$dy_s}]
    }
    set x_s [expr {$x - $rx - 0.45}]
    set x_d [expr {$x + $rx + 0.45}]
    set i 0
    foreach sx $strips {
        if {$i % 2 == 0} {
            via1 $sx [expr {$y + $dy_s}]
            set last_s $sx
        } else {
            via1 $sx [expr {$y + $dy_d}]
            if {![info exists first_d]} {set first_d $sx}
        }
        incr i
    }
    hwire m2 [expr {$y + $dy_s}] $x_s $last_s 0.3
    hwire m2 [expr {$y + $dy_d}] $first_d $x_d 0.3
    ota::term $sn $ch $x_s [expr {$y + $dy_s}]
    ota::term $dn $ch $x_d [expr {$y + $dy_d}]

    # gate strap and body on the channel side
    gate_strap $d [expr {$dir > 0 ? "s" : "n"}]
    set y_g [gate_via $d [expr {$dir > 0 ? "n" : "s"}] $x]
    ota::term $gn $ch $x $y_g
    set y_b [ring_rail $d [expr {$dir > 0 ? "top" : "bottom"}] [expr {$x + 0.4}] [expr {$x + 0.8}]]
    via1 [expr {$x + 0.6}] $y_b
    ota::term $bn $ch [expr {$x + 0.6}] $y_b
    return [list $rx $ry]
}

# MIM capacitor, top plate (metal4) and bottom plate (metal3) to channel ch
proc ota::cap {spec x y dir ch} {
    lassign $spec name w top bottom
    set saved [units]
    units internal
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $w]
    units {*}$saved
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    # The top plate's metal4 lies over capm, which the generator draws 0.73
    # left of the origin; the metal4 strip on the right is the bottom plate.
    set x_top [expr {$x + $w / 2.0 - 1.23}]
    set y_top [expr {$y + $dir * ($w / 2.0 + 0.14 - 0.2)}]
    ota::term $top $ch $x_top $y_top m4
    lappend ota::blocked $x_top

    # the bottom plate's via sits on a tongue outside the top plate
    set x_bottom [expr {$x - $w / 2.0 - 0.3}]
    set edge [expr {$y + $dir * ($w / 2.0 + 0.2)}]
    set y_bottom [expr {$edge + $dir * 0.45}]
    rect m3 [expr {$x_bottom - 0.3}] [expr {$edge - $dir * 0.1}] [expr {$x_bottom + 0.3}] [expr {$y_bottom + $dir * 0.3}]
    via2 $x_bottom $y_bottom
    ota::term $bottom $ch $x_bottom $y_bottom
    return [list [expr {$w / 2.0 + 0.93}] [expr {$w / 2.0 + 0.2}]]
}

# res_high_po serpentine of nx kit segments of length l, both ends and the
# ring tap on the channel side (dir -1 only)
proc ota::res {spec x y dir ch} {
    lassign $spec name l nx a b body
    set saved [units]
    units internal
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 l $l nx $nx guard 1]
    units {*}$saved
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    set head [expr {$l / 2.0}]
    for {set i 0} {$i < $nx - 1} {incr i} {
        set x1 [expr {$x + ($i - ($nx - 1) / 2.0) * 0.83}]
        set sign [expr {$i % 2 == 0 ? 1 : -1}]
        set y1 [expr {$y + $sign * ($head + 0.6)}]
        rect m1 [expr {$x1 - 0.125}] [expr {$y1 - 0.3}] [expr {$x1 + 0.955}] [expr {$y1 + 0.3}]
    }
    set x_a [expr {$x - ($nx - 1) / 2.0 * 0.83}]
    set x_b [expr {$x + ($nx - 1) / 2.0 * 0.83}]
    set y_end [expr {$y - $head - 1.4}]
    via1 $x_a $y_end
    via1 $x_b $y_end
    ota::term $a $ch $x_a $y_end
    ota::term $b $ch $x_b $y_end

    # ring tap in its lower left corner
    set rx [expr {$nx * 0.415 + 0.41}]
    set ry [expr {$head + 2.73}]
    set tx [expr {$x - $rx + 0.085}]
    set ty [expr {$y - $ry + 0.085}]
    pad li $tx $ty 0.33
    pad mcon $tx $ty 0.17
    via1 $tx $ty
    ota::term $body $ch $tx $ty
    return [list $rx $ry]
}

# A row of devices from x0: kind fet, cap or res; centres on y, or bottoms
# (top side when dir is 1) aligned for caps and resistors. Devices whose body
# nets differ get a wider gap so that their wells keep apart.
proc ota::row {kind specs x0 y dir ch {gap 1.4}} {
    set x $x0
    set last_body {}
    set wells {}
    foreach spec $specs {
        switch $kind {
            fet {
                lassign $spec name model wf l nf nets
                lassign [ota::ring $model $wf $l $nf] rx ry
                set body [lindex $nets 3]
                set pmos [string match *pfet* $model]
                if {$last_body ne {} && $pmos && $body ne $last_body} {
                    set x [expr {$x + 0.5}]
                }
                set cx [expr {$x + $rx}]
                ota::fet $spec $cx $y $dir $ch
                if {$pmos} {
                    if {$body ne $last_body} {lappend wells [list $body [expr {$cx - $rx - 0.18}] 0 0]}
                    lset wells end 2 [expr {$cx + $rx + 0.18}]
                    lset wells end 3 [expr {max([lindex $wells end 3], $ry + 0.18)}]
                }
                set last_body $body
            }
            cap {
                set w [lindex $spec 1]
                set rx [expr {$w / 2.0 + 0.93}]
                set cx [expr {$x + $rx}]
                ota::cap $spec $cx [expr {$y - $dir * ($w / 2.0 + 0.2)}] $dir $ch
            }
            res {
                set rx [expr {[lindex $spec 2] * 0.415 + 0.41}]
                set cx [expr {$x + $rx}]
                ota::res $spec $cx [expr {$y - $dir * ([lindex $spec 1] / 2.0 + 2.73)}] $dir $ch
            }
        }
        set x [expr {$cx + $rx + $gap}]
    }

    # one well over each run of equal bodies
    foreach well $wells {
        lassign $well body x1 x2 h
        rect nwell $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
    }
    return $x
}

# Tracks: one metal3 line a net in each channel, from its leftmost to its
# rightmost terminal or column
proc ota::route {ch_y stubs pool_right pool_any height} {
    variable pitch

    # nets per channel, in order of first use
    set nets [dict create]
    foreach t $ota::terms {
        lassign $t net ch
        if {![dict exists $nets $ch]} {dict set nets $ch {}}
        if {$net ni [dict get $nets $ch]} {dict lappend nets $ch $net}
    }

    # Outputs at the bottom of a channel and ctl at its top, under a supply
    # track where there is one, so that the sense nets share no track edge
    # with the outputs or the clocks
    dict for {ch list} $nets {
        set first {}
        set middle {}
        set last {}
        foreach net $list {
            if {$net in {outp outn}} {
                lappend first $net
            } elseif {$net in {vdd vss} && "ctl" in $list} {
                lappend last $net
            } elseif {$net ne "ctl"} {
                lappend middle $net
            }
        }
        if {"ctl" in $list} {lappend last ctl}
        dict set nets $ch [concat $first $middle $last]
    }

    # channels a net uses, and its track in each
    set used [dict create]
    set track [dict create]
    dict for {ch list} $nets {
        set k 0
        foreach net $list {
            dict lappend used $net $ch
            dict set track $ch $net [expr {[dict get $ch_y $ch] + $k * $pitch}]
            incr k
        }
        puts "channel $ch at [dict get $ch_y $ch]: $list"
    }

    # columns for nets in more than one channel or with a port
    set span [dict create]
    dict for {net chs} $used {
        set ys {}
        foreach ch $chs {lappend ys [dict get $track $ch $net]}
        dict set span $net $ys
    }
    foreach stub $stubs {
        lassign $stub net side layer at
        if {$side in {left right}} {dict lappend span $net $at}
    }
    set cols $ota::columns
    set blocked $ota::blocked

    # clock columns keep 3 um from the CMFB and first-stage columns, whose nets float
    set quiet {ctl vcmfb sc1 sc2 sp1 sp2 x1 x2 cm1 rep}
    set noisy {p1 p1b p2 p2b pd pdb}
    dict for {c x} $cols {lappend blocked $x}
    dict for {net ys} $span {
        if {[dict exists $cols $net]} continue
        if {[llength $ys] < 2 && [llength [dict get $used $net]] < 2} continue
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [tcl::mathfunc::max {*}$ys]
        set pool $pool_any
        if {$y1 < $ota::cap_y2 && $y2 > $ota::cap_y1} {set pool $pool_right}
        set found {}
        foreach x $pool {
            set free 1
            foreach b $blocked {
                if {abs($b - $x) < 0.95} {set free 0; break}
            }
            dict for {other x_other} $cols {
                if {(($net in $noisy) && ($other in $quiet)) || (($net in $quiet) && ($other in $noisy))} {
                    if {abs($x_other - $x) < 3.0} {set free 0; break}
                }
            }
            if {$free} {set found $x; break}
        }
        if {$found eq {}} {error "no column left for $net"}
        dict set cols $net $found
        lappend blocked $found
    }

    # tracks and the wires onto them
    dict for {ch list} $nets {
        foreach net $list {
            set y [dict get $track $ch $net]
            set xs {}
            foreach t $ota::terms {
                lassign $t tnet tch x y0 layer
                if {$tnet ne $net || $tch ne $ch} continue
                lappend xs $x
                if {$layer eq "m4"} {
                    vwire m4 $x $y0 $y 0.4
                    via3 $x $y
                } else {
                    vwire m2 $x $y0 $y 0.3
                    via2 $x $y
                }
            }
            # close neighbours on one track share their via pads
            set sorted [lsort -real $xs]
            foreach xa [lrange $sorted 0 end-1] xb [lrange $sorted 1 end] {
                if {$xb - $xa < 0.9} {hwire m2 $y $xa $xb 0.37}
            }
            if {[dict exists $cols $net]} {
                lappend xs [dict get $cols $net]
                via3 [dict get $cols $net] $y
            }
            # a track whose pads sit close together still needs the metal3 minimum area
            set x_lo [tcl::mathfunc::min {*}$xs]
            set x_hi [tcl::mathfunc::max {*}$xs]
            if {$x_hi - $x_lo < 0.7} {
                set x_mid [expr {($x_lo + $x_hi) / 2.0}]
                set x_lo [expr {$x_mid - 0.35}]
                set x_hi [expr {$x_mid + 0.35}]
            }
            hwire m3 $y $x_lo $x_hi 0.38
        }
    }

    # columns
    dict for {net x} $cols {
        if {![dict exists $span $net]} continue
        set ys [dict get $span $net]
        if {$net eq "vdd"} {lappend ys $height}
        if {$net eq "vss"} {lappend ys [expr {$height - 1.0}]}
        vwire m4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.4
    }

    # ports: short stubs on the edges, metal3 feeders to the columns
    set width $ota::width
    foreach stub $stubs {
        lassign $stub net side layer at
        set w [dict get {m2 0.3 m3 0.4 m4 0.5} $layer]
        switch $side {
            left {
                hwire $layer $at 0.0 1.4 $w
                tag $net $layer 0.2 $at
                set x_via 1.0
                set x_col [dict get $cols $net]
            }
            right {
                hwire $layer $at [expr {$width - 2.0}] $width $w
                tag $net $layer [expr {$width - 0.2}] $at
                set x_via [expr {$width - 1.2}]
                set x_col [dict get $cols $net]
            }
            top {
                vwire $layer $at [expr {$height - 2.0}] $height $w
                tag $net $layer $at [expr {$height - 0.2}]
                if {$layer eq "m3"} {via3 $at [expr {$height - 1.0}]}
                continue
            }
            bottom {
                vwire $layer $at 0.0 2.0 $w
                tag $net $layer $at 0.2
                continue
            }
        }
        switch $layer {
            m2 {via2 $x_via $at}
            m4 {via3 $x_via $at}
        }
        hwire m3 $at $x_via $x_col 0.4
        via3 $x_col $at

        # a feeder must not run along a track of another net
        dict for {ch list} $nets {
            foreach other $list {
                if {$other eq $net} continue
                set y [dict get $track $ch $other]
                set xs {}
                foreach t $ota::terms {
                    lassign $t tnet tch x
                    if {$tnet eq $other && $tch eq $ch} {lappend xs $x}
                }
                if {[dict exists $cols $other]} {lappend xs [dict get $cols $other]}
                set lo [tcl::mathfunc::min $x_via $x_col]
                set hi [tcl::mathfunc::max $x_via $x_col]
                if {abs($y - $at) < 0.75 && [tcl::mathfunc::max {*}$xs] > $lo - 0.8 \
                        && [tcl::mathfunc::min {*}$xs] < $hi + 0.8} {
                    error "feeder $net at $at runs along track $other in channel $ch"
                }
            }
        }
    }

    # names that the benches probe
    dict for {ch list} $nets {
        foreach net $list {
            if {$net in $ota::labels} {
                set xs {}
                foreach t $ota::terms {
                    lassign $t tnet tch x
                    if {$tnet eq $net && $tch eq $ch} {lappend xs $x}
                }
                tag $net m3 [expr {[tcl::mathfunc::min {*}$xs] + 0.4}] [dict get $track $ch $net]
                set ota::labels [lsearch -all -inline -not $ota::labels $net]
            }
        }
    }
    return $cols
}

# The amplifier. Bottom to top: channel 0, output nfets (drivers, replica
# driver, switches), output pfets, channel 2, capacitors, channel 3, input and
# cascode quads, channel 4, loads and replica amplifier, channel 5, resistors.
# Nets of the inputs stay above the capacitors and nets of the outputs below
# them, so the summing nodes see no output track.
proc ota_cell {stubs} {
    set lvt_n sky130_fd_pr__nfet_01v8_lvt
    set lvt_p sky130_fd_pr__pfet_01v8_lvt
    set svt_n sky130_fd_pr__nfet_01v8
    set x0 10.0
    set ota::cap_y1 0
    set ota::cap_y2 0

    cellname create mdac1_ota
    load mdac1_ota
    units microns

    # output nfets: the replica driver beside the drivers, ABBA
    set md1 [list MD1 $lvt_n 6 1 1 {outp x1 vss vss}]
    set md2 [list MD2 $lvt_n 6 1 1 {outn x2 vss vss}]
    set row1 [list [list MRD $lvt_n 6 1 1 {rep cm1 vss vss}]]
    foreach unit {a b b a a b b a a b b a} {
        lappend row1 [expr {$unit eq "a" ? $md1 : $md2}]
    }
    lappend row1 [list SXn $lvt_n 1 0.15 1 {x1 p2b x2 vss}] [list SOn $lvt_n 2 0.35 1 {outp p2b outn vss}]
    set switches {
        SA1 sp1 p1 outp   SA2 sp2 p1 outn   SB1 sc1 p1 ctl   SB2 sc2 p1 ctl
        SC1 sp1 p2 vcmo   SC2 sp2 p2 vcmo   SD1 sc1 p2 vcmfb SD2 sc2 p2 vcmfb
        SE1 sp1 pd vcmo   SE2 sp2 pd vcmo   SF1 sc1 pd vcmfb SF2 sc2 pd vcmfb
        SG1 outp pd vcmo  SG2 outn pd vcmo  SH ctl pd vcmfb
    }
    set bar {p1 p1b p2 p2b pd pdb}
    set row2 [list [list MRP $lvt_p 2 1 1 {rep vcmfb vdd vdd}]]
    set mp1 [list MP1 $lvt_p 2 1 1 {outp ctl vdd vdd}]
    set mp2 [list MP2 $lvt_p 2 1 1 {outn ctl vdd vdd}]
    foreach unit {a b b a a b b a a b b a} {
        lappend row2 [expr {$unit eq "a" ? $mp1 : $mp2}]
    }
    lappend row2 [list SOp $lvt_p 4 0.35 1 {outp p2 outn vdd}]
    foreach {name a gate b} $switches {
        set gateb [dict get {p1 p1b p2 p2b pd pdb} $gate]
        lappend row1 [list ${name}n $lvt_n 0.5 0.35 1 [list $a $gate $b vss]]
        lappend row2 [list ${name}p $lvt_p 1 0.35 1 [list $a $gateb $b vdd]]
    }

    set pitch $ota::pitch
    set ch0 0.6
    set y1 [expr {$ch0 + 18 * $pitch + 1.2 + 3.9}]
    ota::row fet $row1 $x0 $y1 -1 0
    set y2 [expr {$y1 + 3.9 + 1.5 + 3.15}]
    ota::row fet $row2 $x0 $y2 1 2
    set ch2 [expr {$y2 + 3.15 + 1.2}]

    # capacitors over their own channel
    set ch6 [expr {$ch2 + 15 * $pitch + 0.5}]
    set cap_y [expr {$ch6 + 9 * $pitch + 1.2}]
    ota::row cap {
        {CS1 19.6 sp1 sc1} {CM1 9.8 outp ctl} {CC1 16 outp z1}
        {CC2 16 outn z2} {CM2 9.8 outn ctl} {CS2 19.6 sp2 sc2}
    } [expr {$x0 + 2.0}] $cap_y -1 6 1.5
    set ota::cap_y1 [expr {$cap_y - 0.5}]
    set ota::cap_y2 [expr {$cap_y + 20.5}]

    # input pair and cascodes, ABBA over BAAB; tail and replica amplifier pfets
    set ch3 [expr {$cap_y + 20.0 + 2.5}]
    set m1 [list M1 $lvt_p 10 1 2 {c1 inp tail tail}]
    set m2 [list M2 $lvt_p 10 1 2 {c2 inn tail tail}]
    set mc1 [list MC1 $lvt_p 10 1 2 {x1 vcas c1 c1}]
    set mc2 [list MC2 $lvt_p 10 1 2 {x2 vcas c2 c2}]
    set mt [list MT $lvt_p 4 1 1 {tail ibias vdd vdd}]
    set row3 [list $m1 $m2 $m2 $m1 $mc1 $mc2 $mc2 $mc1 $mt $mt \
        [list MB $lvt_p 4 1 1 {ibias ibias vdd vdd}] [list MAB $lvt_p 1 1 1 {nb ibias vdd vdd}]]
    set row4 [list $m2 $m1 $m1 $m2 $mc2 $mc1 $mc1 $mc2 $mt $mt \
        [list MA3 $lvt_p 2 1 1 {ad ad vdd vdd}] [list MA4 $lvt_p 2 1 1 {vcmfb ad vdd vdd}]]
    set y3 [expr {$ch3 + 11 * $pitch + 1.2 + 6.15}]
    ota::row fet $row3 $x0 $y3 -1 3 1.8
    set y4 [expr {$y3 + 2 * 6.15 + 1.5}]
    ota::row fet $row4 $x0 $y4 1 4 1.8
    set ch4 [expr {$y4 + 6.15 + 1.2}]

    # loads ABBA, replica amplifier nfets
    set ml1 [list ML1 $lvt_n 8 2 1 {x1 cm1 vss vss}]
    set ml2 [list ML2 $lvt_n 8 2 1 {x2 cm1 vss vss}]
    set row5 [list $ml1 $ml2 $ml2 $ml1 \
        [list MAN $svt_n 2 2 1 {nb nb vss vss}] [list MAT $svt_n 4 2 1 {atail nb vss vss}] \
        [list MA1 $svt_n 4 1 1 {ad rep atail vss}] [list MA2 $svt_n 4 1 1 {vcmfb vcmo atail vss}]]
    set ch7 [expr {$ch4 + 12 * $pitch + 0.5}]
    set y5 [expr {$ch7 + 10 * $pitch + 1.2 + 4.9}]
    ota::row fet $row5 $x0 $y5 -1 7
    set ch5 [expr {$y5 + 4.9 + 1.2}]

    # averaging and nulling resistors, their capacitors
    set y6 [expr {$ch5 + 10 * $pitch + 1.2}]
    set x_caps [ota::row res {
        {RA1 40 30 cm1 x1 vss} {RZ1 4 2 x1 z1 vss} {RL 11 2 vcmo rep vss}
        {RZ2 4 2 x2 z2 vss} {RA2 40 30 cm1 x2 vss}
    } $x0 $y6 -1 5 2.0]
    ota::row cap {{CA1 10 x1 cm1} {CA2 10 x2 cm1} {CD 16 vcmfb vdd}} $x_caps $y6 -1 5 2.0
    set height [expr {round(($y6 + 40 + 5.46 + 1.5) * 2) / 2.0}]

    # Fixed columns on the left: inp and inn run above the outputs and the
    # phases below them, so the two columns at 7.5 never meet.
    set ota::columns [dict create vss 2.5 inp 3.5 outp 5.5 outn 6.5 inn 7.5 p1 7.5 p1b 8.5 vdd 139.0]
    set ota::labels {ctl vcmfb rep x1 x2 cm1}
    set pool_right {}
    for {set x 123.0} {$x < 138.5} {set x [expr {$x + 1.0}]} {lappend pool_right $x}
    set pool_any {}
    for {set x 60.0} {$x < 121.0} {set x [expr {$x + 1.0}]} {lappend pool_any $x}
    set pool_any [concat $pool_any $pool_right]

    # p2 and p2b come up from the bottom edge in metal2
    foreach stub $stubs {
        lassign $stub net side layer at
        if {$side eq "bottom"} {
            ota::term $net [expr {$net eq "p2" ? 0 : 2}] $at 0.0
        }
    }
    set ch_y [dict create 0 $ch0 2 $ch2 6 $ch6 3 $ch3 4 $ch4 7 $ch7 5 $ch5]
    ota::route $ch_y $stubs $pool_right $pool_any $height

    # grounded metal4 between the summing node columns and the capacitors,
    # tied to the highest ground stub beside them
    foreach stub $stubs {
        lassign $stub net side layer at
        if {$net eq "vss" && $side eq "left" && $at < $ota::cap_y2} {set y_tie $at}
    }
    vwire m4 9.4 $ota::cap_y1 $ota::cap_y2 0.4
    hwire m3 $y_tie 2.5 9.4 0.4
    via3 9.4 $y_tie

    set width $ota::width
    box values 0 0 [um $width] [um $height]
    set saved [units]
    units internal
    property FIXED_BBOX [box values]
    units {*}$saved
    puts "ota cell $width x $height"
    return [list $width $height]
}
