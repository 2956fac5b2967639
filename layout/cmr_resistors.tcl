# cmr degeneration resistor array

namespace eval resistor_array {
    # Ask the generator for the extracted length. It draws l - 0.16 um and
    # Magic adds 0.16 um back, so 20 segments extract to L = 4232 um.
    variable segment_length 211.6
    variable segment_width 1.41
    variable segments 20
    variable order {A B C D D C B A}
    variable pitch 1.89
    variable ring_width 0.5
    variable ring_gap 0.6
    variable track_width 0.5
    variable track_pitch 1.0
    variable track_gap 0.5
    variable stub_width 0.5
    variable via_size 0.26
    variable contact_size 0.17
    variable contact_inset 0.3

    # Measure the segment heads from the segment centre
    variable segment_half_height 107.88
    variable head_inner 105.745
    variable head_outer 106.85
}

proc resistor_array::paint_box {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc resistor_array::round {args} {
    lmap value $args {expr {double(round($value * 1000)) / 1000}}
}

proc resistor_array::square {layer x y size} {
    set half [expr {$size / 2.0}]
    paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc resistor_array::ring {width height} {
    variable ring_width
    variable contact_size
    variable contact_inset

    set middle [expr {$ring_width / 2.0}]
    set half [expr {$contact_size / 2.0}]
    # Paint the sides
    set sides [list \
        [list 0 0 $width $ring_width] \
        [list 0 [expr {$height - $ring_width}] $width $height] \
        [list 0 0 $ring_width $height] \
        [list [expr {$width - $ring_width}] 0 $width $height]]
    foreach side $sides {
        lassign $side x1 y1 x2 y2
        foreach layer {psd li m1} {
            paint_box $layer $x1 $y1 $x2 $y2
        }
    }

    # Stop the contact strips short of the corners
    set low [expr {$ring_width + $contact_inset}]
    set right [expr {$width - $low}]
    set top [expr {$height - $low}]
    set xmid [expr {$width - $middle}]
    set ymid [expr {$height - $middle}]
    foreach layer {psc mcon} {
        paint_box $layer $low [expr {$middle - $half}] $right [expr {$middle + $half}]
        paint_box $layer $low [expr {$ymid - $half}] $right [expr {$ymid + $half}]
        paint_box $layer [expr {$middle - $half}] $low [expr {$middle + $half}] $top
        paint_box $layer [expr {$xmid - $half}] $low [expr {$xmid + $half}] $top
    }
}

proc draw_resistor_array {cellname} {
    global resistor_array_info
    namespace upvar resistor_array \
        segment_length segment_length segment_width segment_width \
        segments segments order order pitch pitch \
        ring_width ring_width ring_gap ring_gap \
        track_width track_width track_pitch track_pitch track_gap track_gap \
        stub_width stub_width via_size via_size \
        segment_half_height segment_half_height \
        head_inner head_inner head_outer head_outer

    set names {A B C D}
    set columns [expr {$segments * [llength $names] + 2}]
    set tracks [llength $names]
    set band [expr {$track_gap + $tracks * $track_pitch}]

    # Size the array
    set first [expr {$ring_width + $ring_gap + $segment_width / 2.0}]
    set width [expr {2 * $first + ($columns - 1) * $pitch}]
    set bottom [expr {$ring_width + $band + $track_gap}]
    set centre [expr {$bottom + $segment_half_height}]
    set top [expr {$centre + $segment_half_height}]
    set height [expr {$top + $band + $track_gap + $ring_width}]

    # Assign columns, with a dummy at each end
    set owner [list dummy]
    for {set index 0} {$index < $segments * [llength $names]} {incr index} {
        lappend owner [lindex $order [expr {$index % [llength $order]}]]
    }
    lappend owner dummy
    foreach name $names {
        set chain($name) {}
    }
    for {set column 0} {$column < $columns} {incr column} {
        set name [lindex $owner $column]
        if {$name ne "dummy"} {
            lappend chain($name) $column
        }
    }

    set previous [cellname list window]
    load $cellname

    # Place the segments
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 segment_0 \
        w $segment_width l $segment_length nx 1 m 1 guard 0
    select cell segment_0
    set segment_cell [lindex [cellname list children $cellname] 0]
    delete
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$first + $column * $pitch}]
        box [format %.3fum $x] [format %.3fum $centre] [format %.3fum $x] [format %.3fum $centre]
        getcell $segment_cell child 0 0
        identify segment_$column
    }

    # Draw the guard ring
    resistor_array::ring $width $height

    # Tie the dummy heads to the ring
    foreach column [list 0 [expr {$columns - 1}]] {
        set x [expr {$first + $column * $pitch}]
        if {$column == 0} {
            set x1 0
            set x2 [expr {$x + $stub_width / 2.0}]
        } else {
            set x1 [expr {$x - $stub_width / 2.0}]
            set x2 $width
        }
        resistor_array::paint_box m1 $x1 [expr {$centre + $head_inner}] $x2 [expr {$centre + $head_outer}]
        resistor_array::paint_box m1 $x1 [expr {$centre - $head_outer}] $x2 [expr {$centre - $head_inner}]
    }

    # Link each resistor on its own tracks
    set pins {}
    set half_stub [expr {$stub_width / 2.0}]
    set half_track [expr {$track_width / 2.0}]
    foreach name $names row {0 1 2 3} {
        set upper [expr {$top + $track_gap + $row * $track_pitch + $track_pitch / 2.0}]
        set lower [expr {$bottom - $track_gap - $row * $track_pitch - $track_pitch / 2.0}]
        set columns_used $chain($name)
        set count [llength $columns_used]
        for {set index 0} {$index < $count} {incr index} {
            set x [expr {$first + [lindex $columns_used $index] * $pitch}]

            # Run stubs from both heads to the tracks
            resistor_array::paint_box m1 [expr {$x - $half_stub}] [expr {$centre + $head_inner}] \
                [expr {$x + $half_stub}] [expr {$upper + $half_stub}]
            resistor_array::square via1 $x $upper $via_size
            resistor_array::paint_box m1 [expr {$x - $half_stub}] [expr {$lower - $half_stub}] \
                [expr {$x + $half_stub}] [expr {$centre - $head_inner}]
            resistor_array::square via1 $x $lower $via_size

            # Link at the top after even segments, at the bottom after odd ones
            if {$index + 1 < $count} {
                set next [expr {$first + [lindex $columns_used [expr {$index + 1}]] * $pitch}]
                set y [expr {$index % 2 == 0 ? $upper : $lower}]
                resistor_array::paint_box m2 [expr {$x - $half_track}] [expr {$y - $half_track}] \
                    [expr {$next + $half_track}] [expr {$y + $half_track}]
            }

            # Drop the terminals to the bottom edge
            if {$index == 0 || $index == $count - 1} {
                set pin $name[expr {$index == 0 ? 0 : 1}]
                resistor_array::paint_box m2 [expr {$x - $half_track}] 0 \
                    [expr {$x + $half_track}] [expr {$lower + $half_track}]
                dict set pins $pin [resistor_array::round \
                    [expr {$x - $half_track}] 0 [expr {$x + $half_track}] $ring_width]
            }
        }
    }

    # Keep the VSS label on the left side, clear of the terminal labels
    dict set pins VSS [resistor_array::round 0 0 $ring_width $height]

    # Label the pins
    set index 1
    foreach pin {A0 A1 B0 B1 C0 C1 D0 D1 VSS} {
        lassign [dict get $pins $pin] x1 y1 x2 y2
        box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
        set layer [expr {$pin eq "VSS" ? "m1" : "m2"}]
        label $pin c $layer
        select area label
        port make $index
        incr index
        select clear
    }

    if {$previous ne "" && $previous ne "(UNNAMED)"} {
        load $previous
    }
    set info [dict create pins $pins bbox [resistor_array::round 0 0 $width $height] \
        segment $segment_cell]
    dict set resistor_array_info $cellname $info
    return $info
}
