# Drawing helpers of the layout scripts

proc um {value} { return [format %.3fum $value] }

proc snap {value} { return [expr {round($value * 200.0) / 200.0}] }

# Vias are held back and painted last in each cell, because metal painted over a via in
# Magic replaces it. Each script's rect procedure appends them to held_vias.
proc paint_vias {} {
    global held_vias
    foreach via $held_vias {
        lassign $via layer x1 y1 x2 y2
        box values [um [snap $x1]] [um [snap $y1]] [um [snap $x2]] [um [snap $y2]]
        paint $layer
    }
    set held_vias {}
}
set held_vias {}

# make one kit device cell and remember its name
proc device {type args} {
    global devices
    set key [list $type {*}$args]
    if {[info exists devices($key)]} { return $devices($key) }

    # Take the cell shown in the window: "self" names the selected cell, which
    # is the last device placed.
    set edit [cellname list window]
    load scratch
    box 0 0 0 0
    magic::gencell sg13g2::$type scratch_inst {*}$args
    set name [instance list celldef scratch_inst]
    select cell scratch_inst
    delete
    load $edit
    set devices($key) $name
    return $name
}

# stack of vias from one metal to another, with landing pads; TopMetal1 and the via
# below it need wide pads
proc stack {x y low high {size 0.6}} {
    set half [expr {$size / 2.0}]
    set pad [expr {$half + 0.15}]
    for {set m $low} {$m <= $high} {incr m} {
        set p $pad
        if {$m == 5 && $high > 5} { set p [expr {max($pad, 0.4)}] }
        if {$m == 6} { set p [expr {max($pad, 0.9)}] }
        rect metal$m [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    }
    for {set m $low} {$m < $high} {incr m} {
        set h $half
        if {$m == 5} { set h [expr {max($half, 0.35)}] }
        rect via$m [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

# drain strap on the gate's half of a MOS row and source strap on the far half, both on
# metal3, with a via2 on every diffusion; returns the two straps
proc mos_straps {first last nf pitch y sign half} {
    set inner [expr {min($half - 0.3, 0.75 * $half)}]
    set near_a [expr {$y + $sign * 0.15}]
    set near_b [expr {$y + $sign * $inner}]
    set far_a [expr {$y - $sign * 0.15}]
    set far_b [expr {$y - $sign * $inner}]
    set drain [list [expr {$first - 0.3}] [expr {min($near_a, $near_b)}] [expr {$last + 0.3}] [expr {max($near_a, $near_b)}]]
    set source [list [expr {$first - 0.3}] [expr {min($far_a, $far_b)}] [expr {$last + 0.3}] [expr {max($far_a, $far_b)}]]
    rect metal3 {*}$drain
    rect metal3 {*}$source
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$first + $i * $pitch}]
        set strap [expr {$i % 2 ? $drain : $source}]
        rect via2 [expr {$sx - 0.1}] [expr {[lindex $strap 1] + 0.05}] [expr {$sx + 0.1}] [expr {[lindex $strap 3] - 0.05}]
    }
    return [list $drain $source]
}

# substrate tie strip on metal1
proc ptap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect metal1 $x1 $y1 $x2 $y2
}

# port label on metal, numbered in the schematic's order (port_order)
proc port_label {name metal x1 y1 x2 y2} {
    global port_order
    box values [um [snap $x1]] [um [snap $y1]] [um [snap $x2]] [um [snap $y2]]
    label $name c metal$metal
    port make [expr {[lsearch $port_order $name] + 1}]
}
