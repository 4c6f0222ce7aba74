# Dahrin current core layout

set root [file normalize [file join [file dirname [info script]] ..]]
set folder [file join $root build layout]

# Shapes, in um
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2 index} {
    global pins
    set pins([cellname list self]/$name) [list $layer $x1 $y1 $x2 $y2]
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make $index
    select clear
}

# Draw a Metal1 to Metal2 via centred on x y
proc via1 {x y} {
    rect m1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Draw a substrate tap ring on the contact centre lines given
proc tap_ring {kind x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    if {$kind eq "hv"} {
        sg13g2::hvsubconn_guard_draw
    } else {
        sg13g2::subconn_guard_draw
    }
}

# Place a generated cell with its origin on x y
# The wiring below is drawn against the generator's geometry, so a cell of
# another size stops the script instead of being wired wrongly.
proc place {cell x y {width ""} {height ""}} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    set extent [box values]
    set drawn [list [format %.3f [expr {[lindex $extent 2] - [lindex $extent 0]}]] \
        [format %.3f [expr {[lindex $extent 3] - [lindex $extent 1]}]]]
    foreach size [list $width $height] found $drawn {
        if {$size ne "" && abs($size - $found) > 0.001} {
            error "$cell is drawn [join $drawn { by }] um, which the wiring here does not fit"
        }
    }
}

proc new_cell {name} {
    cellname create $name
    load $name
    box values 0 0 0 0
}

# sense_element
proc draw_sense_element {} {
    new_cell sense_element

    # Place the lv device, four fingers of 4/1.7 um between two dummies
    # The generator puts a finger every length + 0.38 um.
    set length 1.7
    set top [magic::gencell_makecell sg13g2::sg13_lv_nmos w 4 l $length nf 6 \
        guard 0 topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0 doports 0]
    set lvx 9.5
    set lvy 4.5
    set pitch [expr {$length + 0.38}]
    place $top $lvx $lvy [expr {6 * $pitch + 0.3}] 4.55
    set west [expr {$lvx - 3 * $pitch - 0.13}]
    set east [expr {$lvx + 3 * $pitch + 0.13}]

    # Tie gates, sources and both dummies to OUT, drains to VDD
    # Even fingers leave OUT on both outer diffusions, so each dummy has
    # gate, drain and source on OUT.
    rect m1 $west [expr {$lvy + 2.045}] $east [expr {$lvy + 2.505}]
    rect m1 $west [expr {$lvy - 2.9}] $east [expr {$lvy - 2.5}]
    for {set k 0} {$k <= 6} {incr k} {
        set x [expr {$lvx + ($k - 3) * $pitch}]
        if {$k == 2 || $k == 4} {
            rect m1 [expr {$x - 0.13}] [expr {$lvy - 2.6}] [expr {$x + 0.13}] [expr {$lvy - 1.9}]
        } else {
            rect m1 [expr {$x - 0.13}] [expr {$lvy + 1.7}] [expr {$x + 0.13}] [expr {$lvy + 2.1}]
        }
    }
    set reach [expr {3 * $pitch + 0.75}]
    tap_ring lv [expr {$lvx - $reach}] [expr {$lvy - 3.5}] [expr {$lvx + $reach}] [expr {$lvy + 3.105}]

    # Place the hv diode, two fingers of 2 um
    set diode [magic::gencell_makecell sg13g2::sg13_hv_nmos w 2 l 1 nf 2 \
        guard 0 topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0 doports 0]
    set hvx 22.3
    set hvy 4.5
    place $diode $hvx $hvy 3.06 2.55

    # Tie gate and drain to OUT, sources to its ring
    set ringwest [expr {$hvx - 2.23}]
    set ringeast [expr {$hvx + 2.23}]
    rect m1 [expr {$hvx - 1.51}] [expr {$hvy + 1.045}] [expr {$hvx + 1.51}] [expr {$hvy + 1.505}]
    rect m1 [expr {$hvx - 0.13}] [expr {$hvy + 0.7}] [expr {$hvx + 0.13}] [expr {$hvy + 1.1}]
    rect m1 $ringwest [expr {$hvy - 1.9}] $ringeast [expr {$hvy - 1.5}]
    foreach x [list [expr {$hvx - 1.38}] [expr {$hvx + 1.38}]] {
        rect m1 [expr {$x - 0.13}] [expr {$hvy - 1.6}] [expr {$x + 0.13}] [expr {$hvy - 0.9}]
    }
    tap_ring hv $ringwest [expr {$hvy - 2.5}] $ringeast [expr {$hvy + 2.105}]

    # Join the two rings in Metal1
    # LVS takes a source fed only through the substrate as open.
    rect m1 [expr {$lvx + $reach - 0.08}] 3.0 [expr {$ringwest + 0.08}] 3.4

    # Route OUT over the rings in Metal2, VDD down to the bottom edge
    via1 $lvx [expr {$lvy + 2.275}]
    via1 $hvx [expr {$hvy + 1.275}]
    rect m2 [expr {$lvx - 0.2}] [expr {$lvy + 2.0}] [expr {$lvx + 0.2}] 8.8
    rect m2 [expr {$hvx - 0.2}] [expr {$hvy + 1.0}] [expr {$hvx + 0.2}] 8.8
    rect m2 [expr {$lvx - 0.2}] 8.4 [expr {$hvx + 0.2}] 8.8
    via1 $lvx [expr {$lvy - 2.7}]
    rect m2 [expr {$lvx - 0.2}] 0 [expr {$lvx + 0.2}] [expr {$lvy - 2.5}]

    # Place the 2 pF MIM from the generator's draw routine
    # Its check clips a side to 30 um, so it is made without the check.
    set hold [magic::gencell_makecell sg13g2::cap_cmim w 36.5 l 36.5 doports 0]
    place $hold 19.25 29.35 37.7 37.7

    # Bring the top plate down to OUT
    set stack [magic::gencell_makecell sg13g2::via metalbot metal2 metaltop metal6 nxcuts 1 nycuts 1]
    place $stack 15.0 8.6
    rect m6 14.18 7.78 15.82 12.0

    # Tie the bottom plate to the lv ring
    set ground [magic::gencell_makecell sg13g2::via metalbot metal1 metaltop metal5 nxcuts 2 nycuts 2]
    place $ground 3.0 8.8
    rect m1 2.7 [expr {$lvy + 3.025}] 3.3 9.1
    rect m5 2.7 8.5 3.3 11.0

    pin VDD m2 [expr {$lvx - 0.2}] 0 [expr {$lvx + 0.2}] 0.4 1
    pin VSS m1 [expr {$lvx - $reach - 0.08}] 3.0 [expr {$lvx - $reach + 0.08}] 4.0 2
    pin OUT m2 17.0 8.4 18.0 8.8 3
}

