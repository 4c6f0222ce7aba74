# Dahrin current core layout

set root [file normalize [file join [file dirname [info script]] ..]]
set folder [file join $root build layout]

# Shapes, in um
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2 index} {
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

    # Place the lv device, four fingers of 4 um between two dummies
    set top [magic::gencell_makecell sg13g2::sg13_lv_nmos w 4 l 2.1 nf 6 \
        guard 0 topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0 doports 0]
    set lvx 9.5
    set lvy 4.5
    set pitch 2.48
    place $top $lvx $lvy 15.18 4.55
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
    tap_ring lv [expr {$lvx - 8.19}] [expr {$lvy - 3.5}] [expr {$lvx + 8.19}] [expr {$lvy + 3.105}]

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
    rect m1 [expr {$lvx + 8.11}] 3.0 [expr {$ringwest + 0.08}] 3.4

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
    pin VSS m1 [expr {$lvx - 8.27}] 3.0 [expr {$lvx - 8.11}] 4.0 2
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

# Resistor markers
# Magic writes no EXTBlock over rppd and rhigh and no nSD over rhigh, and
# reads neither resistor back without them. Both are copied from the pSD
# that Magic writes around the strips.
set markers {
import sys
import klayout.db as db

path, name, with_nsd = sys.argv[1], sys.argv[2], sys.argv[3] == "1"
layout = db.Layout()
layout.read(path)
top = layout.cell(name)

def merged(layer, datatype):
    return db.Region(top.begin_shapes_rec(layout.layer(layer, datatype))).merged()

implant = merged(14, 0).interacting(merged(128, 0))
if implant.is_empty():
    sys.exit(f"{name}: no pSD over a resistor")
if not implant.interacting(merged(1, 0)).is_empty():
    sys.exit(f"{name}: the pSD over a resistor reaches Activ")
top.shapes(layout.layer(111, 0)).insert(implant)
if with_nsd:
    top.shapes(layout.layer(7, 0)).insert(implant)
layout.write(path)
print(f"{name}: EXTBlock{' and nSD' if with_nsd else ''} over {implant.count()} resistor areas", file=sys.stderr)
}

# Write one cell and its markers
# Magic's DRC is not run here: after a drc check, gds write leaves out the
# pSD of rppd and rhigh, even with the GDS output style set again.
proc write_cell {name resistor} {
    global folder markers
    set path [file join $folder $name.gds]
    file delete $path
    load $name
    select top cell
    puts stderr "$name: extent [box values] um"
    select clear
    gds write $path
    if {$resistor ne ""} {
        if {[catch {exec python3 -c $markers $path $name [expr {$resistor eq "rhigh"}] 2>@ stderr} message]} {
            file delete $path
            error "$name: markers not added: $message"
        }
    }
    puts stderr "$name: wrote $path"
}

# Cells, their drawing and the resistor whose markers they need
set cells {
    sense_element {draw_sense_element} {}
    rppd_array {draw_resistor_array rppd_array rppd 100 16} rppd
    rhigh_array {draw_resistor_array rhigh_array rhigh 18.6 10} rhigh
}

proc main {} {
    global folder cells
    file mkdir $folder
    cd $folder
    foreach {name drawing resistor} $cells {
        eval $drawing
        write_cell $name $resistor
    }
}

if {[catch main message]} {
    puts stderr "current_core.tcl: $message"
    exit 1
}
quit -noprompt
