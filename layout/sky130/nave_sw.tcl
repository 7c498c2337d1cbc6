# ======================================================================
#  nave_sw.tcl  switch cell layout from sizing.json
# ======================================================================

package require json

# ---------------------------------------------------------------------- geometry
# Lengths in um. The via pads are Magic contact boxes, so enclosures come from the tech file.
set via_pad        0.32
set via_width      0.26
set bus_inner      0.10
set metal_width    0.30
set gate_reach     0.40
set device_gap     0.80
set finger_minimum 0.84
set grid           0.005

proc fail {message} {
    puts stderr "nave_sw.tcl: $message"
    exit 2
}

proc snapped {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
}

proc paint_box {layer x1 y1 x2 y2} {
    box values [snapped $x1]um [snapped $y1]um [snapped $x2]um [snapped $y2]um
    paint $layer
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box values [snapped $x1]um [snapped $y1]um [snapped $x2]um [snapped $y2]um
    label $name FreeSans 0.1 0 0 0 c $layer
    port make $index
}

# ---------------------------------------------------------------------- inputs
foreach variable {NAVE_CELL NAVE_SIZING NAVE_OUT} {
    if {![info exists env($variable)]} {fail "environment variable $variable not set"}
}
set cell   $env(NAVE_CELL)
set output $env(NAVE_OUT)
if {[catch {open $env(NAVE_SIZING) r} handle]} {fail "cannot read $env(NAVE_SIZING)"}
set sizing [json::json2dict [read $handle]]
close $handle
if {![dict exists $sizing cells $cell]} {fail "cell $cell not in $env(NAVE_SIZING)"}
set record [dict get $sizing cells $cell]
file mkdir $output [file join $output work]

# ---------------------------------------------------------------------- device contacts
# The generated device is saved once and its contact cuts are read back from the .mag
# text, because Magic offers no command that lists the rectangles of a layer.
proc contacts {child workdir} {
    load $child
    save [file join $workdir $child]
    set handle [open [file join $workdir $child.mag] r]
    set layer ""
    set rects [dict create]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> name]} {
            set layer $name
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] \
                                            [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
    }
    close $handle
    return $rects
}

proc inside {rect others} {
    lassign $rect x1 y1 x2 y2
    foreach other $others {
        lassign $other a1 b1 a2 b2
        if {$x1 >= $a1 && $x2 <= $a2 && $y1 >= $b1 && $y2 <= $b2} {return 1}
    }
    return 0
}

# ---------------------------------------------------------------------- one transistor
# Draws a device centred on (x, 0) and returns the extents of its nets:
# source and drain columns, gate rows, bulk tie and outline.
proc transistor {name device width length fingers x gate_side bulk_side workdir} {
    global finger_minimum cell
    set finger [expr {$width / $fingers}]
    if {$finger < $finger_minimum - 1e-9} {
        fail "finger width $finger um of $name is under the layout minimum of $finger_minimum um"
    }

    set parameters [sky130::${device}_defaults]
    dict set parameters w    $finger
    dict set parameters l    $length
    dict set parameters nf   $fingers
    dict set parameters guard 1
    dict set parameters viagl [expr {$bulk_side eq "left"  ? 100 : 0}]
    dict set parameters viagr [expr {$bulk_side eq "right" ? 100 : 0}]

    box values 0um 0um 0um 0um
    magic::gencell sky130::$device $name {*}$parameters
    set child [instance list celldef $name]

    # the generator places the instance by its corner, so it is moved to be centred on (x, 0)
    set rects [contacts $child $workdir]
    select top cell
    lassign [box values] cx1 cy1 cx2 cy2
    load $cell
    select cell $name
    move to [expr {round($x * 200) + $cx1}] $cy1
    select cell $name
    set outline [box values]
    select clear

    set diffusion_contacts {}
    foreach layer {ndiffc pdiffc} {
        if {[dict exists $rects $layer]} {lappend diffusion_contacts {*}[dict get $rects $layer]}
    }
    set tap_contacts {}
    foreach layer {psubdiffcont nsubdiffcont} {
        if {[dict exists $rects $layer]} {lappend tap_contacts {*}[dict get $rects $layer]}
    }
    set poly_contacts [dict get $rects polycont]

    set columns {}
    set gates {}
    set taps {}
    foreach cut [dict get $rects viali] {
        lassign $cut x1 y1 x2 y2
        set moved [list [expr {$x1 + $x}] $y1 [expr {$x2 + $x}] $y2]
        if {[inside $cut $diffusion_contacts]} {
            lappend columns $moved
        } elseif {[inside $cut $poly_contacts]} {
            lappend gates $moved
        } elseif {[inside $cut $tap_contacts]} {
            lappend taps $moved
        }
    }
    set columns [lsort -real -index 0 $columns]
    if {[llength $columns] != $fingers + 1} {
        fail "$name has [llength $columns] source and drain columns, expected [expr {$fingers + 1}]"
    }
    if {[llength $gates] < $fingers || [llength $taps] == 0} {
        fail "$name has [llength $gates] gate and [llength $taps] tap contacts"
    }

    set scale 0.005
    lassign $outline ox1 oy1 ox2 oy2
    set outline [list [expr {$ox1 * $scale}] [expr {$oy1 * $scale}] \
                      [expr {$ox2 * $scale}] [expr {$oy2 * $scale}]]
    return [dict create columns $columns gates $gates taps $taps outline $outline \
                        gate_side $gate_side]
}

