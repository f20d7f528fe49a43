# mdac1 layout, drawn by Magic in batch from the project root (make layout)

set here [file dirname [info script]]
source [file join $here mdac1_shapes.tcl]
source [file join $here mdac1_dac.tcl]
source [file join $here mdac1_ota.tcl]
set out build/layout/mdac1.gds
if {[info exists env(MDAC1_GDS)]} {set out $env(MDAC1_GDS)}

# device models
set sampler_nfet sky130_fd_pr__nfet_01v8_lvt
set sampler_pfet sky130_fd_pr__pfet_01v8_lvt
set plate_nfet   sky130_fd_pr__nfet_01v8_lvt
set flip_nfet    sky130_fd_pr__nfet_01v8_lvt
set flip_pfet    sky130_fd_pr__pfet_01v8_lvt
set switch_nfet  sky130_fd_pr__nfet_01v8_lvt
set switch_pfet  sky130_fd_pr__pfet_01v8_lvt
set logic_nfet   sky130_fd_pr__nfet_01v8
set logic_pfet   sky130_fd_pr__pfet_01v8_hvt

# floorplan, um; the amplifier sets the width
set array_x 14.0
set array_y 91.0
set pitch_x 13.7
set pitch_y 12.2
set array_h [expr {3 * $pitch_y + 10.21}]
set ota_x1 112.0
set ota_y1 58.0
set cell_w [expr {$ota_x1 + $ota::width + 3.0}]

# left trunks
set x_vss 3.0
set x_vdd 5.0
set x_inp 7.0
set x_inn 8.0
set x_ps 9.0
set x_psb 10.0

# summing nodes: metal5 joins, metal4 exits, grounded metal4 lines
set x_sumn 97.5
set x_sump 101.5
set y_sumn 112.4
set y_sump 116.4
set y_shield_low 110.4
set y_shield_high 118.4
set y_shield_out 100.0

# top-plate switches
set y_plate 128.5
set y_pse 131.5
set x_vcmi 105.5
set x_pse 106.5
set x_pseb 107.5

# flips: column, plate join, output join
set flip_n {91.0 73.0 73.8}
set flip_p {101.0 72.2 74.6}

# channel over the reference switches
set y_pa 50.6
set y_pab 51.4
set y_outn 54.2
set y_outp 55.0
set tracks {53.2 52.4 51.6 50.8}
set dac_x {14.0 68.0 122.0}
set dac_y 2.0

# supply rails; the top ones follow the amplifier's height
set y_vdd_bottom 0.7
set y_vss_bottom 1.5
set x_ota_vdd [expr {$ota_x1 + $ota::width - 1.0}]
set x_ota_vss 114.5

# Unit capacitors: a ring of dummies around two core rows of four. p and n
# units share one centroid, and each column holds one Cs or Cf pair.
proc unit_x {c} {expr {$::array_x + 5.835 + $c * $::pitch_x}}
proc unit_y {r} {expr {$::array_y + 5.105 + $r * $::pitch_y}}
set core {
    1 1 bot0p p   2 1 bot1n n   3 1 bot2n n   4 1 botfp p
    1 2 bot0n n   2 2 bot1p p   3 2 bot2p p   4 2 botfn n
}

# metal5 summing node straps, two over each core row, sump outside sumn
proc strap_y {r side} {
    set y [unit_y $r]
    if {($r == 2) == ($side eq "p")} {return [expr {$y + 2.4}]}
    return [expr {$y - 2.4}]
}