# rppd_array and rhigh_array
# Units in series, with a dummy strip at each side whose ends are on VSS
proc draw_resistor_array {name device length count} {
    new_cell $name
    set strips [expr {$count + 2}]
    set pitch 0.98
    set array [magic::gencell_makecell sg13g2::$device w 0.5 l $length nx $strips \
        guard 0 bar 0 vias 0 doports 0]
    place $array 0 0 [expr {($strips - 1) * $pitch + 0.5}]
    set head [expr {$length / 2.0 + 0.28}]
    set left [expr {-($strips - 1) * $pitch / 2.0}]

    # Join neighbouring units at alternate ends
    for {set k 1} {$k < $count} {incr k} {
        set x [expr {$left + $k * $pitch}]
        set y [expr {($k % 2) ? -$head : $head}]
        rect m1 [expr {$x - 0.23}] [expr {$y - 0.15}] [expr {$x + $pitch + 0.23}] [expr {$y + 0.15}]
    }

    # Draw the ring 1.15 um clear of the strips
    # Magic joins pSD shapes less than 0.37 um apart, so a nearer ring would
    # share the strips' pSD, and the markers copied from it would cover the taps.
    set ringx [expr {-$left + 0.25 + 1.15}]
    set ringy [expr {$head + 0.15 + 1.15}]
    tap_ring lv [expr {-$ringx}] [expr {-$ringy}] $ringx $ringy

    # Tie both ends of each dummy to the ring
    foreach y [list $head [expr {-$head}]] {
        rect m1 [expr {-$ringx}] [expr {$y - 0.15}] [expr {$left + 0.23}] [expr {$y + 0.15}]
        rect m1 [expr {-$left - 0.23}] [expr {$y - 0.15}] $ringx [expr {$y + 0.15}]
    }

    # Label both ends of the chain, which an even count leaves at the top
    set first [expr {$left + $pitch}]
    set last [expr {$left + $count * $pitch}]
    foreach x [list $first $last] {
        rect m1 [expr {$x - 0.23}] [expr {$head - 0.15}] [expr {$x + 0.23}] [expr {$head + 0.4}]
    }
    pin TOP m1 [expr {$first - 0.23}] [expr {$head - 0.15}] [expr {$first + 0.23}] [expr {$head + 0.4}] 1
    pin BOTTOM m1 [expr {$last - 0.23}] [expr {$head - 0.15}] [expr {$last + 0.23}] [expr {$head + 0.4}] 2
    pin VSS m1 [expr {-$ringx - 0.08}] -1.0 [expr {-$ringx + 0.08}] 1.0 3
}

# Transistor rows
# Each device is one finger from the kit's generator, with its gate contact on
# the side away from its diffusion contacts, so gates leave a row on one side
# and sources and drains on the other. Source is the left contact.
array generated {}
array shape {}

# Snap a length to the 5 nm grid
proc snap {value} {
    return [expr {round($value * 200) / 200.0}]
}

