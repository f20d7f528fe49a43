# Amplifier of mdac1 (cell mdac1_ota): device rows, metal3 channels and metal4 columns

namespace eval ota {
    variable pitch 0.7
    variable width 148.0
    variable terms {}
    variable tracks [dict create]
    variable spans [dict create]
    variable drops {}
}

# Channels from the bottom of the cell up: nfets under the output nfets,
# pfets over the output pfets, caps under the capacitors, pair_low and
# pair_high under and over the input quads, loads under the first-stage loads
# and resistors under the resistor row. Each row is a net, its track (0 at the
# bottom of the channel) and its metal4 column, or - for a net that stays in
# the channel. A net has the same column in every channel, and no column comes
# within 0.95 um of a capacitor's top-plate drop (CC1's lies at 68.0).
#
# Outputs take the lowest tracks and ctl the highest, over a supply track.
# inp and inn run only above the capacitors, outp and outn only below them.
# The common-mode nets (ctl, vcmfb, sc1, sc2, sp1, sp2, rep, cm1) and the
# first-stage outputs x1 and x2 lie on no track next to a clock (p1, p1b, p2,
# p2b, pd, pdb), and their columns keep 3 um from the clock columns. In the
# two channels that hold clocks, the clocks lie between vcmo and the supply
# track, and sp1, sc1, sc2 and sp2 lie in mirror order. Note that rep and cm1
# hold little charge, so a clock even two tracks from theirs over a long run
# moves the output common mode; they stay at the bottom with the outputs.
dict set ota::tracks nfets {
    outp    0    5.5
    outn    1    6.5
    rep     2  132.0
    cm1     3  133.0
    x1      4  134.0
    x2      5  135.0
    sp1     6   65.0
    sc1     7   67.0
    sc2     8   69.0
    sp2     9   66.0
    vcmfb  10  137.0
    vcmo   11  136.0
    p2b    12   60.0
    p1     13    7.5
    p2     14   61.0
    pd     15  140.0
    vss    16    2.5
    ctl    17   70.0
}
dict set ota::tracks pfets {
    outp    0    5.5
    outn    1    6.5
    rep     2  132.0
    vcmfb   3  137.0
    sp1     4   65.0
    sc1     5   67.0
    sc2     6   69.0
    sp2     7   66.0
    vcmo    8  136.0
    p2      9   61.0
    p1b    10    8.5
    p2b    11   60.0
    pdb    12  141.0
    vdd    13  147.0
    ctl    14   70.0
}
dict set ota::tracks caps {
    outp    0    5.5
    outn    1    6.5
    sp1     2   65.0
    sc1     3   67.0
    z1      4  138.0
    z2      5  139.0
    sp2     6   66.0
    sc2     7   69.0
    ctl     8   70.0
}

# The pair's two channels mirror each other, so inp and inn see the same
# neighbours over both.
dict set ota::tracks pair_low {
    tail    0   62.0
    c1      1   71.0
    inp     2    3.5
    c2      3   72.0
    inn     4    7.5
    x1      5  134.0
    vcas    6   73.0
    x2      7  135.0
    vdd     8  147.0
    ibias   9   74.0
    nb     10   75.0
}
dict set ota::tracks pair_high {
    tail    0   62.0
    c2      1   72.0
    inn     2    7.5
    c1      3   71.0
    inp     4    3.5
    x2      5  135.0
    vcas    6   73.0
    x1      7  134.0
    vdd     8  147.0
    ibias   9   74.0
    ad     10   76.0
    vcmfb  11  137.0
}
dict set ota::tracks loads {
    vss     0    2.5
    x1      1  134.0
    cm1     2  133.0
    x2      3  135.0
    nb      4   75.0
    atail   5      -
    ad      6   76.0
    rep     7  132.0
    vcmfb   8  137.0
    vcmo    9  136.0
}
dict set ota::tracks resistors {
    cm1     0  133.0
    x1      1  134.0
    vss     2    2.5
    z1      3  138.0
    vcmo    4  136.0
    rep     5  132.0
    x2      6  135.0
    z2      7  139.0
    vcmfb   8  137.0
    vdd     9  147.0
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

# Half height of a transistor row: the tallest ring, or for pfets its well,
# rounded up to 50 nm
proc ota::half {specs} {
    set h 0.0
    foreach spec $specs {
        lassign $spec name model wf l nf
        lassign [ota::ring $model $wf $l $nf] rx ry
        if {[string match *pfet* $model]} {set ry [expr {$ry + 0.18}]}
        set h [expr {max($h, $ry)}]
    }
    return [expr {ceil(round($h * 1e6) / 5e4) * 0.05}]
}

# Transistor with its drain, gate, source and body taken to a channel on side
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
}