proc cap_array {} {
    global core
    set saved [units]
    units internal
    set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 9.81 l 9.81]
    units {*}$saved

    for {set c 0} {$c < 6} {incr c} {
        for {set r 0} {$r < 4} {incr r} {
            set x [unit_x $c]
            set y [unit_y $r]
            box values 0 0 0 0
            getcell $cap child 0 0 parent [um $x] [um $y]
            if {$c > 0 && $c < 5 && $r > 0 && $r < 3} continue

            # dummy: plates shorted, joined to the next dummy of the ring
            rect m4 [expr {$x + 3.8}] [expr {$y - 4.71}] [expr {$x + 5.5}] [expr {$y + 4.71}]
            if {($r == 0 || $r == 3) && $c < 5} {
                rect m4 [expr {$x + 5.5}] [expr {$y - 1.0}] [expr {$x + $::pitch_x - 5.2}] [expr {$y + 1.0}]
            }
            if {($c == 0 || $c == 5) && $r < 3} {
                rect m4 [expr {$x - 3.0}] [expr {$y + 4.5}] [expr {$x - 1.0}] [expr {$y + $::pitch_y - 4.5}]
            }
        }
    }

    # Bottom plates leave in metal2 below the dummies: the lower row's down,
    # the upper row's up and, through the column gap, down as well.
    set y_low [expr {$::array_y - 1.6}]
    set y_high [expr {$::array_y + $::array_h + 1.6}]
    foreach {c r net side} $core {
        set x [expr {[unit_x $c] + 4.75}]
        set y [expr {[unit_y $r] - 4.5}]
        via2 $x $y
        if {$r == 1} {
            vwire m2 $x $y_low $y 0.4
            via2 $x $y_low
        } else {
            set x_gap [expr {[unit_x $c] + 6.85}]
            vwire m2 $x $y $y_high 0.4
            via2 $x $y_high
            hwire m2 $y $x $x_gap 0.4
            vwire m2 $x_gap $y_low $y 0.4
            via2 $x_gap $y_low
        }
    }

    # top plates
    foreach side {p n} x_join [list $::x_sump $::x_sumn] {
        foreach r {1 2} {
            hwire m5 [strap_y $r $side] [expr {[unit_x 1] - 3.0}] $x_join 1.6
        }
        vwire m5 $x_join [strap_y 1 $side] [strap_y 2 $side] 1.6
    }
    foreach {c r net side} $core {
        via4 [expr {[unit_x $c] - 0.73}] [strap_y $r $side]
    }
}

# Sampler device: even strips to the input line, odd strips to the plate line.
# Returns the device and the y of its gate bus.
proc sampler_device {model nf cx y x_in x_out} {
    set d [mos $model 5 0.35 $nf $cx $y]
    set strips [dict get $d strips]
    foreach dy {0.6 1.9} {
        set i 0
        foreach sx $strips {
            via1 $sx [expr {$y + ($i % 2 == 0 ? $dy : -$dy)}]
            incr i
        }
        hwire m2 [expr {$y + $dy}] $x_in [lindex $strips end] 0.32
        hwire m2 [expr {$y - $dy}] [lindex $strips 1] $x_out 0.32
        via2 $x_in [expr {$y + $dy}]
        via2 $x_out [expr {$y - $dy}]
    }
    set y_gate [gate_strap $d n]
    gate_strap $d s
    foreach gx [dict get $d gates] {via1 $gx $y_gate}
    return [list $d $y_gate]
}

