# zarvel biquad 2, drawn from the kit's device generators

# transconductor sizes: total width, length (um), fingers, and the rppd unit of each
# degeneration path, width and length. A switched device is drawn as single-finger units,
# each as wide as one of its fingers, and its rppd as three units.
set input            {72 1 6}
set triode           {6.3 4 1}
set triode_switched  {30.6 4 3}
set resistor         {1 35}
set tail             {11 4 1}
set tail_switched    {33 4 3}
set control          {4 4 1}
set load             {12 4 1}
set load_switched    {36 4 3}
set cascode          {6 1 1}
set cascode_switched {18 1 3}

# The centroid patterns below need three switched units as long as the unit on the fixed line.
foreach {unit switched} [list $triode $triode_switched $tail $tail_switched $control $tail_switched \
        $load $load_switched $cascode $cascode_switched] {
    if {[lindex $unit 1] != [lindex $switched 1] || [lindex $switched 2] != 3} {
        error "no centroid pattern for $unit with $switched"
    }
}

# level shifter sizes
set shift_source   {8 2 1}
set shift_follower {8 2 1}
set shift_output   {20 1 2}
set shift_sink     {8 4 1}

# node capacitors: unit side (um), units per side of node A and of node B, array columns
set cap_unit    10.62
set node_a_units 36
set node_b_units 8
set cap_columns 8

set output build/layout/biquad2.gds

# geometry helpers
proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc pad {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# One via and its two metals. The metals go first, since paint over a cut can replace it.
array set below {via1 m1 via2 m2 via3 m3 via4 m4}
array set above {via1 m2 via2 m3 via3 m4 via4 m5}
proc cut {via x y} {
    global below above
    pad $below($via) $x $y 0.3 0.3
    pad $above($via) $x $y 0.3 0.3
    pad $via $x $y 0.2 0.2
}

# metal1 to metal3; the metal2 pad is widened to its minimum area
proc stack {x y} {
    pad m2 $x $y 0.5 0.4
    cut via1 $x $y
    cut via2 $x $y
}

# devices
proc pitch {length} {
    return [expr {$length + 0.38}]
}

proc span {length fingers} {
    return [expr {$fingers * [pitch $length] + 0.3}]
}

proc finger {size} {
    lassign $size width length fingers
    return [expr {double($width) / $fingers}]
}

# A device cell of some fingers, each as wide as one finger of size. A dummy has its gate
# tied to both diffusions in metal1, and a stub down (nMOS) or up (pMOS) to the tie that
# runs 1.6 um from its gate contacts, or reach um from its centre when that is given.
proc device {name kind size fingers {dummy ""} {reach 0}} {
    set width [finger $size]
    set length [lindex $size 1]
    load $name
    box values 0 0 0 0
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] \
        [list w $width l $length nf $fingers guard 0 doports 0]]
    if {$dummy ne ""} {
        set x [expr {[span $length $fingers] / 2.0}]
        set y [expr {$width / 2.0}]
        set stub [expr {$reach > 0 ? $reach + 0.2 : $y + 1.8}]
        set top [expr {$dummy eq "up" ? $stub : $y + 0.325}]
        set bottom [expr {$dummy eq "down" ? -$stub : -$y - 0.325}]
        rect m1 -$x [expr {$y - 0.3}] $x $top
        rect m1 -$x $bottom $x [expr {-$y + 0.3}]
    }
}

proc capacitor {name side} {
    load $name
    box values 0 0 0 0
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $side l $side doports 0]]
}

# An rppd strip standing upright, its heads 0.43 um past its body. A dummy is shorted in
# metal1 and carried down to the tie reach um below its centre.
proc strip {name size {reach 0}} {
    lassign $size width length
    load $name
    box values 0 0 0 0
    sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] [list w $width l $length guard 0 bar 0 doports 0]]
    if {$reach > 0} {
        rect m1 [expr {-$width / 2.0}] [expr {-$reach - 0.2}] [expr {$width / 2.0}] [expr {$length / 2.0 + 0.385}]
    }
}

