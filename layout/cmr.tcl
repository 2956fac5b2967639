# Rejection amplifier core

set here [file dirname [file normalize [info script]]]
source [file join $here cmr_resistors.tcl]

# Every device sits in a row with a wiring channel below it. A terminal drops
# on metal2 to its net's metal3 track in that channel, and a net that reaches
# more than one channel, or leaves the cell, climbs a metal4 spine on the right.
set track_pitch 2.0
set spine_pitch 2.4
set device_gap 2.0

set ports {AVDD VSS VREF IN1 IN2 OUT1 OUT2 IB OUT3 S3 S3B DEM DEMB}
set probes {SN1 SN2 SN3 SP1 SP2 SP3 OA OB}

# The output devices are single fingers placed symmetrically about their
# reference, because the kit's mismatch model spreads half-width fingers more
# than one whole finger.
# Rows from the bottom up: name, then devices as
# {name type w l nf source drain gate body}, caps as {name cap top bottom}.
# The rows sit against the spines, with the high-impedance nodes of the
# signal path nearest to them, to keep their wiring short.
set rows {
    resistors {
        {RESN array cmr_resn {A0 SN1 A1 VSS B0 SN2 B1 VSS C0 SN3 C1 EN3 D0 NS2 D1 VSS}}
        {RESP array cmr_resp {A0 SP1 A1 AVDD B0 SP2 B1 AVDD C0 SP3 C1 EP3 D0 PS2 D1 AVDD}}
    }
    poutput {
        {MPDUMMYL p 17.5 12.25 1 AVDD AVDD AVDD AVDD}
        {MPO3 p 17.5 12.25 1 SP3 O3 VP AVDD}
        {MPO1 p 17.5 12.25 1 SP1 OA VP AVDD}
        {MPOR p 17.5 12.25 1 PS2 PS1 PS1 AVDD}
        {MPO2 p 17.5 12.25 1 SP2 OB VP AVDD}
        {MPDUMMYR p 17.5 12.25 1 AVDD AVDD AVDD AVDD}
    }
    noutput {
        {MNDUMMYL n 7 8.75 1 VSS VSS VSS VSS}
        {MNO3 n 7 8.75 1 SN3 O3 VN VSS}
        {MNO1 n 7 8.75 1 SN1 OA VN VSS}
        {MNOR n 7 8.75 1 NS2 NS1 NS1 VSS}
        {MNO2 n 7 8.75 1 SN2 OB VN VSS}
        {MNDUMMYR n 7 8.75 1 VSS VSS VSS VSS}
    }
    exchange {
        {MNXA1 n 0.42 2 1 OUT1 OA DEM VSS}
        {MNXB1 n 0.42 2 1 OUT2 OB DEM VSS}
        {MNXB2 n 0.42 2 1 OUT1 OB DEMB VSS}
        {MNXA2 n 0.42 2 1 OUT2 OA DEMB VSS}
        {MPXA1 p 0.84 1 1 OUT1 OA DEMB AVDD}
        {MPXB1 p 0.84 1 1 OUT2 OB DEMB AVDD}
        {MPXB2 p 0.84 1 1 OUT1 OB DEM AVDD}
        {MPXA2 p 0.84 1 1 OUT2 OA DEM AVDD}
    }
    nfold {
        {MNCD1 n 1 20 1 VCN1 VCN VCN VSS}
        {MNCD2 n 1 20 1 VSS VCN1 VCN VSS}
        {MNEN3 n 1 0.5 1 VSS EN3 S3 VSS}
        {MNSW3 n 1 0.5 1 OUT3 O3 S3 VSS}
        {MNLOSSI n 1 2 1 VSS LOSSP LOSSN VSS}
        {MN8R n 4 8 1 NS1 VBN VBN VSS}
        {MNCLAMP n 0.42 2 1 VSS VN LOSSN VSS}
        {MN6 n 16 8 1 NB NA VBN VSS}
        {MN8 n 16 8 1 VN VP VBN VSS}
        {MNC1 n 10 2 1 FOLDL NB VCN VSS}
        {MNC2 n 10 2 1 FOLDR VN VCN VSS}
    }
    pinput {
        {MPDUMMY1L p 10 2 1 TAIL1 TAIL1 TAIL1 TAIL1}
        {MI1A p 10 2 2 TAIL1 FOLDL IN1 TAIL1}
        {MR1A p 10 2 2 TAIL1 FOLDR VREF TAIL1}
        {MR1B p 10 2 2 TAIL1 FOLDR VREF TAIL1}
        {MI1B p 10 2 2 TAIL1 FOLDL IN1 TAIL1}
        {MPDUMMY1R p 10 2 1 TAIL1 TAIL1 TAIL1 TAIL1}
        {MPDUMMY2L p 10 2 1 TAIL2 TAIL2 TAIL2 TAIL2}
        {MI2A p 10 2 2 TAIL2 FOLDL IN2 TAIL2}
        {MR2A p 10 2 2 TAIL2 FOLDR VREF TAIL2}
        {MR2B p 10 2 2 TAIL2 FOLDR VREF TAIL2}
        {MI2B p 10 2 2 TAIL2 FOLDL IN2 TAIL2}
        {MPDUMMY2R p 10 2 1 TAIL2 TAIL2 TAIL2 TAIL2}
        {MP7R p 4 8 1 PS1 VBP VBP AVDD}
        {MPCLAMP p 0.42 2 1 AVDD VP LOSSP AVDD}
        {MPT3 p 8 6 1 AVDD TPL NA AVDD}
        {MPT4 p 8 6 1 AVDD TPR NA AVDD}
        {MPC1 p 10 2 1 TPL NA VCP AVDD}
        {MPC2 p 10 2 1 TPR VP VCP AVDD}
        {MP5 p 16 8 1 NA NB VBP AVDD}
        {MP7 p 16 8 1 VP VN VBP AVDD}
        {XCC1 cap FOLDR OUT1}
        {XCC2 cap FOLDR OUT2}
        {XCC3 cap TPR OUT1}
        {XCC4 cap TPR OUT2}
    }
    nmirror_a {
        {MNB0 n 4 8 8 VSS NBIAS NBIAS VSS}
        {MNR n 4 8 1 VSS VBP NBIAS VSS}
        {MNC n 4 8 1 VSS VCP NBIAS VSS}
        {MNB1A n 4 8 13 VSS FOLDL NBIAS VSS}
        {MNB2A n 4 8 13 VSS FOLDR NBIAS VSS}
    }
    nmirror_b {
        {MNLOSS n 4 8 4 VSS LOSSN NBIAS VSS}
        {MNB2B n 4 8 13 VSS FOLDR NBIAS VSS}
        {MNB1B n 4 8 13 VSS FOLDL NBIAS VSS}
    }
    pmirror_a {
        {MPB0 p 4 8 4 AVDD IB IB AVDD}
        {MPN p 4 8 8 AVDD NBIAS IB AVDD}
        {MPR p 4 8 1 AVDD VBN IB AVDD}
        {MPT1A p 4 8 10 AVDD TAIL1 IB AVDD}
        {MPT2A p 4 8 10 AVDD TAIL2 IB AVDD}
    }
    pmirror_b {
        {MPC p 4 8 1 AVDD VCN IB AVDD}
        {MPLOSS p 4 8 1 AVDD LOSSP IB AVDD}
        {MPT2B p 4 8 11 AVDD TAIL2 IB AVDD}
        {MPT1B p 4 8 11 AVDD TAIL1 IB AVDD}
    }
    pbias {
        {MPCD1 p 1 20 1 VCP1 VCP VCP AVDD}
        {MPCD2 p 1 20 1 AVDD VCP1 VCP AVDD}
        {MPWK1 p 0.42 20 1 AVDD WK1 VREF AVDD}
        {MPWK2 p 0.42 20 1 WK1 WK2 VREF AVDD}
        {MPWK3 p 0.42 20 1 WK2 WK3 VREF AVDD}
        {MPWK4 p 0.42 20 1 WK3 WK4 VREF AVDD}
        {MPWK5 p 0.42 20 1 WK4 WK5 VREF AVDD}
        {MPWK6 p 0.42 20 1 WK5 LOSSN VREF AVDD}
        {MPEN3 p 3 0.5 1 AVDD EP3 S3B AVDD}
        {MPSW3 p 1 0.5 1 OUT3 O3 S3B AVDD}
    }
}

