# gm_out layout

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout draw.tcl]
set out [file join $root build layout]
file mkdir $out

# metal sheet resistance at tt (ohm per square)
array set sheet {1 0.135 2 0.103 3 0.103 4 0.103 5 0.103 6 0.021 7 0.015}

# Supply currents at the gm_out testbench operating point, tt (mA). Each tail is
# drawn as two mirrored halves, so a tail row carries half of MNT, or half of MPT
# plus MTR. The bias branches are MR1, MR3, MRN from vss and MPD, MR2, MRP from vdd.
set tail_current 1.275
set half_tail_current [expr {$tail_current / 2.0}]
set bias_current 0.069
set supply_current [expr {2 * $tail_current + $bias_current}]

# ---------------------------------------------------------------- helpers

# Every shape goes through rect and place, which mirror it about the side's axis
# while a B half is drawn.
set mirror_on 0
set mirror_axis 0.0
proc my {y} {
    global mirror_on mirror_axis
    if {$mirror_on} { return [expr {2.0 * $mirror_axis - $y}] }
    return $y
}

# Vias are held back and painted last, because metal painted over a via in
# Magic replaces it.
proc rect {layer x1 y1 x2 y2} {
    global held_vias
    set y1 [my $y1]
    set y2 [my $y2]
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    if {[string match via* $layer]} {
        lappend held_vias [list $layer $x1 $y1 $x2 $y2]
        return
    }
    box values [um [snap $x1]] [um [snap $y1]] [um [snap $x2]] [um [snap $y2]]
    paint $layer
}
set held_vias {}

# Kit cells are mirrored by their position only, because they are the same
# upside down.
proc place {cell name x y {turn ""}} {
    set y [my $y]
    box values 0 0 0 0
    if {$turn eq ""} {
        getcell $cell child 0 0 parent [um [snap $x]] [um [snap $y]]
    } else {
        getcell $cell $turn child 0 0 parent [um [snap $x]] [um [snap $y]]
    }
    identify $name
}

# MOS with the gate bar facing down; drain strap (odd diffusions) on the lower
# half and source strap on the upper half, both on metal3
proc mos {type name x y w l nf args} {
    set finger [expr {double($w) / $nf}]
    # the kit's full-length metal2 on the diffusions can come too close to the
    # gate bar, so its vias cover 80% of each finger, and none on a narrow one
    set narrow [expr {$nf == 1 && $finger < 0.8}]
    set cover [expr {$narrow ? 0 : 80}]
    set cell [device $type w $finger l $l nf $nf conn_gates 1 viasrc $cover viadrn $cover {*}$args]
    place $cell $name $x $y
    set pitch [expr {$l + 0.38}]
    set first [expr {$x - $nf * $pitch / 2.0}]
    set last [expr {$first + $nf * $pitch}]
    set half [expr {$finger / 2.0}]
    set inner [expr {max(min($half - 0.3, 0.75 * $half), 0.45)}]
    # Keep the straps narrow and at the outer ends of the fingers, because their
    # facing edges load the tails and outputs.
    set strap [expr {max(0.3, min(0.6, $inner - 0.4))}]
    set drain [list [expr {$first - 0.3}] [expr {$y - $inner}] [expr {$last + 0.3}] [expr {$y - $inner + $strap}]]
    set source [list [expr {$first - 0.3}] [expr {$y + $inner - $strap}] [expr {$last + 0.3}] [expr {$y + $inner}]]
    # A single finger under 1.2 um has no room for two stacked straps between its
    # gate pads, so its straps sit side by side, each over its own diffusion.
    if {$nf == 1 && $finger < 1.2} {
        set drain [list [expr {$last - 0.1}] [expr {$y - 0.36}] [expr {$last + 0.3}] [expr {$y + 0.36}]]
        set source [list [expr {$first - 0.3}] [expr {$y - 0.36}] [expr {$first + 0.1}] [expr {$y + 0.36}]]
    }
    # A finger under 0.8 um leaves no Metal2 room beside its gate pads, so its
    # diffusions run out on metal1 and climb 0.9 um clear of the device.
    if {$narrow} {
        foreach side {-1 1} edge [list $first $last] {
            set vx [expr {$edge + $side * 0.9}]
            rect metal1 [expr {$edge - $side * 0.15}] [expr {$y - 0.18}] [expr {$vx + $side * 0.3}] [expr {$y + 0.18}]
            rect metal2 [expr {$vx - 0.25}] [expr {$y - 0.25}] [expr {$vx + 0.25}] [expr {$y + 0.25}]
            rect via1 [expr {$vx - 0.15}] [expr {$y - 0.15}] [expr {$vx + 0.15}] [expr {$y + 0.15}]
            rect via2 [expr {$vx - 0.15}] [expr {$y - 0.15}] [expr {$vx + 0.15}] [expr {$y + 0.15}]
        }
        set drain [list [expr {$last + 0.6}] [expr {$y - 0.3}] [expr {$last + 1.2}] [expr {$y + 0.3}]]
        set source [list [expr {$first - 1.2}] [expr {$y - 0.3}] [expr {$first - 0.6}] [expr {$y + 0.3}]]
    }
    rect metal3 {*}$drain
    rect metal3 {*}$source
    for {set i 0} {$i <= $nf && !$narrow} {incr i} {
        set sx [expr {$first + $i * $pitch}]
        set strap [expr {$i % 2 ? $drain : $source}]
        rect via2 [expr {$sx - 0.1}] [expr {[lindex $strap 1] + 0.05}] [expr {$sx + 0.1}] [expr {[lindex $strap 3] - 0.05}]
    }
    return [dict create left $first right $last half $half narrow $narrow \
        gate_x [expr {$first + $pitch / 2.0}] \
        gate_y [expr {$y - ($half + 0.22)}] \
        drain $drain source $source]
}

