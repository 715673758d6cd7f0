# bias_rail layout

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout draw.tcl]
set out [file join $root build layout]
file mkdir $out

# metal sheet resistance at tt (ohm per square)
array set sheet {1 0.135 2 0.103 3 0.103 4 0.103 5 0.103 6 0.021 7 0.015}

# Supply currents (uA) of the devices that carry them, from the regulator testbench's
# operating point at fast_hot, the corner that draws the most. The pass device is
# taken at the 1.8 mA that the four cells can draw, above the testbench's 1.37 mA.
# Mz's 158 uA is split over its four devices, rounded up to 40 each.
array set supply_ua {
    Mz_a 40 Mz_b 40 Mz_c 40 Mz_d 40 Mp_mirror 198 Mnfi 40 Mnfo 41 Mpfd 41 Mpfo 41
    Mnbias 10 Mntail 9 Mp_load 9
}
set pass_ma 1.8

# wire sizes (um)
set track_width 0.5
set track_pitch 1.2
set riser_width 0.26
set rail_width 5.0
set spine_width 0.6
set spine_pitch 1.6
set supply_spine_width 10.0
set strap_width 12.0

# Rule LU.b wants every part of an nmos diffusion within 20 um of a substrate tie. An
# nmos whose diffusion reaches further than this below its row's tap strip gets a tie
# strip down each side (1.5 um of margin for the strip's half width and the snap).
set tie_reach 18.5

# ---------------------------------------------------------------- helpers

# Vias and poly contacts are held back and painted last, because metal painted
# over a contact in Magic replaces it.
proc rect {layer x1 y1 x2 y2} {
    global held_vias
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    if {[string match via* $layer] || $layer in {pc psc nsc}} {
        lappend held_vias [list $layer $x1 $y1 $x2 $y2]
        return
    }
    box values [um [snap $x1]] [um [snap $y1]] [um [snap $x2]] [um [snap $y2]]
    paint $layer
}
set held_vias {}