# Samplers of one core row, below (lower) or above (upper) the array, each in
# line with its plate: an nfet row next to the array, the pfet in two halves,
# then the input buses. Returns the rows' places.
proc sampler_group {side} {
    global core
    if {$side eq "lower"} {
        set dir -1
        set edge $::array_y
        set row 1
    } else {
        set dir 1
        set edge [expr {$::array_y + $::array_h}]
        set row 2
    }
    set y_n [expr {$edge + $dir * 7.0}]
    set y_pa [expr {$y_n + $dir * 8.3}]
    set y_pb [expr {$y_pa + $dir * 7.4}]
    set y_bus(p) [expr {$y_pb + $dir * 4.4}]
    set y_bus(n) [expr {$y_pb + $dir * 5.2}]

    foreach {c r net plate_side} $core {
        if {$r != $row} continue
        set ux [unit_x $c]
        set x_in [expr {$ux - 4.75}]
        set x_out [expr {$ux + 4.75}]
        lassign [sampler_device $::sampler_nfet 8 $ux $y_n $x_in $x_out] n g_n
        lassign [sampler_device $::sampler_pfet 10 $ux $y_pa $x_in $x_out] pa g_pa
        lassign [sampler_device $::sampler_pfet 10 $ux $y_pb $x_in $x_out] pb g_pb
        set far [expr {$side eq "lower" ? 1.9 : 0.6}]
        vwire m3 $x_in [expr {$y_n + $far}] $y_bus($plate_side) 0.4
        via2 $x_in $y_bus($plate_side)
        vwire m3 $x_out [expr {$edge + $dir * 1.6}] [expr {$y_pb - $far}] 0.4
        set x_last [expr {$ux + 4.0}]
    }

    # gate buses, rails, input buses, pfet well
    foreach y [list $g_n $g_pa $g_pb] x_trunk [list $::x_ps $::x_psb $::x_psb] {
        hwire m2 $y $x_trunk $x_last 0.3
        via2 $x_trunk $y
    }
    set rails {}
    foreach d [list $n $pa $pb] x_trunk [list $::x_vss $::x_vdd $::x_vdd] {
        set y [ring_rail $d top $x_trunk $x_last]
        stack13 $x_trunk $y
        lappend rails $y
    }
    foreach plate_side {p n} x_trunk [list $::x_inp $::x_inn] {
        hwire m2 $y_bus($plate_side) $x_trunk [expr {[unit_x 4] - 4.75}] 0.3
        via2 $x_trunk $y_bus($plate_side)
    }
    rect nwell [expr {[unit_x 1] - 4.1}] [expr {min($y_pa, $y_pb) - 3.595}] \
        [expr {$x_last + 0.1}] [expr {max($y_pa, $y_pb) + 3.595}]
    return [dict create y_n $y_n y_pa $y_pa g_n $g_n g_pa $g_pa g_pb $g_pb \
        rails $rails bus_p $y_bus(p) bus_n $y_bus(n) x_last $x_last]
}

# Cf flips beside the lower samplers, their nfets level with the sampler nfets
# and pfets with the first pfet row, on the same rails
proc flips {lower} {
    set y_p [expr {[dict get $lower y_pa] + 1.5}]
    set y_n [expr {[dict get $lower y_n] + 1.5}]
    set x_ota $::ota_x1
    foreach xnet {botfn botfp} ynet {outn outp} place [list $::flip_n $::flip_p] \
        x_down {110.0 111.0} y_track [list $::y_outn $::y_outp] {
        lassign $place cx y_x y_y
        lassign [transmission_gate $cx $y_p $y_n [list $::flip_pfet 2 4 0.35] \
            [list $::flip_nfet 2 2] $y_x $y_y] p n

        # plate: the sampler's plate line turns into a metal4 join
        set x_plate [expr {[unit_x 4] + ($xnet eq "botfp" ? 4.75 : 6.85)}]
        vwire m3 $x_plate [expr {$::array_y - 1.6}] $y_x 0.4
        via3 $x_plate $y_x
        hwire m4 $y_x $x_plate [expr {$cx - 3.8}] 0.4

        # output: metal2 to the amplifier's stub, metal3 down to the port track
        set x_y [expr {$cx + 3.8}]
        stack24 $x_y $y_y
        hwire m2 $y_y $x_y $x_ota 0.3
        via2 $x_down $y_y
        vwire m3 $x_down $y_track $y_y 0.4
        hwire m3 $y_track $x_down [expr {$::cell_w - 0.2}] 0.4

        # gates down to the phase lines: pab from the pfet, pa from the nfet past it
        set y [gate_via $p s $cx]
        via2 $cx $y
        vwire m3 $cx $::y_pab $y 0.3
        via2 $cx $::y_pab
        set x_pa [expr {$cx - 2.6}]
        set y [gate_via $n s $cx]
        hwire m2 $y $cx $x_pa 0.3
        via2 $x_pa $y
        vwire m3 $x_pa $::y_pa $y 0.3
        via2 $x_pa $::y_pa
    }

    # sampler rails run on over the flips
    foreach y [lrange [dict get $lower rails] 0 1] {
        hwire m1 $y [dict get $lower x_last] 104.0 0.23
    }
}