# Generate a finger once and record where its contacts fall
# Fingers under 0.3 um come with wider diffusion around their contacts and
# their gate contact elsewhere, so rows take every offset from the cell.
proc mos_cell {kind w l} {
    global generated shape
    set key $kind/$w/$l
    if {![info exists generated($key)]} {
        if {$kind eq "pmos"} {
            set sides {topc 1 botc 0}
        } else {
            set sides {topc 0 botc 1}
        }
        set narrow [expr {$w < 0.3 && $l > 0.13}]
        if {$narrow} {
            lappend sides polycov 50
        }
        set device [expr {[string match hv_* $kind] ? "sg13_$kind" : "sg13_lv_$kind"}]
        set diffusion [dict get {pmos pdiff nmos ndiff hv_nmos hvndiff} $kind]
        set cell [magic::gencell_makecell sg13g2::$device w $w l $l nf 1 \
            guard 0 {*}$sides conn_gates 1 viasrc 0 viadrn 0 viagate 0 doports 0]
        set here [cellname list self]
        load $cell

        # Cut the gate contact's Metal1 back to the contact
        # On a long finger under 0.3 um the generator runs it out to the
        # diffusion contacts, 0.145 um below their Metal1 (M1.b).
        if {$narrow} {
            select top cell
            set extent [box values]
            select clear
            select area polycont
            lassign [select bbox] west south east north
            select clear
            box values [lindex $extent 0]um ${south}um [expr {$west - 0.05}]um ${north}um
            erase m1
            box values [expr {$east + 0.05}]um ${south}um [lindex $extent 2]um ${north}um
            erase m1
        }
        set found {}
        foreach {name layer} [list gate polycont pad ${diffusion}c diffusion $diffusion] {
            select top cell
            select clear
            select area $layer
            dict set found $name [select bbox]
        }
        select clear
        load $here
        lassign [dict get $found gate] -> gatelow -> gatehigh
        lassign [dict get $found pad] -> padlow padeast padhigh
        set shape($cell) [dict create gatelow $gatelow gatehigh $gatehigh \
            padlow $padlow padhigh $padhigh contact [expr {$padeast - 0.08}] \
            half [lindex [dict get $found diffusion] 2]]
        set generated($key) $cell
    }
    return $generated($key)
}

# Register an x on the track at y
proc reach {y x} {
    global reached
    lappend reached([format %.3f $y]) $x
}

# Draw a Metal1 to Metal2 via on a track
proc track_via {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    reach $y $x
}

# Draw a Metal2 to Metal3 via on a track
proc via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    reach $y $x
}

# Join tracks with a Metal3 jumper at x
proc jumper {x args} {
    foreach y $args {
        via2 $x $y
    }
    set ys [lsort -real $args]
    rect m3 [expr {$x - 0.15}] [lindex $ys 0] [expr {$x + 0.15}] [lindex $ys end]
}

# Draw a Metal1 stub from y1 to a via on the track at y2
proc stub {x y1 y2} {
    set low [expr {min($y1, $y2 - 0.2)}]
    set high [expr {max($y1, $y2 + 0.2)}]
    rect m1 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
    track_via $x $y2
}

# Draw every track over the x range registered on it
proc draw_tracks {} {
    global reached
    foreach y [array names reached] {
        set xs [lsort -real $reached($y)]
        rect m2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.2}]
    }
}

proc forget_tracks {} {
    global reached
    array unset reached
}

# Label a port at the west end of its track
proc track_pin {name y index} {
    global reached
    set x [lindex [lsort -real $reached([format %.3f $y])] 0]
    pin $name m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] $index
}

# Place a row of single fingers from its left active edge
# Devices are {gate source drain w l}, dummies {D net w l}. The gate line is
# the top of the gate for pmos and its bottom for nmos, and tracks maps each
# net to its track on the gate side and on the diffusion side.
proc draw_row {kind line x devices gatetracks sidetracks} {
    global shape
    set gap 0.8
    foreach device $devices {
        lassign $device gate source drain w l
        if {$gate eq "D"} {
            lassign $device gate net w l
        }
        set cell [mos_cell $kind $w $l]
        set half [dict get $shape($cell) half]
        set contact [dict get $shape($cell) contact]
        set cx [snap [expr {$x + $half}]]
        if {$kind eq "pmos"} {
            set gatey [expr {$line + 0.045}]
            set y [snap [expr {$gatey - [dict get $shape($cell) gatelow]}]]
        } else {
            set gatey [expr {$line - 0.045}]
            set y [snap [expr {$gatey - [dict get $shape($cell) gatehigh]}]]
        }
        place $cell $cx $y
        set padlow [expr {$y + [dict get $shape($cell) padlow]}]
        set padhigh [expr {$y + [dict get $shape($cell) padhigh]}]
        set filllow [expr {min($padlow, $y + [dict get $shape($cell) gatelow])}]
        set fillhigh [expr {max($padhigh, $y + [dict get $shape($cell) gatehigh])}]
        set sidey [expr {$kind eq "pmos" ? $padhigh : $padlow}]
        if {$gate eq "D"} {
            # Short gate, source and drain of a dummy under Metal1
            rect m1 [expr {$cx - $contact - 0.13}] $filllow [expr {$cx + $contact + 0.13}] $fillhigh
            stub [expr {$cx - $contact}] $sidey [dict get $sidetracks $net]
        } else {
            stub $cx $gatey [dict get $gatetracks $gate]
            stub [expr {$cx - $contact}] $sidey [dict get $sidetracks $source]
            stub [expr {$cx + $contact}] $sidey [dict get $sidetracks $drain]
        }
        set x [expr {$cx + $half + $gap}]
    }
    return [expr {$x - $gap}]
}