# ports numbered in the schematic's order
set port_order {ina_p ina_n inb_p inb_n out_p out_n nbias en_bias vdd vss}

# ---------------------------------------------------------------- plan

proc is_supply {net} { return [expr {$net in {vdd vss}}] }

proc other {bank} { return [expr {$bank eq "a" ? "b" : "a"}] }

# drain of each input device; xp and xn swap between the sides and between A and B
proc pair_drain {side bank} {
    if {($side == 1) == ($bank eq "a")} { return xn }
    return xp
}

# One half of a side, listed from its axis outwards. The half that holds bank
# A's capacitors is drawn as it is listed, and bank B's half is the same drawing
# mirrored about the axis, with every net swapped for its twin. Each input device
# is split in two, so the pairs form a cross quad about the axis.
proc half_rows {side bank} {
    set twin [other $bank]
    set copy [expr {$bank eq "a" ? 1 : 2}]
    set rows {}
    foreach type {nmos pmos} {
        set letter [string toupper [string index $type 0]]
        set gate [expr {$type eq "nmos" ? "gn" : "gp"}]
        set bias [expr {$type eq "nmos" ? "vbn" : "vbp"}]
        if {$type eq "nmos"} {
            set main {12 0.16}
            set dummy {11.88 0.16}
            set tail tn$side
            set body vss
        } else {
            set main {14 0.13}
            set dummy {13.86 0.13}
            set tail tp$side
            set body vdd
        }
        set row [list [list R${letter}${side}$bank rhigh 0.5 20 ${gate}${side}$bank $bias west]]
        foreach {kind which} {D own M own M twin D twin} {
            set b [expr {$which eq "own" ? $bank : $twin}]
            set drain [pair_drain $side $b]
            set name ${kind}${letter}${side}${b}_$copy
            if {$kind eq "M"} {
                set mos_body [expr {$type eq "nmos" ? "vss" : $tail}]
                lappend row [list $name sg13_lv_$type {*}$main 4 ${gate}${side}$b $drain $tail $mos_body]
            } else {
                set node [expr {$drain eq "xp" ? "xn" : "xp"}]
                lappend row [list $name sg13_lv_$type {*}$dummy 4 ${gate}${side}$b $node $node $body]
            }
        }
        # The outputs run between the A and B gate tracks, so the two gates never
        # face each other along the row.
        set order [list $bias $tail ${gate}${side}$bank [pair_drain $side $twin] \
            [pair_drain $side $bank] ${gate}${side}$twin]
        lappend rows pair_${type}${side}_$bank $row $order
    }
    lappend rows tail_n${side}_$bank [list \
        [list MNT${side}_[expr {2 * $copy - 1}] sg13_lv_nmos 68.2 1 31 nbias tn$side vss vss] \
        [list MNT${side}_[expr {2 * $copy}] sg13_lv_nmos 68.2 1 31 nbias tn$side vss vss]] \
        [list tn$side nbias]
    lappend rows tail_p${side}_$bank [list \
        [list MPT${side}_$copy sg13_lv_pmos 115.5 0.25 13 pb tp$side vdd vdd] \
        [list MTR${side}_$copy sg13_lv_pmos 15 0.5 3 cm tp$side vdd vdd]] \
        [list tp$side pb cm]
    return $rows
}

set loads_rows {loads_p {{RLP rppd 1 80 xp cm}} {xp cm} loads_n {{RLN rppd 1 80 xn cm}} {xn cm}}
set bias_rows {
    bias_n {
        {MR1 sg13_lv_nmos 2 1 1 nbias pb vss vss}
        {CNB sg13_lv_nmos 40 8 4 nbias vss vss vss}
        {MR3 sg13_lv_nmos 6 1 3 nbias vbp vss vss}
        {MRN sg13_lv_nmos 1.2 0.16 1 vbn vbn sbn vss}
        {CBN sg13_lv_nmos 8 8 1 vbn vss vss vss}
        {CBP sg13_lv_nmos 8 8 1 vbp vss vss vss}
        {RSN rppd 1 32 sbn vss}
        {MNOFF sg13_lv_nmos 1 0.13 1 enb vbn vss vss}
        {MIN sg13_lv_nmos 0.5 0.13 1 en_bias enb vss vss}
    } {}
    bias_p {
        {MPD sg13_lv_pmos 2 0.25 1 pb pb vdd vdd}
        {CPB sg13_lv_pmos 40 8 4 pb vdd vdd vdd}
        {MR2 sg13_lv_pmos 6 0.25 3 pb vbn vdd vdd}
        {MRP sg13_lv_pmos 1.5 0.13 1 vbp vbp sbp sbp}
        {RSP rppd 1 40 vdd sbp}
        {MPOFF sg13_lv_pmos 1 0.13 1 en_bias pb vdd vdd}
        {MIP sg13_lv_pmos 1 0.13 1 en_bias enb vdd vdd}
    } {}
}

# track width by net (um), 0.5 otherwise
array set track_width {xp 0.6 xn 0.6 tn1 0.8 tn2 0.8 tp1 0.8 tp2 0.8
    gn1a 0.3 gp1a 0.3 gn1b 0.3 gp1b 0.3 gn2a 0.3 gp2a 0.3 gn2b 0.3 gp2b 0.3}
proc width_of {net} {
    global track_width
    return [expr {[info exists track_width($net)] ? $track_width($net) : 0.5}]
}
set track_space 0.7