# Top-plate switches to vcmi, whose drains drop in metal4 onto the joins
proc plate_switches {} {
    set y $::y_plate
    foreach cx {99.0 103.0} x_sum [list $::x_sumn $::x_sump] y_sum {112.9 117.2} {
        set d [mos $::plate_nfet 2 0.15 1 $cx $y]
        gate_strap $d s
        set y_gate [gate_via $d n $cx]
        vwire m2 $cx $y_gate $::y_pse 0.3

        # drain to the summing node
        strip_via $d 0 -0.45
        hwire m2 [expr {$y - 0.45}] [expr {$cx - 0.22}] $x_sum 0.3
        stack24 $x_sum [expr {$y - 0.45}]
        vwire m4 $x_sum $y_sum [expr {$y - 0.45}] 0.4
        via4 $x_sum $y_sum

        # source to vcmi
        strip_via $d 1 0.45
        via2 [expr {$cx + 0.22}] [expr {$y + 0.45}]
    }
    hwire m3 [expr {$y + 0.45}] 99.22 $::x_vcmi 0.3
    hwire m2 $::y_pse 99.0 $::x_pse 0.3
    via2 $::x_pse $::y_pse
    vwire m3 $::x_vcmi [expr {$y + 0.45}] [expr {$::cell_h - 0.2}] 0.4
    vwire m3 $::x_pse $::y_pse [expr {$::cell_h - 0.2}] 0.4

    # rings down to the ground plate under the exits
    set y_ring [ring_rail $d bottom 98.3 103.7]
    stack13 100.9 $y_ring
    vwire m3 100.9 [expr {$::y_shield_high + 0.1}] $y_ring 0.4
}

# Summing node exits between grounded metal4 lines over a grounded metal3
# plate; one more grounded line parts them from the outputs
proc summing_exits {} {
    set x_ota $::ota_x1
    foreach x [list $::x_sumn $::x_sump] y [list $::y_sumn $::y_sump] {
        via4 $x $y
        hwire m4 $y $x $x_ota 0.5
    }
    hwire m4 $::y_shield_low 92.0 $x_ota 0.5
    hwire m4 $::y_shield_high 103.2 $x_ota 0.5
    hwire m4 $::y_shield_out 92.0 $x_ota 0.5
    rect m3 95.5 [expr {$::y_shield_low - 0.5}] $x_ota [expr {$::y_shield_high + 0.5}]
    via3 110.5 $::y_shield_low
    via3 110.5 $::y_shield_high
}