# Draw a well tap strip on the centre line y
# The layers go down in the kit's guard ring order, diffusion last.
proc tap_strip {contact diffusion x1 x2 y} {
    rect m1 $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
    rect $contact [expr {$x1 + 0.3}] [expr {$y - 0.08}] [expr {$x2 - 0.3}] [expr {$y + 0.08}]
    rect $diffusion [expr {$x1 - 0.07}] [expr {$y - 0.15}] [expr {$x2 + 0.07}] [expr {$y + 0.15}]
}

# Map net names to tracks from a first y at a fixed pitch
proc tracks {first nets} {
    set map {}
    set y $first
    foreach net $nets {
        dict set map $net $y
        set y [expr {$y + 0.8}]
    }
    return $map
}

# Draw the pmos nwell and its tap strip, tied to VDD down the west side
proc draw_nwell {east vdd strip} {
    rect nwell 1.4 [expr {$vdd + 0.1}] [expr {$east + 0.8}] [expr {$strip + 0.5}]
    tap_strip nsc nsd 2.6 [expr {$east + 0.4}] $strip
    rect m1 1.8 [expr {$strip - 0.08}] 2.7 [expr {$strip + 0.08}]
    rect m1 1.8 [expr {$vdd - 0.2}] 2.2 [expr {$strip + 0.08}]
    track_via 2.0 $vdd
}

# Draw the tracks and the guard ring, with VSS joined to it on the west
proc close_cell {vss east top} {
    global ringeast
    set ringeast([cellname list self]) $east
    reach $vss 0.8
    draw_tracks
    track_via 0.8 $vss
    rect m1 0 [expr {$vss - 0.2}] 1.0 [expr {$vss + 0.2}]
    tap_ring lv 0 0 $east $top
    pin VSS m1 -0.08 [expr {$vss - 0.5}] 0.08 [expr {$vss + 0.5}] 2
}

# Label ports on their tracks, leaving index 2 to VSS
proc track_pins {pins} {
    set index 1
    foreach {name y} $pins {
        track_pin $name $y $index
        incr index [expr {$index == 1 ? 2 : 1}]
    }
    forget_tracks
}

# opamp
# Input pair and load mirror are two fingers each in ABBA between dummies.
# Each row has its own diffusion channel, since stubs from both rows would
# meet in a shared one.
proc draw_opamp {} {
    new_cell opamp

    # Assign the tracks of the four channels
    set low [tracks 1.2 {ENABLE_B STAGE1 FOLD}]
    set nside [tracks 8.6 {VSS OUT STAGE1 FOLD}]
    set pside [tracks 12.0 {FOLD STAGE1 OUT TAIL SUPPLY BIAS VDD}]
    set high [tracks 22.4 {INN INP BIAS ENABLE ENABLE_B}]
    set nline 3.6
    set pline 21.6
    set strip 26.6
    set top 28.2
    set start 7.0

    # Place the pmos row
    set pair {INN TAIL FOLD 0.5 1}
    set other {INP TAIL STAGE1 0.5 1}
    set pend [draw_row pmos $pline $start [list \
        {BIAS VDD BIAS 2 2} {ENABLE VDD BIAS 0.3 0.13} {ENABLE_B VDD SUPPLY 0.5 0.13} \
        {BIAS SUPPLY TAIL 2 2} {D VDD 0.5 1} $pair $other $other $pair {D VDD 0.5 1} \
        {BIAS SUPPLY OUT 4 2}] $high $pside]

    # Place the nmos row
    set diode {FOLD VSS FOLD 0.5 2}
    set load {FOLD VSS STAGE1 0.5 2}
    set nend [draw_row nmos $nline $start [list \
        {D VSS 0.5 2} $diode $load $load $diode {D VSS 0.5 2} \
        {STAGE1 VSS OUT 4 2} {ENABLE_B VSS STAGE1 0.3 0.13} {ENABLE_B VSS OUT 0.3 0.13}] \
        $low $nside]

    # Join the channels through Metal3
    jumper 2.8 [dict get $high BIAS] [dict get $pside BIAS]
    jumper 3.6 [dict get $high ENABLE_B] [dict get $low ENABLE_B]
    foreach net {FOLD STAGE1} x {4.4 5.2} {
        jumper $x [dict get $pside $net] [dict get $nside $net] [dict get $low $net]
    }
    jumper 6.0 [dict get $pside OUT] [dict get $nside OUT]

    # Tie the nwell to VDD
    draw_nwell $pend [dict get $pside VDD] $strip

    # Place the Miller capacitor right of the rows, top plate to STAGE1
    set stage1 [dict get $nside STAGE1]
    set out [dict get $nside OUT]
    set upper [expr {max($pend, $nend) + 1.5}]
    set lower [expr {$upper + 2.0}]
    set mimx [expr {$lower + 1.0 + 7.6}]
    set mimy 12.8
    place [magic::gencell_makecell sg13g2::cap_cmim w 14 l 14 doports 0] $mimx $mimy 15.2 15.2
    place [magic::gencell_makecell sg13g2::via metalbot metal2 metaltop metal6 nxcuts 1 nycuts 1] \
        $upper $stage1 1.64 1.64
    reach $stage1 $upper
    rect m6 [expr {$upper - 0.82}] [expr {$stage1 - 0.82}] $mimx [expr {$stage1 + 0.82}]
    place [magic::gencell_makecell sg13g2::via metalbot metal2 metaltop metal5 nxcuts 2 nycuts 2] \
        $lower $out 0.7 0.7
    reach $out $lower
    rect m5 [expr {$lower - 0.35}] [expr {$out - 0.35}] [expr {$lower + 1.5}] [expr {$out + 0.35}]

    # Close the cell and label its ports
    close_cell [dict get $nside VSS] [expr {$mimx + 7.6 + 1.2}] $top
    track_pins [list VDD [dict get $pside VDD] INP [dict get $high INP] \
        INN [dict get $high INN] OUT [dict get $nside OUT] BIAS [dict get $pside BIAS] \
        ENABLE [dict get $high ENABLE] ENABLE_B [dict get $low ENABLE_B]]
}

