# zarvel biquad 2, drawn from the kit's device generators

# transconductor sizes: total width, length (um), fingers
set input      {72 1 6}
set degenerate {4 2 1}
set tail       {44 4 4}
set control    {4 4 1}
set load       {48 4 4}
set cascode    {24 1 2}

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

# A device cell. A dummy has its gate tied to both diffusions in metal1, and a stub
# down (nMOS) or up (pMOS) to the tie that runs 1.6 um from its gate contacts.
proc device {name kind width length fingers {dummy ""}} {
    load $name
    box values 0 0 0 0
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] \
        [list w $width l $length nf $fingers guard 0 doports 0]]
    if {$dummy ne ""} {
        set x [expr {[span $length $fingers] / 2.0}]
        set y [expr {$width / 2.0}]
        set top [expr {$dummy eq "up" ? $y + 1.8 : $y + 0.325}]
        set bottom [expr {$dummy eq "down" ? -$y - 1.8 : -$y - 0.325}]
        rect m1 -$x [expr {$y - 0.3}] $x $top
        rect m1 -$x $bottom $x [expr {-$y + 0.3}]
    }
}

proc capacitor {name side} {
    load $name
    box values 0 0 0 0
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $side l $side doports 0]]
}

# A matched row: a dummy at each end and pairs mirrored about the centre, outermost first.
# A pair is: name kind size contacts_a gate_a contacts_b gate_b, where contacts are the nets
# of the even and odd diffusions. A pair with an even finger count is split in halves (ABBA),
# and one with an odd count sits whole at the centre, its even diffusions facing.
proc mirrored {dummy pairs} {
    lassign $dummy name kind size side
    device $name $kind [finger $size] [lindex $size 1] 1 $side
    set left [list [list $name $size 1 0 "" "" ""]]
    set right [list [list $name $size 1 1 "" "" ""]]
    set centre {}
    foreach pair $pairs {
        lassign $pair name kind size a gate_a b gate_b
        set fingers [lindex $size 2]
        if {$fingers % 2} {
            device $name $kind [finger $size] [lindex $size 1] $fingers
            lappend centre [list $name $size $fingers 1 {*}$a $gate_a] [list $name $size $fingers 0 {*}$b $gate_b]
        } else {
            set half [expr {$fingers / 2}]
            device $name $kind [finger $size] [lindex $size 1] $half
            lappend left [list $name $size $half 0 {*}$a $gate_a] [list $name $size $half 0 {*}$b $gate_b]
            set right [concat [list [list $name $size $half 1 {*}$b $gate_b] [list $name $size $half 1 {*}$a $gate_a]] $right]
        }
    }
    return [concat $left $centre $right]
}

# Place devices left to right, centred on y, and wire each to its row's metal3 bus.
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

# Tracks are metal4 columns at the left of a cell, one a net, 1 um apart.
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
        if {[dict exists $tracks $net]} {
            set track [dict get $tracks $net]
            set left [expr {min($left, $track)}]
            cut via3 $track $y
            lappend heights($net) $y
        }
        rect m3 [expr {$left - 0.2}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.2}]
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

# Transconductor cell: tail row, input row, load row from the bottom. Every signal track
# has quiet neighbours, and s1 and s2 stay clear of the outputs, since capacitance on the
# source nodes lowers the biquad's Q (about 0.3 % for 10 fF on each).
set input_finger [finger $input]
set tail_finger [finger $tail]
set control_finger [finger $control]
set degenerate_finger [finger $degenerate]
set load_finger [finger $load]
set cascode_finger [finger $cascode]

set tail_items [mirrored [list gm_tail_dummy sg13_hv_nmos $tail down] [list \
    [list gm_tail sg13_hv_nmos $tail {avss s1} vbn {avss s2} vbn] \
    [list gm_control sg13_hv_nmos $control {avss s1} vcmc {avss s2} vcmc]]]
set input_items [mirrored [list gm_input_dummy sg13_hv_nmos $input down] [list \
    [list gm_input sg13_hv_nmos $input {outn s1} inp {outp s2} inn] \
    [list gm_degenerate sg13_hv_nmos $degenerate {x s1} vtune {x s2} vtune]]]
