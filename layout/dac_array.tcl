set pfet sky130_fd_pr__pfet_01v8_lvt
set nfet sky130_fd_pr__nfet_01v8
set gap 1.0

proc um {v} {
    return [format %.3fum [expr {round($v * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# cuts are painted last so that no later wire covers one
set cuts {}
proc via {level x y} {
    global cuts
    set pad [dict get {1 0.18 2 0.19 3 0.25} $level]
    set layers [dict get {1 {m1 m2} 2 {m2 m3} 3 {m3 m4}} $level]
    foreach layer $layers {
        rect $layer [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
    lappend cuts $level $x $y
}

proc stack {top x y} {
    for {set level 1} {$level <= $top} {incr level} {
        via $level $x $y
    }
}

proc paint_cuts {} {
    global cuts
    foreach {level x y} $cuts {
        set half [dict get {1 0.13 2 0.14 3 0.16} $level]
        rect via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# device cells
proc device {name type gate params} {
    global cells
    load dac_array_$name -silent
    box values 0 0 0 0
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] {guard 0 botc 0} $params]
    box values -100000 -100000 100000 100000
    select area $gate
    set area [select bbox]
    select clear
    dict set cells $name [dict create \
        cx [expr {([lindex $area 0] + [lindex $area 2]) / 400.0}] \
        cy [expr {([lindex $area 1] + [lindex $area 3]) / 400.0}] \
        w [dict get $params w] l [dict get $params l] \
        gtp [expr {$gate eq "nfet" ? 0.275 : 0.32}]]
}

device pa $pfet pfetlvt {w 13 l 16}
device pb $pfet pfetlvt {w 20 l 10 topc 0 botc 1}
device pl $pfet pfetlvt {w 0.5 l 15 topc 0 botc 1 polycov 50 viagate 50}
device pa_dummy $pfet pfetlvt {w 13 l 16 topc 0 botc 1}
device pb_dummy $pfet pfetlvt {w 20 l 10 topc 0 botc 1}
device punit $pfet pfetlvt {w 1.5 l 20 polycov 50 viagate 50}
device pcas $pfet pfetlvt {w 1.5 l 2.5}
device na $nfet nfet {w 10 l 10 topc 0 botc 1}
device nb $nfet nfet {w 10 l 20}
device nl $nfet nfet {w 0.5 l 15 topc 0 botc 1 polycov 50 viagate 50}
device na_dummy $nfet nfet {w 10 l 10 topc 0 botc 1}
device nb_dummy $nfet nfet {w 10 l 20 topc 0 botc 1}
device nunit $nfet nfet {w 1.5 l 20 polycov 50 viagate 50}
device ncas $nfet nfet {w 1.5 l 2.5}

# snake resistors, both ends at the bottom. the kit draws only the xpc
# contacts, so each end gets an mcon strip. a finger of 12.64 um extracts as
# l=200 and one of 12.55 um as l=300, because every bend counts short
proc resistor {name fingers length} {
    global cells
    load dac_array_$name -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
        [list l $length nx $fingers snake 1 guard 0]]
    box values -100000 -100000 100000 100000
    select area xpc
    lassign [select bbox] x1 y1 x2 y2
    select clear
    set y [expr {($y1 + $y2) / 400.0}]
    set half [expr {($y2 - $y1) / 400.0 - 0.18}]
    set ends {}
    foreach x [list [expr {$x1 / 200.0 + 0.175}] [expr {$x2 / 200.0 - 0.175}]] {
        box values [um [expr {$x - 0.085}]] [um [expr {$y - $half}]] [um [expr {$x + 0.085}]] [um [expr {$y + $half}]]
        sky130::mcon_draw vert
        lappend ends $x
    }
    dict set cells $name [dict create ends $ends end_y $y bottom [expr {-$length / 2.0}]]
}

resistor runit 16 12.64
resistor rline 24 12.55

load dac_array -silent

proc param {cell key} {
    global cells
    return [dict get $cells $cell $key]
}

proc width {cell} {
    return [expr {[param $cell l] + 0.58}]
}

# place a device with its diffusion's west edge at x and its top at y, and
# return the x of its west and east contact columns
proc put {cell x top} {
    set l [param $cell l]
    set cx [expr {$x + $l / 2.0 + 0.29}]
    box values 0 0 0 0
    getcell dac_array_$cell child [um [param $cell cx]] [um [param $cell cy]] \
        parent [um $cx] [um [expr {$top - [param $cell w] / 2.0}]]
    set side [expr {$l / 2.0 + 0.145}]
    return [list [expr {$cx - $side}] [expr {$cx + $side}]]
}

# place a resistor with its west end at x and its bottom edge at bottom, and
# return the x of both ends and their y
proc put_resistor {cell x bottom} {
    lassign [param $cell ends] west east
    set cx [expr {$x - $west}]
    set cy [expr {$bottom - [param $cell bottom]}]
    box values 0 0 0 0
    getcell dac_array_$cell child 0 0 parent [um $cx] [um $cy]
    return [list $x [expr {$cx + $east}] [expr {$cy + [param $cell end_y]}]]
}

proc gate_y {cell top} {
    return [expr {$top + [param $cell gtp]}]
}

proc gate_y_bottom {cell top} {
    return [expr {$top - [param $cell w] - [param $cell gtp]}]
}

proc bridge {east_of west_of y1 y2} {
    rect m1 [expr {$east_of - 0.115}] $y1 [expr {$west_of + 0.115}] $y2
}

proc gate_bar {x1 x2 y} {
    rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}

# a gate contact joined to the contact column west of it
proc gate_tie {column y1 gate} {
    rect m1 [expr {$column - 0.115}] $y1 [expr {$column + 0.35}] [expr {$gate + 0.115}]
}

proc track {x1 x2 y {half 0.4}} {
    rect m2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# tap strip with a contact row along its length
proc strip {x1 y1 x2 y2 diff cont} {
    foreach layer [list $diff li m1] {
        rect $layer $x1 $y1 $x2 $y2
    }
    if {$x2 - $x1 > $y2 - $y1} {
        set y [expr {($y1 + $y2) / 2.0}]
        set area [list [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]]
    } else {
        set x [expr {($x1 + $x2) / 2.0}]
        set area [list [expr {$x - 0.085}] [expr {$y1 + 0.3}] [expr {$x + 0.085}] [expr {$y2 - 0.3}]]
    }
    rect $cont {*}$area
    rect mcon {*}$area
}

set tap 0.47
proc ring {x1 y1 x2 y2 diff cont} {
    global tap
    set x0 [expr {$x1 - $tap}]
    set x3 [expr {$x2 + $tap}]
    strip $x0 [expr {$y1 - $tap}] $x3 $y1 $diff $cont
    strip $x0 $y2 $x3 [expr {$y2 + $tap}] $diff $cont
    strip $x0 $y1 $x1 $y2 $diff $cont
    strip $x2 $y1 $x3 $y2 $diff $cont
}

set order {iref imp0 imp1 imp2 imp3 imn0 imn1 imn2 imn3 icp0 icp1 icp2 icp3 icn0 icn1 icn2 icn3 VDD VSS}
proc pin {net x y} {
    global order
    box values [um [expr {$x - 0.4}]] [um $y] [um [expr {$x + 0.4}]] [um [expr {$y + 0.8}]]
    label $net c m3
    port make [expr {[lsearch $order $net] + 1}]
}

# connections that the channel west of the arrays joins, on m2 from x = -1 or on m4
proc reach {net y {east ""}} {
    global reached
    lappend reached($net) $y $east
}

set ring_west 1.0
set start [expr {$ring_west + 2.0}]
set channel {VDD VSS iref ng imp0 imp1 imp2 imp3 imn0 imn1 imn2 imn3 cng vcp vcn}

# main pmos mirror, rows top first: r reference diode, f feed of the sink
# mirror, 0 to 3 main taps, x dummy unit; a unit is two lower devices and a
# cascode. the outer rows hold single devices: c the 24 lower devices of the
# compensation feed, west to east along the top row and then the bottom row,
# k its cascode, l the six lower devices of the vcn line and p the vcp diode
set pmos_rows {
    {c c c c c c c c c c c c l l l l l l}
    {r r 0 r 1 r r}
    {f r 2 x 3 r f}
    {c c c c c c c c c c c c k p}
}
set pmos_net {r iref f ng 0 imp0 1 imp1 2 imp2 3 imp3}
set pmos_track {VDD 18.9 iref 17.3 ng 15.7 cng 15.7 imp0 14.1 vcn 14.1 imp1 12.5 imp2 10.9 vcp 10.9 imp3 9.3}
set riser_track 12.5
set lines 6
set pmos_pitch 23.0
set pmos_base 30.5

# devices of a row as cell, source, drain and gate
proc pmos_devices {kinds} {
    global pmos_net feed line lines
    set devices {}
    set k 0
    foreach kind $kinds {
        incr k
        switch -- $kind {
            c {
                set source [expr {$feed ? "feed$feed" : "VDD"}]
                incr feed
                lappend devices pa $source feed$feed iref
            }
            k {
                lappend devices pb feed$feed cng vcp
            }
            l {
                set source [expr {$line ? "line$line" : "VDD"}]
                incr line
                lappend devices pa $source [expr {$line < $lines ? "line$line" : "vcn"}] iref
            }
            p {
                lappend devices pl VDD vcp vcp
            }
            x {
                lappend devices pa_dummy VDD VDD VDD pa_dummy VDD VDD VDD pb_dummy VDD VDD VDD
            }
            default {
                set drain [dict get $pmos_net $kind]
                lappend devices pa VDD unit${k}a iref pa unit${k}a unit${k}b iref pb unit${k}b $drain vcp
            }
        }
    }
    return $devices
}

set feed 0
set line 0
set rows [llength $pmos_rows]
set pmos_east 0
for {set row 0} {$row < $rows} {incr row} {
    set base [expr {$pmos_base + ($rows - 1 - $row) * $pmos_pitch}]
    set top [expr {$base + 20}]
    set x $start
    set columns {}

    lassign [put pb_dummy $x $top] west east
    gate_tie $west [expr {$base - 0.435}] $base
    lappend columns $west VDD $east VDD
    set x [expr {$x + [width pb_dummy] + $gap}]

    set previous ""
    set cascodes {}
    foreach {cell source drain gate} [pmos_devices [lindex $pmos_rows $row]] {
        lassign [put $cell $x $top] west east
        set cx [expr {($west + $east) / 2.0}]
        set x [expr {$x + [width $cell] + $gap}]
        if {$source eq $previous && $source ni $channel} {
            bridge $previous_east $west [expr {$top - 10}] $top
            set columns [lrange $columns 0 end-2]
        } else {
            lappend columns $west $source
        }
        lappend columns $east $drain
        set previous $drain
        set previous_east $east

        # the small diode reaches the tracks on m1 and ties its gate to its drain
        if {$cell eq "pa_dummy"} {
            gate_tie $west [expr {$top - 13.435}] [expr {$top - 13}]
            lappend cascodes break
        } elseif {$cell eq "pb_dummy"} {
            gate_tie $west [expr {$base - 0.435}] $base
        } elseif {$cell eq "pl"} {
            rect m1 [expr {$west - 0.115}] [expr {$top - 10}] [expr {$west + 0.115}] $top
            rect m1 [expr {$east - 0.115}] [expr {$top - 10}] [expr {$east + 0.115}] $top
            set y [gate_y_bottom pl $top]
            rect m1 $cx [expr {$y - 0.115}] [expr {$east + 0.115}] [expr {$y + 0.115}]
        } elseif {$gate eq "vcp"} {
            lappend cascodes $cx
        }
    }
    set bar_end [expr {$east - 0.165}]

    lassign [put pa_dummy $x $top] west east
    gate_tie $west [expr {$top - 13.435}] [expr {$top - 13}]
    lappend columns $west VDD $east VDD
    set array_east [expr {$x + [width pa_dummy]}]
    set pmos_east [expr {max($pmos_east, $array_east + 1.0)}]

    set gate [gate_y pa $top]
    gate_bar [expr {$start - 0.8}] $bar_end $gate
    via 1 [expr {$start - 0.8}] $gate
    track -1.0 [expr {$start - 0.8}] $gate 0.18
    reach iref $gate

    # cascode gates on a bar under the row, which starts east of the dummy's
    # gate tie and is broken round a dummy unit, with m2 across the gap
    set gate [gate_y_bottom pb $top]
    set segments {}
    set segment {}
    foreach cx [concat $cascodes break] {
        if {$cx ne "break"} {
            lappend segment $cx
        } elseif {[llength $segment]} {
            lappend segments [expr {[lindex $segment 0] - 3.0}] [lindex $segment end]
            set segment {}
        }
    }
    set west_end -1.0
    foreach {x1 x2} $segments {
        gate_bar $x1 $x2 $gate
        via 1 $x1 $gate
        track $west_end $x1 $gate 0.18
        if {$west_end > 0} {
            via 1 $west_end $gate
        }
        set west_end $x2
    }
    if {[llength $segments]} {
        reach vcp $gate
    }

    # the feed node between the two c rows rises on m3 at its first column
    foreach {column net} $columns {
        set y [expr {$base + ([dict exists $pmos_track $net] ? [dict get $pmos_track $net] : $riser_track)}]
        via 1 $column $y
        if {$net in $channel} {
            set far($net) [expr {$column + 0.4}]
            set level($net) $y
            continue
        }
        if {![info exists riser($net)]} {
            set riser($net) $column
        }
        track [expr {min($column, $riser($net))}] [expr {max($column, $riser($net))}] $y
        via 2 $riser($net) $y
        lappend riser_y($net) $y
    }
    set far(VDD) [expr {$array_east + 1.5}]
    foreach net [array names far] {
        track -1.0 $far($net) $level($net)
        reach $net $level($net)
    }
    if {[info exists far(vcp)]} {
        set vcp_track_east $far(vcp)
    }
    array unset far
    set vdd $level(VDD)
    via 1 [expr {$ring_west - $tap / 2}] $vdd
    via 1 [expr {$array_east + 1.0 + $tap / 2}] $vdd
}
set pmos_top [expr {$pmos_base + ($rows - 1) * $pmos_pitch + 20}]

foreach net [array names riser_y] {
    rect m3 [expr {$riser($net) - 0.3}] [tcl::mathfunc::min {*}$riser_y($net)] \
        [expr {$riser($net) + 0.3}] [tcl::mathfunc::max {*}$riser_y($net)]
}

# main nmos sinks: d sink diode units, 0 to 3 main sinks, each two lower
# devices and a cascode; then the two line diodes of two devices each, n for
# vcn and s, which pulls the vcp line, all four on vcn
set nmos_row {0 d 1 2 d 3}
set nmos_net {d ng 0 imn0 1 imn1 2 imn2 3 imn3}
set nmos_track {VSS 8.9 ng 7.3 imn0 5.7 imn1 4.1 imn2 2.5 imn3 0.9}
set top 10.0
set x $start
set columns {}

# the resistors stand in a band over the row, each at the same offset over its
# own unit. the band keeps the row's common centroid, and every resistor has
# the same empty surroundings, so it needs no dummies
set band 12.0
set band_top 25.5

lassign [put na_dummy $x $top] west east
gate_tie $west -0.39 0
lappend columns $west VSS $east VSS
set x [expr {$x + [width na_dummy] + $gap}]

set cascodes {}
foreach unit $nmos_row {
    lassign [put nb $x $top] c_west c_east
    set x [expr {$x + [width nb] + $gap}]
    lassign [put nb $x $top] b_west b_east
    set x [expr {$x + [width nb] + $gap}]
    lassign [put na $x $top] a_west a_east
    set x [expr {$x + [width na] + $gap}]
    bridge $c_east $b_west 0 $top
    bridge $b_east $a_west 0 $top
    lappend columns $a_east [dict get $nmos_net $unit]

    # the unit's resistor stands over it, from the lower source to vss on m2
    lassign [put_resistor runit $c_west $band] source ground y
    via 1 $c_west 9.75
    via 1 $c_west $y
    rect m2 [expr {$c_west - 0.18}] 9.75 [expr {$c_west + 0.18}] $y
    via 1 $ground $y
    rect m2 [expr {$ground - 0.18}] [dict get $nmos_track VSS] [expr {$ground + 0.18}] $y
    lappend cascodes [expr {($a_west + $a_east) / 2.0}]
}
set bar_end [expr {$a_east - 0.165}]

# each line diode's devices are joined on m1 and reach the tracks on m1
set line_gates {}
set line_sources {}
foreach drain {vcn vcp} {
    lassign [put nl $x $top] d1_west d1_east
    set x [expr {$x + [width nl] + $gap}]
    lassign [put nl $x $top] d2_west d2_east
    set x [expr {$x + [width nl] + $gap}]
    bridge $d1_east $d2_west [expr {$top - 1.0}] $top
    foreach column [list $d1_west $d2_east] {
        rect m1 [expr {$column - 0.115}] 0 [expr {$column + 0.115}] $top
    }
    lappend line_gates [expr {($d1_west + $d1_east) / 2.0}] [expr {($d2_west + $d2_east) / 2.0}]
    lappend line_sources $d1_west
    if {$drain eq "vcp"} {
        set vcp_column $d2_east
    } else {
        set vcn_column $d2_east
    }
}

lassign [put nb_dummy $x $top] west east
gate_tie $west -0.39 0
lappend columns $west VSS $east VSS
set array_east [expr {$x + [width nb_dummy]}]

# both line diodes' sources on one m1 bar over the row into the line resistor
lassign $line_sources west east
lassign [put_resistor rline $west $band] source ground y
foreach column $line_sources {
    rect m1 [expr {$column - 0.115}] $top [expr {$column + 0.115}] 11.35
}
rect m1 [expr {$west - 0.115}] 11.05 [expr {$east + 0.115}] 11.35
rect m1 [expr {$west - 0.115}] 11.05 [expr {$west + 0.115}] $y
via 1 $ground $y
rect m2 [expr {$ground - 0.18}] [dict get $nmos_track VSS] [expr {$ground + 0.18}] $y

set gate [gate_y nb $top]
gate_bar [expr {$start - 0.8}] $bar_end $gate
via 1 [expr {$start - 0.8}] $gate
track -1.0 [expr {$start - 0.8}] $gate 0.18
reach ng $gate

# cascode and line gates on a vcn bar under the row, with the vcn diode's drain
set gate [gate_y_bottom na $top]
set first [expr {[lindex $cascodes 0] - 3.0}]
gate_bar $first [lindex $line_gates end] $gate
foreach cx $line_gates {
    rect m1 [expr {$cx - 0.115}] $gate [expr {$cx + 0.115}] [gate_y_bottom nl $top]
}
rect m1 [expr {$vcn_column - 0.115}] $gate [expr {$vcn_column + 0.115}] 0
via 1 $first $gate
track -1.0 $first $gate 0.18
reach vcn $gate

foreach {column net} $columns {
    set far($net) [expr {$column + 0.4}]
}
set far(VSS) [expr {$array_east + 1.5}]
foreach net [array names far] {
    set y [dict get $nmos_track $net]
    track -1.0 $far($net) $y
    reach $net $y
}
foreach {column net} $columns {
    via 1 $column [dict get $nmos_track $net]
}
set vss [dict get $nmos_track VSS]
via 1 [expr {$ring_west - $tap / 2}] $vss
via 1 [expr {$array_east + 1.0 + $tap / 2}] $vss
set nmos_east [expr {$array_east + 1.0}]

# the vcp diode's drain rises on m3 to the vcp track of the bottom pmos row,
# between the vss and ng tracks
set y [expr {$pmos_base + [dict get $pmos_track vcp]}]
stack 2 $vcp_column 8.1
via 2 $vcp_column $y
rect m3 [expr {$vcp_column - 0.3}] 8.1 [expr {$vcp_column + 0.3}] $y
track $vcp_track_east $vcp_column $y

ring $ring_west -1.5 $nmos_east $band_top psd psc
ring $ring_west [expr {$pmos_base - 1.5}] $pmos_east [expr {$pmos_top + 1.5}] nsd nsc
for {set row 1} {$row < $rows} {incr row} {
    set y [expr {$pmos_base + ($row - 1) * $pmos_pitch + 21.2}]
    strip [expr {$ring_west - $tap}] $y [expr {$pmos_east + $tap}] [expr {$y + $tap}] nsd nsc
}
rect nwell [expr {$ring_west - 1.5}] [expr {$pmos_base - 3.0}] \
    [expr {$pmos_east + 1.5}] [expr {$pmos_top + 3.0}]

# compensation columns, slots bottom to top: 0 to 3 taps, g diode, c copy into
# the pmos diode, d dummy on the rail
# the second nmos column is the first upside down with one diode unit traded
# for a tap 2 unit and one diode unit more in its middle
set nmos_columns {
    {d g g 1 g g 0 2 c g g 1 g 3 g g 1 g g 0 2 c g g 1 g g d}
    {d g g 1 g g c 2 0 g g 1 g 2 g 3 g 1 g g c 2 0 g g 1 g g d}
}
set pmos_columns {
    {d 1 0 2 g 1 3 1 0 2 g 1 2 1 g 2 0 1 3 1 g 2 0 1 d}
}
set slot_pitch 2.6
set column_pitch 32.0
set comp_base [expr {-4.9 - 29 * $slot_pitch}]
set comp_bottom [expr {$comp_base - 9.0}]

proc comp {side columns inner_west} {
    global slot_pitch column_pitch comp_base comp_bottom gap tap
    set y0 $comp_base
    set p [expr {$side eq "p"}]
    set rail [expr {$p ? "VDD" : "VSS"}]
    set out [expr {$p ? "icp" : "icn"}]
    set diff [expr {$p ? "nsd" : "psd"}]
    set cont [expr {$p ? "nsc" : "psc"}]
    set unit ${side}unit
    set taps [expr {$p ? 4 : 5}]
    set gtp [param $unit gtp]
    set half [expr {[width $unit] / 2.0}]
    set slots_most [tcl::mathfunc::max {*}[lmap slots $columns {llength $slots}]]
    set inner_top [expr {$y0 + $slots_most * $slot_pitch + 0.4}]
    set inner_bottom [expr {$y0 - 6.0}]
    set cx [expr {$inner_west + 2 * $gap + $tap + $half}]
    set spines {}

    # each column between two tap strips, drains east to one m3 track a tap
    for {set column 0} {$column < [llength $columns]} {incr column} {
        set slots [lindex $columns $column]
        set rail_strip [expr {$cx - $half - $gap}]
        strip [expr {$rail_strip - $tap}] $inner_bottom $rail_strip $inner_top $diff $cont
        strip [expr {$cx + $half + $gap}] [expr {$y0 - 0.5}] \
            [expr {$cx + $half + $gap + $tap}] $inner_top $diff $cont
        set gates {}
        for {set slot 0} {$slot < [llength $slots]} {incr slot} {
            set top [expr {$y0 + $slot * $slot_pitch + 1.5}]
            set mid [expr {$top - 0.75}]
            set gate [expr {$top + $gtp}]
            lassign [put $unit [expr {$cx - $half}] $top] west east
            rect m1 [expr {$rail_strip - 0.1}] [expr {$top - 1.5}] [expr {$west + 0.115}] $top
            via 1 $east $mid
            via 1 $cx $gate
            set kind [lindex $slots $slot]
            switch -- $kind {
                d {
                    via 1 $west $mid
                    track $west $east $mid 0.18
                    rect m2 [expr {$cx - 0.18}] $mid [expr {$cx + 0.18}] $gate
                }
                g {
                    track $cx $east $mid 0.18
                    rect m2 [expr {$cx - 0.18}] $mid [expr {$cx + 0.18}] $gate
                    lappend gates $gate
                }
                default {
                    set k [expr {$kind eq "c" ? 4 : $kind}]
                    set x [expr {$cx + 12.8 + 1.3 * $k}]
                    track $east $x $mid 0.18
                    via 2 $x $mid
                    lappend track_y($column,$k) $mid
                    lappend gates $gate
                }
            }
        }
        rect m2 [expr {$cx - 0.3}] [tcl::mathfunc::min {*}$gates] \
            [expr {$cx + 0.3}] [tcl::mathfunc::max {*}$gates]
        lappend spines $cx

        # tracks of the column to the west joined under the units
        if {$column > 0} {
            for {set k 0} {$k < $taps} {incr k} {
                set y [expr {$y0 - 1.5 - 0.8 * $k}]
                set x1 [expr {$cx - $column_pitch + 12.8 + 1.3 * $k}]
                set x2 [expr {$cx + 12.8 + 1.3 * $k}]
                track $x1 $x2 $y 0.18
                via 2 $x1 $y
                via 2 $x2 $y
                lappend track_y([expr {$column - 1}],$k) $y
                lappend track_y($column,$k) $y
            }
        }
        set cx [expr {$cx + $column_pitch}]
    }
    set cx [lindex $spines end]

    # one cascode a tap, drains brought down to the block's edge, and on the
    # nmos side a fifth that takes the copy into the pmos diode
    set cascode_x [expr {$cx + 14.4 + 1.3 * $taps}]
    set cascode_in [expr {$y0 + ($p ? 9.85 : 15.05)}]
    for {set k 0} {$k < $taps} {incr k} {
        set top [expr {$y0 + (8 + $k) * $slot_pitch + 2.8}]
        set mid [expr {$top - 0.75}]
        lassign [put ${side}cas [expr {$cascode_x - 1.54}] $top] west east
        set x [expr {$cx + 12.8 + 1.3 * $k}]
        via 1 $west $mid
        track $x $west $mid 0.18
        via 2 $x $mid
        lappend track_y([expr {[llength $columns] - 1}],$k) $mid
        set x [expr {$cascode_x + 4.5 + 1.3 * $k}]
        via 1 $east $mid
        track $east $x $mid 0.18
        via 2 $x $mid
        if {$k < 4} {
            rect m3 [expr {$x - 0.4}] $comp_bottom [expr {$x + 0.4}] $mid
            pin $out$k $x $comp_bottom
        } else {
            via 3 $x $mid
            set copy [list $x $mid]
        }
        set gate [gate_y ${side}cas $top]
        via 1 $cascode_x $gate
    }
    rect m2 [expr {$cascode_x - 0.3}] $cascode_in [expr {$cascode_x + 0.3}] $gate

    foreach key [array names track_y] {
        lassign [split $key ,] column k
        set x [expr {[lindex $spines $column] + 12.8 + 1.3 * $k}]
        rect m3 [expr {$x - 0.3}] [tcl::mathfunc::min {*}$track_y($key)] \
            [expr {$x + 0.3}] [tcl::mathfunc::max {*}$track_y($key)]
    }

    set inner_east [expr {$cascode_x + 4.5 + 1.3 * ($taps - 1) + 1.5}]
    ring $inner_west $inner_bottom $inner_east $inner_top $diff $cont
    if {$p} {
        rect nwell [expr {$inner_west - 1.5}] [expr {$inner_bottom - 1.5}] \
            [expr {$inner_east + 1.5}] [expr {$inner_top + 1.5}]
    }

    set rail_y [expr {$y0 + ($p ? 45.0 : 40.0)}]
    set rail_x [expr {$inner_west - $tap / 2}]
    stack 3 $rail_x $rail_y
    reach $rail $rail_y $rail_x
    set section [dict create spines $spines cascode_x $cascode_x cascode_in $cascode_in \
        west [expr {$inner_west - $tap}] east [expr {$inner_east + $tap}]]
    if {[info exists copy]} {
        dict set section copy $copy
    }
    return $section
}

set nmos_comp [comp n $nmos_columns $ring_west]
set pmos_comp [comp p $pmos_columns [expr {[dict get $nmos_comp east] + 3.0 + $tap}]]

# cascode gates, the diode strap and the copy into the pmos diode
foreach {side net} {n vcn p vcp} {
    set section [set ${side}mos_comp]
    set x [dict get $section cascode_x]
    set y [dict get $section cascode_in]
    stack 3 $x $y
    reach $net $y $x
}
set y [expr {$comp_base + 50.0}]
foreach x [dict get $nmos_comp spines] {
    via 2 $x $y
    via 3 $x $y
}
reach cng $y $x
lassign [dict get $nmos_comp copy] x y
set spine [lindex [dict get $pmos_comp spines] 0]
via 2 $spine $y
via 3 $spine $y
rect m4 $x [expr {$y - 0.3}] $spine [expr {$y + 0.3}]

# channel west of the arrays, one m3 bar a net
for {set k 0} {$k < [llength $channel]} {incr k} {
    set net [lindex $channel $k]
    set x [expr {-2.0 - 1.6 * $k}]
    set ys {}
    foreach {y east} $reached($net) {
        lappend ys $y
        if {$east eq ""} {
            track $x -1.0 $y
            via 2 $x $y
        } else {
            via 3 $x $y
            rect m4 $x [expr {$y - 0.3}] $east [expr {$y + 0.3}]
        }
    }
    set low [tcl::mathfunc::min {*}$ys]
    rect m3 [expr {$x - 0.4}] [expr {$low - 1.0}] [expr {$x + 0.4}] [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
    if {$net ni {ng cng vcp vcn}} {
        pin $net $x [expr {$low - 1.0}]
    }
}

paint_cuts

select top cell
gds write build/dac_array.gds
quit -noprompt