# gate tracks keep a wider space from tail and bias tracks
set gate_nets {gn1a gp1a gn1b gp1b gn2a gp2a gn2b gp2b}
set gate_space 2.5

# xp and xn move in antiphase, so their tracks and spines are kept apart. The
# tail spines stay beyond Magic's 8 um coupling halo from both, because a tail
# coupled to one output more than to the other lets the floor through.
set output_space 3.0

# Every fF on a tail lets the floor through a mismatched pair, so the tail
# tracks are narrow and 2 um from their neighbours.
set tail_space 2.0
proc is_tail {net} { return [regexp {^(tn|tp)[12]$} $net] }
proc is_quiet {net} { return [expr {[regexp {^(tn|tp)[12]$} $net] || $net in {vbn vbp}}] }

# Channel tracks and row height for a row whose channel starts at y. An empty
# order takes the nets as the row first touches them.
proc plan_row {name items order y} {
    global track_space gate_nets gate_space output_space tail_space
    if {$order eq ""} {
        foreach item $items {
            if {[llength $item] == 9} {
                lassign $item - - - - - gate drain source
                set terminals [list $gate $drain $source]
            } else {
                set terminals [lrange $item 4 5]
            }
            foreach net $terminals {
                if {![is_supply $net] && $net ni $order} { lappend order $net }
            }
        }
    }
    set tracks [dict create]
    set ty [expr {$y + 1.0}]
    set last ""
    foreach net $order {
        set w [width_of $net]
        if {($net in $gate_nets && [is_quiet $last]) || ($last in $gate_nets && [is_quiet $net])} {
            set ty [expr {$ty + $gate_space - $track_space}]
        }
        if {$net in {xp xn} && $last in {xp xn}} {
            set ty [expr {$ty + $output_space - $track_space}]
        } elseif {$last ne "" && ([is_tail $net] || [is_tail $last])} {
            set ty [expr {$ty + max(0.0, $tail_space - $track_space)}]
        }
        dict set tracks $net [expr {$ty + $w / 2.0}]
        set ty [expr {$ty + $w + $track_space}]
        set last $net
    }
    set channel_top [expr {$ty + 1.5}]

    # row height from the tallest finger
    set half 0.0
    foreach item $items {
        if {[llength $item] == 9} {
            lassign $item - - w - nf
            set half [expr {max($half, double($w) / $nf / 2.0)}]
        } else {
            set half [expr {max($half, 0.5)}]
        }
    }
    set row_y [expr {$channel_top + $half + 0.6}]
    set row_top [expr {$row_y + $half + 1.8}]
    # TopMetal2 rails of neighbouring rows need 5 um (TM2.bR), and only a pair
    # row's rail stays clear of its own channel.
    set gap [expr {[string match pair_n* $name] || [string match loads* $name] ? 2.5 : 5.0}]
    return [dict create name $name items $items tracks $tracks row_y $row_y half $half \
        row_top $row_top row_base [expr {$y + 0.5}] next [expr {$row_top + $gap}]]
}

# plan a list of rows upwards from y
proc plan_rows {rows y} {
    set plans {}
    foreach {name items order} $rows {
        set plan [plan_row $name $items $order $y]
        lappend plans $plan
        set y [dict get $plan next]
    }
    return [list $plans $y]
}

# ---------------------------------------------------------------- floor plan

set supply_width 20.0

# input capacitors at the west edge, two a half; the RF riser sits west of them
set input_side 18.0
set input_pitch 21.0
set input_x 32.5
set input_half [expr {$input_side / 2.0 + 0.6}]
set riser_x 20.0
set route_width 0.6

# Gate wiring west of the vss spine, from west to east: the jog from each
# capacitor to its track, then the two pieces that cross the axis, one for
# each bank (P gates first, so their crossings pass no N track).
set jog_x [dict create]
set jx [expr {$input_x + $input_half + 4.0}]
foreach kind {p n} {
    foreach part {jog cross_a cross_b} {
        dict set jog_x $kind $part $jx
        set jx [expr {$jx + 3.0}]
    }
}
# The gate resistors lie west of the rows, in the gap between the tail and gate
# tracks, so the rows and their gate tracks are shorter by one resistor.
set resistor_length 20.0
set device_left [expr {$jx + $resistor_length + 4.0}]
set vss_x [expr {$device_left - 2.0 - $supply_width / 2.0}]

# vertical order: loads, side 2 (axis at side_axis(2)), pins, side 1, bias rows
set axis_gap 1.0
lassign [plan_rows [half_rows 1 a] $axis_gap] - half_height
set half_height [expr {max($half_height, $axis_gap + 2 * $input_pitch + 1.0)}]
lassign [plan_rows $loads_rows 0.0] loads_plan loads_top
set pin_gap 16.0
set side_axis(2) [expr {$loads_top + 2.0 + $half_height}]
set side_axis(1) [expr {$side_axis(2) + 2 * $half_height + $pin_gap}]
set pin_centre [expr {($side_axis(1) + $side_axis(2)) / 2.0}]
lassign [plan_rows $bias_rows [expr {$side_axis(1) + $half_height + 2.0}]] bias_plan rows_top

# ---------------------------------------------------------------- rows

load gm_out

set row_data {}
set rails {}