# stack of vias from one metal to another, with landing pads
proc stack {x y low high {size 0.3}} {
    set half [expr {$size / 2.0}]
    set pad [expr {$half + 0.15}]
    for {set m $low} {$m <= $high} {incr m} {
        rect metal$m [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
    for {set m $low} {$m < $high} {incr m} {
        rect via$m [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# wide joint from metal4 up to TopMetal1 inside a supply spine
proc supply_joint {x1 y1 x2 y2} {
    rect metal5 $x1 $y1 $x2 $y2
    rect via4 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect via5 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

# place a cell with its centre at x y and return its bounding box
proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um [snap $x]] [um [snap $y]]
    identify $name
    return [box values]
}

# half width and half height of a cell's bounding box, from a trial placement
proc extent {cell} {
    global extents
    if {[info exists extents($cell)]} { return $extents($cell) }
    set edit [cellname list self]
    load measure
    lassign [place $cell probe 0 0] x1 y1 x2 y2
    select cell probe
    delete
    load $edit
    set extents($cell) [list [expr {($x2 - $x1) / 2.0}] [expr {($y2 - $y1) / 2.0}]]
    return $extents($cell)
}

# ports numbered in the schematic's order
set port_order {ibias en_bias vsense gsense nbias vddgm vcm vdd vss}

proc is_supply {net} { return [expr {$net in {vdd vss}}] }

# ---------------------------------------------------------------- plan

# Rows from the south edge. A MOS is {mos NAME TYPE FINGER_W L COLUMNS GATE BODY ?OPTIONS?},
# with one net for each diffusion column from west to east. A resistor is
# {res NAME TYPE W L TOP BOTTOM}. Matched devices carry their mirrored columns, so
# each common-centroid group reads the same from both ends.
#
# The 64 um fingers of Mn2 and Mz get tie strips down both sides (rule LU.b), so no device
# of theirs is wider than about 35 um: Mn2's middle 15 fingers are drawn as 4, 7 and 4,
# and Mz's 16 fingers as four devices of 4.
set multiplier_drain {nr pb nr pb nr pb nr pb nr}
set inner_drain {nr pb nr pb nr}
set centre_drain {nr pb nr pb nr pb nr pb}
set reference_columns {vss z vss z vss}

set rows [list \
    rail {
        {mos Mcgm nmos 10 10 {vss vss vss vss vss vss vss vss vss} vddgm vss}
        {pass Mpass pmos 10 0.13 32 pg vdd}
    } \
    amplifier {
        {mos Mcnb nmos 10 10 {vss vss} nbias vss}
        {mos Mnbias nmos 2 1 {vss nbias} nbias vss}
        {mos Mninv_reg nmos 0.5 0.13 {vss reg_enb} en_bias vss}
        {mos Mclamp nmos 2 0.13 {vss ibias} reg_enb vss}
        {mos Mntail nmos 2 1 {vss tail} nbias vss}
        {mos Mnfb_west nmos 1 4 {tail ead} vsense vss}
        {mos Mnref_west nmos 1 4 {tail pg} vrep vss}
        {mos Mnref_east nmos 1 4 {pg tail} vrep vss}
        {mos Mnfb_east nmos 1 4 {ead tail} vsense vss}
        {mos Mpinv_reg pmos 1 0.13 {vdd reg_enb} en_bias vdd}
        {mos Mpen pmos 1 0.13 {vdd pg} en_bias vdd}
        {mos Mp_load pmos 4 2 {ead vdd pg vdd ead} ead vdd}
    } \
    replica {
        {mos Mcvcm nmos 20 20 {vss vss} vcm vss}
        {mos Mcrep nmos 10 10 {vss vss} vrep vss}
        {mos Mnfi nmos 4 2 {vss icgm vss} icgm vss}
        {mos Mnfo nmos 4 2 {vss fp vss} icgm vss}
        {mos Mnrep_west nmos 9.2 0.5 {gsense vcm} vcm vss}
        {mos Mprep pmos 16 0.2 {vrep vcm vrep} vcm vrep}
        {mos Mnrep_east nmos 9.2 0.5 {vcm gsense} vcm vss}
        {mos Mpfd pmos 4 1 {vdd fp vdd} fp vdd}
        {mos Mpfo pmos 4 1 {vdd vrep vdd} fp vdd}
    } \
    start {
        {mos Mninv_cgm nmos 0.5 0.13 {vss cgm_enb} en_bias vss}
        {mos Mnoff nmos 1 0.13 {vss nb} cgm_enb vss}
        {mos Mnsense nmos 4 1 {vss st} nb vss}
        {mos Mnstoff nmos 0.5 0.13 {vss st} cgm_enb vss}
        {mos Mnsti nmos 0.5 0.13 {vss stb} st vss}
        {mos Mnkick nmos 2 0.5 {vss pb} st vss}
        {mos Msw nmos 4 0.13 {z rs} en_bias vss}
        {mos Mpinv_cgm pmos 1 0.13 {vdd cgm_enb} en_bias vdd}
        {mos Mpoff pmos 1 0.13 {vdd pb} en_bias vdd}
        {mos Mpst pmos 0.15 10 {vdd st} cgm_enb vdd {topc 0 botc 0}}
        {mos Mpsti pmos 0.5 0.13 {vdd stb} st vdd}
        {mos Mpkeep pmos 0.5 0.5 {vdd pb} stb vdd}
        {mos Mcpb pmos 10 10 {vdd vdd} pb vdd}
        {mos Mp_mirror pmos 12 1 {vdd pb vdd nb vdd icgm vdd nb vdd pb vdd} pb vdd}
    } \
    multiplier [list \
        [list mos Mn2_west nmos 64 4 $multiplier_drain nb vss] \
        {mos Mn1_west nmos 64 4 {z nb z} nb vss} \
        [list mos Mn2_inner_west nmos 64 4 $inner_drain nb vss] \
        [list mos Mn2_centre nmos 64 4 $centre_drain nb vss] \
        [list mos Mn2_inner_east nmos 64 4 [lreverse $inner_drain] nb vss] \
        {mos Mn1_east nmos 64 4 {z nb z} nb vss} \
        [list mos Mn2_east nmos 64 4 [lreverse $multiplier_drain] nb vss]] \
    reference [list \
        [list mos Mz_a nmos 64 8 $reference_columns z vss] \
        [list mos Mz_b nmos 64 8 $reference_columns z vss] \
        [list mos Mz_c nmos 64 8 $reference_columns z vss] \
        [list mos Mz_d nmos 64 8 $reference_columns z vss] \
        {res Rport rppd 4 1.2 ri1 nr} \
        {res Riso1 rsil 2 76 ri2 ri1} \
        {res Riso2 rsil 2 76 ri2 ri3} \
        {res Riso3 rsil 2 76 ri4 ri3} \
        {res Riso4 rsil 2 76 ri4 rs} \
        {res Rnb rppd 1 77 ibias nbias}]]

# common-centroid groups, reported as west and east halves
set groups {
    multiplier {Mn2_west Mn1_west Mn2_inner_west Mn2_centre Mn2_inner_east Mn1_east Mn2_east}
    mirror {Mp_mirror}
    amplifier {Mnfb_west Mnref_west Mnref_east Mnfb_east}
    load {Mp_load}
    replica {Mnrep_west Mprep Mnrep_east}
}

# nets that leave the block, and on which edge
set north_ports {ibias en_bias nbias vcm}
set south_ports {vsense gsense}

# ---------------------------------------------------------------- devices

load bias_rail

# kit cell of one item
proc item_cell {item} {
    set kind [lindex $item 0]
    if {$kind eq "res"} {
        lassign $item - name type w l
        return [device $type w $w l $l bar 0 guard 0]
    }
    if {$kind eq "pass"} {
        lassign $item - name type finger l nf
    } else {
        lassign $item - name type finger l columns - - options
        set nf [expr {[llength $columns] - 1}]
    }
    if {![info exists options]} { set options {} }
    # The gate bars stay on metal1 because the kit's metal2 bars come within 0.14 um
    # of the diffusion metal2 on fingers under 1 um. Wells and taps are drawn by row.
    return [device sg13_lv_$type w $finger l $l nf $nf guard 0 conn_gates 1 viagate 0 viasrc 80 viadrn 80 {*}$options]
}

proc item_gap {previous item} {
    set a [lindex $previous 2]
    set b [lindex $item 2]
    if {$a eq "pmos" && $b eq "pmos" && [lindex $previous 7] ne [lindex $item 7]} { return 4.0 }
    if {$a eq "pmos" || $b eq "pmos"} { return 3.0 }
    return 2.0
}

# x of every item's centre, rows packed from the west edge
set device_west 2.0
set row_width [dict create]
set item_x [dict create]
foreach {row items} $rows {
    set x $device_west
    set previous {}
    foreach item $items {
        set cell [item_cell $item]
        lassign [extent $cell] half_x
        if {$previous ne ""} { set x [expr {$x + [item_gap $previous $item]}] }
        dict set item_x [lindex $item 1] [expr {$x + $half_x}]
        set x [expr {$x + 2 * $half_x}]
        set previous $item
    }
    dict set row_width $row $x
}
set device_east [expr {ceil([tcl::mathfunc::max {*}[dict values $row_width]]) + 1.0}]

# the pass device sits at the east end of its row, under the vdd spine
set pass_cell [item_cell [lindex [dict get $rows rail] 1]]
lassign [extent $pass_cell] pass_half
dict set item_x Mpass [expr {$device_east - $pass_half - 0.5}]

# ---------------------------------------------------------------- rows

set riser_x [dict create]
set track_y [dict create]
set rail_y [dict create]
set column_paths [dict create]

proc note_riser {net x} {
    global riser_x
    dict lappend riser_x $net $x
}

# one column riser: via2 along the column, metal3 to the track below or the rail above
proc column_riser {name net x low high target} {
    global riser_width column_paths
    set half [expr {$riser_width / 2.0}]
    rect via2 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
    if {$target < $low} {
        rect metal3 [expr {$x - $half}] [expr {$target - 0.2}] [expr {$x + $half}] [expr {$high + 0.1}]
        rect via3 [expr {$x - 0.1}] [expr {$target - 0.15}] [expr {$x + 0.1}] [expr {$target + 0.15}]
        set length [expr {$low - $target}]
    } else {
        rect metal3 [expr {$x - $half}] [expr {$low - 0.1}] [expr {$x + $half}] [expr {$target + 0.5}]
        rect via3 [expr {$x - 0.1}] [expr {$target - 0.5}] [expr {$x + 0.1}] [expr {$target + 0.5}]
        set length [expr {$target - $high}]
    }
    dict lappend column_paths $name [list $net $x [expr {$length / $riser_width}]]
}

# tap strip above a run of devices: psd for the substrate, nsd in an nwell otherwise
proc tap_strip {kind x1 x2 y} {
    set y1 [expr {$y - 0.4}]
    set y2 [expr {$y + 0.4}]
    rect ${kind}sd $x1 $y1 $x2 $y2
    rect ${kind}sc [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect metal1 $x1 $y1 $x2 $y2
}

# tie from a tap strip up to a rail on metal2
proc tap_tie {x y_strip y_rail} {
    stack $x $y_strip 1 2
    rect metal2 [expr {$x - 0.3}] $y_strip [expr {$x + 0.3}] $y_rail
    stack $x $y_rail 2 4
}

set base 0.0
set runs {}
foreach {row items} $rows {
    # channel below the row, one track for every signal net the row touches
    set nets {}
    foreach item $items {
        set kind [lindex $item 0]
        if {$kind eq "res"} {
            set terminals [lrange $item 5 6]
        } elseif {$kind eq "pass"} {
            set terminals [list [lindex $item 6] vddgm]
        } else {
            set terminals [list [lindex $item 6] {*}[lindex $item 5] [lindex $item 7]]
        }
        foreach net $terminals {
            if {![is_supply $net] && $net ni $nets} { lappend nets $net }
        }
    }
    set tracks [dict create]
    set y [expr {$base + 0.8}]
    foreach net $nets {
        dict set tracks $net $y
        dict lappend track_y $net [list $row $y]
        set y [expr {$y + $track_pitch}]
    }
    set channel_top [expr {$y - $track_pitch + 1.0}]

    # row centre from the tallest cell
    set half_y 0.0
    foreach item $items {
        lassign [extent [item_cell $item]] - h
        set half_y [expr {max($half_y, $h)}]
    }
    set row_y [expr {$channel_top + 1.0 + $half_y}]
    set row_top [expr {$row_y + $half_y}]

    # supply rails above the row
    set supplies {}
    foreach item $items {
        set kind [lindex $item 0]
        if {$kind eq "mos"} {
            foreach net [concat [lindex $item 5] [lindex $item 7]] {
                if {[is_supply $net] && $net ni $supplies} { lappend supplies $net }
            }
        } elseif {$kind eq "pass"} {
            if {"vdd" ni $supplies} { lappend supplies vdd }
        }
    }
    set rail [dict create]
    set strip_y [expr {$row_top + 1.0}]
    set y [expr {$row_top + 2.4}]
    foreach net {vss vdd} {
        if {$net ni $supplies} { continue }
        dict set rail $net [expr {$y + $rail_width / 2.0}]
        set y [expr {$y + $rail_width + 1.0}]
    }
    dict set rail_y $row $rail

    foreach item $items {
        set kind [lindex $item 0]
        set name [lindex $item 1]
        set x [dict get $item_x $name]
        set cell [item_cell $item]
        set half_x [lindex [extent $cell] 0]

        if {$kind eq "res"} {
            lassign $item - - type w l top bottom
            place $cell $name $x $row_y
            set head [expr {$l / 2.0 + ($type eq "rsil" ? 0.2 : 0.24)}]

            # bottom head down on metal2
            set ty [dict get $tracks $bottom]
            rect metal2 [expr {$x - 0.2}] $ty [expr {$x + 0.2}] [expr {$row_y - $head + 0.1}]
            stack $x $ty 2 4
            note_riser $bottom $x

            # top head east on metal2, then down on metal3 beside the body
            set sx [expr {$x + $w / 2.0 + 0.8}]
            set hy [expr {$row_y + $head}]
            rect metal2 [expr {$x - 0.2}] [expr {$hy - 0.14}] $sx [expr {$hy + 0.14}]
            stack $sx $hy 2 3
            set ty [dict get $tracks $top]
            rect metal3 [expr {$sx - 0.2}] [expr {$ty - 0.2}] [expr {$sx + 0.2}] $hy
            rect via3 [expr {$sx - 0.1}] [expr {$ty - 0.15}] [expr {$sx + 0.1}] [expr {$ty + 0.15}]
            note_riser $top $sx
            continue
        }

        if {$kind eq "pass"} {
            lassign $item - - type finger l nf gate body
            set options {}
            set columns {}
            for {set k 0} {$k <= $nf} {incr k} { lappend columns [expr {$k % 2 ? "vddgm" : "vdd"}] }
        } else {
            lassign $item - - type finger l columns gate body options
            set nf [expr {[llength $columns] - 1}]
        }
        place $cell $name $x $row_y
        set pitch [expr {$l + ($finger < 0.3 ? 0.44 : 0.38)}]
        set first [expr {$x - $nf * $pitch / 2.0}]
        set last [expr {$first + $nf * $pitch}]
        set column_half [expr {max($finger / 2.0 - 0.1, 0.37)}]
        set via_half [expr {$column_half - 0.06}]
        set bar_y [expr {$row_y - $finger / 2.0 - ($finger < 0.3 ? 0.23 : 0.22)}]

        # The kit's diffusion metal2 stops short on narrow and short fingers, so each
        # column gets its own metal2 over most of the finger.
        for {set k 0} {$k <= $nf} {incr k} {
            set cx [expr {$first + $k * $pitch}]
            rect metal2 [expr {$cx - 0.1}] [expr {$row_y - $column_half}] [expr {$cx + 0.1}] [expr {$row_y + $column_half}]
        }

        # Gate out of the west end of the bottom bar, down to its track. The top bar gets
        # the same stub, because a bare bar on one short finger is under the metal1 area rule.
        set gx [expr {$x - $half_x - 0.6}]
        set top_bar_y [expr {2 * $row_y - $bar_y}]
        if {[dict exists $options topc]} {
            # The kit's gate contacts on a finger under 0.3 um come within 0.12 um of the
            # diffusion metal1, so this gate is drawn bare and contacted on a poly stub below.
            set gx $x
            set bar_y [expr {$row_y - $finger / 2.0 - 0.7}]
            rect poly [expr {$x - 0.3}] [expr {$bar_y - 0.25}] [expr {$x + 0.3}] [expr {$row_y - 0.2}]
            rect pc [expr {$x - 0.08}] [expr {$bar_y - 0.08}] [expr {$x + 0.08}] [expr {$bar_y + 0.08}]
            foreach cx [list $first $last] {
                rect metal1 [expr {$cx - 0.15}] [expr {$row_y - 0.2}] [expr {$cx + 0.15}] [expr {$row_y + 0.2}]
            }
        } else {
            rect metal1 [expr {$gx - 0.2}] [expr {$bar_y - 0.08}] $first [expr {$bar_y + 0.08}]
            rect metal1 [expr {$first - 0.35}] [expr {$top_bar_y - 0.08}] $first [expr {$top_bar_y + 0.08}]
        }
        rect metal1 [expr {$gx - 0.2}] [expr {$bar_y - 0.2}] [expr {$gx + 0.2}] [expr {$bar_y + 0.2}]
        rect via1 [expr {$gx - 0.15}] [expr {$bar_y - 0.15}] [expr {$gx + 0.15}] [expr {$bar_y + 0.15}]
        set ty [dict get $tracks $gate]
        rect metal2 [expr {$gx - 0.2}] $ty [expr {$gx + 0.2}] [expr {$bar_y + 0.2}]
        stack $gx $ty 2 4
        note_riser $gate $gx

        # taps: a strip above each run of like devices, tied up to its rail; a well
        # on a signal net is tied through the columns that carry it
        set west_edge [expr {$x - $half_x}]
        set east_edge [expr {$x + $half_x}]
        set tap_kind [expr {$type eq "nmos" ? "p" : "n"}]
        if {[is_supply $body]} {
            set tie_x [expr {$west_edge - 1.0}]
            if {$type eq "pmos"} { set tie_x [expr {$west_edge - 1.5}] }
            tap_tie $tie_x $strip_y [dict get $rail $body]
            set key $type,$body
            if {[info exists run_key] && $run_key eq $key && abs($run_end - $west_edge) < 5.0} {
                set run_end $east_edge
            } else {
                if {[info exists run_key]} { lappend runs [list $run_key $run_start $run_end] }
                set run_key $key
                set run_start [expr {$tie_x - 0.5}]
                set run_end $east_edge
            }
            # tie strips down both sides of a tall nmos, 0.45 um off its diffusion so that
            # their metal1 clears the top gate bar's stub (M1.b), and starting above the
            # gate stub below the diffusion; they join the row's strip at the top
            set diffusion_bottom [expr {$row_y - $finger / 2.0}]
            if {$type eq "nmos" && $strip_y - $diffusion_bottom > $tie_reach} {
                foreach sx [list [expr {$west_edge - 0.65}] [expr {$east_edge + 0.65}]] {
                    ptap [expr {$sx - 0.2}] [expr {$diffusion_bottom + 0.3}] [expr {$sx + 0.2}] $strip_y
                }
            }
        } else {
            lappend runs [list $type,$body [expr {$west_edge - 0.3}] [expr {$east_edge + 0.3}]]
            for {set k 0} {$k <= $nf} {incr k} {
                if {[lindex $columns $k] ne $body} { continue }
                set cx [expr {$first + $k * $pitch}]
                rect metal3 [expr {$cx - 0.13}] [expr {$row_y + $via_half}] [expr {$cx + 0.13}] $strip_y
                stack $cx $strip_y 1 3
            }
        }

        if {$kind eq "pass"} {
            # Drain columns join one metal3 plate that runs down to the pin at the south
            # edge, and source columns one plate up to the vdd rail, so the rail current
            # never flows along a narrow riser.
            set plate_west [expr {$first - 0.25}]
            set plate_east [expr {$last + 0.25}]
            for {set k 0} {$k <= $nf} {incr k} {
                set cx [expr {$first + $k * $pitch}]
                if {$k % 2} {
                    rect via2 [expr {$cx - 0.1}] [expr {$row_y - $via_half}] [expr {$cx + 0.1}] [expr {$row_y - 0.5}]
                } else {
                    rect via2 [expr {$cx - 0.1}] [expr {$row_y + 0.5}] [expr {$cx + 0.1}] [expr {$row_y + $via_half}]
                }
            }
            rect metal3 $plate_west 0.0 $plate_east [expr {$row_y - 0.4}]
            set vdd_rail [dict get $rail vdd]
            rect metal3 $plate_west [expr {$row_y + 0.4}] $plate_east [expr {$vdd_rail + $rail_width / 2.0}]
            rect via3 [expr {$plate_west + 0.2}] [expr {$vdd_rail - $rail_width / 2.0 + 0.2}] [expr {$plate_east - 0.2}] [expr {$vdd_rail + $rail_width / 2.0 - 0.2}]
            set ty [dict get $tracks vddgm]
            rect via3 [expr {$plate_west + 0.2}] [expr {$ty - 0.15}] [expr {$plate_east - 0.2}] [expr {$ty + 0.15}]
            note_riser vddgm [expr {($plate_west + $plate_east) / 2.0}]
            set pass_plate [list $plate_west $plate_east [expr {$row_y - 0.4}] [expr {$row_y + 0.4}] $vdd_rail]
            continue
        }

        # every diffusion column down to its track or up to its rail
        for {set k 0} {$k <= $nf} {incr k} {
            set net [lindex $columns $k]
            set cx [expr {$first + $k * $pitch}]
            if {[is_supply $net]} {
                set target [dict get $rail $net]
            } else {
                set target [dict get $tracks $net]
                note_riser $net $cx
            }
            column_riser $name $net $cx [expr {$row_y - $via_half}] [expr {$row_y + $via_half}] $target
        }
    }
    if {[info exists run_key]} { lappend runs [list $run_key $run_start $run_end] }
    unset -nocomplain run_key

    # strips and wells of the row
    foreach run $runs {
        lassign $run key x1 x2
        lassign [split $key ,] type body
        if {$type eq "nmos"} {
            tap_strip p $x1 $x2 $strip_y
        } else {
            tap_strip n $x1 $x2 $strip_y
            rect nwell [expr {$x1 - 0.5}] $row_y [expr {$x2 + 0.5}] [expr {$strip_y + 0.9}]
        }
    }
    set runs {}
    set base [expr {[tcl::mathfunc::max $row_top {*}[lmap {net y} $rail {expr {$y + $rail_width / 2.0}}]] + 1.0}]
}
set rows_top $base

# ---------------------------------------------------------------- spines

# a metal5 spine east of the rows for every net in more than one channel or on a port
set spine_x [dict create]
set sx [expr {$device_east + 2.0}]
foreach net [lsort [dict keys $track_y]] {
    set places [dict get $track_y $net]
    set ported [expr {$net in $north_ports || $net in $south_ports}]
    if {[llength $places] < 2 && !$ported} { continue }
    if {$net eq "vddgm"} { continue }
    dict set spine_x $net $sx
    set sx [expr {$sx + $spine_pitch}]
}
set block_east [expr {$sx + 1.0}]
set block_north [expr {$rows_top + 1.0}]

# tracks from their first riser to their last, or on to their spine
dict for {net places} $track_y {
    set xs [dict get $riser_x $net]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.4}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.4}]
    if {[dict exists $spine_x $net]} { set x2 [expr {[dict get $spine_x $net] + 0.3}] }
    foreach place $places {
        lassign $place row y
        rect metal4 $x1 [expr {$y - $track_width / 2.0}] $x2 [expr {$y + $track_width / 2.0}]
    }
}
dict for {net x} $spine_x {
    set ys [lmap place [dict get $track_y $net] {lindex $place 1}]
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    if {$net in $south_ports} { set y1 0.0 }
    if {$net in $north_ports} { set y2 $block_north }
    rect metal5 [expr {$x - $spine_width / 2.0}] $y1 [expr {$x + $spine_width / 2.0}] $y2
    foreach y $ys { stack $x $y 4 5 }
    if {$net in $south_ports} {
        port_label $net 5 [expr {$x - $spine_width / 2.0}] 0.0 [expr {$x + $spine_width / 2.0}] 1.0
    } elseif {$net in $north_ports} {
        port_label $net 5 [expr {$x - $spine_width / 2.0}] [expr {$block_north - 1.0}] [expr {$x + $spine_width / 2.0}] $block_north
    }
}

# ---------------------------------------------------------------- supplies

# vss on a TopMetal1 spine at the west end of the rows, vdd on one at the east end over
# the pass device; each row's metal4 rails run to them
set vss_x1 0.5
set vss_x2 [expr {$vss_x1 + $supply_spine_width}]
set vdd_x2 $device_east
set vdd_x1 [expr {$vdd_x2 - $supply_spine_width}]
rect metal6 $vss_x1 0.0 $vss_x2 $rows_top
rect metal6 $vdd_x1 [dict get $rail_y rail vdd] $vdd_x2 $rows_top
set rail_reach [dict create]
dict for {row rail} $rail_y {
    dict for {net y} $rail {
        set y1 [expr {$y - $rail_width / 2.0}]
        set y2 [expr {$y + $rail_width / 2.0}]
        set west inf
        set east -inf
        foreach item [dict get $rows $row] {
            if {[lindex $item 0] eq "res"} { continue }
            set half_x [lindex [extent [item_cell $item]] 0]
            set west [expr {min($west, [dict get $item_x [lindex $item 1]] - $half_x - 3.0)}]
            set east [expr {max($east, [dict get $item_x [lindex $item 1]] + $half_x + 3.0)}]
        }
        if {$net eq "vss"} {
            rect metal4 0.0 $y1 [expr {min($east, $device_east)}] $y2
            supply_joint [expr {$vss_x1 + 0.5}] [expr {$y1 + 0.3}] [expr {$vss_x2 - 0.5}] [expr {$y2 - 0.3}]
            dict set rail_reach $row,$net [list $vss_x2 [expr {min($east, $device_east)}]]
        } else {
            rect metal4 [expr {max($west, 0.0)}] $y1 $device_east $y2
            supply_joint [expr {$vdd_x1 + 0.5}] [expr {$y1 + 0.3}] [expr {$vdd_x2 - 0.5}] [expr {$y2 - 0.3}]
            dict set rail_reach $row,$net [list [expr {max($west, 0.0)}] $vdd_x1]
        }
    }
}

# pins: vss at the south end of its spine, vdd east on a TopMetal1 strap over the pass device
port_label vss 6 $vss_x1 0.0 $vss_x2 2.0
set strap_y [dict get $rail_y rail vdd]
set strap_y1 [expr {max($strap_y - $strap_width / 2.0, 0.5)}]
set strap_y2 [expr {$strap_y1 + $strap_width}]
rect metal6 $vdd_x1 $strap_y1 $block_east $strap_y2
port_label vdd 6 [expr {$block_east - 2.0}] $strap_y1 $block_east $strap_y2

# vddgm pin on the pass device's drain plate at the south edge, lifted to metal5 so
# that Magic writes it among the other signal pins and keeps the schematic's port order
lassign $pass_plate plate_west plate_east drain_top
set pin_top [expr {[lindex [dict get $track_y vddgm] 0 1] + 0.25}]
rect metal4 $plate_west 0.0 $plate_east $pin_top
rect metal5 $plate_west 0.0 $plate_east $pin_top
rect via3 [expr {$plate_west + 0.2}] 0.1 [expr {$plate_east - 0.2}] [expr {$pin_top - 0.1}]
rect via4 [expr {$plate_west + 0.2}] 0.1 [expr {$plate_east - 0.2}] [expr {$pin_top - 0.1}]
port_label vddgm 5 $plate_west 0.0 $plate_east $pin_top

paint_vias

# ---------------------------------------------------------------- report

set size_x $block_east
set size_y $block_north
puts [format "bias_rail size %.1f x %.1f um mim_um2 0" $size_x $size_y]

# pass device: drain plate to the vddgm pin, and from the vdd pin along the strap and
# down the source plate, both taken at the whole vdd pin current
set total [dict create vdd 0 vss 0]
foreach {row items} $rows {
    foreach item $items {
        set name [lindex $item 1]
        if {![info exists supply_ua($name)]} { continue }
        dict incr total [expr {[lindex $item 2] eq "pmos" ? "vdd" : "vss"}] $supply_ua($name)
    }
}
set vdd_pin_ma [expr {$pass_ma + [dict get $total vdd] * 1e-3}]
set plate_width [expr {$plate_east - $plate_west}]
set squares [expr {$drain_top / $plate_width}]
set ohms [expr {$squares * $sheet(3)}]
puts [format "route vddgm pass squares %.2f ohm %.4f current_ma %.3f drop_mv %.4f" $squares $ohms $pass_ma [expr {$ohms * $pass_ma}]]
set strap_squares [expr {($block_east - ($plate_west + $plate_east) / 2.0) / ($strap_y2 - $strap_y1)}]
set strap_ohms [expr {$strap_squares * $sheet(6)}]
set plate_squares [expr {([lindex $pass_plate 4] - [lindex $pass_plate 3]) / $plate_width}]
set ohms [expr {$strap_ohms + $plate_squares * $sheet(3)}]
puts [format "route vdd pass squares %.2f ohm %.4f current_ma %.3f drop_mv %.4f" [expr {$strap_squares + $plate_squares}] \
    $ohms $vdd_pin_ma [expr {$ohms * $vdd_pin_ma}]]

# every rail: the strap and spine from its pin at the whole supply current, then the
# rail from the spine to each device at that device's current
dict for {row rail} $rail_y {
    dict for {net y} $rail {
        if {$row eq "rail" && $net eq "vdd"} { continue }
        lassign [dict get $rail_reach $row,$net] x1 x2
        set rail_squares [expr {($x2 - $x1) / $rail_width}]
        set spine_end [expr {$net eq "vss" ? $x1 : $x2}]
        set current 0.0
        set rail_drop 0.0
        foreach item [dict get $rows $row] {
            set name [lindex $item 1]
            if {![info exists supply_ua($name)]} { continue }
            if {($net eq "vdd") != ([lindex $item 2] eq "pmos")} { continue }
            set distance [expr {max(abs([dict get $item_x $name] - $spine_end), 0.0)}]
            set current [expr {$current + $supply_ua($name) * 1e-3}]
            set rail_drop [expr {$rail_drop + $supply_ua($name) * 1e-3 * $distance / $rail_width * $sheet(4)}]
        }
        set spine_from [expr {$net eq "vss" ? 0.0 : $strap_y}]
        set spine_squares [expr {abs($y - $spine_from) / $supply_spine_width}]
        set drop [expr {$spine_squares * $sheet(6) * [dict get $total $net] * 1e-3 + $rail_drop}]
        if {$net eq "vdd"} { set drop [expr {$drop + $strap_ohms * $vdd_pin_ma}] }
        puts [format "route %s %s squares %.2f ohm %.4f current_ma %.3f drop_mv %.4f" $net $row \
            [expr {$spine_squares + $rail_squares}] [expr {$spine_squares * $sheet(6) + $rail_squares * $sheet(4)}] \
            $current $drop]
    }
}

# each net of a common-centroid group: riser and track from the outermost column of
# the west half and of the east half to the group's centre
foreach {group names} $groups {
    set xs [lmap name $names {dict get $item_x $name}]
    set centre [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set halves [dict create]
    foreach name $names {
        foreach path [dict get $column_paths $name] {
            lassign $path net x squares
            if {abs($x - $centre) < 0.01} { continue }
            set side [expr {$x < $centre ? "west" : "east"}]
            set distance [expr {abs($x - $centre)}]
            if {[dict exists $halves $net,$side] && [lindex [dict get $halves $net,$side] 0] >= $distance} { continue }
            set track [expr {[is_supply $net] ? 0.0 : $distance / $track_width}]
            dict set halves $net,$side [list $distance [expr {$squares + $track}]]
        }
    }
    foreach key [lsort [dict keys $halves *,west]] {
        set net [lindex [split $key ,] 0]
        puts [format "pair %s_%s %s_west squares %.2f %s_east squares %.2f" $group $net $net \
            [lindex [dict get $halves $net,west] 1] $net [lindex [dict get $halves $net,east] 1]]
    }
}

set gds [file join $out bias_rail.gds]
select top cell
gds write $gds

# Magic writes rppd without EXTBlock and reads it back as plain poly, so the block is
# added over each rppd cell's poly, grown by 0.18 um as the kit's rules draw it.
set script {
import sys
import klayout.db as db
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
extblock = layout.layer(111, 0)
poly = layout.layer(5, 0)
marked = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rppd"):
        continue
    body = db.Region(cell.shapes(poly)).bbox().enlarged(180, 180)
    cell.shapes(extblock).insert(body)
    marked += 1
layout.write(path)
print(f"bias_rail marked {marked} rppd cells")
}
puts [exec python3 -c $script $gds]
quit -noprompt