# converter_mirror
# Master and copies are units of 2 um in MMLMBMMBMLMM between dummies, and
# the follower is two fingers of 4 um.
proc draw_converter_mirror {} {
    new_cell converter_mirror

    # Assign the tracks of the four channels
    set low [tracks 1.2 {GATE ENABLE VL ENABLE_B}]
    set nside [tracks 9.4 {VSS FOLLOWER SOURCE VL COPYLOW BIAS_OUT COPYBIAS VH}]
    set pside [tracks 16.0 {VH COPYLOW COPYBIAS VDD}]
    set high [tracks 22.0 {VH ENABLE}]
    set nline 4.4
    set pline 21.2
    set strip 23.8
    set top 25.4
    set start 7.0

    # Place the pmos row
    set master {VH VDD VH 2 1}
    set copylow {VH VDD COPYLOW 2 1}
    set copybias {VH VDD COPYBIAS 2 1}
    set dummy {D VDD 2 1}
    set pend [draw_row pmos $pline $start [list $dummy \
        $master $master $copylow $master $copybias $master \
        $master $copybias $master $copylow $master $master \
        $dummy {ENABLE VDD VH 0.3 0.13}] $high $pside]

    # Place the nmos row
    set follower {GATE FOLLOWER VH 4 2}
    set nend [draw_row nmos $nline $start [list $follower $follower \
        {ENABLE SOURCE FOLLOWER 1 0.13} {VL VSS VL 1 1} {ENABLE_B VSS VL 0.3 0.13} \
        {ENABLE VL COPYLOW 1 0.13} {ENABLE BIAS_OUT COPYBIAS 0.5 0.13}] $low $nside]

    # Join the channels through Metal3
    jumper 2.8 [dict get $high ENABLE] [dict get $low ENABLE]
    jumper 3.6 [dict get $high VH] [dict get $pside VH] [dict get $nside VH]
    jumper 4.4 [dict get $pside COPYLOW] [dict get $nside COPYLOW]
    jumper 5.2 [dict get $pside COPYBIAS] [dict get $nside COPYBIAS]
    jumper 6.0 [dict get $nside VL] [dict get $low VL]

    # Tie the nwell to VDD
    draw_nwell $pend [dict get $pside VDD] $strip

    # Close the cell and label its ports
    close_cell [dict get $nside VSS] [expr {max($pend + 1.9, $nend + 1.2)}] $top
    track_pins [list VDD [dict get $pside VDD] GATE [dict get $low GATE] \
        SOURCE [dict get $nside SOURCE] VH [dict get $nside VH] VL [dict get $nside VL] \
        BIAS_OUT [dict get $nside BIAS_OUT] ENABLE [dict get $high ENABLE] \
        ENABLE_B [dict get $low ENABLE_B]]
}