proc draw_row {plan} {
    global device_left row_data rails mirror_on mirror_axis
    set items [dict get $plan items]
    set tracks [dict get $plan tracks]
    set row_y [dict get $plan row_y]
    set row_top [dict get $plan row_top]
    set row_base [dict get $plan row_base]
    set row_name [dict get $plan name]
    set risers [dict create]
    set x $device_left
    set has_nmos 0
    set rail_net ""
    foreach item $items {
        if {[llength $item] in {6 7}} {
            # resistor turned along the row, one head on each side; a west one
            # sits between the first two tracks of its channel instead
            lassign $item name type w l end_a end_b where
            set length [expr {$l + 0.86}]
            if {$where eq "west"} {
                set rx [expr {$device_left - 2.0 - $length / 2.0}]
                set tail [lindex [dict keys $tracks] 1]
                set low [expr {[dict get $tracks $tail] + [width_of $tail] / 2.0}]
                set high [expr {[dict get $tracks $end_a] - [width_of $end_a] / 2.0}]
                set ry [expr {($low + $high) / 2.0}]
            } else {
                set x [expr {$x + $length / 2.0 + 3.0}]
                set rx $x
                set ry $row_y
            }
            set cell [device $type w $w l $l bar 0 guard 0]
            place $cell $name $rx $ry 90
            foreach net [list $end_a $end_b] sign {-1 1} {
                set hx [expr {$rx + $sign * ($l / 2.0 + 0.24)}]
                if {[is_supply $net]} {
                    stack $hx $ry 2 6 0.3
                    set rail_net $net
                } else {
                    set ty [dict get $tracks $net]
                    rect metal2 [expr {$hx - 0.2}] [expr {min($ty, $ry - 0.2)}] [expr {$hx + 0.2}] [expr {max($ty, $ry + 0.2)}]
                    stack $hx $ty 2 4 0.3
                    dict lappend risers $net $hx
                }
            }
            if {$where ne "west"} { set x [expr {$x + $length / 2.0 + 2.5}] }
            continue
        }
        lassign $item name type w l nf gate drain source body
        set pitch [expr {$l + 0.38}]
        set span [expr {$nf * $pitch}]
        set margin [expr {$type eq "sg13_lv_pmos" ? 2.0 : 0.8}]
        set x [expr {$x + max($span / 2.0, 1.2) + $margin + 1.2}]
        if {$type eq "sg13_lv_pmos"} {
            set m [mos $type $name $x $row_y $w $l $nf guard 1]
        } else {
            set m [mos $type $name $x $row_y $w $l $nf]
            set has_nmos 1
        }
        set d_strap [dict get $m drain]

        # Cover the kit's short diffusion metal2 and the lone upper gate pad on
        # narrow fingers, which alone fall under the Metal2 area and Via2 endcap rules.
        set finger [expr {double($w) / $nf}]
        if {$finger < 2.0 && ![dict get $m narrow]} {
            for {set i 0} {$i <= $nf} {incr i} {
                set fx [expr {[dict get $m left] + $i * $pitch}]
                set strap [expr {$i % 2 ? [dict get $m drain] : [dict get $m source]}]
                rect metal2 [expr {$fx - 0.15}] [lindex $strap 1] [expr {$fx + 0.15}] [lindex $strap 3]
            }
        }
        set top_pad [expr {$row_y + $finger / 2.0 + 0.22}]
        rect metal2 [expr {[dict get $m gate_x] - 0.5}] [expr {$top_pad - 0.15}] [expr {[dict get $m gate_x] + 0.1}] [expr {$top_pad + 0.15}]
        set s_strap [dict get $m source]
        set gx [dict get $m gate_x]
        set dx [expr {max($x + 0.9, $gx + 1.1)}]
        set sx [expr {min($x - 1.2, [dict get $m left] - 1.1)}]

        # straps reach the riser positions
        rect metal3 [expr {$sx - 0.5}] [lindex $s_strap 1] [lindex $s_strap 2] [lindex $s_strap 3]
        rect metal3 [lindex $d_strap 0] [lindex $d_strap 1] [expr {$dx + 0.5}] [lindex $d_strap 3]

        # gate down to its track
        set ty [dict get $tracks $gate]
        rect metal2 [expr {$gx - 0.5}] $ty [expr {$gx + 0.1}] [expr {[dict get $m gate_y] + 0.1}]
        stack [expr {$gx - 0.2}] $ty 2 4 0.3
        dict lappend risers $gate [expr {$gx - 0.2}]

        # drain and source tied together where the device is a capacitor or dummy
        if {$drain eq $source} {
            rect metal3 [expr {$dx - 0.5}] [lindex $d_strap 1] [expr {$dx + 0.5}] [lindex $s_strap 3]
        } else {
            set ty [dict get $tracks $drain]
            rect metal3 [expr {$dx - 0.5}] [expr {$ty - 0.3}] [expr {$dx + 0.5}] [lindex $d_strap 3]
            rect via3 [expr {$dx - 0.4}] [expr {$ty - 0.2}] [expr {$dx + 0.4}] [expr {$ty + 0.2}]
            dict lappend risers $drain $dx
        }

        # source to the rail above or down to its track
        set s_mid [expr {([lindex $s_strap 1] + [lindex $s_strap 3]) / 2.0}]
        if {[is_supply $source]} {
            set rail_net $source
            set left [expr {$sx}]
            set right [expr {[lindex $s_strap 2] - 0.6}]
            set count [expr {max(1, int(($right - $left) / 3.0) + 1)}]
            for {set k 0} {$k < $count} {incr k} {
                set px [expr {$count == 1 ? $left : $left + $k * ($right - $left) / ($count - 1)}]
                rect metal3 [expr {$px - 0.5}] [lindex $s_strap 1] [expr {$px + 0.5}] [lindex $s_strap 3]
                stack $px $s_mid 3 6 0.3
            }
        } else {
            set ty [dict get $tracks $source]
            stack $sx $s_mid 3 5 0.3
            rect metal5 [expr {$sx - 0.5}] $ty [expr {$sx + 0.5}] $s_mid
            stack $sx $ty 4 5 0.6
            dict lappend risers $source $sx
        }

        # pmos guard ring to its body: into the source strap, or up to the rail
        if {$type eq "sg13_lv_pmos"} {
            set ring [expr {$row_y + [dict get $m half]}]
            rect metal1 [expr {$x - 0.5}] [expr {$ring + 0.51}] [expr {$x + 0.5}] [expr {$ring + 1.2}]
            rect metal2 [expr {$x - 0.5}] [expr {$ring + 0.6}] [expr {$x + 0.5}] [expr {$ring + 1.2}]
            rect via1 [expr {$x - 0.3}] [expr {$ring + 0.7}] [expr {$x + 0.3}] [expr {$ring + 1.1}]
            if {$body eq $source} {
                if {[lindex $s_strap 2] < [lindex $d_strap 0]} {
                    # climb beside a side-by-side source strap, clear of the drain
                    rect metal3 [lindex $s_strap 0] [lindex $s_strap 1] [lindex $s_strap 2] [expr {$ring + 1.2}]
                    rect metal3 [lindex $s_strap 0] [expr {$ring + 0.6}] [expr {$x + 0.5}] [expr {$ring + 1.2}]
                } else {
                    rect metal3 [expr {$x - 0.5}] [lindex $s_strap 1] [expr {$x + 0.5}] [expr {$ring + 1.2}]
                }
                rect via2 [expr {$x - 0.3}] [expr {$ring + 0.7}] [expr {$x + 0.3}] [expr {$ring + 1.1}]
            } else {
                stack $x [expr {$ring + 1.9}] 2 6 0.6
                rect metal2 [expr {$x - 0.5}] [expr {$ring + 0.6}] [expr {$x + 0.5}] [expr {$ring + 2.4}]
                set rail_net $body
            }
            set x [expr {$x + max($span / 2.0, 1.2) + $margin + 1.2}]
        } else {
            set x [expr {$x + max($span / 2.0, 1.2) + $margin}]
        }
    }
    set right [expr {$x + 1.0}]

    # substrate ties above every nmos row, onto its vss rail
    if {$has_nmos} {
        set tie_y [expr {$row_top - 0.5}]
        ptap $device_left [expr {$tie_y - 0.4}] $right [expr {$tie_y + 0.4}]
        for {set tx [expr {$device_left + 2.0}]} {$tx < $right - 1.0} {set tx [expr {$tx + 12.0}]} {
            stack $tx $tie_y 1 6 0.3
        }
        set rail_net vss
    }
    if {$rail_net ne ""} {
        # Keep the rails of the input pair rows off their channel, because every
        # fF on a gate track adds almost fully to the input capacitance.
        if {[string match pair* $row_name]} { set row_base [expr {$row_y - 0.3}] }
        set y1 [my $row_base]
        set y2 [my [expr {$row_top + 0.4}]]
        lappend rails [list $row_name $rail_net [expr {min($y1, $y2)}] [expr {max($y1, $y2)}] $right]

        # TopMetal1 under the whole rail; TopVia2 sits low in the channel, clear of
        # every TopVia1, because Magic cannot stack the two cuts
        rect metal6 [expr {$device_left - 1.0}] $row_base $right [expr {$row_top + 0.4}]
        for {set vx [expr {$device_left + 1.0}]} {$vx < $right - 2.0} {set vx [expr {$vx + 5.0}]} {
            rect via6 $vx [expr {$row_base + 0.2}] [expr {$vx + 2.0}] [expr {$row_base + 2.2}]
        }
    }
    lappend row_data [list $row_name $tracks $risers $right $mirror_on $mirror_axis]
}