# Spines nearest to the rows first. The DEM phases end right after the
# high-impedance nodes, so no branch node runs beside them on its way to its
# own spine.
set close_nets {FOLDR FOLDL VP VN TPR TPL NA NB DEM DEMB}

# Tracks of the exchange channel, top first. A branch node that couples more
# to one DEM phase than the other takes a kick at each edge and carries it to
# the electrode it joins next, which pumps one electrode against the other.
# Both phases take the top tracks, so every gate stub is short and runs beside
# an OA stub exactly as long as beside an OB stub.
set track_order {exchange {DEM DEMB VSS OA OUT1 OUT2 OB AVDD}}

# Geometry helpers in um on the 5 nm grid
proc q {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1_at {x y} {
    square metal1 $x $y 0.2
    square metal2 $x $y 0.2
    square via1 $x $y 0.13
}

proc via2_at {x y} {
    square metal2 $x $y 0.225
    square metal3 $x $y 0.17
    square via2 $x $y 0.14
}

proc via3_at {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.17}] [expr {$x + 0.25}] [expr {$y + 0.17}]
    square metal4 $x $y 0.3
    square via3 $x $y 0.16
}

# Place a generated cell with its lower-left corner at x base; return its size
proc place {name x base generator args} {
    box 0 0 0 0
    magic::gencell $generator $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set width [expr {($x2 - $x1) * 0.005}]
    set height [expr {($y2 - $y1) * 0.005}]
    move to [q $x]um [q $base]um
    select clear
    return [list $width $height]
}