# bias_startup
# The diode, the two sense fingers and both sinks share one row on BIAS_IN,
# dummy, sense, sink, diode, sink, sense, dummy. The sinks are single fingers
# of 0.15 um, so they sit as a mirrored pair on either side of the diode.
proc draw_bias_startup {} {
    new_cell bias_startup

    # Assign the tracks of the four channels
    set low [tracks 1.2 {ANALOG_EN ENABLE_B BIAS_IN ENABLE START}]
    set nside [tracks 7.2 {VSS ENABLE_B ENABLE BIAS_IN START SINK_REF SINK_PTAT BIAS_REF BIAS_PTAT}]
    set pside [tracks 14.6 {ENABLE_B ENABLE PULLUP START VDD}]
    set high [tracks 20.0 {ANALOG_EN ENABLE_B VSS}]
    set nline 5.2
    set pline 19.2
    set strip 22.6
    set top 24.2
    set start 7.8

    # Place the pmos row
    set pend [draw_row pmos $pline $start { \
        {ANALOG_EN VDD ENABLE_B 0.6 0.13} {ENABLE_B VDD ENABLE 0.6 0.13} \
        {ENABLE_B VDD PULLUP 0.15 0.13} {VSS PULLUP START 0.15 80}} $high $pside]

    # Place the nmos row
    set sense {BIAS_IN VSS START 0.5 4}
    set dummy {D VSS 0.5 4}
    set nend [draw_row nmos $nline $start [list \
        {ANALOG_EN VSS ENABLE_B 0.3 0.13} {ENABLE_B VSS ENABLE 0.3 0.13} \
        {ENABLE_B VSS START 0.3 0.13} \
        $dummy $sense {BIAS_IN VSS SINK_REF 0.15 4} {BIAS_IN VSS BIAS_IN 0.5 4} \
        {BIAS_IN VSS SINK_PTAT 0.15 4} $sense $dummy \
        {ENABLE SINK_REF BIAS_REF 1 0.13} {ENABLE SINK_PTAT BIAS_PTAT 1 0.13} \
        {START VSS SINK_REF 0.15 10} {START VSS SINK_PTAT 0.15 10}] $low $nside]

    # Join the channels through Metal3
    jumper 2.8 [dict get $low ANALOG_EN] [dict get $high ANALOG_EN]
    jumper 3.6 [dict get $low ENABLE_B] [dict get $nside ENABLE_B] \
        [dict get $pside ENABLE_B] [dict get $high ENABLE_B]
    jumper 4.4 [dict get $low ENABLE] [dict get $nside ENABLE] [dict get $pside ENABLE]
    jumper 5.2 [dict get $low BIAS_IN] [dict get $nside BIAS_IN]
    jumper 6.0 [dict get $low START] [dict get $nside START] [dict get $pside START]
    jumper 6.8 [dict get $nside VSS] [dict get $high VSS]

    # Tie the nwell to VDD
    draw_nwell $pend [dict get $pside VDD] $strip

    # Close the cell and label its ports
    close_cell [dict get $nside VSS] [expr {max($pend + 1.9, $nend + 1.2)}] $top
    track_pins [list VDD [dict get $pside VDD] ANALOG_EN [dict get $low ANALOG_EN] \
        ENABLE [dict get $low ENABLE] ENABLE_B [dict get $low ENABLE_B] \
        BIAS_IN [dict get $low BIAS_IN] BIAS_REF [dict get $nside BIAS_REF] \
        BIAS_PTAT [dict get $nside BIAS_PTAT]]
}

# sense_pair
# The two elements share each row, lv fingers D A B B A A B B A D and hv
# fingers D A B B A D, so that a gradient moves both V_E alike. Every finger
# has its own diffusion, as in the other rows.
proc draw_sense_pair {} {
    new_cell sense_pair

    # Assign the tracks of the lv and the hv section
    set lvlow [tracks 1.2 {VE_A VE_B}]
    set lvside [tracks 7.8 {VSS VDD VE_A VE_B}]
    set lvtop 11.8
    set hvbase 14.2
    set hvlow [tracks [expr {$hvbase + 1.2}] {VE_A VE_B}]
    set hvside [tracks [expr {$hvbase + 5.8}] {VSS VE_A VE_B}]
    set hvtop [expr {$hvbase + 9.0}]
    set start 7.0

    # Place the lv row, gate and source on V_E, drain on VDD
    set a {VE_A VE_A VDD 4 1.7}
    set b {VE_B VE_B VDD 4 1.7}
    set dummy {D VSS 4 1.7}
    set lvend [draw_row nmos 2.8 $start [list $dummy $a $b $b $a $a $b $b $a $dummy] \
        $lvlow $lvside]

    # Place the hv diodes, gate and drain on V_E
    set a {VE_A VSS VE_A 2 1}
    set b {VE_B VSS VE_B 2 1}
    set dummy {D VSS 2 1}
    set hvend [draw_row hv_nmos [expr {$hvbase + 2.8}] $start [list $dummy $a $b $b $a $dummy] \
        $hvlow $hvside]

    # Join the sections through Metal3
    foreach net {VE_A VE_B} x {2.8 3.6} {
        jumper $x [dict get $lvlow $net] [dict get $lvside $net] \
            [dict get $hvlow $net] [dict get $hvside $net]
    }

    # Tie both VSS tracks to their rings
    foreach vss [list [dict get $lvside VSS] [dict get $hvside VSS]] {
        reach $vss 0.8
        track_via 0.8 $vss
        rect m1 0 [expr {$vss - 0.2}] 1.0 [expr {$vss + 0.2}]
    }
    draw_tracks

    # Draw the rings and join them in Metal1
    # The thick-oxide ring leaves its ThickGateOx 0.84 um wide where the
    # tracks keep the diodes away from it (TGO.f), so both rings are thin.
    # LVS takes a source fed only through the substrate as open.
    set east [expr {max($lvend, $hvend) + 1.2}]
    tap_ring lv 0 0 $east $lvtop
    tap_ring lv 0 $hvbase $east $hvtop
    rect m1 -0.2 $lvtop 0.2 $hvbase

    # Label the ports
    pin VSS m1 -0.08 [expr {[dict get $lvside VSS] - 0.5}] 0.08 [expr {[dict get $lvside VSS] + 0.5}] 2
    track_pin VDD [dict get $lvside VDD] 1
    track_pin VE_A [dict get $lvlow VE_A] 3
    track_pin VE_B [dict get $lvlow VE_B] 4
    forget_tracks
}

# Top cell wiring
# Every net of the top cell has a vertical Metal3 spine in the channel west
# of the stacked blocks. A port leaves its block west along its own Metal2
# track, which no other shape of the block crosses, and drops onto its spine.
array set spine {}
array set spans {}
set runs {}