# MIM capacitor, top plate (metal4) and bottom plate (metal3) to a channel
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

    # the bottom plate's via sits on a tongue outside the top plate
    set x_bottom [expr {$x - $w / 2.0 - 0.3}]
    set edge [expr {$y + $dir * ($w / 2.0 + 0.2)}]
    set y_bottom [expr {$edge + $dir * 0.45}]
    rect m3 [expr {$x_bottom - 0.3}] [expr {$edge - $dir * 0.1}] [expr {$x_bottom + 0.3}] [expr {$y_bottom + $dir * 0.3}]
    via2 $x_bottom $y_bottom
    ota::term $bottom $ch $x_bottom $y_bottom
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

# A list of units a and b in ABBA order, n of each
proc ota::abba {n} {
    if {$n % 2} {error "ABBA needs an even number of units a side, not $n"}
    set units {}
    for {set i 0} {$i < 2 * $n} {incr i} {
        lappend units [expr {$i % 4 == 0 || $i % 4 == 3 ? "a" : "b"}]
    }
    return $units
}

# Height a channel takes: its tracks at the pitch
proc ota::depth {ch} {
    set top 0
    foreach {net k column} [dict get $ota::tracks $ch] {set top [expr {max($top, $k + 1)}]}
    return [expr {$top * $ota::pitch}]
}

