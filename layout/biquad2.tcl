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

# node capacitors: unit side (um), units per side of node A and of node B, array rows, and
# the units in the top row of the dummy ring (column net)
set cap_unit     10.62
set node_a_units 37
set node_b_units 8
set cap_rows     4
set ring_units   {7 an 8 ap}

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
# metal1 and carried up to the tie reach um above its centre.
proc strip {name size {reach 0}} {
    lassign $size width length
    load $name
    box values 0 0 0 0
    sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] [list w $width l $length guard 0 bar 0 doports 0]]
    if {$reach > 0} {
        rect m1 [expr {-$width / 2.0}] [expr {-$length / 2.0 - 0.385}] [expr {$width / 2.0}] [expr {$reach + 0.2}]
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

# Tracks are metal4 columns, one a net, 1 um apart: the left ones from axis - first
# outwards, the right ones from axis + first.
proc tracks {axis first left right} {
    set tracks {}
    set offset $first
    foreach net $left {
        dict set tracks $net [expr {$axis - $offset}]
        set offset [expr {$offset + 1.0}]
    }
    set offset $first
    foreach net $right {
        dict set tracks $net [expr {$axis + $offset}]
        set offset [expr {$offset + 1.0}]
    }
    return $tracks
}

# Draw the metal3 buses and the tracks that join them. A port's track runs from low to top,
# across the metal5 buses above the cell.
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

# Transconductor cell: triode, resistor, tail, input, cascode and load rows from the bottom,
# each centred on the cell's axis. The tails sit between the resistors and the input pair to
# keep the s nodes short, because capacitance on them lowers the biquad's Q (about 0.3 % for
# 10 fF on each). The inner nets run on tracks beside the resistors, and the ports' tracks
# stand beyond them, with the P and N nets of each pair mirrored about the axis.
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

# resistor row buses from its centre: n nets below, s nets and the tie above
set strip_end [expr {[lindex $resistor 1] / 2.0 + 0.43}]
set strip_buses [list s1 [expr {$strip_end + 1.0}] s2 [expr {$strip_end + 2.0}] \
    n1 [expr {-$strip_end - 1.0}] n3 [expr {-$strip_end - 2.0}] \
    n4 [expr {-$strip_end - 3.0}] n2 [expr {-$strip_end - 4.0}]]
set strip_tie [expr {$strip_end + 3.2}]
set strip_pitch [expr {[lindex $resistor 0] + 1.0}]

set tail_half [half $tail $tail_switched $control]
set triode_half [half $triode $triode_switched]
set input_half [half $input]
set cascode_half [half $cascode $cascode_switched]
set load_half [half $load $load_switched]
set triode_row [expr {$triode_half + 2.6}]
set strip_row [expr {$triode_row + $triode_half + 2.6 + 4.0 + $strip_end}]
set tail_row [expr {$strip_row + $strip_tie + 1.6 + $tail_half}]
set input_row [expr {$tail_row + $tail_half + $input_half + 3.0}]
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
    a {gm_resistor s1 n1} A {gm_resistor s2 n2} h {gm_resistor s1 n3} H {gm_resistor s2 n4}]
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
set gap 1.2
set strip_half [expr {[llength $strip_items] * $strip_pitch / 2.0}]
set widest [expr {2.0 * $strip_half}]
foreach items [list $tail_items $triode_items $input_items $cascode_items $load_items] {
    set widest [expr {max($widest, [extent $gap $items])}]
}
set axis [expr {0.5 + $widest / 2.0}]
set gm_right [expr {$axis + $widest / 2.0 + 0.5}]