proc spines {first nets} {
    global spine
    set x $first
    foreach {net step} $nets {
        set spine($net) $x
        set x [expr {$x + $step}]
    }
}

# Draw a Metal2 run and record it for the crossing check
proc run {net y x1 x2 {half 0.2}} {
    global runs
    set west [expr {min($x1, $x2) - $half}]
    set east [expr {max($x1, $x2) + $half}]
    rect m2 $west [expr {$y - $half}] $east [expr {$y + $half}]
    lappend runs [list $net $y $half $west $east]
}

# Run from x y to the net's spine
proc tie {net x y} {
    global spine spans
    run $net $y $x $spine($net)
    via2 $spine($net) $y
    lappend spans($net) $y
}

# Tie the ports of a placed block to their nets
proc hook {cell ox oy nets} {
    global pins
    foreach {port net} $nets {
        lassign $pins($cell/$port) layer x1 y1 x2 y2
        set x [expr {$ox + ($x1 + $x2) / 2.0}]
        set y [expr {$oy + ($y1 + $y2) / 2.0}]
        if {$layer eq "m1"} {
            via1 $x $y
        }
        tie $net $x $y
    }
}

# Stop on Metal2 runs of two nets that come closer than 0.21 um
proc check_runs {} {
    global runs
    set count [llength $runs]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $runs $i] net y half west east
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $runs $j] other y2 half2 west2 east2
            if {$net eq $other} {
                continue
            }
            set apart [expr {abs($y - $y2) - $half - $half2}]
            if {$apart < 0.21 && $west < $east2 + 0.21 && $west2 < $east + 0.21} {
                error "Metal2 of $net at y $y meets $other at y $y2"
            }
        }
    }
}

proc draw_spines {} {
    global spine spans
    foreach net [array names spans] {
        set ys [lsort -real $spans($net)]
        rect m3 [expr {$spine($net) - 0.15}] [lindex $ys 0] [expr {$spine($net) + 0.15}] [lindex $ys end]
    }
}

# Label a top port on its spine
proc spine_pin {net index} {
    global spine spans
    set y [lindex [lsort -real $spans($net)] 0]
    pin $net m3 [expr {$spine($net) - 0.15}] $y [expr {$spine($net) + 0.15}] [expr {$y + 0.4}] $index
}

# Place a hold capacitor at x y and tie it west to its spine and to a ring
# The top plate reaches the spine in TopMetal1 over the block beside it,
# through a stack set clear of the other spines.
proc hold_capacitor {net x y top bottom ring} {
    global spine spans
    place [magic::gencell_makecell sg13g2::cap_cmim w 36.5 l 36.5 doports 0] $x $y 37.7 37.7
    set edge [expr {$x - 18.85}]
    place [magic::gencell_makecell sg13g2::via metalbot metal2 metaltop metal6 nxcuts 1 nycuts 1] \
        $spine($net) $top 1.64 1.64
    run $net $top $spine($net) $spine($net) 0.82
    lappend spans($net) $top
    rect m6 [expr {$spine($net) - 0.82}] [expr {$top - 0.82}] [expr {$edge + 1.5}] [expr {$top + 0.82}]
    place [magic::gencell_makecell sg13g2::via metalbot metal1 metaltop metal5 nxcuts 2 nycuts 2] \
        $ring $bottom 0.7 0.7
    rect m5 [expr {$ring - 0.35}] [expr {$bottom - 0.35}] [expr {$edge + 1.0}] [expr {$bottom + 0.35}]
}

# Tie a resistor array placed at x y, its bottom end to the dummy beside it
proc hook_array {cell x y top} {
    global pins
    hook $cell $x $y [list TOP $top]
    lassign $pins($cell/BOTTOM) layer x1 y1 x2 y2
    rect m1 [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2 + 0.98}] [expr {$y + $y1 + 0.3}]
    lassign $pins($cell/VSS) layer x1 y1 x2 y2
    set ring [expr {$x - ($x1 + $x2) / 2.0}]
    via1 $ring $y
    tie VSS $ring $y
}