# One channel from its table: drops from the terminals, a metal3 track from
# the leftmost terminal or column to the rightmost, via3 onto the column
proc ota::channel {ch y0} {
    set table [dict get $ota::tracks $ch]
    set listed {}
    foreach {net k column} $table {lappend listed $net}
    foreach t $ota::terms {
        lassign $t net tch
        if {$tch eq $ch && $net ni $listed} {error "$net has a terminal in channel $ch but no track"}
    }

    foreach {net k column} $table {
        set y [expr {$y0 + $k * $ota::pitch}]
        set xs {}
        foreach t $ota::terms {
            lassign $t tnet tch x y_term layer
            if {$tnet ne $net || $tch ne $ch} continue
            lappend xs $x
            if {$layer eq "m4"} {
                vwire m4 $x $y_term $y 0.4
                via3 $x $y
                lappend ota::drops [list $net $x [expr {min($y, $y_term)}] [expr {max($y, $y_term)}]]
            } else {
                vwire m2 $x $y_term $y 0.3
                via2 $x $y
            }
        }
        if {$xs eq {}} {error "track of $net in channel $ch has no terminal"}

        # close neighbours on one track share their via pads
        set sorted [lsort -real $xs]
        foreach xa [lrange $sorted 0 end-1] xb [lrange $sorted 1 end] {
            if {$xb - $xa < 0.9} {hwire m2 $y $xa $xb 0.37}
        }
        if {$column ne "-"} {
            lappend xs $column
            via3 $column $y
            dict lappend ota::spans $net $y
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

# Column of each net that has one, the same in every channel
proc ota::columns {} {
    set seen [dict create]
    dict for {ch table} $ota::tracks {
        foreach {net k column} $table {
            if {[dict exists $seen $net] && [dict get $seen $net] ne $column} {
                error "$net has two columns"
            }
            dict set seen $net $column
        }
    }
    return [dict filter $seen value {[0-9]*}]
}

# The rules that the tables keep for the CMFB nets, the outputs and the inputs
proc ota::check {columns cap_y1 cap_y2} {
    set quiet {ctl vcmfb sc1 sc2 sp1 sp2 rep cm1 x1 x2}
    set clocks {p1 p1b p2 p2b pd pdb}
    dict for {net x} $columns {
        if {$net ni $quiet} continue
        foreach clock $clocks {
            if {[dict exists $columns $clock] && abs([dict get $columns $clock] - $x) < 3.0} {
                error "column of $net within 3 um of the column of $clock"
            }
        }
    }

    dict for {ch table} $ota::tracks {
        set order {}
        foreach {net k column} $table {lappend order [list $k $net]}
        set order [lsort -integer -index 0 $order]
        if {[llength [lsort -unique -integer [lmap row $order {lindex $row 0}]]] < [llength $order]} {
            error "two nets share a track in channel $ch"
        }
        foreach lower [lrange $order 0 end-1] upper [lrange $order 1 end] {
            lassign $lower k1 net1
            lassign $upper k2 net2
            if {$k2 == $k1 + 1 && (($net1 in $quiet && $net2 in $clocks) || ($net1 in $clocks && $net2 in $quiet))} {
                error "$net1 and $net2 share a track edge in channel $ch"
            }
        }
        set order [lmap row $order {lindex $row 1}]
        set outputs [lsearch -all -inline -regexp $order {^out[pn]$}]
        if {[lrange $order 0 [llength $outputs]-1] ne $outputs} {error "outputs of channel $ch are not at its bottom"}
        if {"ctl" in $order} {
            set supply [expr {"vdd" in $order || "vss" in $order}]
            if {[lindex $order end] ne "ctl" || ($supply && [lindex $order end-1] ni {vdd vss})} {
                error "ctl is not at the top of channel $ch over its supply track"
            }
        }
    }

    dict for {net ys} $ota::spans {
        if {$net in {inp inn} && [tcl::mathfunc::min {*}$ys] < $cap_y2} {error "$net has a track under the capacitors"}
        if {$net in {outp outn} && [tcl::mathfunc::max {*}$ys] > $cap_y1} {error "$net has a track over the capacitors"}
    }
}

# The amplifier, from the bottom up: channel nfets, output nfets (drivers,
# replica driver, switches), output pfets, channel pfets, channel caps,
# capacitors, channel pair_low, input and cascode quads, channel pair_high,
# channel loads, loads and replica amplifier, channel resistors, resistors.
proc ota_cell {stubs} {
    set lvt_n sky130_fd_pr__nfet_01v8_lvt
    set lvt_p sky130_fd_pr__pfet_01v8_lvt
    set hvt_p sky130_fd_pr__pfet_01v8_hvt
    set svt_n sky130_fd_pr__nfet_01v8
    set x0 10.0
    set pitch $ota::pitch

    # output stage units as the schematic gives them: W of all fingers, L,
    # fingers and, for the units a side, their count
    set driver {6 1 1 8}
    set load {8 1 1 8}
    set replica_load {8 1 1}

    cellname create mdac1_ota
    load mdac1_ota
    units microns

    # output nfets: the replica driver beside the drivers, ABBA
    lassign $driver w l nf count
    set wf [expr {$w / double($nf)}]
    set md1 [list MD1 $lvt_n $wf $l $nf {outp x1 vss vss}]
    set md2 [list MD2 $lvt_n $wf $l $nf {outn x2 vss vss}]
    set row1 [list [list MRD $lvt_n $wf $l $nf {rep cm1 vss vss}]]
    foreach unit [ota::abba $count] {
        lappend row1 [expr {$unit eq "a" ? $md1 : $md2}]
    }
    lappend row1 [list SXn $lvt_n 1 0.15 1 {x1 p2b x2 vss}] [list SOn $lvt_n 2 0.35 1 {outp p2b outn vss}]

    # output pfets: the replica load beside the loads, ABBA, gates on ctl
    lassign $replica_load w l nf
    set row2 [list [list MRP $hvt_p [expr {$w / double($nf)}] $l $nf {rep vcmfb vdd vdd}]]
    lassign $load w l nf count
    set wf [expr {$w / double($nf)}]
    set mp1 [list MP1 $hvt_p $wf $l $nf {outp ctl vdd vdd}]
    set mp2 [list MP2 $hvt_p $wf $l $nf {outn ctl vdd vdd}]
    foreach unit [ota::abba $count] {
        lappend row2 [expr {$unit eq "a" ? $mp1 : $mp2}]
    }
    lappend row2 [list SOp $lvt_p 4 0.35 1 {outp p2 outn vdd}]

    # CMFB switches, the nfet of each in the lower row and its pfet above
    set switches {
        SA1 sp1 p1 outp   SA2 sp2 p1 outn   SB1 sc1 p1 ctl   SB2 sc2 p1 ctl
        SC1 sp1 p2 vcmo   SC2 sp2 p2 vcmo   SD1 sc1 p2 vcmfb SD2 sc2 p2 vcmfb
        SE1 sp1 pd vcmo   SE2 sp2 pd vcmo   SF1 sc1 pd vcmfb SF2 sc2 pd vcmfb
        SG1 outp pd vcmo  SG2 outn pd vcmo  SH ctl pd vcmfb
    }
    foreach {name a gate b} $switches {
        set gateb [dict get {p1 p1b p2 p2b pd pdb} $gate]
        lappend row1 [list ${name}n $lvt_n 0.5 0.35 1 [list $a $gate $b vss]]
        lappend row2 [list ${name}p $lvt_p 1 0.35 1 [list $a $gateb $b vdd]]
    }

    set ch_nfets 0.6
    set half1 [ota::half $row1]
    set half2 [ota::half $row2]
    set y1 [expr {$ch_nfets + [ota::depth nfets] + 1.2 + $half1}]
    lappend ends [ota::row fet $row1 $x0 $y1 -1 nfets]
    set y2 [expr {$y1 + $half1 + 1.5 + $half2}]
    lappend ends [ota::row fet $row2 $x0 $y2 1 pfets]
    set ch_pfets [expr {$y2 + $half2 + 1.2}]

    # capacitors over their own channel
    set caps {
        {CS1 19.6 sp1 sc1} {CM1 14 outp ctl} {CC1 16 outp z1}
        {CC2 16 outn z2} {CM2 14 outn ctl} {CS2 19.6 sp2 sc2}
    }
    set cap_h [expr {[tcl::mathfunc::max {*}[lmap cap $caps {lindex $cap 1}]] + 0.4}]
    set ch_caps [expr {$ch_pfets + [ota::depth pfets] + 0.5}]
    set cap_y [expr {$ch_caps + [ota::depth caps] + 1.2}]
    set cap_x2 [ota::row cap $caps [expr {$x0 + 2.0}] $cap_y -1 caps 1.5]
    lappend ends $cap_x2
    set ota::cap_y1 [expr {$cap_y - 0.5}]
    set ota::cap_y2 [expr {$cap_y + $cap_h + 0.5}]

    # input pair and cascodes, ABBA over BAAB; tail and replica amplifier pfets
    set ch_pair_low [expr {$cap_y + $cap_h + 2.5}]
    set m1 [list M1 $lvt_p 10 1 2 {c1 inp tail tail}]
    set m2 [list M2 $lvt_p 10 1 2 {c2 inn tail tail}]
    set mc1 [list MC1 $lvt_p 10 1 2 {x1 vcas c1 c1}]
    set mc2 [list MC2 $lvt_p 10 1 2 {x2 vcas c2 c2}]
    set mt [list MT $lvt_p 8 1 1 {tail ibias vdd vdd}]
    set row3 [list $m1 $m2 $m2 $m1 $mc1 $mc2 $mc2 $mc1 $mt $mt \
        [list MB $lvt_p 8 1 1 {ibias ibias vdd vdd}] [list MAB $lvt_p 2 1 1 {nb ibias vdd vdd}]]
    set row4 [list $m2 $m1 $m1 $m2 $mc2 $mc1 $mc1 $mc2 $mt $mt \
        [list MA3 $lvt_p 2 1 1 {ad ad vdd vdd}] [list MA4 $lvt_p 2 1 1 {vcmfb ad vdd vdd}]]
    set half3 [ota::half $row3]
    set half4 [ota::half $row4]
    set y3 [expr {$ch_pair_low + [ota::depth pair_low] + 1.2 + $half3}]
    lappend ends [ota::row fet $row3 $x0 $y3 -1 pair_low 1.8]
    set y4 [expr {$y3 + $half3 + 1.5 + $half4}]
    lappend ends [ota::row fet $row4 $x0 $y4 1 pair_high 1.8]
    set ch_pair_high [expr {$y4 + $half4 + 1.2}]

    # loads ABBA, replica amplifier nfets
    set ml1 [list ML1 $lvt_n 8 2 1 {x1 cm1 vss vss}]
    set ml2 [list ML2 $lvt_n 8 2 1 {x2 cm1 vss vss}]
    set row5 [list $ml1 $ml2 $ml2 $ml1 \
        [list MAN $svt_n 2 2 1 {nb nb vss vss}] [list MAT $svt_n 4 2 1 {atail nb vss vss}] \
        [list MA1 $svt_n 4 1 1 {ad rep atail vss}] [list MA2 $svt_n 4 1 1 {vcmfb vcmo atail vss}]]
    set half5 [ota::half $row5]
    set ch_loads [expr {$ch_pair_high + [ota::depth pair_high] + 0.5}]
    set y5 [expr {$ch_loads + [ota::depth loads] + 1.2 + $half5}]
    lappend ends [ota::row fet $row5 $x0 $y5 -1 loads]
    set ch_resistors [expr {$y5 + $half5 + 1.2}]

    # averaging and nulling resistors, their capacitors
    set y6 [expr {$ch_resistors + [ota::depth resistors] + 1.2}]
    set x_caps [ota::row res {
        {RA1 40 30 cm1 x1 vss} {RZ1 4 2 x1 z1 vss} {RL 11 2 vcmo rep vss}
        {RZ2 4 2 x2 z2 vss} {RA2 40 30 cm1 x2 vss}
    } $x0 $y6 -1 resistors 2.0]
    lappend ends [ota::row cap {{CA1 10 x1 cm1} {CA2 10 x2 cm1} {CD 16 vcmfb vdd}} $x_caps $y6 -1 resistors 2.0]
    set height [expr {round(($y6 + 40 + 5.46 + 1.5) * 2) / 2.0}]

    # Right-hand ports 1.5 apart over the pair_low channel, clear of its
    # tracks, and p2 and p2b up from the bottom edge in metal2
    set y_right [expr {$ch_pair_low + [ota::depth pair_low] + 1.1}]
    set right [dict create]
    set placed {}
    foreach stub $stubs {
        lassign $stub net side layer at
        if {$side eq "right"} {
            set at $y_right
            dict set right $net $at
            set y_right [expr {$y_right + 1.5}]
        }
        lappend placed [list $net $side $layer $at]
    }
    set stubs $placed
    foreach stub $stubs {
        lassign $stub net side layer at
        if {$side eq "bottom"} {
            ota::term $net [expr {$net eq "p2" ? "nfets" : "pfets"}] $at 0.0
        }
    }

    # tracks, then the columns from their lowest track or port to their highest
    foreach {ch y} [list nfets $ch_nfets pfets $ch_pfets caps $ch_caps pair_low $ch_pair_low \
            pair_high $ch_pair_high loads $ch_loads resistors $ch_resistors] {
        ota::channel $ch $y
        set channel_y($ch) $y
    }
    set columns [ota::columns]
    ota::check $columns $ota::cap_y1 $ota::cap_y2
    foreach stub $stubs {
        lassign $stub net side layer at
        if {$side in {left right}} {dict lappend ota::spans $net $at}
    }
    dict set ota::spans vdd [concat [dict get $ota::spans vdd] $height]
    dict set ota::spans vss [concat [dict get $ota::spans vss] [expr {$height - 1.0}]]
    dict for {net x} $columns {
        set ys [dict get $ota::spans $net]
        set y_lo [tcl::mathfunc::min {*}$ys]
        set y_hi [tcl::mathfunc::max {*}$ys]
        if {$y_lo < $ota::cap_y2 && $y_hi > $ota::cap_y1 && $x >= $x0 && $x < $cap_x2} {
            error "column of $net at $x crosses the capacitors"
        }
        foreach drop $ota::drops {
            lassign $drop other x_drop y1 y2
            if {$other ne $net && abs($x_drop - $x) < 0.95 && $y1 < $y_hi && $y2 > $y_lo} {
                error "column of $net at $x meets the top-plate drop of $other at $x_drop"
            }
        }
        vwire m4 $x $y_lo $y_hi 0.4
    }

    # ports: short stubs on the edges, metal3 feeders to the columns
    set width $ota::width
    foreach x $ends {
        if {$x > $width - 2.0} {error "a device row runs to $x, too close to the cell edge at $width"}
    }
    foreach stub $stubs {
        lassign $stub net side layer at
        set w [dict get {m2 0.3 m3 0.4 m4 0.5} $layer]
        switch $side {
            left {
                hwire $layer $at 0.0 1.4 $w
                tag $net $layer 0.2 $at
                set x_via 1.0
            }
            right {
                hwire $layer $at [expr {$width - 2.0}] $width $w
                tag $net $layer [expr {$width - 0.2}] $at
                set x_via [expr {$width - 1.2}]
            }
            top {
                if {$layer eq "m4" && [dict get $columns $net] != $at} {error "top port of $net is off its column"}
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
        set x_column [dict get $columns $net]
        hwire m3 $at $x_via $x_column 0.4
        via3 $x_column $at
    }

    # names that the benches probe, on their tracks in the lowest channel
    foreach net {ctl vcmfb rep x1 x2 cm1} {
        set xs {}
        foreach t $ota::terms {
            lassign $t tnet tch x
            if {$tnet eq $net && $tch eq "nfets"} {lappend xs $x}
        }
        foreach {tnet k column} [dict get $ota::tracks nfets] {
            if {$tnet eq $net} {set y [expr {$ch_nfets + $k * $pitch}]}
        }
        tag $net m3 [expr {[tcl::mathfunc::min {*}$xs] + 0.4}] $y
    }

    # grounded metal4 between the summing node columns and the capacitors,
    # tied to the highest ground stub beside them
    foreach stub $stubs {
        lassign $stub net side layer at
        if {$net eq "vss" && $side eq "left" && $at < $ota::cap_y2} {set y_tie $at}
    }
    vwire m4 9.4 $ota::cap_y1 $ota::cap_y2 0.4
    hwire m3 $y_tie 2.5 9.4 0.4
    via3 9.4 $y_tie

    foreach ch [dict keys $ota::tracks] {
        puts [format "channel %-9s at %7.2f: %s" $ch $channel_y($ch) \
            [join [lmap {net k column} [dict get $ota::tracks $ch] {set net}]]]
    }
    box values 0 0 [um $width] [um $height]
    set saved [units]
    units internal
    property FIXED_BBOX [box values]
    units {*}$saved
    puts "ota cell $width x $height, rows end at [join [lmap x $ends {format %.1f $x}] {, }]"
    return [list $width $height $right]
}