proc shifted {device dx} {
    foreach key {columns gates taps} {
        set moved {}
        foreach rect [dict get $device $key] {
            lassign $rect x1 y1 x2 y2
            lappend moved [list [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2]
        }
        dict set device $key $moved
    }
    lassign [dict get $device outline] x1 y1 x2 y2
    dict set device outline [list [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2]
    return $device
}

# ---------------------------------------------------------------------- source and drain buses
# Even columns join on a metal2 bus above the centre line, odd columns on one below it.
proc buses {device} {
    global via_pad via_width bus_inner
    set result [dict create]
    foreach {net parity sign} {even 0 1 odd 1 -1} {
        set near [expr {$sign * $bus_inner}]
        set far  [expr {$sign * ($bus_inner + $via_pad)}]
        set low  [expr {min($near, $far)}]
        set high [expr {max($near, $far)}]
        set left  1e9
        set right -1e9
        set index 0
        foreach column [dict get $device columns] {
            if {$index % 2 == $parity} {
                lassign $column x1 y1 x2 y2
                set centre [expr {($x1 + $x2) / 2.0}]
                set half   [expr {$via_width / 2.0}]
                paint_box m2contact [expr {$centre - $half}] $low [expr {$centre + $half}] $high
                set left  [expr {min($left,  $centre - $half)}]
                set right [expr {max($right, $centre + $half)}]
            }
            incr index
        }
        paint_box metal2 $left $low $right $high
        dict set result $net [list $left $low $right $high]
    }
    return $result
}

# ---------------------------------------------------------------------- gate strap
# Top and bottom gate rows are joined outside the guard ring on the device's gate side.
proc gate_strap {device} {
    global metal_width gate_reach
    lassign [dict get $device outline] ox1 oy1 ox2 oy2
    set side [dict get $device gate_side]
    set outer [expr {$side eq "left" ? $ox1 - $gate_reach : $ox2 + $gate_reach}]
    set strap_low  1e9
    set strap_high -1e9
    foreach row {top bottom} {
        set cuts {}
        foreach cut [dict get $device gates] {
            lassign $cut x1 y1 x2 y2
            if {($row eq "top" && $y1 > 0) || ($row eq "bottom" && $y2 < 0)} {lappend cuts $cut}
        }
        if {[llength $cuts] == 0} continue
        set left 1e9
        set right -1e9
        set low 1e9
        set high -1e9
        foreach cut $cuts {
            lassign $cut x1 y1 x2 y2
            set left  [expr {min($left, $x1 - 0.06)}]
            set right [expr {max($right, $x2 + 0.06)}]
            set low   [expr {min($low, $y1 - 0.03)}]
            set high  [expr {max($high, $y2 + 0.03)}]
        }
        if {$side eq "left"} {set left [expr {$outer - $metal_width}]} else {set right [expr {$outer + $metal_width}]}
        paint_box metal1 $left $low $right $high
        set strap_low  [expr {min($strap_low, $low)}]
        set strap_high [expr {max($strap_high, $high)}]
    }
    if {$side eq "left"} {
        set strap [list [expr {$outer - $metal_width}] $strap_low $outer $strap_high]
    } else {
        set strap [list $outer $strap_low [expr {$outer + $metal_width}] $strap_high]
    }
    paint_box metal1 {*}$strap
    return $strap
}

# ---------------------------------------------------------------------- bulk tie
proc bulk_tie {device} {
    set left 1e9
    set right -1e9
    set low 1e9
    set high -1e9
    foreach cut [dict get $device taps] {
        lassign $cut x1 y1 x2 y2
        set left  [expr {min($left, $x1)}]
        set right [expr {max($right, $x2)}]
        set low   [expr {min($low, $y1)}]
        set high  [expr {max($high, $y2)}]
    }
    return [list $left $low $right $high]
}

proc sized {entry} {
    return [list [dict get $entry model] [dict get $entry w_um] [dict get $entry l_um] \
                 [dict get $entry fingers]]
}

# ---------------------------------------------------------------------- cell
# Magic exits 0 after an uncaught Tcl error, so every step runs under catch.
if {[catch {
    set workdir [file join $output work]
    cellname rename (UNNAMED) $cell
    load $cell -silent
    snap internal

    set kind [dict get $record kind]
    set devices [dict get $record devices]
    set found [dict create]
    foreach entry $devices {dict set found [dict get $entry role] $entry}

    switch -- $kind {
        nmos -
        pmos {
            set entry [lindex $devices 0]
            set nets [dict get $entry nets]
            lassign [sized $entry] model width length fingers
            set device [transistor x[dict get $entry role] $model $width $length $fingers 0 \
                            left right $workdir]
            set bus [buses $device]
            port_label [dict get $nets upper] metal2 {*}[dict get $bus even] 1
            port_label [dict get $nets lower] metal2 {*}[dict get $bus odd] 2
            port_label [dict get $nets gate]  metal1 {*}[gate_strap $device] 3
            port_label [dict get $nets bulk]  metal1 {*}[bulk_tie $device] 4
        }
        tgate {
            lassign [sized [dict get $found n]] model width length fingers
            set n [transistor xn $model $width $length $fingers 0 left right $workdir]
            lassign [dict get $n outline] nx1 ny1 nx2 ny2

            # pfet drawn at the origin, then moved one device gap right of the nfet
            lassign [sized [dict get $found p]] model width length fingers
            set p [transistor xp $model $width $length $fingers 0 right left $workdir]
            lassign [dict get $p outline] px1 py1 px2 py2
            set shift [snapped [expr {$nx2 + $device_gap - $px1}]]
            select cell xp
            move e ${shift}um
            select clear
            set p [shifted $p $shift]

            set nbus [buses $n]
            set pbus [buses $p]
            foreach column {even odd} {
                lassign [dict get $nbus $column] x1 y1 x2 y2
                lassign [dict get $pbus $column] u1 v1 u2 v2
                paint_box metal2 $x1 $y1 $u2 $v2
            }
            set nnets [dict get $found n nets]
            set pnets [dict get $found p nets]
            port_label [dict get $nnets upper] metal2 {*}[dict get $nbus even] 1
            port_label [dict get $nnets lower] metal2 {*}[dict get $nbus odd] 2
            port_label [dict get $nnets gate]  metal1 {*}[gate_strap $n] 3
            port_label [dict get $pnets gate]  metal1 {*}[gate_strap $p] 4
            port_label [dict get $pnets bulk]  metal1 {*}[bulk_tie $p] 5
            port_label [dict get $nnets bulk]  metal1 {*}[bulk_tie $n] 6
        }
        default {fail "unknown switch kind $kind"}
    }

    # ---------------------------------------------------------------------- output
    select top cell
    gds write [file join $output $cell.gds]
} message]} {
    puts stderr "nave_sw.tcl: $message"
    exit 1
}
quit -noprompt