# One column beside the resistors carries n1 below them, s1 above them and p1 higher up,
# over the cascodes, and its mirror the s2 side's nets.
set gm_tracks [tracks $axis [expr {$strip_half + 1.0}] {n1 n3} {n2 n4}]
foreach {net under} {s1 n1 p1 n1 s2 n2 p2 n2} {
    dict set gm_tracks $net [dict get $gm_tracks $under]
}
set gm_tracks [dict merge $gm_tracks [tracks $axis [expr {$strip_half + 4.0}] \
    {avss inp vtune outn vbp vbn vbpc vcmc} {avdd inn vtune_hi outp vbp_hi vbn_hi vbpc_hi x}]]

# metal5 bus heights from the top down, over the cells. avss is the wide strip along the
# capacitor array, and a second avss bus (shield) parts node A from node B, whose cross coupling
# would move Q. Node B's buses stand an empty slot apart from each other and from their
# neighbours, to keep their coupling low.
set order {avss ap an shield bn bp avdd vbn vbn_hi inp inn vtune vtune_hi vbp vbp_hi vbpc vbpc_hi \
    vcmr vca vcb xq x2 vp}
set y [expr {$gm_top - 2.0}]
foreach net $order {
    if {$net in {bn bp avdd}} {
        set y [expr {$y - 2.0}]
    }
    dict set heights $net $y
    set y [expr {$y - 2.0}]
}
set bus_floor [expr {$y + 1.0}]
set bus_top [expr {[dict get $heights avss] + 0.4}]

set start [expr {$axis - [extent $gap $triode_items] / 2.0}]
set right [row $start $triode_row $gap [list \
        vtune [gate $triode] vtune_hi [expr {-[gate $triode_switched]}] \
        n1 2.4 n3 1.2 x 0.0 n4 -1.2 n2 -2.4] $triode_items]
tie p avss $start $right [expr {$triode_row - $triode_half - 1.6}]

strips [expr {$axis - $strip_half}] $strip_row $strip_pitch [lindex $resistor 1] $strip_buses $strip_items

# the tails' tie is also the resistors' dummies' own
set start [expr {$axis - [extent $gap $tail_items] / 2.0}]
set right [row $start $tail_row $gap [list \
        vbn [gate $tail] vbn_hi [expr {-[gate $tail_switched]}] vcmc [expr {-[gate $control]}] \
        s1 4.0 avss 0.0 s2 -4.0] $tail_items]
tie p avss $start $right [expr {$strip_row + $strip_tie}]

set start [expr {$axis - [extent $gap $input_items] / 2.0}]
set right [row $start $input_row $gap [list \
        inp [gate $input] inn [expr {-[gate $input]}] \
        outn 4.5 s1 1.5 s2 -1.5 outp -4.5] $input_items]
tie p avss $start $right [expr {$input_row - $input_half - 1.6}]

# the pMOS rows share one well, with a tie between them and one above
set start [expr {$axis - [extent $gap $cascode_items] / 2.0}]
set right [row $start $cascode_row $gap [list \
        vbpc [gate $cascode] vbpc_hi [expr {-[gate $cascode_switched]}] \
        p1 2.4 outn 0.8 outp -0.8 p2 -2.4] $cascode_items]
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

wire $gm_tracks $gm_ports $bus_floor $bus_top
set cell_tracks [dict create gm_cell $gm_tracks]
set cell_widths [dict create gm_cell $gm_right]

# Level shifter: output and sink in one row, the two pMOS in their own wells above. The two
# shifters stand one above the other, so the lower one's tracks pass the upper one's devices
# and each has its tracks in its own place.
device shift_output sg13_hv_nmos $shift_output [lindex $shift_output 2]
device shift_sink sg13_hv_nmos $shift_sink [lindex $shift_sink 2]
device shift_source sg13_hv_pmos $shift_source [lindex $shift_source 2]
device shift_follower sg13_hv_pmos $shift_follower [lindex $shift_follower 2]