# Record a terminal that drops to the channel below its row
proc stub {x y net} {
    global row_stubs
    lappend row_stubs [list [q $x] [q $y] $net]
}

# Draw one transistor and its terminal vias; return its width
proc transistor {spec x base} {
    lassign $spec name type w l nf source drain gate body
    lassign [place $name $x $base sky130::sky130_fd_pr__${type}fet_g5v0d10v5 \
                 w $w l $l nf $nf m 1 guard 1 viagb 100] width height
    set cx [expr {$x + $width / 2.0}]
    set cy [expr {$base + $height / 2.0}]

    # offsets of the gate bar and the guard ring below the diffusion
    set pitch [expr {$l + 0.29}]
    if {$type eq "n"} {set gate_gap 0.16; set ring_gap 0.88} else {set gate_gap 0.205; set ring_gap 0.925}
    set gate_y [expr {$cy - $w / 2.0 - $gate_gap - 0.115}]
    set ring_y [expr {$cy - $w / 2.0 - $ring_gap - 0.085}]
    set first [expr {$cx - $nf * $pitch / 2.0}]
    set last [expr {$cx + $nf * $pitch / 2.0}]

    # source and drain strips alternate
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$first + $i * $pitch}]
        set sy [expr {$cy - $w / 2.0 + 0.2}]
        via1_at $sx $sy
        stub $sx $sy [expr {$i % 2 ? $drain : $source}]
    }

    # join the gate contacts below the channel and take them out on the right
    set gx [expr {$last + 0.7}]
    rect metal1 [expr {$first + 0.165}] [expr {$gate_y - 0.115}] [expr {$gx + 0.2}] [expr {$gate_y + 0.115}]
    via1_at $gx $gate_y
    stub $gx $gate_y $gate

    # body from the guard ring on the left
    set bx [expr {$first - 0.6}]
    via1_at $bx $ring_y
    stub $bx $ring_y $body
    return $width
}