# Place strips left to right from x at one pitch, centred on y. An item is: cell top_net
# bottom_net. Each end is carried in metal2 to its net's metal3 bus, above or below.
proc strips {x y pitch length buses items} {
    global reach
    foreach item $items {
        lassign $item cell top bottom
        set cx [expr {$x + $pitch / 2.0}]
        box values [snap $cx]um [snap $y]um [snap $cx]um [snap $y]um
        getcell $cell child 0 0
        foreach net [list $top $bottom] sign {1 -1} {
            if {$net eq ""} continue
            set at [expr {$y + [dict get $buses $net]}]
            set end [expr {$y + $sign * ($length / 2.0 + 0.2)}]
            rect m2 [expr {$cx - 0.15}] [expr {min($end, $at)}] [expr {$cx + 0.15}] [expr {max($end, $at)}]
            cut via2 $cx $at
            lappend reach($net,$at) $cx
        }
        set x [expr {$x + $pitch}]
    }
    return $x
}

# A row's items from its codes, left to right. Each code names a part: cell size fingers
# even_net odd_net gate. The right half is drawn flipped, so that every device mirrors its
# partner about the cell's centre.
proc arrange {codes parts} {
    set count [llength $codes]
    set items {}
    for {set k 0} {$k < $count} {incr k} {
        lassign [dict get $parts [lindex $codes $k]] cell size fingers even odd gate
        lappend items [list $cell $size $fingers [expr {2 * $k >= $count}] $even $odd $gate]
    }
    return $items
}

proc extent {gap items} {
    set total [expr {-$gap}]
    foreach item $items {
        lassign $item cell size fingers
        set total [expr {$total + [span [lindex $size 1] $fingers] + $gap}]
    }
    return $total
}

# Place devices left to right from x, centred on y, and wire each to its row's metal3 bus.
# An item is: cell size fingers flip even_net odd_net gate. buses: net {offset ...} from y.
# An end diffusion too short for its bus is carried there in metal2, jogged clear of the gate.
proc row {x y gap buses items} {
    global reach
    foreach item $items {
        lassign $item cell size fingers flip even odd gate
        set length [lindex $size 1]
        set width [finger $size]
        set centre [expr {$x + [span $length $fingers] / 2.0}]
        box values [snap $centre]um [snap $y]um [snap $centre]um [snap $y]um
        if {$flip} {
            getcell $cell h child 0 0
        } else {
            getcell $cell child 0 0
        }

        set sign [expr {$flip ? -1 : 1}]
        for {set i 0} {$i <= $fingers} {incr i} {
            set net [expr {$i % 2 ? $odd : $even}]
            if {$net eq ""} continue
            set cx [expr {$centre + $sign * ($i - $fingers / 2.0) * [pitch $length]}]
            set reachable [expr {$width / 2.0 - 0.5}]
            if {[catch {bus $buses $net $y $reachable 0} at]} {
                if {$i != 0 && $i != $fingers} {error $at}
                set at [bus $buses $net $y 100 0]
                set outward [expr {$cx > $centre ? 1 : -1}]
                set jog [expr {$cx + $outward * 0.45}]
                set end [expr {$y + ($at > $y ? 1 : -1) * ($width / 2.0 - 0.03)}]
                set inner [expr {$end + ($at > $y ? -0.3 : 0.3)}]
                rect m2 [expr {min($cx, $jog) - 0.1}] [expr {min($end, $inner)}] \
                    [expr {max($cx, $jog) + 0.1}] [expr {max($end, $inner)}]
                rect m2 [expr {$jog - 0.1}] [expr {min($inner, $at)}] [expr {$jog + 0.1}] [expr {max($inner, $at)}]
                set cx $jog
            }
            cut via2 $cx $at
            lappend reach($net,$at) $cx
        }
        if {$gate ne ""} {
            set at [bus $buses $gate $y 0 [expr {$width / 2.0 + 0.22}]]
            for {set i 0} {$i < $fingers} {incr i} {
                set cx [expr {$centre + $sign * ($i - ($fingers - 1) / 2.0) * [pitch $length]}]
                cut via2 $cx $at
                lappend reach($gate,$at) $cx
            }
        }
        set x [expr {$x + [span $length $fingers] + $gap}]
    }
    return [expr {$x - $gap}]
}

# A net's bus that lies within reach of the diffusion, or on a gate contact row (pad).
proc bus {buses net y within pad} {
    foreach offset [dict get $buses $net] {
        if {$pad == 0 && abs($offset) <= $within + 0.001} {
            return [expr {$y + $offset}]
        }
        if {$pad != 0 && abs(abs($offset) - $pad) < 0.001} {
            return [expr {$y + $offset}]
        }
    }
    error "no bus of $net reaches the device in the row at $y"
}