set shift_ports {avss avdd vbn vcmc vp x}
set output_finger [finger $shift_output]
set sink_finger [finger $shift_sink]
set source_finger [finger $shift_source]
set follower_finger [finger $shift_follower]
set lower [expr {max($output_finger, $sink_finger) / 2.0}]
set upper [expr {max($source_finger, $follower_finger) / 2.0}]
set sink_row [expr {$lower + 2.6}]
set source_row [expr {$sink_row + $lower + $upper + 4.0}]
set source_span [span [lindex $shift_source 1] [lindex $shift_source 2]]
set shift_well_tie [expr {$source_row + $source_finger / 2.0 + 1.6}]
set shift_stack [expr {$shift_well_tie + 4.0}]
set left 1.0

foreach {cell first y} [list shifter_low 1.0 0.0 shifter_high [expr {1.0 + [llength $shift_ports] + 1.0}] $shift_stack] {
    load $cell
    set tracks [tracks 0.0 $first {} [concat $shift_ports s]]

    set right [row $left $sink_row $gap [list \
            s [expr {$output_finger / 2.0 + 0.22}] \
            vbn [expr {$sink_finger / 2.0 + 0.22}] \
            avdd 3.0 vcmc 0.0 avss -3.0] [list \
        [list shift_output $shift_output [lindex $shift_output 2] 0 avdd vcmc s] \
        [list shift_sink $shift_sink [lindex $shift_sink 2] 0 vcmc avss vbn]]]
    tie p avss $left $right [expr {$sink_row - $lower - 1.6}]

    # The follower's well is its source, so it sits 3 um clear of the AVDD well.
    set follower_at [expr {$left + $source_span + 5.0}]
    set buses [list vp [expr {$source_finger / 2.0 + 0.22}] x [expr {-$follower_finger / 2.0 - 0.22}] \
            avdd 2.0 s 0.0 avss -2.0]
    row $left $source_row $gap $buses [list \
        [list shift_source $shift_source [lindex $shift_source 2] 0 s avdd vp]]
    set right [row $follower_at $source_row $gap $buses [list \
        [list shift_follower $shift_follower [lindex $shift_follower 2] 0 avss s x]]]
    tie n avdd $left [expr {$left + $source_span}] $shift_well_tie
    rect nwell [expr {$left - 1.0}] [expr {$source_row - $source_finger / 2.0 - 1.0}] \
        [expr {$left + $source_span + 1.0}] [expr {$shift_well_tie + 1.0}]
    post n s [expr {$right + 1.0}] [expr {$source_row - $follower_finger / 2.0}] \
        [expr {$source_row + $follower_finger / 2.0}] $source_row
    rect nwell [expr {$follower_at - 1.0}] [expr {$source_row - $follower_finger / 2.0 - 1.0}] \
        [expr {$right + 2.3}] [expr {$source_row + $follower_finger / 2.0 + 1.0}]

    wire $tracks $shift_ports [expr {$bus_floor - $y}] [expr {$bus_top - $y}]
    dict set cell_tracks $cell $tracks
    dict set cell_widths $cell [expr {max($right + 2.3 + 1.5, [tcl::mathfunc::max {*}[dict values $tracks]] + 1.2)}]
}

# Biquad 2: the cells in a row under their metal5 buses, and the capacitor array above them
capacitor cap_unit $cap_unit
load biquad2_drawn

# The transconductors on node B stand in the middle, under its capacitors, with the level
# shifters stacked in a column between them.
set columns [list \
    {X1 gm_cell 0.0 {inp inp inn inn outp ap outn an vcmc vca}} \
    {X2 gm_cell 0.0 {inp bp inn bn outp an outn ap x x2 vcmc vcmr}} \
    [list XLB shifter_low 0.0 {x x2 vcmc vcb} XLA shifter_high $shift_stack {x xq vcmc vca}] \
    {X3 gm_cell 0.0 {inp ap inn an outp bp outn bn vcmc vcb}} \
    {XQ gm_cell 0.0 {inp ap inn an outp an outn ap x xq vcmc vca}}]