# Draw one MIM capacitor with tabs for both plates; return its width
proc capacitor {spec x base} {
    lassign $spec name kind top bottom
    set lift 4.5
    lassign [place $name $x [expr {$base + $lift}] sky130::sky130_fd_pr__cap_mim_m3_1 \
                 w 5 l 5 nx 1 ny 1] width height
    set cx [expr {$x + $width / 2.0}]
    set cy [expr {$base + $lift + $height / 2.0}]
    set plate_bottom [expr {$cy - $height / 2.0}]

    # bottom plate tab on metal3
    set bx [expr {$cx + $width / 2.0 - 0.3}]
    set by [expr {$plate_bottom - 0.6}]
    rect metal3 [expr {$bx - 0.25}] [expr {$by - 0.25}] [expr {$bx + 0.25}] [expr {$plate_bottom + 0.1}]
    via2_at $bx $by
    stub $bx $by $bottom

    # top plate tab on metal4, down to a metal3 island
    set tx [expr {$cx - 1.0}]
    set ty [expr {$plate_bottom - 1.6}]
    rect metal4 [expr {$tx - 0.3}] [expr {$ty - 0.3}] [expr {$tx + 0.3}] [expr {$cy - 1.5}]
    via3_at $tx $ty
    via2_at $tx $ty
    rect metal3 [expr {$tx - 0.3}] [expr {$ty - 0.3}] [expr {$tx + 0.3}] [expr {$ty + 0.3}]
    stub $tx $ty $top
    return $width
}