# current_core
proc draw_current_core {} {
    global ringeast runs
    draw_sense_pair
    new_cell current_core
    set runs {}

    # Assign the spines, the two V_E wider apart for the stacks
    spines 1.6 {VSS 0.8 VDD 0.8 ANALOG_EN 0.8 enable 0.8 enable_b 0.8 bias_in 0.8 \
        bias_ref 0.8 bias_ptat 0.8 top_ref 0.8 top_ptat 0.8 gate_ref 0.8 gate_ptat 0.8 \
        VH_REF 0.8 VL_REF 0.8 VH_PTAT 0.8 VL_PTAT 2.2 ve_ref 2.2 ve_ptat 0}
    set x 20.4

    # Stack the blocks east of the channel
    set rows {
        bias_startup 0 {VDD VDD VSS VSS ANALOG_EN ANALOG_EN ENABLE enable ENABLE_B enable_b
            BIAS_IN bias_in BIAS_REF bias_ref BIAS_PTAT bias_ptat}
        opamp 26.2 {VDD VDD VSS VSS INP ve_ref INN top_ref OUT gate_ref BIAS bias_ref
            ENABLE enable ENABLE_B enable_b}
        converter_mirror 56.4 {VDD VDD VSS VSS GATE gate_ref SOURCE top_ref VH VH_REF
            VL VL_REF BIAS_OUT bias_in ENABLE enable ENABLE_B enable_b}
        opamp 83.8 {VDD VDD VSS VSS INP ve_ptat INN top_ptat OUT gate_ptat BIAS bias_ptat
            ENABLE enable ENABLE_B enable_b}
        converter_mirror 114.0 {VDD VDD VSS VSS GATE gate_ptat SOURCE top_ptat VH VH_PTAT
            VL VL_PTAT BIAS_OUT VDD ENABLE enable ENABLE_B enable_b}
        sense_pair 141.4 {VDD VDD VSS VSS VE_A ve_ref VE_B ve_ptat}
    }
    foreach {cell y nets} $rows {
        place $cell $x $y
        hook $cell $x $y $nets
    }

    # Place the hold capacitors east of the mirrors
    set east [expr {$x + $ringeast(converter_mirror)}]
    hold_capacitor ve_ref 97.05 69.0 77.0 62.0 $east
    hold_capacitor ve_ptat 97.05 127.0 134.6 117.0 $east

    # Place the resistor arrays west of the channel
    place rppd_array -10.6 52.0
    hook_array rppd_array -10.6 52.0 top_ref
    place rhigh_array -7.6 116.8
    hook_array rhigh_array -7.6 116.8 top_ptat

    # Check the runs, then draw the spines and label the ports
    check_runs
    draw_spines
    set index 1
    foreach net {VDD VSS ANALOG_EN VH_REF VL_REF VH_PTAT VL_PTAT} {
        spine_pin $net $index
        incr index
    }
    forget_tracks
}

# Resistor markers
# Magic writes no EXTBlock over rppd and rhigh and no nSD over rhigh, and
# reads neither resistor back without them. Both are copied from the pSD
# that Magic writes around the strips, into the array cell.
# A second gds write in one session leaves out that pSD, so a block that
# holds an array takes the array cell from its own GDS, written first.
set markers {
import os
import sys
import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
top = layout.top_cell().name

for name, resistor in zip(sys.argv[2::2], sys.argv[3::2]):
    cell = layout.cell(name)
    if cell is None:
        sys.exit(f"{path}: no cell {name}")

    if name != top:
        source = db.Layout()
        source.read(os.path.join(os.path.dirname(path), f"{name}.gds"))
        children = list(cell.each_child_cell())
        cell.clear()
        for index in children:
            if layout.cell(index).parent_cells() == 0:
                layout.delete_cell_rec(index)
        cell.copy_tree(source.cell(name))
        print(f"{top}: {name} taken from {name}.gds", file=sys.stderr)
        continue

    def merged(layer, datatype):
        return db.Region(cell.begin_shapes_rec(layout.layer(layer, datatype))).merged()

    implant = merged(14, 0).interacting(merged(128, 0))
    if implant.is_empty():
        sys.exit(f"{name}: no pSD over a resistor")
    if not implant.interacting(merged(1, 0)).is_empty():
        sys.exit(f"{name}: the pSD over a resistor reaches Activ")
    cell.shapes(layout.layer(111, 0)).insert(implant)
    if resistor == "rhigh":
        cell.shapes(layout.layer(7, 0)).insert(implant)
    print(f"{name}: EXTBlock{' and nSD' if resistor == 'rhigh' else ''} over {implant.count()} resistor areas", file=sys.stderr)

layout.write(path)
}

# Write one cell and the markers of the resistor arrays in it
# Magic's DRC is not run here: after a drc check, gds write leaves out the
# pSD of rppd and rhigh, even with the GDS output style set again.
proc write_cell {name arrays} {
    global folder markers
    set path [file join $folder $name.gds]
    file delete $path
    load $name
    select top cell
    puts stderr "$name: extent [box values] um"
    select clear
    gds write $path
    if {$arrays ne ""} {
        if {[catch {exec python3 -c $markers $path {*}$arrays 2>@ stderr} message]} {
            file delete $path
            error "$name: markers not added: $message"
        }
    }
    puts stderr "$name: wrote $path"
}

# Cells, their drawing and the resistor arrays whose markers they need
set cells {
    sense_element {draw_sense_element} {}
    rppd_array {draw_resistor_array rppd_array rppd 92.1 16} {rppd_array rppd}
    rhigh_array {draw_resistor_array rhigh_array rhigh 17.12 10} {rhigh_array rhigh}
    opamp {draw_opamp} {}
    converter_mirror {draw_converter_mirror} {}
    bias_startup {draw_bias_startup} {}
    current_core {draw_current_core} {rppd_array rppd rhigh_array rhigh}
}

proc main {} {
    global folder cells
    file mkdir $folder
    cd $folder
    foreach {name drawing arrays} $cells {
        eval $drawing
        write_cell $name $arrays
    }
}

if {[catch main message]} {
    puts stderr "current_core.tcl: $message"
    exit 1
}
quit -noprompt