set shared {avss avdd vtune vtune_hi vbn vbn_hi vbp vbp_hi vbpc vbpc_hi vp}
set ports {inp inn bp bn vp vcmr vtune vtune_hi vbn vbn_hi vbp vbp_hi vbpc vbpc_hi avdd avss}
set wide {ap an shield bn bp avdd}

set unit_pitch [expr {$cap_unit + 2.0}]
set ring_count [dict size $ring_units]
set cap_columns [expr {(2 * ($node_a_units + $node_b_units) - $ring_count) / $cap_rows}]
set array_width [expr {($cap_columns + 2) * $unit_pitch}]
set row_width -2.0
foreach column $columns {
    set row_width [expr {$row_width + [dict get $cell_widths [lindex $column 1]] + 2.0}]
}
set width [expr {max($row_width, $array_width)}]

set x [expr {($width - $row_width) / 2.0}]
foreach column $columns {
    foreach {name cell y map} $column {
        box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
        getcell $cell child 0 0
        dict for {port track} [dict get $cell_tracks $cell] {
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
    }
    set x [expr {$x + [dict get $cell_widths $cell] + 2.0}]
}

# Capacitor array. Node A takes the outer columns as a checkerboard of its P and N units,
# and node B the middle ones as four quadrants, bn at lower left and upper right, so every
# node's units pair up through the array's centre. TopMetal2 straps run down the gaps between
# the columns, one net a gap, so no strap passes over a plate: each unit reaches the strap of
# its own net in the gap beside it through a short stub, and the straps leave between the
# bottom dummies for their metal5 buses. A ring of dummies surrounds it all.
set b_columns [expr {2 * $node_b_units / $cap_rows}]
set b_first [expr {($cap_columns - $b_columns) / 2}]
set centre [expr {$cap_columns / 2}]
if {$cap_columns * $cap_rows + $ring_count != 2 * ($node_a_units + $node_b_units) || $cap_rows % 2 \
        || $b_columns * $cap_rows != 2 * $node_b_units || $b_columns % 2 || $b_first % 2 == 0} {
    error "no array of $cap_rows rows for $node_a_units and $node_b_units units a side"
}

# Gap k lies left of column k. The gaps alternate between P and N, and the outer two carry
# nothing.
set gap_nets [lrepeat [expr {$cap_columns + 1}] ""]
for {set k 1} {$k < $cap_columns} {incr k} {
    if {$k >= $b_first && $k <= $b_first + $b_columns} {
        lset gap_nets $k [expr {($k - $b_first) % 2 ? "bp" : "bn"}]
    } else {
        lset gap_nets $k [expr {$k % 2 ? "an" : "ap"}]
    }
}

# A unit of node B takes the gap of its quadrant's net. A unit of node A takes the gap on its
# left in even rows and on its right in odd rows, or the only ap or an gap beside it at the
# array's edge and next to node B.
set plan {}
for {set i 0} {$i < $cap_columns} {incr i} {
    set left [lindex $gap_nets $i]
    set right [lindex $gap_nets [expr {$i + 1}]]
    for {set j 0} {$j < $cap_rows} {incr j} {
        if {$i >= $b_first && $i < $b_first + $b_columns} {
            set net [expr {($i < $centre) == ($j < $cap_rows / 2) ? "bn" : "bp"}]
            set k [expr {$left eq $net ? $i : $i + 1}]
        } elseif {$left ni {ap an}} {
            set k [expr {$i + 1}]
        } elseif {$right ni {ap an}} {
            set k $i
        } else {
            set k [expr {$i + $j % 2}]
        }
        dict set plan $i,$j $k
        dict incr count [lindex $gap_nets $k]
    }
}

# Node A's units beyond the array stand in the ring's top row, each on the gap at its left. The
# top row's dummies reach avss only through the side columns, so the units must stand side by
# side, to leave no dummy cut off between them.
set ring_columns [lsort -integer [dict keys $ring_units]]
if {$ring_count && [lindex $ring_columns end] - [lindex $ring_columns 0] >= $ring_count} {
    error "ring units at $ring_columns leave dummies between them"
}
dict for {i net} $ring_units {
    if {[lindex $gap_nets $i] ne $net} {
        error "no $net gap left of ring column $i"
    }
    dict set plan $i,$cap_rows $i
    dict incr count $net
}
if {[dict get $count ap] != $node_a_units || [dict get $count an] != $node_a_units \
        || [dict get $count bp] != $node_b_units || [dict get $count bn] != $node_b_units} {
    error "array plan gives $count"
}

set array_x [expr {($width - $array_width) / 2.0}]
set array_y $gm_top
set array_top [expr {$array_y + ($cap_rows + 2) * $unit_pitch}]
set avss_y [dict get $heights avss]

# A stub's via sits at the plate's edge, 0.2 um inside the MIM.
set via_offset [expr {$cap_unit / 2.0 - 0.2 - 0.95}]

for {set j -1} {$j <= $cap_rows} {incr j} {
    set cy [expr {$array_y + ($j + 1.5) * $unit_pitch}]
    for {set i -1} {$i <= $cap_columns} {incr i} {
        set cx [expr {$array_x + ($i + 1.5) * $unit_pitch}]
        box values [snap $cx]um [snap $cy]um [snap $cx]um [snap $cy]um
        getcell cap_unit child 0 0
        if {![dict exists $plan $i,$j]} {
            # bottom dummies reach the avss strip, the others join their neighbours
            if {$j < 0} {
                rect m6 [expr {$cx - 1.0}] [expr {$avss_y - 0.65}] [expr {$cx + 1.0}] $cy
                pad via5 $cx $avss_y 0.62 0.62
            }
            if {$j < $cap_rows && ($i < 0 || $i == $cap_columns)} {
                rect m6 [expr {$cx - 1.0}] $cy [expr {$cx + 1.0}] [expr {$cy + $unit_pitch}]
            }
            if {$j == $cap_rows && $i < $cap_columns && ![dict exists $plan [expr {$i + 1}],$j]} {
                rect m6 $cx [expr {$cy - 1.0}] [expr {$cx + $unit_pitch}] [expr {$cy + 1.0}]
            }
            continue
        }
        set k [dict get $plan $i,$j]
        set side [expr {$k == $i ? -1 : 1}]
        set strap [expr {$cx + $side * $unit_pitch / 2.0}]
        set inner [expr {$cx + $side * ($via_offset - 0.95)}]
        rect m7 [expr {min($strap, $inner)}] [expr {$cy - 1.0}] [expr {max($strap, $inner)}] [expr {$cy + 1.0}]
        pad via6 [expr {$cx + $side * $via_offset}] $cy 1.9 1.9
        dict lappend stubs $k $cy
    }
}

# straps down to their metal5 buses, through a TopMetal1 pad at each
dict for {k ys} $stubs {
    set net [lindex $gap_nets $k]
    set strap [expr {$array_x + ($k + 1) * $unit_pitch}]
    set land [dict get $heights $net]
    rect m7 [expr {$strap - 1.0}] [expr {$land + 0.65}] [expr {$strap + 1.0}] \
        [expr {[tcl::mathfunc::max {*}$ys] + 1.0}]
    pad via6 $strap [expr {$land + 1.6}] 1.9 1.9
    rect m6 [expr {$strap - 0.95}] [expr {$land - 0.75}] [expr {$strap + 0.95}] [expr {$land + 2.55}]
    pad via5 $strap $land 0.62 0.62
    lappend joins($net) $strap
}

# bottom plates, the sheet under them and the avss strip in one piece of metal5
rect m5 0 [expr {$avss_y - 0.6}] $width [expr {$array_y + 3.0}]
rect m5 [expr {$array_x + 1.0}] $array_y [expr {$array_x + $array_width - 1.0}] [expr {$array_top - 1.0}]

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