# Place a resistor array and take its pins and its ring down
proc resistor_array {spec x base} {
    lassign $spec name kind cellname pins
    set info $::array_info($cellname)
    lassign [dict get $info bbox] x1 y1 x2 y2
    box [q $x]um [q $base]um [q $x]um [q $base]um
    getcell $cellname
    select clear
    foreach {pin net} $pins {
        lassign [dict get $info pins $pin] px1 py1 px2 py2
        stub [expr {$x + ($px1 + $px2) / 2.0}] [expr {$base + ($py1 + $py2) / 2.0}] $net
    }
    via1_at [expr {$x + 1.5}] [expr {$base + 0.25}]
    stub [expr {$x + 1.5}] [expr {$base + 0.25}] VSS
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# Build the cell
load cmr
snap internal
drc off

# Width of every row, from the generators' rules, so that rows end flush right
proc footprint {spec} {
    lassign $spec name type w l nf
    switch $type {
        cap {return 6.86}
        array {
            lassign [dict get $::array_info([lindex $spec 2]) bbox] x1 y1 x2 y2
            return [expr {$x2 - $x1}]
        }
        n {return [expr {$nf * ($l + 0.29) + 2.0}]}
        p {return [expr {$nf * ($l + 0.29) + 2.29}]}
    }
}

foreach {row devices} $rows {
    foreach spec $devices {
        if {[lindex $spec 1] eq "array"} {
            set array_info([lindex $spec 2]) [draw_resistor_array [lindex $spec 2]]
        }
    }
}
set right 0.0
foreach {row devices} $rows {
    set width [expr {-$device_gap}]
    foreach spec $devices {set width [expr {$width + [footprint $spec] + $device_gap}]}
    dict set row_width $row $width
    set right [expr {max($right, $width)}]
}

set y 0.0
set channels {}
foreach {row devices} $rows {
    # nets of this row, in the order met unless the row fixes it
    set row_nets {}
    if {[dict exists $track_order $row]} {set row_nets [dict get $track_order $row]}
    foreach spec $devices {
        switch [lindex $spec 1] {
            cap {set nets [lrange $spec 2 3]}
            array {set nets [concat [dict values [lindex $spec 3]] VSS]}
            default {set nets [lrange $spec 5 8]}
        }
        foreach net $nets {
            if {[lsearch -exact $row_nets $net] < 0} {lappend row_nets $net}
        }
    }
    set base [expr {$y + [llength $row_nets] * $track_pitch + 2.5}]

    # devices left to right
    set row_stubs {}
    set x [expr {$right - [dict get $row_width $row]}]
    set top $base
    foreach spec $devices {
        switch [lindex $spec 1] {
            cap {set width [capacitor $spec $x $base]; set height 10.0}
            array {lassign [resistor_array $spec $x $base] width height}
            default {
                set width [transistor $spec $x $base]
                set height [expr {[lindex $spec 2] + 8.0}]
            }
        }
        if {abs($width - [footprint $spec]) > 0.01} {
            error "[lindex $spec 0] is $width um wide, not [footprint $spec]"
        }
        set x [expr {$x + $width + $device_gap}]
        set top [expr {max($top, $base + $height)}]
    }

    # tracks just below the row, first net on top
    set tracks {}
    set index 0
    foreach net $row_nets {
        dict set tracks $net [expr {$base - 2.0 - $index * $track_pitch}]
        incr index
    }
    lappend channels [list $row $tracks $row_stubs]
    set y [expr {$top + 3.0}]
}

# Nets that need a spine: ports, probes and nets of more than one channel
set count [dict create]
foreach channel $channels {
    foreach net [dict keys [lindex $channel 1]] {dict incr count $net}
}
set spines {}
foreach net [concat $close_nets $ports $probes [dict keys $count]] {
    if {[lsearch -exact $spines $net] >= 0} continue
    if {![dict exists $count $net]} continue
    if {[lsearch -exact [concat $ports $probes] $net] >= 0 || [dict get $count $net] > 1} {
        lappend spines $net
    }
}
set spine_x [dict create]
set index 0
foreach net $spines {
    dict set spine_x $net [expr {$right + 2.0 + $index * $spine_pitch}]
    incr index
}

# Stubs, tracks and spine taps
set spine_low [dict create]
set spine_high [dict create]
foreach channel $channels {
    lassign $channel row tracks stubs
    set low [dict create]
    set high [dict create]
    foreach item $stubs {
        lassign $item sx sy net
        set ty [dict get $tracks $net]
        rect metal2 [expr {$sx - 0.1}] $ty [expr {$sx + 0.1}] $sy
        via2_at $sx $ty
        if {![dict exists $low $net] || $sx < [dict get $low $net]} {dict set low $net $sx}
        if {![dict exists $high $net] || $sx > [dict get $high $net]} {dict set high $net $sx}
    }
    # a row with fixed tracks runs every track over its whole width, so every
    # stub crosses the same tracks whichever device it leaves
    if {[dict exists $track_order $row]} {
        set row_left [expr {$right - [dict get $row_width $row]}]
        foreach net [dict keys $tracks] {dict set low $net $row_left}
    }
    dict for {net ty} $tracks {
        set x2 [dict get $high $net]
        if {[dict exists $spine_x $net]} {
            set x2 [dict get $spine_x $net]
            via3_at $x2 $ty
            if {![dict exists $spine_low $net] || $ty < [dict get $spine_low $net]} {dict set spine_low $net $ty}
            if {![dict exists $spine_high $net] || $ty > [dict get $spine_high $net]} {dict set spine_high $net $ty}
        }
        rect metal3 [expr {[dict get $low $net] - 0.25}] [expr {$ty - 0.17}] [expr {$x2 + 0.25}] [expr {$ty + 0.17}]
    }
}

# Spines, each labelled at its top track
foreach net $spines {
    set sx [dict get $spine_x $net]
    set y1 [expr {[dict get $spine_low $net] - 0.3}]
    set y2 [expr {[dict get $spine_high $net] + 0.3}]
    rect metal4 [expr {$sx - 0.2}] $y1 [expr {$sx + 0.2}] $y2
    box [q [expr {$sx - 0.3}]]um [q [expr {$y2 - 0.6}]]um [q [expr {$sx + 0.3}]]um [q $y2]um
    label $net c metal4
}

# Ports in the schematic's order
set index 1
foreach net $ports {
    port $net index $index
    port $net class inout
    incr index
}

# Write the cell; the rule checks are the sign-off's
save cmr
gds write cmr.gds
puts "cmr: [expr {$right + 2.0 + [llength $spines] * $spine_pitch}] um wide, $y um tall, [llength $spines] spines"
quit -noprompt