# input capacitors of one half and their wiring up to the gate tracks
set gate_wire [dict create]
proc draw_inputs {side bank axis tracks_n tracks_p} {
    global input_side input_pitch input_x input_half riser_x jog_x axis_gap gate_wire
    set cell [device cap_cmim w $input_side l $input_side]
    set far $axis
    foreach kind {n p} tracks [list $tracks_n $tracks_p] index {0 1} {
        set gate g${kind}${side}$bank
        set yc [expr {$axis + $axis_gap + $input_half + $index * $input_pitch}]
        place $cell C[string toupper $kind]${side}$bank $input_x $yc
        set far $yc

        # top plate west to the RF riser
        rect metal6 [expr {$input_x - $input_half + 1.2}] [expr {$yc - 1.0}] $riser_x [expr {$yc + 1.0}]
        stack $riser_x $yc 3 6 0.6

        # Land the bottom plate's tab level with the gate track where the plate
        # allows, so the jog to the track is short. The gate wire stays at
        # minimum width, because every fF on it reaches the RF node.
        set gy [dict get $tracks $gate]
        set tab_y [expr {min(max($gy, $yc - $input_half + 1.2), $yc + $input_half - 1.2)}]
        set tab [expr {$input_x + $input_half + 2.4}]
        rect metal5 [expr {$input_x + $input_half - 1.0}] [expr {$tab_y - 1.0}] [expr {$tab + 0.5}] [expr {$tab_y + 1.0}]
        stack $tab $tab_y 2 5 0.6
        set jx [dict get $jog_x $kind jog]
        rect metal2 $tab [expr {$tab_y - 0.15}] [expr {$jx + 0.15}] [expr {$tab_y + 0.15}]
        if {abs($tab_y - $gy) > 0.01} {
            rect metal3 [expr {$jx - 0.15}] [expr {min($tab_y, $gy) - 0.15}] [expr {$jx + 0.15}] [expr {max($tab_y, $gy) + 0.15}]
            stack $jx $tab_y 2 3 0.3
            stack $jx $gy 3 4 0.3
        } else {
            stack $jx $gy 2 4 0.3
        }
        dict incr gate_wire $gate 0
        dict set gate_wire $gate [expr {[dict get $gate_wire $gate] + $jx - $tab + abs($tab_y - $gy)}]
    }

    # RF riser from next to the axis up to the farther capacitor
    set low [expr {$axis + 1.75}]
    rect metal3 [expr {$riser_x - 0.3}] $low [expr {$riser_x + 0.3}] $far
    stack $riser_x $low 3 4 0.3
    return [expr {$far - $low}]
}