# Reference switch units under the lower samplers
proc dac_row {} {
    global tracks dac_y
    set units {}
    foreach x0 $::dac_x {
        set d [dac_unit $x0 $dac_y]
        lappend units $d

        # hi and lo up from the bottom edge, pa down from the channel
        foreach net {p2 cplus cminus} dx {1.8 1.2 0.6} {
            set x [expr {$x0 - $dx}]
            via2 $x [dict get $d $net]
            hwire m3 [dict get $d $net] $x $x0 0.3
            vwire m2 $x [expr {$net eq "p2" ? $::y_pa : 0.15}] [dict get $d $net] 0.3
        }

        # supplies down to the bottom rails
        vwire m3 [dict get $d x_vdd] $::y_vdd_bottom $dac_y 0.4
        stack13 [dict get $d x_vdd] $::y_vdd_bottom
        vwire m3 [dict get $d x_vss] $::y_vss_bottom $dac_y 0.4
        via3 [dict get $d x_vss] $::y_vss_bottom
    }
    foreach net {vrefp vrefn} {
        hwire m3 [dict get [lindex $units 0] $net] [expr {[lindex $::dac_x 0] + 1.0}] [expr {$::cell_w - 0.15}] 0.3
    }

    # Plate nets: metal3 down to a channel track, metal4 across and down onto
    # the unit's bus. The tracks are so ordered that no metal4 drop crosses
    # another net's track.
    set routes {
        1 4.75 0 cp 0
        1 6.85 1 cn 0
        2 4.75 2 cn 1
        2 6.85 3 cp 1
        3 4.75 0 cn 2
        3 6.85 1 cp 2
    }
    foreach {c dx track net k} $routes {
        set x [expr {[unit_x $c] + $dx}]
        set y_t [lindex $tracks $track]
        set d [lindex $units $k]
        set x_land [expr {[dict get $d x0] + ($net eq "cp" ? 3.0 : 4.2)}]
        vwire m3 $x [expr {$::array_y - 1.6}] $y_t 0.4
        via3 $x $y_t
        hwire m4 $y_t $x $x_land 0.4
        vwire m4 $x_land [dict get $d $net] $y_t 0.4
        via3 $x_land [dict get $d $net]
    }

    # phase lines
    hwire m2 $::y_pa 0.15 120.0 0.3
    hwire m2 $::y_pab 0.15 118.4 0.3

    # bottom rails
    set x_end [dict get [lindex $units end] x_vss]
    hwire m1 $::y_vdd_bottom $::x_vdd $x_end 0.6
    hwire m4 $::y_vss_bottom $::x_vss $x_end 0.8
    return $units
}

# ---------------------------------------------------------------------------

cellname create mdac1
load mdac1
units microns

cap_array
set lower [sampler_group lower]
set upper [sampler_group upper]
flips $lower
summing_exits
set units [dac_row]

# The amplifier in a cell of its own, its ports on stubs at its edges: the
# summing nodes between their grounded lines on the left, the phases from
# the samplers' gate buses and the channel, the rest on the right, where the
# amplifier places them over its input quads, lowest first.
set stubs [list \
    {outn left m2 15.8} {outp left m2 16.6} \
    [list vss left m4 [expr {$y_shield_out - $ota_y1}]] \
    [list vss left m4 [expr {$y_shield_low - $ota_y1}]] \
    [list inp left m4 [expr {$y_sumn - $ota_y1}]] \
    [list inn left m4 [expr {$y_sump - $ota_y1}]] \
    [list vss left m4 [expr {$y_shield_high - $ota_y1}]] \
    [list p1 left m2 [expr {[dict get $lower g_n] - $ota_y1}]] \
    [list p1b left m2 [expr {[dict get $lower g_pb] - $ota_y1}]] \
    {p2b bottom m2 6.4} {p2 bottom m2 8.0} \
    {vcas right m3 -} {pdb right m3 -} {pd right m3 -} {ibias right m3 -} {vcmo right m3 -} \
    [list vdd top m4 [expr {$x_ota_vdd - $ota_x1}]] [list vss top m3 [expr {$x_ota_vss - $ota_x1}]]]
lassign [ota_cell $stubs] ota_w ota_h ota_right
load mdac1
box values 0 0 0 0
getcell mdac1_ota child 0 0 parent [um $ota_x1] [um $ota_y1]
identify xota
set ota_x2 [expr {$ota_x1 + $ota_w}]
set ota_y2 [expr {$ota_y1 + $ota_h}]
set cell_h [expr {$ota_y2 + 2.5}]
set y_vdd_top [expr {$cell_h - 1.9}]
set y_vss_top [expr {$cell_h - 0.9}]
plate_switches

# Sampler clocks on to the amplifier from the lower gate buses, under the
# flips, so that they enter below the summing nodes and cross none of them
hwire m2 [dict get $lower g_n] [dict get $lower x_last] $ota_x1 0.3
hwire m2 [dict get $lower g_pb] [dict get $lower x_last] $ota_x1 0.3