set load_items [mirrored [list gm_load_dummy sg13_hv_pmos $load up] [list \
    [list gm_load sg13_hv_pmos $load {avdd p1} vbp {avdd p2} vbp] \
    [list gm_cascode sg13_hv_pmos $cascode {p1 outn} vbpc {p2 outp} vbpc]]]

load gm_cell
set gm_ports {avss avdd vbn vcmc vtune x inp inn outp outn vbp vbpc}
set gm_tracks [tracks {avss inp vtune inn avdd outp vbp outn vcmc vbn vbpc s1 x s2}]
set left [expr {[dict size $gm_tracks] + 1.0}]
set gap 1.2

set tail_half [expr {max($tail_finger, $control_finger) / 2.0}]
set tail_row [expr {$tail_half + 2.6}]
set input_row [expr {$tail_row + $tail_half + $input_finger / 2.0 + 3.0}]
set load_row [expr {$input_row + $input_finger / 2.0 + $load_finger / 2.0 + 3.4}]
set gm_top [expr {$load_row + $load_finger / 2.0 + 3.1}]

# metal5 bus heights from the top down. avss is the wide strip under the capacitors, and a
# second avss bus (shield) parts node A from node B, whose cross coupling would move Q.
set order {avss ap an shield bn bp avdd vbn inp inn vtune vbp vbpc vcmr vca vcb xq x2 vp}
set y [expr {$gm_top - 2.0}]
foreach net $order {
    dict set heights $net $y
    set y [expr {$y - 2.0}]
}
set bus_floor [expr {$y + 1.0}]

set right [row $left $tail_row $gap [list \
        vbn [expr {$tail_finger / 2.0 + 0.22}] \
        vcmc [expr {-$control_finger / 2.0 - 0.22}] \
        s1 3.0 avss 0.0 s2 -3.0] $tail_items]
tie p avss $left $right [expr {$tail_row - $tail_half - 1.6}]
set gm_right $right

set right [row $left $input_row $gap [list \
        inp [expr {$input_finger / 2.0 + 0.22}] \
        inn [expr {-$input_finger / 2.0 - 0.22}] \
        vtune [expr {$degenerate_finger / 2.0 + 0.22}] \
        outn 4.5 s1 1.5 x 0.0 s2 -1.5 outp -4.5] $input_items]
tie p avss $left $right [expr {$input_row - $input_finger / 2.0 - 1.6}]
set gm_right [expr {max($gm_right, $right)}]

set right [row $left $load_row $gap [list \
        vbp [expr {$load_finger / 2.0 + 0.22}] \
        vbpc [expr {-$cascode_finger / 2.0 - 0.22}] \
        p1 4.0 outn 2.0 avdd 0.0 outp -2.0 p2 -4.0] $load_items]
set well_tie [expr {$load_row + $load_finger / 2.0 + 1.6}]
tie n avdd $left $right $well_tie
rect nwell [expr {$left - 1.0}] [expr {$load_row - max($load_finger, $cascode_finger) / 2.0 - 1.0}] \
    [expr {$right + 1.0}] [expr {$well_tie + 1.0}]
set gm_right [expr {max($gm_right, $right) + 1.5}]

wire $gm_tracks $gm_ports $bus_floor $gm_top

# level shifter: output and sink in one row, the two pMOS in their own wells above
device shift_output sg13_hv_nmos [finger $shift_output] [lindex $shift_output 1] [lindex $shift_output 2]
device shift_sink sg13_hv_nmos [finger $shift_sink] [lindex $shift_sink 1] [lindex $shift_sink 2]
device shift_source sg13_hv_pmos [finger $shift_source] [lindex $shift_source 1] [lindex $shift_source 2]
device shift_follower sg13_hv_pmos [finger $shift_follower] [lindex $shift_follower 1] [lindex $shift_follower 2]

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
set shared {avss avdd vtune vbn vbp vbpc vp}
set ports {inp inn bp bn vp vcmr vtune vbn vbp vbpc avdd avss}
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

file mkdir [file dirname $output]
gds write $output
quit -noprompt