# Draw each side: bank A's half as listed, then bank B's half mirrored about the
# axis with every net swapped for its twin.
set rf_riser [dict create]
foreach side {1 2} {
    set axis $side_axis($side)
    set mirror_axis $axis
    foreach bank {a b} {
        set mirror_on [expr {$bank eq "b"}]
        lassign [plan_rows [half_rows $side $bank] [expr {$axis + $axis_gap}]] plans
        foreach plan $plans { draw_row $plan }
        set tracks_n [dict get [lindex $plans 0] tracks]
        set tracks_p [dict get [lindex $plans 1] tracks]
        set side_tracks($side,$bank,n) $tracks_n
        set side_tracks($side,$bank,p) $tracks_p
        dict set rf_riser $side$bank [draw_inputs $side $bank $axis $tracks_n $tracks_p]
    }
    set mirror_on 0
}
foreach plan [concat $loads_plan $bias_plan] { draw_row $plan }

set devices_right 0.0
foreach row $row_data { set devices_right [expr {max($devices_right, [lindex $row 3])}] }

# ---------------------------------------------------------------- crossings

# Each gate net joins its track in bank A's half to its track in bank B's half.
# The two nets of a pair cross the axis side by side, the only place where the
# halves are not exact mirror images.
foreach side {1 2} {
    set axis $side_axis($side)
    foreach kind {n p} {
        foreach bank {a b} {
            set gate g${kind}${side}$bank
            set twin g${kind}${side}[other $bank]
            # its own track above the axis in A's half, or below it in B's half
            set own_offset [expr {[dict get $side_tracks($side,a,$kind) g${kind}${side}a] - $axis}]
            set twin_offset [expr {[dict get $side_tracks($side,a,$kind) g${kind}${side}b] - $axis}]
            if {$bank eq "a"} {
                set y1 [expr {$axis + $own_offset}]
                set y2 [expr {$axis - $twin_offset}]
            } else {
                set y1 [expr {$axis + $twin_offset}]
                set y2 [expr {$axis - $own_offset}]
            }
            set cx [dict get $jog_x $kind cross_$bank]
            rect metal3 [expr {$cx - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {$cx + 0.15}] [expr {max($y1, $y2) + 0.15}]
            stack $cx $y1 3 4 0.3
            stack $cx $y2 3 4 0.3
            dict set gate_wire $gate [expr {[dict get $gate_wire $gate] + abs($y1 - $y2)}]
        }
    }
}

# ---------------------------------------------------------------- spines

# every net in more than one channel, or leaving the rows, gets a metal5 spine
# east of the rows; gate nets stay west
set external {xp xn nbias en_bias}
set channels [dict create]
foreach row $row_data {
    lassign $row row_name tracks risers right flip axis
    set mirror_on $flip
    set mirror_axis $axis
    dict for {net ty} $tracks { dict lappend channels $net [my $ty] }
}
set mirror_on 0
# The output and tail spines run just east of the side rows, under the longer
# bias rows, and the bias spines east of every row.
set side_right 0.0
foreach row $row_data {
    if {![string match bias* [lindex $row 0]]} { set side_right [expr {max($side_right, [lindex $row 3])}] }
}
set spine_order {xp xn tn1 tn2 tp1 tp2 vbn vbp pb cm sbn sbp enb en_bias nbias}
set spine_x [dict create]
# 3.5 um keeps the TopMetal1 tabs of xp and xn clear of the row rails (TM1.b)
set sx [expr {$side_right + 3.5}]
proc spine_width {net} { return [expr {$net in {xp xn} || [is_tail $net] ? 1.0 : [width_of $net]}] }
foreach net $spine_order {
    if {$net eq "vbn"} { set sx [expr {max($sx, $devices_right + 2.0)}] }
    if {![dict exists $channels $net]} { continue }
    if {[llength [dict get $channels $net]] < 2 && $net ni $external} { continue }
    set w [spine_width $net]
    dict set spine_x $net [expr {$sx + $w / 2.0}]
    set sx [expr {$sx + $w + ($net eq "xp" ? 5.0 : $net eq "xn" ? 9.0 : 1.2)}]
}
set spines_right $sx

# Tracks run from their first riser to their spine. In each half the gate track
# of the half's own bank starts at its capacitor jog, and the twin's track at
# the first crossing.
foreach row $row_data {
    lassign $row row_name tracks risers right flip axis
    set mirror_on $flip
    set mirror_axis $axis
    set bank [expr {$flip ? "b" : "a"}]
    dict for {net ty} $tracks {
        set w [width_of $net]
        set xs [dict get $risers $net]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.6}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.6}]
        if {[dict exists $spine_x $net]} { set x2 [expr {[dict get $spine_x $net] + 0.6}] }
        if {$net in $gate_nets} {
            set kind [string index $net 1]
            if {[string index $net 3] eq $bank} {
                set x1 [expr {[dict get $jog_x $kind jog] - 0.4}]
            } else {
                set x1 [expr {[dict get $jog_x $kind cross_a] - 0.4}]
            }
            dict set gate_wire $net [expr {[dict get $gate_wire $net] + $x2 - $x1}]
        }
        rect metal4 $x1 [expr {$ty - $w / 2.0}] $x2 [expr {$ty + $w / 2.0}]
    }
}
set mirror_on 0