# left trunks
vwire m3 $x_vss $y_vss_bottom $y_vss_top 1.2
vwire m3 $x_vdd $y_vdd_bottom $y_vdd_top 1.2
via3 $x_vss $y_vss_bottom
stack13 $x_vdd $y_vdd_bottom
vwire m3 $x_inp [dict get $lower bus_p] [dict get $upper bus_p] 0.4
vwire m3 $x_inn [dict get $lower bus_n] [dict get $upper bus_n] 0.4
vwire m3 $x_ps [dict get $lower g_n] [dict get $upper g_n] 0.4
vwire m3 $x_psb [dict get $lower g_pb] [dict get $upper g_pb] 0.4

# dummies to ground
hwire m4 [unit_y 1] $x_vss [expr {[unit_x 0] - 3.0}] 0.6
via3 $x_vss [unit_y 1]

# top rails to the amplifier's supply stubs
hwire m4 $y_vdd_top $x_vdd $x_ota_vdd 0.6
hwire m4 $y_vss_top $x_vss $x_ota_vss 0.6
via3 $x_vdd $y_vdd_top
via3 $x_vss $y_vss_top
vwire m4 $x_ota_vdd $ota_y2 $y_vdd_top 0.5
vwire m3 $x_ota_vss $ota_y2 $y_vss_top 0.4
via3 $x_ota_vss $y_vss_top

# amplifier-only nets straight out to the right edge
foreach {net stub} {vcmo vcmo ibias ibias pre pd preb pdb vcas vcas} {
    set y_right($net) [expr {$ota_y1 + [dict get $ota_right $stub]}]
    hwire m3 $y_right($net) $ota_x2 [expr {$cell_w - 0.2}] 0.4
}
vwire m2 118.4 $y_pab $ota_y1 0.3
vwire m2 120.0 $y_pa $ota_y1 0.3

# ports, in the subcircuit's order; pseb has no load in mdac1
vwire m3 $x_pseb [expr {$cell_h - 2.0}] [expr {$cell_h - 0.2}] 0.4
set x_dac [lmap x $dac_x {expr {$x - 1.2}}]
set edge_x [expr {$cell_w - 0.2}]
set edge_y [expr {$cell_h - 0.2}]
set ports [list \
    inp m3 $x_inp [expr {[dict get $lower bus_p] + 0.3}] \
    inn m3 $x_inn [expr {[dict get $lower bus_n] + 0.3}] \
    outp m3 $edge_x $y_outp \
    outn m3 $edge_x $y_outn \
    ps m3 $x_ps [expr {[dict get $lower g_n] + 0.3}] \
    psb m3 $x_psb [expr {[dict get $lower g_pb] + 0.3}] \
    pse m3 $x_pse $edge_y \
    pseb m3 $x_pseb $edge_y \
    pa m2 0.5 $y_pa \
    pab m2 0.5 $y_pab \
    hi0 m2 [lindex $x_dac 0] 0.2   lo0 m2 [expr {[lindex $x_dac 0] + 0.6}] 0.2 \
    hi1 m2 [lindex $x_dac 1] 0.2   lo1 m2 [expr {[lindex $x_dac 1] + 0.6}] 0.2 \
    hi2 m2 [lindex $x_dac 2] 0.2   lo2 m2 [expr {[lindex $x_dac 2] + 0.6}] 0.2 \
    vrefp m3 $edge_x [dict get [lindex $units 0] vrefp] \
    vrefn m3 $edge_x [dict get [lindex $units 0] vrefn] \
    vcmi m3 $x_vcmi $edge_y \
    vcmo m3 $edge_x $y_right(vcmo) \
    vcas m3 $edge_x $y_right(vcas) \
    ibias m3 $edge_x $y_right(ibias) \
    pre m3 $edge_x $y_right(pre) \
    preb m3 $edge_x $y_right(preb) \
    vdd m3 $x_vdd 2.0 \
    vss m3 $x_vss 2.0]
set index 1
foreach {net layer x y} $ports {
    pin $net $layer $x $y $index
    incr index
}

select top cell
gds write $out
quit -noprompt
