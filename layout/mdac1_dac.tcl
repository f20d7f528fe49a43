# Transmission gates and the reference switch unit (dac_unit) of mdac1

# Transmission gate in one column: pfet at yp, nfet at yn. Even strips (x side)
# and odd strips (y side) are joined in metal4 at cx -/+ 3.8, which run on to
# y_x and y_y. Returns both devices.
proc transmission_gate {cx yp yn pspec nspec y_x y_y} {
    lassign $pspec pmodel pwf pnf l
    lassign $nspec nmodel nwf nnf
    set p [mos $pmodel $pwf $l $pnf $cx $yp]
    set n [mos $nmodel $nwf $l $nnf $cx $yn]
    set xx [expr {$cx - 3.8}]
    set xy [expr {$cx + 3.8}]
    set ends_x [list $y_x]
    set ends_y [list $y_y]
    foreach d [list $p $n] {
        set wf [dict get $d wf]
        set nf [dict get $d nf]
        set strips [dict get $d strips]
        set y [dict get $d y]

        # two bars a side on the wide fingers
        if {$wf >= 4} {
            set bars [list 0.6 [expr {$wf / 2.0 - 0.6}]]
        } else {
            set bars {0.45}
        }
        foreach dy $bars {
            set i 0
            foreach sx $strips {
                via1 $sx [expr {$y + ($i % 2 == 0 ? $dy : -$dy)}]
                incr i
            }
            hwire m2 [expr {$y + $dy}] $xx [lindex $strips [expr {$nf - $nf % 2}]] 0.32
            hwire m2 [expr {$y - $dy}] [lindex $strips 1] $xy 0.32
            stack24 $xx [expr {$y + $dy}]
            stack24 $xy [expr {$y - $dy}]
            lappend ends_x [expr {$y + $dy}]
            lappend ends_y [expr {$y - $dy}]
        }
        gate_strap $d n
        gate_strap $d s
    }
    vwire m4 $xx [tcl::mathfunc::min {*}$ends_x] [tcl::mathfunc::max {*}$ends_x] 0.4
    vwire m4 $xy [tcl::mathfunc::min {*}$ends_y] [tcl::mathfunc::max {*}$ends_y] 0.4
    return [list $p $n]
}