dict for {net x} $spine_x {
    set w [spine_width $net]
    set ys [dict get $channels $net]
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    if {$net in {nbias en_bias}} { set y1 0.0 }
    if {$net in {xp xn}} { set y1 [expr {$y1 - 1.0}] }
    rect metal5 [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
    foreach ty $ys { stack $x $ty 4 5 [expr {min($w, 0.6)}] }
}
foreach net {nbias en_bias} {
    port_label $net 5 [expr {[dict get $spine_x $net] - 0.25}] 0.0 [expr {[dict get $spine_x $net] + 0.25}] 1.0
}

# ---------------------------------------------------------------- supplies

# TopMetal2 rails over the rows: vss west to its spine, vdd east to its spine
set vdd_x [expr {$spines_right + 2.0 + $supply_width / 2.0}]
set vss_rails {}
set vdd_rails {}
foreach rail $rails {
    lassign $rail row_name net y1 y2 right
    if {$net eq "vss"} {
        rect metal7 [expr {$vss_x - $supply_width / 2.0}] $y1 $right $y2
        lappend vss_rails [list $row_name $y1 $y2 [expr {$right - $vss_x}]]
    } else {
        rect metal7 $device_left $y1 [expr {$vdd_x + $supply_width / 2.0}] $y2
        lappend vdd_rails [list $row_name $y1 $y2 [expr {$vdd_x - $device_left}]]
    }
}
set vss_top [tcl::mathfunc::max {*}[lmap rail $vss_rails {lindex $rail 2}]]
set vdd_bottom [tcl::mathfunc::min {*}[lmap rail $vdd_rails {lindex $rail 1}]]
rect metal7 [expr {$vss_x - $supply_width / 2.0}] 0.0 [expr {$vss_x + $supply_width / 2.0}] $vss_top
rect metal7 [expr {$vdd_x - $supply_width / 2.0}] $vdd_bottom [expr {$vdd_x + $supply_width / 2.0}] $rows_top
port_label vss 7 [expr {$vss_x - $supply_width / 2.0}] 0.0 [expr {$vss_x + $supply_width / 2.0}] 2.0
port_label vdd 7 [expr {$vdd_x - $supply_width / 2.0}] [expr {$rows_top - 2.0}] [expr {$vdd_x + $supply_width / 2.0}] $rows_top

# ---------------------------------------------------------------- input pins

# The pins sit on the west edge in the core's order at 3.5 um pitch, midway
# between the sides. Each pair steps from its axis to its pins with its A and B
# turns 8 um apart, so both routes have the same length and face each other only
# where they must.
set pin_y [dict create \
    ina_p [expr {$pin_centre + 5.25}] inb_p [expr {$pin_centre + 1.75}] \
    ina_n [expr {$pin_centre - 1.75}] inb_n [expr {$pin_centre - 5.25}]]
set pair_squares [dict create]
foreach side {1 2} suffix {p n} {
    set axis $side_axis($side)
    # the wire nearer the pins turns first
    if {$side == 1} {
        set turn_x {a 2.0 b 10.0}
    } else {
        set turn_x {a 10.0 b 2.0}
    }
    foreach bank {a b} sign {1 -1} {
        set net in${bank}_$suffix
        set py [dict get $pin_y $net]
        set ay [expr {$axis + $sign * 1.75}]
        set tx [dict get $turn_x $bank]
        rect metal4 0.0 [expr {$py - $route_width / 2.0}] [expr {$tx + 0.3}] [expr {$py + $route_width / 2.0}]
        rect metal3 [expr {$tx - 0.3}] [expr {min($py, $ay) - 0.3}] [expr {$tx + 0.3}] [expr {max($py, $ay) + 0.3}]
        rect metal4 [expr {$tx - 0.3}] [expr {$ay - $route_width / 2.0}] [expr {$riser_x + 0.3}] [expr {$ay + $route_width / 2.0}]
        stack $tx $py 3 4 0.3
        stack $tx $ay 3 4 0.3
        port_label $net 4 0.0 [expr {$py - $route_width / 2.0}] 1.0 [expr {$py + $route_width / 2.0}]
        set length [expr {$riser_x + abs($ay - $py) + [dict get $rf_riser $side$bank]}]
        dict set pair_squares $net [expr {$length / $route_width}]
    }
}

# ---------------------------------------------------------------- output capacitors

# top plates on xp and xn, bottom plates to out_p and out_n at the east edge
set output_side 28.85
set output_pitch 32.6
set output_cell [device cap_cmim w $output_side l $output_side]
set output_half [expr {$output_side / 2.0 + 0.6}]
set output_x [expr {$vdd_x + $supply_width / 2.0 + 8.0 + $output_half}]
set east [expr {$output_x + $output_pitch + $output_half + 4.0}]
foreach {net port base} [list xp out_p [expr {$rows_top / 2.0 + 4.0}] xn out_n [expr {$rows_top / 2.0 - 4.0 - 2 * $output_pitch}]] {
    for {set i 0} {$i < 2} {incr i} {
        for {set j 0} {$j < 2} {incr j} {
            set xc [expr {$output_x + $i * $output_pitch}]
            set yc [expr {$base + $output_half + $j * $output_pitch}]
            place $output_cell CO${port}_$i$j $xc $yc
        }
    }
    set y1 [expr {$base + $output_half}]
    set y2 [expr {$y1 + $output_pitch}]
    set x1 $output_x
    set x2 [expr {$output_x + $output_pitch}]
    # join the top plates on TopMetal1 and the bottom plates on metal5
    rect metal6 [expr {$x1 - 1.0}] $y1 [expr {$x2 + 1.0}] $y2
    rect metal6 $x1 [expr {$y1 - 1.0}] $x2 [expr {$y2 + 1.0}]
    rect metal5 [expr {$x1 + $output_half - 1.0}] [expr {$y1 - $output_half + 1.0}] [expr {$x2 - $output_half + 1.0}] [expr {$y2 + $output_half - 1.0}]
    rect metal5 [expr {$x1 - $output_half + 1.0}] [expr {$y1 + $output_half - 1.0}] [expr {$x2 + $output_half - 1.0}] [expr {$y2 - $output_half + 1.0}]

    # xp or xn from its spine on TopMetal1, over the other spines, to the lower west unit
    set ym [expr {($y1 + $y2) / 2.0}]
    set spine [dict get $spine_x $net]
    rect metal6 [expr {$spine - 0.9}] [expr {$y1 - 1.0}] [expr {$x1 - $output_half + 1.2}] [expr {$y1 + 1.0}]
    stack $spine $y1 5 6 0.6
    set ys [dict get $channels $net]
    set reach_low [expr {min($y1, [tcl::mathfunc::min {*}$ys])}]
    set reach_high [expr {max($y1, [tcl::mathfunc::max {*}$ys])}]
    rect metal5 [expr {$spine - 0.5}] $reach_low [expr {$spine + 0.5}] $reach_high

    # output pin on the bottom plates' metal5
    set east_plate [expr {$x2 + $output_half - 1.0}]
    rect metal5 $east_plate [expr {$ym - 1.0}] $east [expr {$ym + 1.0}]
    port_label $port 5 [expr {$east - 1.0}] [expr {$ym - 1.0}] $east [expr {$ym + 1.0}]
}

# ---------------------------------------------------------------- report

paint_vias
set mim [expr {8 * $input_side ** 2 + 8 * $output_side ** 2}]
puts [format "gm_out mim_um2 %.0f" $mim]

# each supply route: its spine from the pin, then its rail to the far end of the row
foreach {net rail_list spine_from} [list vss $vss_rails 0.0 vdd $vdd_rails $rows_top] {
    foreach rail $rail_list {
        lassign $rail row_name y1 y2 length
        if {[string match pair* $row_name] || [string match loads* $row_name]} { continue }
        set spine_squares [expr {abs(($y1 + $y2) / 2.0 - $spine_from) / $supply_width}]
        set rail_squares [expr {$length / ($y2 - $y1)}]
        set current [expr {[string match tail* $row_name] ? $half_tail_current : $bias_current}]
        set drop [expr {$sheet(7) * ($spine_squares * $supply_current + $rail_squares * $current)}]
        puts [format "route %s %s squares %.2f current_ma %.3f drop_mv %.4f" $net $row_name \
            [expr {$spine_squares + $rail_squares}] $current $drop]
    }
}
foreach side {p n} {
    puts [format "pair input_%s ina_%s squares %.2f inb_%s squares %.2f" $side \
        $side [dict get $pair_squares ina_$side] $side [dict get $pair_squares inb_$side]]
}
foreach {a b} {gn1a gn1b gp1a gp1b gn2a gn2b gp2a gp2b} {
    puts [format "pair gate_%s %s wire_um %.1f %s wire_um %.1f" [string range $a 0 2] $a [dict get $gate_wire $a] $b [dict get $gate_wire $b]]
}
dict for {net y} $pin_y { puts [format "gm_out pin %s x 0.0 y %.2f" $net $y] }

set gds [file join $out gm_out.gds]
gds write $gds

# Magic writes rppd and rhigh without EXTBlock and rhigh without nSD, and reads
# neither back as a resistor, so both are added in each resistor cell over its
# poly, grown by 0.18 um as the kit's rules draw them.
set script {
import sys
import klayout.db as db
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
extblock = layout.layer(111, 0)
nsd = layout.layer(7, 0)
poly = layout.layer(5, 0)
marked = 0
for cell in layout.each_cell():
    kind = cell.name.split("_")[0]
    if kind not in ("rhigh", "rppd"):
        continue
    body = db.Region(cell.shapes(poly)).bbox().enlarged(180, 180)
    cell.shapes(extblock).insert(body)
    if kind == "rhigh":
        cell.shapes(nsd).insert(body)
    marked += 1

# Flatten the kit cells into the top cell, without their own labels, because
# Magic's hierarchical extraction drops part of their substrate capacitance and
# leaves mirrored gates up to 1.4 fF apart, depending on where its 7 um squares fall.
top = layout.top_cell()
for cell in layout.each_cell():
    if cell.cell_index() == top.cell_index():
        continue
    for index in layout.layer_indexes():
        shapes = cell.shapes(index)
        for text in list(shapes.each(db.Shapes.STexts)):
            shapes.erase(text)
top.flatten(-1, True)
layout.write(path)
box = top.dbbox()
print(f"gm_out size {box.width():.1f} x {box.height():.1f} um, {marked} resistor cells marked")
}
puts [exec python3 -c $script $gds]
quit -noprompt
