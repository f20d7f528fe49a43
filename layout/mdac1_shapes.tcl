# Shapes, vias and kit transistors for the mdac1 layout, in um

namespace eval shapes {
    variable cells [dict create]
}

# 5 nm grid
proc um {v} {
    return [format %.3fum [expr {round($v * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc pad {layer x y w {h {}}} {
    if {$h eq {}} {set h $w}
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
        [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# wires of width w, ends included
proc hwire {layer y x1 x2 {w 0.3}} {
    rect $layer [expr {min($x1, $x2) - $w / 2.0}] [expr {$y - $w / 2.0}] \
        [expr {max($x1, $x2) + $w / 2.0}] [expr {$y + $w / 2.0}]
}

proc vwire {layer x y1 y2 {w 0.3}} {
    rect $layer [expr {$x - $w / 2.0}] [expr {min($y1, $y2) - $w / 2.0}] \
        [expr {$x + $w / 2.0}] [expr {max($y1, $y2) + $w / 2.0}]
}

# Magic's contact boxes include the metal overlap; the pads around them add
# the longer overlap that the rules ask for in one direction.
proc via1 {x y} {
    pad m1 $x $y 0.26 0.32
    pad m2 $x $y 0.26 0.32
    pad via1 $x $y 0.26
}

proc via2 {x y} {
    pad m2 $x $y 0.37 0.37
    pad m3 $x $y 0.33 0.33
    pad via2 $x $y 0.28
}

proc via3 {x y} {
    pad m3 $x $y 0.38 0.38
    pad m4 $x $y 0.34 0.34
    pad via3 $x $y 0.32
}

proc via4 {x y} {
    pad m4 $x $y 1.6 1.6
    pad m5 $x $y 1.6 1.6
    pad via4 $x $y 1.18
}

# stacks, with a metal3 pad large enough for its area rule
proc stack13 {x y} {
    via1 $x $y
    via2 $x $y
    pad m3 $x $y 0.5 0.5
}

proc stack24 {x y} {
    via2 $x $y
    pad m3 $x $y 0.5 0.5
    via3 $x $y
    pad m4 $x $y 0.5 0.5
}

# port label on metal, numbered in the subcircuit's order
proc pin {name layer x y index} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make $index
}

# plain label
proc tag {text layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $text c $layer
}

# Kit transistor from the kit's generator, in a guard ring of its own whose top
# and bottom carry metal1; wf is the finger width. Returns the places of the
# placed device in absolute um.
proc mos {model wf l nf x y} {
    set key [list $model $wf $l $nf]
    if {![dict exists $shapes::cells $key]} {
        # the generator works in internal units
        set saved [units]
        units internal
        set cell [magic::gencell_makecell sky130::$model w $wf l $l nf $nf \
            guard 1 viagb 100 viagt 100]
        units {*}$saved
        dict set shapes::cells $key $cell
    }
    box values 0 0 0 0
    getcell [dict get $shapes::cells $key] child 0 0 parent [um $x] [um $y]

    # finger pitch, gate contact and ring, as the generator places them
    set pmos [string match *pfet* $model]
    if {$nf == 1} {
        set pitch [expr {$l + 0.29}]
    } else {
        set pitch [expr {max($l, 0.19) + 0.29}]
    }
    set half [expr {$nf * $pitch / 2.0}]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [expr {$x - $half + $i * $pitch}]
    }
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend gates [expr {$x - $half + ($i + 0.5) * $pitch}]
    }
    set ring_x [expr {$half + 0.455}]
    set ring_y [expr {$wf / 2.0 + ($pmos ? 0.715 : 0.67)}]
    return [dict create x $x y $y wf $wf l $l nf $nf strips $strips gates $gates \
        pad [expr {$wf / 2.0 + ($pmos ? 0.32 : 0.275)}] \
        left [expr {$x - $ring_x}] right [expr {$x + $ring_x}] \
        bottom [expr {$y - $ring_y}] top [expr {$y + $ring_y}]]
}

# Gate contacts of one side (n or s) joined by a metal1 strap, widened away
# from the gate to hold vias. Returns the y of the via row.
proc gate_strap {d side} {
    set sign [expr {$side eq "n" ? 1 : -1}]
    set inner [expr {[dict get $d y] + $sign * ([dict get $d pad] - 0.115)}]
    set outer [expr {$inner + $sign * 0.32}]
    set half [expr {[dict get $d l] > 0.2 ? 0.155 : 0.145}]
    set gates [dict get $d gates]
    rect m1 [expr {[lindex $gates 0] - $half}] $inner [expr {[lindex $gates end] + $half}] $outer
    return [expr {($inner + $outer) / 2.0}]
}

proc gate_via {d side x} {
    set y [gate_strap $d $side]
    via1 $x $y
    return $y
}

# via1 on source/drain strip i, dy above the device centre
proc strip_via {d i dy} {
    set x [lindex [dict get $d strips] $i]
    set y [expr {[dict get $d y] + $dy}]
    via1 $x $y
    return [list $x $y]
}

# An end strip tied to its ring in local interconnect, since the ring's sides
# carry no metal1
proc strip_to_ring {d i} {
    set x [lindex [dict get $d strips] $i]
    set y [dict get $d y]
    set h [expr {min([dict get $d wf], 1.0) / 2.0}]
    if {$i == 0} {
        rect li [expr {[dict get $d left] - 0.1}] [expr {$y - $h}] $x [expr {$y + $h}]
    } else {
        rect li $x [expr {$y - $h}] [expr {[dict get $d right] + 0.1}] [expr {$y + $h}]
    }
}

# metal1 rail along the top or bottom of a ring
proc ring_rail {d side x1 x2} {
    if {$side eq "top"} {
        hwire m1 [expr {[dict get $d top] + 0.115}] $x1 $x2 0.23
        return [expr {[dict get $d top] + 0.115}]
    }
    hwire m1 [expr {[dict get $d bottom] - 0.115}] $x1 $x2 0.23
    return [expr {[dict get $d bottom] - 0.115}]
}