# One dac_unit with its lower left corner at (x0, y0), from the bottom up:
# logic nfets, logic channel, logic pfets, switch nfets, gate channel, switch
# pfets, bus. Returns the places that the caller joins.
proc dac_unit {x0 y0} {
    global logic_nfet logic_pfet switch_nfet switch_pfet

    # gates: inputs (the first nearest the output in the nfet stack), output,
    # pfet and nfet width
    set gates {
        {cplus}              cplusb  2 1
        {cminus}             cminusb 2 1
        {cplus cminus}       both    1 1
        {cplusb cminusb}     either  1 1
        {p2 cplus cminus}    plusb   1 1.5
        {p2 cplusb cminusb}  minusb  1 1.5
        {p2 both either}     shortb  1 1.5
        {plusb}              plus    4 2
        {minusb}             minus   4 2
        {shortb}             short   4 2
    }

    # transmission gates: x net, y net, pfet gate, nfet gate
    set switches {
        vrefp cp plusb  plus
        vrefn cn plusb  plus
        vrefn cp minusb minus
        vrefp cn minusb minus
        cn    cp shortb short
    }
    set pitch 2.4
    set x_first [expr {$x0 + 6.5}]

    # logic channel, one metal3 track a net
    set y_nb [expr {$y0 + 3.0}]
    set y [expr {$y_nb + 4.2}]
    foreach net {cminus cplus p2 cminusb cplusb either both short minus plus shortb minusb plusb} {
        dict set track $net $y
        set y [expr {$y + 0.8}]
    }
    set y_pt [expr {$y + 6.7}]

    # logic: a column per input, pfets hung from y_pt and nfets stood on y_nb,
    # the nfets of a gate in series to the right of its output column
    set cx $x_first
    foreach {inputs out pw nw} $gates {
        set k 0
        foreach in $inputs {
            set p [mos $logic_pfet $pw 0.15 1 $cx [expr {$y_pt - $pw / 2.0 - 0.715}]]
            set n [mos $logic_nfet $nw 0.15 1 $cx [expr {$y_nb + $nw / 2.0 + 0.67}]]
            gate_strap $p n
            gate_strap $n s

            # gate line through the channel
            set y_gate_p [gate_via $p s $cx]
            set y_gate_n [gate_via $n n $cx]
            vwire m2 $cx $y_gate_p $y_gate_n 0.2
            via2 $cx [dict get $track $in]

            # pfet: drain to the output line, source to the ring
            set yp [dict get $p y]
            set x_out [expr {$cx - 1.2}]
            strip_via $p 0 0
            hwire m2 $yp [expr {$cx - 0.22}] $x_out 0.3
            strip_to_ring $p 1

            # nfet: output, series node or ground
            set yn [dict get $n y]
            if {$k == 0} {
                strip_via $n 0 0
                hwire m2 $yn [expr {$cx - 0.22}] $x_out 0.3
                vwire m2 $x_out $yp $yn 0.2
            } else {
                vwire m2 $x_out $yp [dict get $track $out] 0.2
            }
            via2 $x_out [dict get $track $out]
            if {$k == [llength $inputs] - 1} {
                strip_to_ring $n 1
            } else {
                strip_via $n 1 0
                via1 [expr {$cx + $pitch - 0.22}] $yn
                hwire m2 $yn [expr {$cx + 0.22}] [expr {$cx + $pitch - 0.22}] 0.3
            }
            incr k
            set cx [expr {$cx + $pitch}]
        }
    }
    set x_last [expr {$cx - $pitch}]

    # logic rails and well (ring plus 0.15)
    set x_end [expr {$x_last + 3.0}]
    set y_vdd [list [ring_rail $p top [expr {$x_first - 1.0}] $x_end]]
    set y_vss [list [ring_rail $n bottom [expr {$x_first - 1.0}] $x_end]]
    rect nwell [expr {$x_first - 1.06}] [expr {$y_pt - 5.81}] [expr {$x_last + 1.06}] [expr {$y_pt + 0.38}]

    # gate channel and bus over the switches
    set y_ns [expr {$y_pt + 4.5}]
    set y [expr {$y_ns + 3.5}]
    foreach net {short minus plus shortb minusb plusb} {
        dict set gtrack $net $y
        set y [expr {$y + 0.8}]
    }
    set y_ps [expr {$y + 3.645}]
    set y [expr {$y_ps + 4.445}]
    foreach net {vrefn vrefp cn cp} {
        dict set bus $net $y
        set y [expr {$y + 0.8}]
    }

    # transmission gates, gates dropped onto the gate channel
    set x_tg [expr {$x0 + 10.3}]
    set cx $x_tg
    foreach {xnet ynet pg ng} $switches {
        lassign [transmission_gate $cx $y_ps $y_ns [list $switch_pfet 5 8 0.35] \
            [list $switch_nfet 4 4] [dict get $bus $xnet] [dict get $bus $ynet]] p n
        via3 [expr {$cx - 3.8}] [dict get $bus $xnet]
        via3 [expr {$cx + 3.8}] [dict get $bus $ynet]
        foreach d [list $p $n] side {s n} x [list [expr {$cx - 1.0}] [expr {$cx + 0.8}]] net [list $pg $ng] {
            set y [gate_via $d $side $x]
            vwire m2 $x $y [dict get $gtrack $net] 0.2
            via2 $x [dict get $gtrack $net]
        }
        set cx [expr {$cx + 8.4}]
    }
    set x_tg_last [expr {$cx - 8.4}]

    # switch rails and well
    lappend y_vdd [ring_rail $p top [expr {$x_tg - 4.0}] $x_end]
    lappend y_vss [ring_rail $n bottom [expr {$x_tg - 4.0}] $x_end]
    rect nwell [expr {$x_tg - 3.395}] [expr {$y_ps - 3.595}] [expr {$x_tg_last + 3.395}] [expr {$y_ps + 3.595}]

    # switch gate nets down the left side to the logic channel
    set x_link [expr {$x0 + 0.6}]
    foreach net {plusb minusb shortb plus minus short} {
        hwire m3 [dict get $gtrack $net] $x_link [expr {$x_tg_last + 0.8}] 0.3
        hwire m3 [dict get $track $net] $x_link $x_last 0.3
        vwire m2 $x_link [dict get $gtrack $net] [dict get $track $net] 0.2
        via2 $x_link [dict get $gtrack $net]
        via2 $x_link [dict get $track $net]
        set x_link [expr {$x_link + 0.8}]
    }
    foreach net {both either cplusb cminusb} {
        hwire m3 [dict get $track $net] [expr {$x_first - 1.2}] $x_last 0.3
    }
    foreach net {p2 cplus cminus} {
        hwire m3 [dict get $track $net] $x0 $x_last 0.3
    }

    # supplies down the right side
    set x_vdd [expr {$x_end - 0.8}]
    set x_vss $x_end
    foreach y $y_vdd {stack13 $x_vdd $y}
    foreach y $y_vss {stack13 $x_vss $y}
    set y_top [lindex $y_vdd end]
    vwire m3 $x_vdd $y0 $y_top 0.4
    vwire m3 $x_vss $y0 $y_top 0.4

    # bus
    set x_right [expr {$x_end + 1.0}]
    foreach net {vrefn vrefp cn cp} {
        hwire m3 [dict get $bus $net] $x0 $x_right 0.3
    }
    return [dict create x0 $x0 right $x_right \
        cp [dict get $bus cp] cn [dict get $bus cn] vrefp [dict get $bus vrefp] vrefn [dict get $bus vrefn] \
        cplus [dict get $track cplus] cminus [dict get $track cminus] p2 [dict get $track p2] \
        x_vdd $x_vdd x_vss $x_vss]
}