# a substrate or well tie from x1 to x2 at y, on its own metal3 bus
proc tie {kind net x1 x2 y} {
    global reach
    rect hv${kind}sd $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect hv${kind}sc [expr {$x1 + 0.1}] [expr {$y - 0.08}] [expr {$x2 - 0.1}] [expr {$y + 0.08}]
    rect m1 [expr {$x1 + 0.05}] [expr {$y - 0.2}] [expr {$x2 - 0.05}] [expr {$y + 0.2}]
    set count [expr {max(1, int(($x2 - $x1) / 4.0))}]
    for {set i 0} {$i <= $count} {incr i} {
        set x [expr {$x1 + 0.5 + $i * ($x2 - $x1 - 1.0) / $count}]
        stack $x $y
        lappend reach($net,$y) $x
    }
}

# the same tie standing upright, joined to the bus at y
proc post {kind net x y1 y2 y} {
    global reach
    rect hv${kind}sd [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    rect hv${kind}sc [expr {$x - 0.08}] [expr {$y1 + 0.1}] [expr {$x + 0.08}] [expr {$y2 - 0.1}]
    rect m1 [expr {$x - 0.2}] [expr {$y1 + 0.05}] [expr {$x + 0.2}] [expr {$y2 - 0.05}]
    stack $x $y
    lappend reach($net,$y) $x
}

# Tracks are metal4 columns at the left of a cell, one a net, 1 um apart. A track added
# later may stand anywhere.
proc tracks {nets} {
    set tracks {}
    set x 1.0
    foreach net $nets {
        dict set tracks $net $x
        set x [expr {$x + 1.0}]
    }
    return $tracks
}

# Draw the metal3 buses and the tracks that join them. A port's track runs from low to the
# cell's top, to meet the metal5 buses above.
proc wire {tracks ports low top} {
    global reach
    foreach key [array names reach] {
        lassign [split $key ,] net y
        set xs [lsort -real $reach($key)]
        set left [lindex $xs 0]
        set right [lindex $xs end]
        if {[dict exists $tracks $net]} {
            set track [dict get $tracks $net]
            set left [expr {min($left, $track)}]
            set right [expr {max($right, $track)}]
            cut via3 $track $y
            lappend heights($net) $y
        }
        rect m3 [expr {$left - 0.2}] [expr {$y - 0.2}] [expr {$right + 0.2}] [expr {$y + 0.2}]
    }
    dict for {net x} $tracks {
        set ys [lsort -real $heights($net)]
        if {$net in $ports} {
            rect m4 [expr {$x - 0.2}] [expr {min($low, [lindex $ys 0] - 0.2)}] [expr {$x + 0.2}] $top
        } else {
            rect m4 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
        }
    }
    array unset reach
}

# Transconductor cell: tail, resistor, triode, input, cascode and load rows from the bottom,
# each centred on the cell's axis. The inner nets (s, n and p) run on short tracks beside
# the resistors and the cascodes, since capacitance on the s nodes lowers the biquad's Q
# (about 0.3 % for 10 fF on each). The ports' tracks stand at the cell's left, each signal
# between quiet ones.
proc half {args} {
    set most 0.0
    foreach size $args {
        set most [expr {max($most, [finger $size] / 2.0)}]
    }
    return $most
}

proc gate {size} {
    return [expr {[finger $size] / 2.0 + 0.22}]
}

# resistor row buses from its centre: n nets above, s nets and the dummies' tie below
set strip_end [expr {[lindex $resistor 1] / 2.0 + 0.43}]
set strip_buses [list n1 [expr {$strip_end + 1.0}] n3 [expr {$strip_end + 2.0}] \
    n4 [expr {$strip_end + 3.0}] n2 [expr {$strip_end + 4.0}] \
    s1 [expr {-$strip_end - 1.0}] s2 [expr {-$strip_end - 2.0}]]
set strip_tie [expr {$strip_end + 3.2}]
set strip_pitch [expr {[lindex $resistor 0] + 1.0}]

set tail_half [half $tail $tail_switched $control]
set triode_half [half $triode $triode_switched]
set input_half [half $input]
set cascode_half [half $cascode $cascode_switched]
set load_half [half $load $load_switched]
set tail_row [expr {$tail_half + 2.6}]
set strip_row [expr {$tail_row + $tail_half + $strip_tie + 1.4}]
set triode_row [expr {$strip_row + $strip_end + 4.0 + 2.6 + $triode_half}]
set input_row [expr {$triode_row + $triode_half + $input_half + 3.0}]
set cascode_row [expr {$input_row + $input_half + $cascode_half + 3.4}]
set well_tie [expr {$cascode_row + $cascode_half + 1.6}]
set load_row [expr {$well_tie + 1.6 + $load_half}]
set gm_top [expr {$load_row + $load_half + 3.1}]

set input_fingers [expr {[lindex $input 2] / 2}]
device gm_input sg13_hv_nmos $input $input_fingers
device gm_input_dummy sg13_hv_nmos $input 1 down
device gm_triode sg13_hv_nmos $triode 1
device gm_triode_switched sg13_hv_nmos $triode_switched 1
device gm_triode_dummy sg13_hv_nmos $triode_switched 1 down
device gm_tail sg13_hv_nmos $tail 1
device gm_tail_switched sg13_hv_nmos $tail_switched 1
device gm_tail_dummy sg13_hv_nmos $tail_switched 1 down
device gm_control sg13_hv_nmos $control 1
device gm_cascode sg13_hv_pmos $cascode 1
device gm_cascode_switched sg13_hv_pmos $cascode_switched 1
device gm_cascode_dummy sg13_hv_pmos $cascode_switched 1 up
device gm_load sg13_hv_pmos $load 1
device gm_load_switched sg13_hv_pmos $load_switched 1
device gm_load_dummy sg13_hv_pmos $load_switched 1 up
strip gm_resistor $resistor
strip gm_resistor_dummy $resistor $strip_tie

# Lower case is the s1 (p1) side and upper case its mirror. Each side's unit on the fixed
# line (a) stands at the centroid of its three switched units (h): at place 3 with them at
# 0, 2 and 7 in the nine places of the resistor, triode, cascode and load patterns, whose
# centre is a dummy (d), and at 5 with them at 0, 7 and 8 in the ten of the tail, whose
# gaps the controls (c) fill. Every place of a pattern has one pitch. The input pair's
# halves (i, j) stand in ABBA order.
set tail_items [arrange {D h H H c A a C h h H D} [dict create \
    D [list gm_tail_dummy $tail_switched 1 "" "" ""] \
    a [list gm_tail $tail 1 avss s1 vbn] \
    A [list gm_tail $tail 1 avss s2 vbn] \
    h [list gm_tail_switched $tail_switched 1 avss s1 vbn_hi] \
    H [list gm_tail_switched $tail_switched 1 avss s2 vbn_hi] \
    c [list gm_control $control 1 avss s1 vcmc] \
    C [list gm_control $control 1 avss s2 vcmc]]]
set strip_codes {D h H h a d A H h H D}
set strip_parts [dict create D {gm_resistor_dummy "" ""} d {gm_resistor_dummy "" ""} \
    a {gm_resistor n1 s1} A {gm_resistor n2 s2} h {gm_resistor n3 s1} H {gm_resistor n4 s2}]
set strip_items [lmap code $strip_codes {dict get $strip_parts $code}]
set triode_items [arrange {D h H h a d A H h H D} [dict create \
    D [list gm_triode_dummy $triode_switched 1 "" "" ""] \
    d [list gm_triode_dummy $triode_switched 1 "" "" ""] \
    a [list gm_triode $triode 1 x n1 vtune] \
    A [list gm_triode $triode 1 x n2 vtune] \
    h [list gm_triode_switched $triode_switched 1 x n3 vtune_hi] \
    H [list gm_triode_switched $triode_switched 1 x n4 vtune_hi]]]
set input_items [arrange {D i j j i D} [dict create \
    D [list gm_input_dummy $input 1 "" "" ""] \
    i [list gm_input $input $input_fingers outn s1 inp] \
    j [list gm_input $input $input_fingers outp s2 inn]]]
set cascode_items [arrange {D h H h a d A H h H D} [dict create \
    D [list gm_cascode_dummy $cascode_switched 1 "" "" ""] \
    d [list gm_cascode_dummy $cascode_switched 1 "" "" ""] \
    a [list gm_cascode $cascode 1 p1 outn vbpc] \
    A [list gm_cascode $cascode 1 p2 outp vbpc] \
    h [list gm_cascode_switched $cascode_switched 1 p1 outn vbpc_hi] \
    H [list gm_cascode_switched $cascode_switched 1 p2 outp vbpc_hi]]]
set load_items [arrange {D h H h a d A H h H D} [dict create \
    D [list gm_load_dummy $load_switched 1 "" "" ""] \
    d [list gm_load_dummy $load_switched 1 "" "" ""] \
    a [list gm_load $load 1 avdd p1 vbp] \
    A [list gm_load $load 1 avdd p2 vbp] \
    h [list gm_load_switched $load_switched 1 avdd p1 vbp_hi] \
    H [list gm_load_switched $load_switched 1 avdd p2 vbp_hi]]]

load gm_cell
set gm_ports {avss avdd vbn vbn_hi vcmc vtune vtune_hi x inp inn outp outn vbp vbp_hi vbpc vbpc_hi}
set gm_tracks [tracks {avss inp vtune inn avdd outp vbp outn vbp_hi vbpc vbpc_hi vcmc vbn x \
    vbn_hi vtune_hi}]
set left [expr {[dict size $gm_tracks] + 1.0}]
set gap 1.2
set widest [expr {[llength $strip_items] * $strip_pitch}]
foreach items [list $tail_items $triode_items $input_items $cascode_items $load_items] {
    set widest [expr {max($widest, [extent $gap $items])}]
}
set axis [expr {$left + $widest / 2.0}]

# metal5 bus heights from the top down. avss is the wide strip under the capacitors, and a
# second avss bus (shield) parts node A from node B, whose cross coupling would move Q.
set order {avss ap an shield bn bp avdd vbn vbn_hi inp inn vtune vtune_hi vbp vbp_hi vbpc vbpc_hi \
    vcmr vca vcb xq x2 vp}
set y [expr {$gm_top - 2.0}]
foreach net $order {
    dict set heights $net $y
    set y [expr {$y - 2.0}]
}
set bus_floor [expr {$y + 1.0}]

set start [expr {$axis - [extent $gap $tail_items] / 2.0}]
set right [row $start $tail_row $gap [list \
        vbn [gate $tail] vbn_hi [expr {-[gate $tail_switched]}] vcmc [expr {-[gate $control]}] \
        s1 4.0 avss 0.0 s2 -4.0] $tail_items]
tie p avss $start $right [expr {$tail_row - $tail_half - 1.6}]
set gm_right $right

# the s1 side's tracks left of the resistors, the s2 side's right
set start [expr {$axis - [llength $strip_items] * $strip_pitch / 2.0}]
set right [strips $start $strip_row $strip_pitch [lindex $resistor 1] $strip_buses $strip_items]
tie p avss $start $right [expr {$strip_row - $strip_tie}]
dict set gm_tracks n1 [expr {$start - 1.0}]
dict set gm_tracks n3 [expr {$start - 2.0}]
dict set gm_tracks s1 [expr {$start - 3.0}]
dict set gm_tracks n2 [expr {$right + 1.0}]
dict set gm_tracks n4 [expr {$right + 2.0}]
dict set gm_tracks s2 [expr {$right + 3.0}]

set start [expr {$axis - [extent $gap $triode_items] / 2.0}]
set right [row $start $triode_row $gap [list \
        vtune [gate $triode] vtune_hi [expr {-[gate $triode_switched]}] \
        n1 2.4 n3 1.2 x 0.0 n4 -1.2 n2 -2.4] $triode_items]
tie p avss $start $right [expr {$triode_row - $triode_half - 1.6}]
set gm_right [expr {max($gm_right, $right)}]

set start [expr {$axis - [extent $gap $input_items] / 2.0}]
set right [row $start $input_row $gap [list \
        inp [gate $input] inn [expr {-[gate $input]}] \
        outn 4.5 s1 1.5 s2 -1.5 outp -4.5] $input_items]
tie p avss $start $right [expr {$input_row - $input_half - 1.6}]
set gm_right [expr {max($gm_right, $right)}]

# the pMOS rows share one well, with a tie between them and one above
set start [expr {$axis - [extent $gap $cascode_items] / 2.0}]
set right [row $start $cascode_row $gap [list \
        vbpc [gate $cascode] vbpc_hi [expr {-[gate $cascode_switched]}] \
        p1 2.4 outn 0.8 outp -0.8 p2 -2.4] $cascode_items]
dict set gm_tracks p1 [expr {$start - 1.5}]
dict set gm_tracks p2 [expr {$right + 1.5}]
set well_left $start
set well_right $right

set start [expr {$axis - [extent $gap $load_items] / 2.0}]
set right [row $start $load_row $gap [list \
        vbp [gate $load] vbp_hi [expr {-[gate $load_switched]}] \
        p1 3.0 avdd 0.0 p2 -3.0] $load_items]
set well_left [expr {min($well_left, $start)}]
set well_right [expr {max($well_right, $right)}]
set top_tie [expr {$load_row + $load_half + 1.6}]
tie n avdd $well_left $well_right $well_tie
tie n avdd $well_left $well_right $top_tie
rect nwell [expr {$well_left - 1.0}] [expr {$cascode_row - $cascode_half - 1.0}] \
    [expr {$well_right + 1.0}] [expr {$top_tie + 1.0}]
set gm_right [expr {max($gm_right, $well_right) + 1.5}]

wire $gm_tracks $gm_ports $bus_floor $gm_top

# level shifter: output and sink in one row, the two pMOS in their own wells above
device shift_output sg13_hv_nmos $shift_output [lindex $shift_output 2]
device shift_sink sg13_hv_nmos $shift_sink [lindex $shift_sink 2]
device shift_source sg13_hv_pmos $shift_source [lindex $shift_source 2]
device shift_follower sg13_hv_pmos $shift_follower [lindex $shift_follower 2]

load shifter_cell
set shift_ports {avss avdd vbn vcmc vp x}
set shift_tracks [tracks [concat $shift_ports s]]
set left [expr {[dict size $shift_tracks] + 1.0}]

set output_finger [finger $shift_output]
set sink_finger [finger $shift_sink]
set source_finger [finger $shift_source]
set follower_finger [finger $shift_follower]
set lower [expr {max($output_finger, $sink_finger) / 2.0}]
set upper [expr {max($source_finger, $follower_finger) / 2.0}]
set sink_row [expr {$lower + 2.6}]
set source_row [expr {$sink_row + $lower + $upper + 4.0}]

set right [row $left $sink_row $gap [list \
        s [expr {$output_finger / 2.0 + 0.22}] \
        vbn [expr {$sink_finger / 2.0 + 0.22}] \
        avdd 3.0 vcmc 0.0 avss -3.0] [list \
    [list shift_output $shift_output [lindex $shift_output 2] 0 avdd vcmc s] \
    [list shift_sink $shift_sink [lindex $shift_sink 2] 0 vcmc avss vbn]]]
tie p avss $left $right [expr {$sink_row - $lower - 1.6}]
set shift_right $right

# The follower's well is its source, so it sits 3 um clear of the AVDD well.
set source_span [span [lindex $shift_source 1] [lindex $shift_source 2]]
set follower_at [expr {$left + $source_span + 5.0}]
set buses [list vp [expr {$source_finger / 2.0 + 0.22}] x [expr {-$follower_finger / 2.0 - 0.22}] \
        avdd 2.0 s 0.0 avss -2.0]
row $left $source_row $gap $buses [list \
    [list shift_source $shift_source [lindex $shift_source 2] 0 s avdd vp]]
set right [row $follower_at $source_row $gap $buses [list \
    [list shift_follower $shift_follower [lindex $shift_follower 2] 0 avss s x]]]
set well_tie [expr {$source_row + $source_finger / 2.0 + 1.6}]
tie n avdd $left [expr {$left + $source_span}] $well_tie
rect nwell [expr {$left - 1.0}] [expr {$source_row - $source_finger / 2.0 - 1.0}] \
    [expr {$left + $source_span + 1.0}] [expr {$well_tie + 1.0}]
post n s [expr {$right + 1.0}] [expr {$source_row - $follower_finger / 2.0}] \
    [expr {$source_row + $follower_finger / 2.0}] $source_row
rect nwell [expr {$follower_at - 1.0}] [expr {$source_row - $follower_finger / 2.0 - 1.0}] \
    [expr {$right + 2.3}] [expr {$source_row + $follower_finger / 2.0 + 1.0}]
set shift_right [expr {max($shift_right, $right + 2.3) + 1.5}]

wire $shift_tracks $shift_ports $bus_floor $gm_top

# biquad 2: the six cells in a row, metal5 buses over them, the capacitor array above
capacitor cap_unit $cap_unit
load biquad2_drawn
set cells {
    X1  gm_cell      {inp inp inn inn outp ap outn an vcmc vca}
    XQ  gm_cell      {inp ap inn an outp an outn ap x xq vcmc vca}
    X2  gm_cell      {inp bp inn bn outp an outn ap x x2 vcmc vcmr}
    X3  gm_cell      {inp ap inn an outp bp outn bn vcmc vcb}
    XLA shifter_cell {x xq vcmc vca}
    XLB shifter_cell {x x2 vcmc vcb}
}
set shared {avss avdd vtune vtune_hi vbn vbn_hi vbp vbp_hi vbpc vbpc_hi vp}
set ports {inp inn bp bn vp vcmr vtune vtune_hi vbn vbn_hi vbp vbp_hi vbpc vbpc_hi avdd avss}
set wide {ap an shield bn bp avdd}

# the capacitor spines come first, left of everything
set spine_nets {ap an bp bn}
set x [expr {4.0 * [llength $spine_nets] + 4.0}]
foreach {name cell map} $cells {
    box values [snap $x]um 0um [snap $x]um 0um
    getcell $cell child 0 0
    if {$cell eq "gm_cell"} {
        set tracks $gm_tracks
        set width $gm_right
    } else {
        set tracks $shift_tracks
        set width $shift_right
    }
    dict for {port track} $tracks {
        if {[dict exists $map $port]} {
            set net [dict get $map $port]
        } elseif {$port in $shared} {
            set net $port
        } else {
            continue
        }
        if {![dict exists $heights $net]} continue
        set at [expr {$x + $track}]
        cut via4 $at [dict get $heights $net]
        lappend joins($net) $at
        if {$net eq "avss"} {
            cut via4 $at [dict get $heights shield]
            lappend joins(shield) $at
        }
    }
    set x [expr {$x + $width + 3.0}]
}
set cells_right $x

# Capacitor array. Units pair up through the centre (point symmetry), so every node's units
# share one centroid, and an odd count of node B puts bp and bn in the centre pair. The two
# middle rows hold node B and some of ap, the others ap and an, so a row never carries more
# than three TopMetal2 straps. A ring of dummies surrounds the array; empty places stay empty.
set rows_outer [expr {int(ceil((2.0 * $node_a_units - (2 * $cap_columns - 2 * $node_b_units)) / $cap_columns / 2.0)) * 2}]
set cap_rows [expr {$rows_outer + 2}]
set middle [expr {$cap_rows / 2 - 1}]
set middle_ap [expr {2 * ($cap_columns - $node_b_units)}]
if {$middle_ap < 0 || $middle_ap > $node_a_units} {
    error "node B does not fit two rows of $cap_columns"
}

proc by_centre {places columns} {
    set centre [expr {($columns - 1) / 2.0}]
    return [lsort -real -index 2 [lmap place $places {
        lassign $place i j
        list $i $j [expr {abs($i - $centre) + 0.01 * $j}]
    }]]
}

# middle pairs: (i, middle) with (columns-1-i, middle+1), centre first
set places {}
for {set i 0} {$i < $cap_columns} {incr i} {
    lappend places [list $i $middle]
}
set odd [expr {$node_b_units % 2}]
set plan {}
set count 0
foreach place [by_centre $places $cap_columns] {
    lassign $place i j
    set k [expr {$cap_columns - 1 - $i}]
    if {$count < $odd} {
        dict set plan $i,$j bp
        dict set plan $k,[expr {$j + 1}] bn
    } elseif {$count < $node_b_units} {
        set net [expr {($count - $odd) % 2 ? "bn" : "bp"}]
        dict set plan $i,$j $net
        dict set plan $k,[expr {$j + 1}] $net
    } else {
        dict set plan $i,$j ap
        dict set plan $k,[expr {$j + 1}] ap
    }
    incr count
}

# outer pairs: (i, j) below the middle with (columns-1-i, rows-1-j), alternating an and ap
set ap_pairs [expr {($node_a_units - $middle_ap) / 2}]
set an_pairs [expr {$node_a_units / 2}]
set turn 0
for {set j 0} {$j < $middle} {incr j} {
    for {set i 0} {$i < $cap_columns} {incr i} {
        if {$ap_pairs > 0 && ($turn || $an_pairs == 0)} {
            set net ap
            incr ap_pairs -1
        } elseif {$an_pairs > 0} {
            set net an
            incr an_pairs -1
        } else {
            continue
        }
        set turn [expr {!$turn}]
        dict set plan $i,$j $net
        dict set plan [expr {$cap_columns - 1 - $i}],[expr {$cap_rows - 1 - $j}] $net
    }
}
if {$ap_pairs > 0 || $an_pairs > 0 || $node_a_units % 2 || ($node_a_units - $middle_ap) % 2} {
    error "node A does not fit the array; change cap_columns"
}

set unit_pitch [expr {$cap_unit + 2.0}]
set array_x [expr {4.0 * [llength $spine_nets] + 4.0}]
set array_y [expr {$gm_top + 3.0}]
set strap {ap 4.2 an -4.2 bp 0.0 bn -4.2}

for {set j -1} {$j <= $cap_rows} {incr j} {
    set cy [expr {$array_y + ($j + 1.5) * $unit_pitch}]
    set strapped {}
    for {set i -1} {$i <= $cap_columns} {incr i} {
        set cx [expr {$array_x + ($i + 1.5) * $unit_pitch}]
        set ring [expr {$i < 0 || $j < 0 || $i == $cap_columns || $j == $cap_rows}]
        if {!$ring && ![dict exists $plan $i,$j]} continue
        box values [snap $cx]um [snap $cy]um [snap $cx]um [snap $cy]um
        getcell cap_unit child 0 0
        if {$ring} {
            # ring dummies join their neighbours in TopMetal1
            if {$i < $cap_columns && ($j < 0 || $j == $cap_rows)} {
                rect m6 $cx [expr {$cy - 1.0}] [expr {$cx + $unit_pitch}] [expr {$cy + 1.0}]
            }
            if {$j < $cap_rows && ($i < 0 || $i == $cap_columns)} {
                rect m6 [expr {$cx - 1.0}] $cy [expr {$cx + 1.0}] [expr {$cy + $unit_pitch}]
            }
            continue
        }
        set net [dict get $plan $i,$j]
        set at [expr {$cy + [dict get $strap $net]}]
        pad via6 $cx $at 1.9 1.9
        dict lappend strapped $net $cx
    }
    dict for {net xs} $strapped {
        set at [expr {$cy + [dict get $strap $net]}]
        set spine [expr {$array_x - 2.0 - 4.0 * [lsearch $spine_nets $net]}]
        rect m7 [expr {$spine - 1.0}] [expr {$at - 1.0}] [expr {[lindex $xs end] + 1.0}] [expr {$at + 1.0}]
        pad via6 $spine $at 1.9 1.9
        lappend spans($net) $at
    }
}

# ring to the avss strip below the array
set cx [expr {$array_x + 1.5 * $unit_pitch}]
set to [dict get $heights avss]
rect m6 [expr {$cx - 1.0}] [expr {$to - 0.9}] [expr {$cx + 1.0}] [expr {$array_y + 0.5 * $unit_pitch}]
pad via5 $cx $to 0.62 0.62

# TopMetal1 spines down to the metal5 buses
foreach net $spine_nets {
    set spine [expr {$array_x - 2.0 - 4.0 * [lsearch $spine_nets $net]}]
    set to [dict get $heights $net]
    set ys [lsort -real $spans($net)]
    rect m6 [expr {$spine - 1.0}] [expr {$to - 0.9}] [expr {$spine + 1.0}] [expr {[lindex $ys end] + 1.0}]
    pad via5 $spine $to 0.62 0.62
    lappend joins($net) $spine
}
set array_right [expr {$array_x + ($cap_columns + 2) * $unit_pitch}]
set array_top [expr {$array_y + ($cap_rows + 2) * $unit_pitch}]

# bottom plates, the sheet under them and the avss strip in one piece of metal5
rect m5 0 [expr {[dict get $heights avss] - 0.6}] [expr {max($array_right, $cells_right)}] [expr {$array_y + 3.0}]
rect m5 [expr {$array_x + 1.0}] $array_y [expr {$array_right - 1.0}] [expr {$array_top - 1.0}]

foreach net [lrange $order 1 end] {
    set xs [lsort -real $joins($net)]
    set half [expr {$net in $wide ? 0.4 : 0.3}]
    set y [dict get $heights $net]
    rect m5 [expr {[lindex $xs 0] - 1.0}] [expr {$y - $half}] [expr {[lindex $xs end] + 1.0}] [expr {$y + $half}]
    dict set starts $net [expr {[lindex $xs 0] - 1.0}]
}
dict set starts avss 0.0

# Flatten, so the generated layers (thick oxide, implants) merge across devices.
flatten -nolabels biquad2
load biquad2
foreach net $ports {
    set x [dict get $starts $net]
    set y [dict get $heights $net]
    box values [snap [expr {$x + 0.1}]]um [snap [expr {$y - 0.2}]]um [snap [expr {$x + 0.9}]]um [snap [expr {$y + 0.2}]]um
    label $net c metal5
    select area label
    port make
}

# Magic writes rppd without its EXTBlock (111/0), so KLayout adds it to the GDS, 0.18 um
# around each resistor's poly.
file mkdir [file dirname $output]
gds write $output
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
if {[catch {exec $python -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
body = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
block = body.sized(round(0.18 / layout.dbu), round(0.61 / layout.dbu))
top.shapes(layout.layer(111, 0)).insert(block.merged())
layout.write(sys.argv[1])
} $output} message]} {
    file delete $output
    error $message
}
quit -noprompt
