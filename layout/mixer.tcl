# ============================================================================
# mixer.tcl   mixer half of the RF core layout
# ============================================================================

# ---------------------------------------------------------------- devices
# A resistor longer than its slot is drawn as straight pieces in series,
# joined on Metal1, which LVS merges back into one device.
#        name     pcell    parameters                 pieces
set mixer_parts {
    q4a      npn13G2  {Nx=10}                    1
    q4b      npn13G2  {Nx=10}                    1
    q4c      npn13G2  {Nx=10}                    1
    q4r      npn13G2  {Nx=1}                     1
    q5       npn13G2  {Nx=4}                     1
    q6       npn13G2  {Nx=4}                     1
    r_e4sa   rsil     {w=10e-6 l=4e-6}           1
    r_e4sb   rsil     {w=10e-6 l=4e-6}           1
    r_e4sc   rsil     {w=10e-6 l=4e-6}           1
    r_e4pa   rppd     {w=10e-6 l=0.5e-6 b=0}     1
    r_e4pb   rppd     {w=10e-6 l=0.5e-6 b=0}     1
    r_e4pc   rppd     {w=10e-6 l=0.5e-6 b=0}     1
    r_ers    rsil     {w=0.5e-6 l=25e-6}         1
    r_erp    rppd     {w=1e-6 l=0.5e-6 b=0}      1
    r_br     rppd     {w=0.5e-6 l=128e-6 b=0}    4
    r_b4     rppd     {w=0.5e-6 l=4e-6 b=0}      1
    r_lo     rppd     {w=4e-6 l=0.5e-6 b=0}      1
    r_vbt    rppd     {w=1e-6 l=4e-6 b=0}        1
    r_vbb    rppd     {w=1e-6 l=130e-6 b=0}      8
    r_b5     rppd     {w=0.5e-6 l=4e-6 b=0}      1
    r_b6     rppd     {w=0.5e-6 l=4e-6 b=0}      1
    r_cmp    rppd     {w=0.5e-6 l=5.4e-6 b=0}    1
    r_cmn    rppd     {w=0.5e-6 l=5.4e-6 b=0}    1
    c_lo     cmim     {w=30e-6 l=30e-6}          1
    c_vb     cmim     {w=20e-6 l=20e-6}          1
    c_b6     cmim     {w=40e-6 l=40e-6}          1
    c_ifp    cmim     {w=25.8e-6 l=25.8e-6}      1
    c_ifn    cmim     {w=25.8e-6 l=25.8e-6}      1
    m_clp    pmos     {w=160u l=0.13u ng=8}      1
    m_cln    pmos     {w=160u l=0.13u ng=8}      1
    q4r_left  npn13G2 {Nx=1}                     1
    q4r_right npn13G2 {Nx=1}                     1
}

# ---------------------------------------------------------------- helpers
proc mixer_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc mixer_um {value} {
    if {[regexp {^([-0-9.eE+]+)u$} $value -> number]} {
        return [mixer_grid $number]
    }
    return [mixer_grid [expr {$value * 1e6}]]
}

proc mixer_param {params key} {
    foreach word $params {
        lassign [split $word =] name value
        if {$name eq $key} {
            return $value
        }
    }
    error "mixer: no $key in {$params}"
}

proc mixer_row {name} {
    global mixer_parts
    foreach {part pcell params pieces} $mixer_parts {
        if {$part eq $name} {
            return [list $pcell $params $pieces]
        }
    }
    error "mixer: no device $name in the table"
}

proc mixer_paint {layer x1 y1 x2 y2} {
    set left   [mixer_grid [expr {min($x1, $x2)}]]
    set right  [mixer_grid [expr {max($x1, $x2)}]]
    set bottom [mixer_grid [expr {min($y1, $y2)}]]
    set top    [mixer_grid [expr {max($y1, $y2)}]]
    rect $layer $left $bottom $right $top
}

# Metals low..high over one rectangle with full via arrays between them.
# TopVia1 is inset further, because TopMetal1 must overlap it by 0.32 um.
proc mixer_stack {low high x1 y1 x2 y2} {
    for {set level $low} {$level <= $high} {incr level} {
        mixer_paint metal$level $x1 $y1 $x2 $y2
    }
    for {set level $low} {$level < $high} {incr level} {
        set inset [expr {$level == 5 ? 0.36 : 0.06}]
        mixer_paint via$level [expr {min($x1, $x2) + $inset}] [expr {min($y1, $y2) + $inset}] \
            [expr {max($x1, $x2) - $inset}] [expr {max($y1, $y2) - $inset}]
    }
}

# ---------------------------------------------------------------- placement
# Box of a device cell about its own origin in one orientation, read from a
# probe instance that is deleted again.
proc mixer_footprint {cell orient} {
    global mixer_footprints
    set key $cell/$orient
    if {![info exists mixer_footprints($key)]} {
        box 0 0 0 0
        getcell $cell child 0 0 parent 0 0 $orient
        identify mixer_probe
        select clear
        select cell mixer_probe
        set mixer_footprints($key) [select bbox]
        delete
        select clear
    }
    return $mixer_footprints($key)
}

# Places a device with one point of its box (ll, bc, tc or lc) at (x, y)
# and returns the box.
proc mixer_place {instance pcell params x y {orient 0} {anchor ll}} {
    global mixer_devices
    set cell [device_cell $pcell $params]
    lassign [mixer_footprint $cell $orient] fx1 fy1 fx2 fy2
    set width  [expr {$fx2 - $fx1}]
    set height [expr {$fy2 - $fy1}]
    switch -- $anchor {
        ll { set left $x;                              set bottom $y }
        bc { set left [expr {$x - $width / 2.0}];      set bottom $y }
        tc { set left [expr {$x - $width / 2.0}];      set bottom [expr {$y - $height}] }
        lc { set left $x;                              set bottom [expr {$y - $height / 2.0}] }
        default { error "mixer: anchor $anchor" }
    }
    set box [device $instance $pcell $params [mixer_grid $left] [mixer_grid $bottom] $orient]
    set origin [list [expr {[lindex $box 0] - $fx1}] [expr {[lindex $box 1] - $fy1}]]
    set mixer_devices($instance) [list $pcell $params $orient $origin]
    return $box
}

proc mixer_put {name x y {orient 0} {anchor ll}} {
    lassign [mixer_row $name] pcell params
    return [mixer_place mix_$name $pcell $params $x $y $orient $anchor]
}

# Places a device with its PCell origin at (x, y)
proc mixer_place_origin {instance pcell params x y {orient 0}} {
    set cell [device_cell $pcell $params]
    lassign [mixer_footprint $cell $orient] fx1 fy1
    return [mixer_place $instance $pcell $params [expr {$x + $fx1}] [expr {$y + $fy1}] $orient]
}

proc mixer_put_origin {name x y {orient 0}} {
    lassign [mixer_row $name] pcell params
    return [mixer_place_origin mix_$name $pcell $params $x $y $orient]
}

proc mixer_size {name {orient 0}} {
    lassign [mixer_row $name] pcell params
    lassign [mixer_footprint [device_cell $pcell $params] $orient] fx1 fy1 fx2 fy2
    return [list [expr {$fx2 - $fx1}] [expr {$fy2 - $fy1}]]
}

proc mixer_span {name} {
    lassign [mixer_row $name] pcell params
    return [expr {1.85 * ([mixer_param $params Nx] - 1)}]
}

proc mixer_tap {instance x1 y1 x2 y2} {
    set width  [format %.2fu [expr {$x2 - $x1}]]
    set length [format %.2fu [expr {$y2 - $y1}]]
    mixer_place_origin $instance ptap1 [list w=$width l=$length] $x1 $y1
    mixer_paint metal1 $x1 $y1 $x2 $y2
}

# ---------------------------------------------------------------- terminals
# Terminal shapes of the kit's PCells about their origin
proc mixer_local {pcell params terminal} {
    switch -- $pcell {
        npn13G2 {
            set span [expr {1.85 * ([mixer_param $params Nx] - 1)}]
            switch -- $terminal {
                C { return [list metal1 -0.925 1.05 [expr {$span + 0.925}] 1.21] }
                B { return [list metal1 -0.975 -1.26 [expr {$span + 0.975}] -1.02] }
                E { return [list metal2 -0.925 -0.785 [expr {$span + 0.925}] 0.77] }
            }
        }
        rsil - rppd {
            set w [mixer_um [mixer_param $params w]]
            set l [mixer_um [mixer_param $params l]]
            set head [expr {$pcell eq "rsil" ? 0.07 : 0.13}]
            set reach [expr {$pcell eq "rsil" ? 0.33 : 0.43}]
            switch -- $terminal {
                A { return [list metal1 0.02 [expr {-$reach}] [expr {$w - 0.02}] [expr {-$head}]] }
                B { return [list metal1 0.02 [expr {$l + $head}] [expr {$w - 0.02}] [expr {$l + $reach}]] }
            }
        }
        cmim {
            set w [mixer_um [mixer_param $params w]]
            set l [mixer_um [mixer_param $params l]]
            switch -- $terminal {
                bottom { return [list metal5 -0.6 -0.6 [expr {$w + 0.6}] [expr {$l + 0.6}]] }
                top    { return [list metal6 1.2 1.2 [expr {$w - 1.2}] [expr {$l - 1.2}]] }
            }
        }
        ptap1 {
            return [list metal1 0 0 [mixer_um [mixer_param $params w]] [mixer_um [mixer_param $params l]]]
        }
    }
    error "mixer: no terminal $terminal on $pcell"
}

proc mixer_turn {orient x y} {
    switch -- $orient {
        0   { return [list $x $y] }
        90  { return [list $y [expr {-$x}]] }
        180 { return [list [expr {-$x}] [expr {-$y}]] }
        270 { return [list [expr {-$y}] $x] }
        v   { return [list $x [expr {-$y}]] }
        h   { return [list [expr {-$x}] $y] }
    }
    error "mixer: orientation $orient"
}

# Terminal of a placed device as {layer x1 y1 x2 y2}, ordered
proc mixer_term {instance terminal} {
    global mixer_devices
    lassign $mixer_devices(mix_$instance) pcell params orient origin
    lassign [mixer_local $pcell $params $terminal] layer x1 y1 x2 y2
    lassign [mixer_turn $orient $x1 $y1] ax ay
    lassign [mixer_turn $orient $x2 $y2] bx by
    lassign $origin ox oy
    return [list $layer [expr {min($ax, $bx) + $ox}] [expr {min($ay, $by) + $oy}] \
        [expr {max($ax, $bx) + $ox}] [expr {max($ay, $by) + $oy}]]
}

proc mixer_origin {instance} {
    global mixer_devices
    return [lindex $mixer_devices(mix_$instance) 3]
}

# ---------------------------------------------------------------- clamps
# An IF clamp is drawn in its own frame: x from the left edge of its active
# area and u from the IF end of its fingers, away from the line (sign -1
# below it, 1 above it).
proc mixer_clamp_paint {layer frame x1 u1 x2 u2} {
    lassign $frame x0 base sign
    mixer_paint $layer [expr {$x0 + $x1}] [expr {$base + $sign * $u1}] \
        [expr {$x0 + $x2}] [expr {$base + $sign * $u2}]
}

proc mixer_clamp_width {name} {
    lassign [mixer_row $name] pcell params
    set length [mixer_um [mixer_param $params l]]
    return [expr {[mixer_param $params ng] * ($length + 0.38) + 0.3 + 5.2}]
}

# Places a clamp 1 um off the IF line from low to high and returns its VREG
# bus. Even strips are IF sources and join the line through a Metal2 bar,
# odd strips are VREG drains tied to the gate strap at the far end.
proc mixer_clamp {name x sign low high} {
    lassign [mixer_row $name] pcell params
    set length  [mixer_um [mixer_param $params l]]
    set fingers [mixer_param $params ng]
    set finger  [expr {[mixer_um [mixer_param $params w]] / $fingers}]
    set pitch   [expr {$length + 0.38}]
    set width   [expr {$fingers * $pitch + 0.3}]
    set base    [expr {$sign < 0 ? $low - 1.0 : $high + 1.0}]
    set frame   [list $x $base $sign]
    mixer_place_origin mix_$name $pcell $params $x [expr {$sign < 0 ? $base - $finger : $base}]

    # strips
    for {set k 0} {$k <= $fingers} {incr k} {
        set left [expr {$k * $pitch}]
        set right [expr {$left + 0.3}]
        mixer_clamp_paint via1 $frame [expr {$left + 0.02}] 0.1 [expr {$right - 0.02}] [expr {$finger - 0.1}]
        if {$k % 2 == 0} {
            mixer_clamp_paint metal1 $frame $left 0 $right $finger
            mixer_clamp_paint metal2 $frame $left -0.3 $right [expr {$finger - 0.1}]
        } else {
            mixer_clamp_paint metal1 $frame $left 0 $right [expr {$finger + 0.75}]
            mixer_clamp_paint metal2 $frame $left 0.1 $right [expr {$finger + 1.5}]
        }
    }

    # source bar onto the IF line
    mixer_clamp_paint metal2 $frame 0 -1.0 $width -0.3
    mixer_stack 2 3 $x $low [expr {$x + $width}] $high

    # gate strap
    set reach [expr {0.34 + ($fingers - 1) * $pitch + $length}]
    mixer_clamp_paint poly   $frame 0.34 [expr {$finger + 0.18}] $reach [expr {$finger + 0.78}]
    mixer_clamp_paint pc     $frame 0.4  [expr {$finger + 0.28}] [expr {$reach - 0.06}] [expr {$finger + 0.68}]
    mixer_clamp_paint metal1 $frame 0.34 [expr {$finger + 0.25}] $reach [expr {$finger + 0.75}]

    # VREG bus and well
    mixer_clamp_paint metal2 $frame -0.2 [expr {$finger + 1.5}] [expr {$width + 0.2}] [expr {$finger + 5.3}]
    mixer_clamp_paint via1   $frame 0.3 [expr {$finger + 4.5}] [expr {$width - 0.3}] [expr {$finger + 4.9}]
    mixer_clamp_paint nwell  $frame -2.6 -0.6 [expr {$width + 2.6}] [expr {$finger + 5.8}]

    # Well ties run along both sides as well as the far end, because a
    # 20 um finger leaves its IF end more than 20 um from the end tie (LU.a).
    foreach {x1 u1 x2 u2} [list -1.6 [expr {$finger + 4.2}] [expr {$width + 1.6}] [expr {$finger + 5.2}] \
            -1.6 0 -0.6 [expr {$finger + 4.2}] [expr {$width + 0.6}] 0 [expr {$width + 1.6}] [expr {$finger + 4.2}]] {
        mixer_clamp_paint ntap   $frame $x1 $u1 $x2 $u2
        mixer_clamp_paint metal1 $frame $x1 $u1 $x2 $u2
    }
    mixer_clamp_paint ntapc $frame -1.4 [expr {$finger + 4.4}] [expr {$width + 1.4}] [expr {$finger + 5.0}]
    foreach {x1 x2} [list -1.4 -0.8 [expr {$width + 0.8}] [expr {$width + 1.4}]] {
        mixer_clamp_paint ntapc $frame $x1 0.2 $x2 [expr {$finger + 4.4}]
    }
    set bus_y1 [expr {$base + $sign * ($finger + 1.5)}]
    set bus_y2 [expr {$base + $sign * ($finger + 5.3)}]
    set bus [list [expr {$x - 0.2}] [expr {min($bus_y1, $bus_y2)}] [expr {$x + $width + 0.2}] [expr {max($bus_y1, $bus_y2)}]]
    mixer_stack 2 4 {*}$bus
    return $bus
}

# ---------------------------------------------------------------- ladders
# Pieces of a split resistor stand upright side by side from (x, y), joined
# alternately at the far and near ends. Returns the instance names in order.
proc mixer_ladder {name x y pitch {start bottom}} {
    lassign [mixer_row $name] pcell params pieces
    set length [mixer_um [mixer_param $params l]]
    set piece [format %.3f [expr {$length / $pieces}]]
    set part {}
    foreach word $params {
        if {[string match l=* $word]} {
            lappend part "l=${piece}u"
        } else {
            lappend part $word
        }
    }
    set names {}
    for {set index 1} {$index <= $pieces} {incr index} {
        set instance ${name}_$index
        mixer_place mix_$instance $pcell $part [expr {$x + ($index - 1) * $pitch}] $y
        lappend names $instance
    }
    for {set index 1} {$index < $pieces} {incr index} {
        set far [expr {($index % 2 == 1) == ($start eq "bottom")}]
        set side [expr {$far ? "B" : "A"}]
        lassign [mixer_term [lindex $names [expr {$index - 1}]] $side] layer x1 y1
        lassign [mixer_term [lindex $names $index] $side] layer x3 y3 x4 y4
        mixer_paint metal1 $x1 $y1 $x4 $y4
    }
    return $names
}

# The free ends of a ladder: first piece at its start, last piece opposite
proc mixer_ends {names {start bottom}} {
    set first [expr {$start eq "bottom" ? "A" : "B"}]
    set count [llength $names]
    set last [expr {($count % 2 == 1) == ($start eq "bottom") ? "B" : "A"}]
    return [list [mixer_term [lindex $names 0] $first] [mixer_term [lindex $names end] $last]]
}

# ============================================================================
# draw_mixer
# ============================================================================

proc draw_mixer {x0 y0} {
    set slices {q4a r_e4sa r_e4pa q4b r_e4sb r_e4pb q4c r_e4sc r_e4pc}
    set columns [concat $slices {q4r r_ers r_erp}]

    # ------------------------------------------------------------ Q4 row
    # Emitter resistors hang below the row with their tops aligned, so the
    # tallest column sets the row height above the VSS bus.
    set bus_top [expr {$y0 + 5.0}]
    set drop 0
    foreach {transistor series shunt} $columns {
        set drop [expr {max($drop, [lindex [mixer_size $series] 1] + [lindex [mixer_size $shunt] 1] + 1.0)}]
    }
    set row [mixer_grid [expr {$bus_top + 0.6 + $drop + 7.0}]]

    # R_B4 stands in the wider gap between Q4a and the replica. The replica
    # is three units, so that each draws its own area error, with R_ER under
    # the middle one.
    set left [expr {$x0 + 4.0}]
    foreach transistor {q4a q4r_left q4r q4r_right q4b q4c} {
        lassign [mixer_footprint [device_cell npn13G2 [lindex [mixer_row $transistor] 1]] 0] fx1
        set box [mixer_put_origin $transistor [mixer_grid [expr {$left - $fx1}]] $row]
        set right($transistor) [lindex $box 2]
        set start($transistor) [lindex $box 0]
        set left [expr {[lindex $box 2] + ($transistor eq "q4a" ? 3.6 : 1.4)}]
    }
    set row_end $right(q4c)

    # ------------------------------------------------------------ Q4 emitters
    foreach {transistor series shunt} $columns {
        lassign [mixer_origin $transistor] ox
        set span [mixer_span $transistor]
        set centre [expr {$ox + $span / 2.0}]
        set resistor [mixer_put $series $centre [expr {$row - 7.0}] 0 tc]
        mixer_put $shunt $centre [expr {[lindex $resistor 1] - 1.0}] 0 tc
        lassign [mixer_term $series B] layer sx1 sy1 sx2 sy2
        lassign [mixer_term $series A] layer ax1 ay1 ax2 ay2
        lassign [mixer_term $shunt B] layer bx1 by1 bx2 by2
        lassign [mixer_term $shunt A] layer px1 py1 px2 py2
        if {$span > 4.0} {
            set cx1 [expr {$ox + 1.175}]
            set cx2 [expr {$ox + $span - 1.175}]
        } else {
            set cx1 [expr {$centre - 0.6}]
            set cx2 [expr {$centre + 0.6}]
        }
        mixer_paint metal2 $cx1 $sy1 $cx2 [expr {$row + 0.75}]
        set emitter($transistor) [list metal2 [expr {($cx1 + $cx2) / 2.0}] [expr {($sy2 + $row - 1.5) / 2.0}]]
        mixer_paint metal1 [expr {min($cx1, $sx1)}] $sy1 [expr {max($cx2, $sx2)}] [expr {$row - 1.5}]
        mixer_paint via1 [expr {$cx1 + 0.06}] [expr {$sy2 + 0.06}] [expr {$cx2 - 0.06}] [expr {$row - 1.56}]
        mixer_paint metal1 [expr {min($ax1, $bx1)}] $by1 [expr {max($ax2, $bx2)}] $ay2
        mixer_paint metal1 $px1 [expr {$y0 + 2.0}] $px2 $py2

        # Slice joints carry 1.2 mA at 85 C, so they get Metal2 and Via1
        # arrays over their full width as well
        if {$span > 4.0} {
            mixer_stack 1 2 [expr {max($ax1, $bx1)}] $by1 [expr {min($ax2, $bx2)}] $ay2
            mixer_stack 1 3 $px1 [expr {$y0 + 2.0}] $px2 $py2
        }
    }

    # ------------------------------------------------------------ VSS bus
    mixer_stack 1 3 [expr {$x0 + 2.0}] [expr {$y0 + 2.0}] [expr {$row_end + 9.0}] $bus_top
    mixer_tap mix_tap_bus [expr {$x0 + 3.0}] [expr {$y0 + 2.5}] [mixer_grid [expr {$row_end - 1.0}]] [expr {$y0 + 3.5}]

    # ------------------------------------------------------------ RF bus
    set rf_low  [expr {$row - 8.4}]
    set rf_high [expr {$row - 3.6}]
    foreach {transistor series shunt} $slices {
        lassign [mixer_origin $transistor] ox
        set span [mixer_span $transistor]
        foreach {bx1 bx2} [list [expr {$ox - 0.975}] [expr {$ox + 0.6}] \
                               [expr {$ox + $span - 0.6}] [expr {$ox + $span + 0.975}]] {
            mixer_paint metal1 $bx1 $rf_low $bx2 [expr {$row - 1.02}]
            mixer_stack 1 3 $bx1 $rf_low $bx2 $rf_high
            set rf_end $bx2
        }
    }
    mixer_paint metal3 [expr {$x0 + 2.0}] $rf_low $rf_end $rf_high

    # ------------------------------------------------------------ tail bus
    set tail_low  [expr {$row + 3.9}]
    set tail_high [expr {$row + 9.0}]
    foreach {transistor series shunt} $slices {
        lassign [mixer_origin $transistor] ox
        set span [mixer_span $transistor]
        mixer_paint metal1 [expr {$ox - 0.925}] [expr {$row + 1.05}] [expr {$ox + $span + 0.925}] $tail_high
        mixer_paint metal2 [expr {$ox - 0.925}] $tail_low [expr {$ox + $span + 0.925}] $tail_high
        mixer_paint via1 [expr {$ox - 0.865}] [expr {$tail_low + 0.06}] [expr {$ox + $span + 0.865}] [expr {$tail_high - 0.06}]
    }
    set riser_left  [expr {$row_end + 1.5}]
    set riser_right [expr {$riser_left + 6.0}]
    lassign [mixer_origin q4a] ox
    mixer_paint metal2 [expr {$ox - 0.925}] $tail_low $riser_right $tail_high

    # ------------------------------------------------------------ replica
    lassign [mixer_origin q4r_left] rx
    lassign [mixer_origin q4r_right] bx
    mixer_paint metal1 [expr {$rx - 3.2}] [expr {$row + 1.05}] [expr {$bx + 0.925}] [expr {$row + 3.0}]
    mixer_paint metal1 [expr {$rx - 0.975}] [expr {$row - 1.26}] [expr {$bx + 0.975}] [expr {$row - 1.02}]
    mixer_paint metal2 [expr {$rx - 0.925}] [expr {$row - 0.785}] [expr {$bx + 0.925}] [expr {$row + 0.77}]
    mixer_stack 1 4 [expr {$rx - 3.2}] [expr {$row + 1.3}] [expr {$rx - 1.4}] [expr {$row + 3.2}]
    mixer_paint metal1 [expr {$bx + 0.6}] [expr {$row - 1.26}] [expr {$bx + 2.9}] [expr {$row - 1.02}]
    mixer_paint metal1 [expr {$bx + 1.9}] [expr {$row - 3.1}] [expr {$bx + 2.9}] [expr {$row - 1.02}]
    mixer_stack 1 4 [expr {$bx + 1.9}] [expr {$row - 3.1}] [expr {$bx + 2.9}] [expr {$row - 1.6}]
    set base_r [list metal4 [expr {$bx + 2.4}] [expr {$row - 2.35}]]

    set centre [expr {($right(q4a) + $start(q4r_left)) / 2.0}]
    mixer_put r_b4 $centre [expr {$row + 2.7}] 0 tc
    lassign [mixer_term r_b4 B] layer tx1 ty1
    mixer_paint metal1 $tx1 $ty1 [expr {$rx - 2.0}] [expr {$row + 3.0}]
    lassign [mixer_term r_b4 A] layer bx1 by1 bx2 by2
    mixer_paint metal1 [expr {$centre - 0.6}] $rf_low [expr {$centre + 0.6}] $by2
    mixer_stack 1 3 [expr {$centre - 0.6}] $rf_low [expr {$centre + 0.6}] $rf_high

    # ------------------------------------------------------------ R_BR
    lassign [mixer_row r_br] pcell params
    set width [mixer_um [mixer_param $params w]]
    set pitch [expr {max(1.6, $width + 1.1)}]
    set bank_low [expr {$tail_high + 2.4}]
    if {[mixer_um [mixer_param $params l]] / [lindex [mixer_row r_br] 2] > 40.0} {
        error "mixer: R_BR pieces over 40 um, raise its piece count"
    }
    set pieces [mixer_ladder r_br [mixer_grid [expr {$rx - 2.4 - $width / 2.0}]] $bank_low $pitch bottom]
    lassign [mixer_ends $pieces bottom] first last
    foreach end [list $first $last] {
        lassign $end layer ex1 ey1 ex2 ey2
        set middle [expr {($ex1 + $ex2) / 2.0}]
        mixer_stack 1 4 [expr {$middle - 0.5}] [expr {$ey1 - 1.2}] [expr {$middle + 0.5}] $ey2
    }
    lassign $last layer ex1 ey1 ex2
    set middle [expr {($ex1 + $ex2) / 2.0}]
    mixer_paint metal4 [expr {$bx + 1.9}] [expr {$row - 3.1}] [expr {$bx + 2.9}] [expr {$ey1 - 0.2}]
    mixer_paint metal4 [expr {min($bx + 1.9, $middle - 0.5)}] [expr {$ey1 - 1.2}] [expr {max($bx + 2.9, $middle + 0.5)}] [expr {$ey1 - 0.2}]
    lassign $first layer ex1 ey1 ex2
    set imix_x [expr {($ex1 + $ex2) / 2.0}]
    mixer_paint metal4 [expr {min($rx - 3.2, $imix_x - 0.75)}] [expr {$ey1 - 1.2}] [expr {max($rx - 1.7, $imix_x + 0.75)}] [expr {$ey1 - 0.2}]
    mixer_paint metal4 [expr {$rx - 3.2}] [expr {$row + 1.3}] [expr {$rx - 1.7}] [expr {$ey1 - 0.2}]
    set imix_riser [list [expr {$imix_x - 0.75}] [expr {$ey1 - 1.2}] [expr {$imix_x + 0.75}]]

    # ------------------------------------------------------------ switching pair
    set ring_left  [expr {$riser_right + 1.5}]
    set trunk_left [expr {$ring_left + 2.5}]
    set pair_x     [expr {$trunk_left + 6.0}]
    set span       [mixer_span q5]
    set lo_box [mixer_put c_lo [expr {$ring_left + 2.0}] [expr {$y0 + 4.0}]]
    set lo_top [lindex $lo_box 3]
    set ring_low [mixer_grid [expr {$lo_top + 1.8}]]
    set reach 5.0
    set q5_y [expr {$ring_low + 1.0 + 0.7 + $reach}]
    set half [expr {[lindex [mixer_footprint [device_cell npn13G2 [lindex [mixer_row q5] 1]] 0] 3] + 1.5}]
    set axis [expr {$q5_y + $half}]
    set q6_y [expr {$axis + $half}]
    mixer_put_origin q5 $pair_x $q5_y 0
    mixer_put_origin q6 $pair_x $q6_y v
    set base_x1 [expr {$pair_x + $span + 2.0}]
    set base_x2 [expr {$pair_x + $span + 7.0}]
    set ring_right [mixer_grid [expr {$base_x2 + 1.2 + 1.0}]]
    set ring_high  [mixer_grid [expr {$q6_y + $reach + 0.7 + 1.0}]]

    # ------------------------------------------------------------ substrate ring
    mixer_tap mix_tap_left  $ring_left $ring_low [expr {$ring_left + 1.0}] $ring_high
    mixer_tap mix_tap_right [expr {$ring_right - 1.0}] $ring_low $ring_right $ring_high
    mixer_tap mix_tap_low   [expr {$ring_left + 1.0}] $ring_low [expr {$ring_right - 1.0}] [expr {$ring_low + 1.0}]
    mixer_tap mix_tap_high  [expr {$ring_left + 1.0}] [expr {$ring_high - 1.0}] [expr {$ring_right - 1.0}] $ring_high
    mixer_paint metal1 $ring_left [expr {$y0 + 2.0}] [expr {$ring_left + 1.0}] $ring_low

    # ------------------------------------------------------------ tail
    # The tail enters the trunk on the IF axis, so Q5 and Q6 see equal paths.
    mixer_paint metal2 $riser_left $tail_low $riser_right [expr {$axis + 3.0}]
    mixer_paint metal2 $riser_left [expr {$axis - 3.0}] [expr {$trunk_left + 0.5}] [expr {$axis + 3.0}]
    mixer_paint metal2 $trunk_left [expr {$q5_y - 2.0}] [expr {$pair_x - 1.0}] [expr {$q6_y + 2.0}]
    # The stubs take the exact height of the PCell's emitter strip, because a
    # step of a few nanometres at the joint is a Metal2 notch (M2.b).
    foreach transistor {q5 q6} {
        lassign [mixer_term $transistor E] layer ex1 ey1 ex2 ey2
        mixer_paint metal2 [expr {$pair_x - 1.05}] $ey1 [expr {$ex1 + 0.1}] $ey2
    }

    # ------------------------------------------------------------ IF collectors
    set if_x1 [expr {$pair_x - 0.5}]
    set if_x2 [expr {$pair_x + $span + 0.925}]
    foreach {origin sign} [list $q5_y -1 $q6_y 1] {
        set near [expr {$axis + $sign * 0.6}]
        set far1 [expr {$origin - $sign * 1.05}]
        set far2 [expr {$origin - $sign * 1.1}]
        mixer_paint metal1 [expr {$pair_x - 0.925}] $far1 $if_x2 $near
        mixer_stack 1 3 $if_x1 $far2 $if_x2 $near
        set if_band($sign) [list [expr {min($far2, $near)}] [expr {max($far2, $near)}]]
    }

    # ------------------------------------------------------------ LO and bias bases
    foreach {origin sign} [list $q5_y -1 $q6_y 1] {
        mixer_paint metal1 [expr {$pair_x + $span + 0.3}] [expr {$origin + $sign * 1.02}] $base_x2 [expr {$origin + $sign * $reach}]
        mixer_stack 1 5 $base_x1 [expr {$origin + $sign * 1.5}] $base_x2 [expr {$origin + $sign * $reach}]
    }
    mixer_paint metal5 $base_x1 [expr {$lo_top - 1.0}] $base_x2 [expr {$q5_y - 1.5}]
    mixer_paint metal5 $base_x1 [expr {$q6_y + 1.5}] $base_x2 [expr {$ring_high + 5.0}]
    mixer_stack 5 6 $base_x1 [expr {$ring_high + 1.0}] $base_x2 [expr {$ring_high + 5.0}]

    # ------------------------------------------------------------ C_B6, C_VB and R_VBB
    set b6_size [mixer_size c_b6]
    set b6_box [mixer_put c_b6 [expr {$riser_left - 1.0 - [lindex $b6_size 0]}] [expr {$tail_high + 2.0}]]
    set cap_top [lindex $b6_box 3]
    lassign [mixer_term c_b6 top] layer px1 py1 px2 py2
    mixer_paint metal6 [expr {$px2 - 1.0}] [expr {$ring_high + 1.0}] $base_x2 [expr {$ring_high + 5.0}]

    set vb_size [mixer_size c_vb]
    set vb_box [mixer_put c_vb [expr {$x0 + 2.5}] [expr {$cap_top - [lindex $vb_size 1]}]]
    set cap_top [expr {max($cap_top, [lindex $vb_box 3])}]
    set band_high [mixer_grid [expr {$cap_top + 3.2}]]
    set band_low  [expr {$band_high - 2.4}]

    lassign [mixer_row r_vbb] pcell params pieces
    set part_height [expr {[mixer_um [mixer_param $params l]] / $pieces + 0.86}]
    if {[lindex $vb_box 1] - 2.5 - $part_height < $tail_high + 1.0} {
        error "mixer: R_VBB pieces too long for the space under C_VB, raise its piece count"
    }
    set width [mixer_um [mixer_param $params w]]
    set pieces [mixer_ladder r_vbb [expr {$x0 + 3.0}] [mixer_grid [expr {[lindex $vb_box 1] - 2.5 - $part_height}]] [expr {$width + 1.5}] top]
    lassign [mixer_ends $pieces top] first last
    lassign $first layer ex1 ey1 ex2 ey2
    mixer_stack 1 6 [expr {$ex1 - 0.3}] $ey1 [expr {$ex1 + 1.7}] [expr {$ey1 + 2.0}]
    lassign [mixer_term c_vb top] layer tx1 ty1
    mixer_paint metal6 [expr {$ex1 - 0.3}] $ey1 [expr {$ex1 + 1.7}] [expr {$ty1 + 1.5}]
    lassign $last layer ex1 ey1 ex2 ey2
    mixer_stack 1 5 [expr {$ex1 - 0.3}] $ey1 [expr {$ex1 + 1.7}] [expr {$ey1 + 2.0}]
    mixer_paint metal5 [expr {$ex1 - 0.3}] $ey1 [expr {$ex1 + 1.7}] [expr {[lindex $vb_box 1] + 1.0}]

    # ------------------------------------------------------------ VSS plates
    mixer_paint metal5 [expr {[lindex $vb_box 2] - 1.0}] [expr {[lindex $vb_box 1] + 1.0}] \
        [expr {[lindex $b6_box 0] + 1.0}] [expr {[lindex $vb_box 1] + 4.0}]
    set strap_low [expr {[lindex $b6_box 1] + 0.5}]
    mixer_paint metal5 [expr {[lindex $b6_box 2] - 1.0}] $strap_low [expr {$ring_left + 1.0}] [expr {$strap_low + 2.5}]
    mixer_stack 1 5 [expr {$ring_left - 0.4}] $strap_low [expr {$ring_left + 1.0}] [expr {$strap_low + 2.5}]

    # ------------------------------------------------------------ R_B5, R_B6 and vb_lo
    set bias_x [expr {$ring_right + 2.0}]
    set vb_x1  [expr {$bias_x + 1.8}]
    set vb_x2  [expr {$bias_x + 3.3}]
    foreach {name sign} {r_b5 -1 r_b6 1} {
        if {$sign < 0} {
            mixer_put $name $bias_x [expr {$axis - 6.5}] 0 tc
            set inner B
            set outer A
        } else {
            mixer_put $name $bias_x [expr {$axis + 6.5}] 0 bc
            set inner A
            set outer B
        }
        lassign [mixer_term $name $inner] layer cx1 cy1 cx2 cy2
        set edge [expr {$sign < 0 ? $cy1 : $cy2}]
        mixer_stack 1 4 [expr {$bias_x - 0.6}] $edge [expr {$bias_x + 1.0}] [expr {$edge - $sign * 1.8}]
        mixer_paint metal4 [expr {$bias_x - 0.6}] $edge $vb_x2 [expr {$edge - $sign * 1.8}]
        lassign [mixer_term $name $outer] layer cx1 cy1 cx2 cy2
        set edge [expr {$sign < 0 ? $cy2 : $cy1}]
        mixer_stack 1 5 [expr {$bias_x - 1.0}] $edge [expr {$bias_x + 1.0}] [expr {$edge + $sign * 1.8}]
        mixer_paint metal5 $base_x1 $edge [expr {$bias_x + 1.0}] [expr {$edge + $sign * 1.8}]
    }
    lassign [mixer_term r_b5 B] layer cx1 cy1
    mixer_paint metal4 $vb_x1 $cy1 $vb_x2 $band_high
    mixer_stack 4 5 $vb_x1 $band_low $vb_x2 $band_high
    set via_x [expr {[lindex $vb_box 2] - 6.0}]
    mixer_paint metal5 $via_x $band_low $vb_x2 $band_high
    mixer_stack 5 6 $via_x $band_low [expr {$via_x + 3.0}] $band_high
    lassign [mixer_term c_vb top] layer tx1 ty1 tx2 ty2
    mixer_paint metal6 $via_x [expr {$ty2 - 1.5}] [expr {$via_x + 3.0}] $band_high

    lassign $imix_riser ix1 iy1 ix2
    mixer_paint metal4 $ix1 $iy1 $ix2 $band_high

    # ------------------------------------------------------------ IF damping and VREG
    set cm_x [expr {$bias_x + 4.8}]
    set vreg_x1 [expr {$cm_x + 1.6}]
    set vreg_x2 [expr {$cm_x + 3.1}]
    foreach {name sign} {r_cmp -1 r_cmn 1} {
        if {$sign < 0} {
            mixer_put $name $cm_x [expr {$axis - 1.5}] 0 tc
            set inner B
            set outer A
        } else {
            mixer_put $name $cm_x [expr {$axis + 1.5}] 0 bc
            set inner A
            set outer B
        }
        lassign [mixer_term $name $inner] layer cx1 cy1 cx2 cy2
        set edge [expr {$sign < 0 ? $cy1 : $cy2}]
        mixer_stack 1 3 [expr {$cm_x - 0.6}] $edge [expr {$cm_x + 0.6}] [expr {$edge - $sign * 0.8}]
        lassign [mixer_term $name $outer] layer cx1 cy1 cx2 cy2
        set edge [expr {$sign < 0 ? $cy2 : $cy1}]
        mixer_stack 1 4 [expr {$cm_x - 0.6}] $edge [expr {$cm_x + 0.6}] [expr {$edge + $sign * 1.5}]
        mixer_paint metal4 [expr {$cm_x - 0.6}] $edge $vreg_x2 [expr {$edge + $sign * 1.5}]
        if {$sign < 0} {
            set vreg_low [expr {$edge - 1.5}]
        }
    }
    mixer_paint metal4 $vreg_x1 $vreg_low $vreg_x2 $band_high

    mixer_put r_vbt [expr {$bias_x + 3.6}] [expr {$axis + 9.5}] 90 lc
    lassign [mixer_term r_vbt A] layer ax1 ay1 ax2 ay2
    mixer_stack 1 4 [expr {$ax1 - 0.6}] [expr {$ay1 - 0.6}] $ax2 [expr {$ay2 + 0.6}]
    mixer_paint metal4 $vb_x1 [expr {$ay1 - 0.6}] $ax2 [expr {$ay2 + 0.6}]
    lassign [mixer_term r_vbt B] layer bx1 by1 bx2 by2
    mixer_stack 1 4 $bx1 [expr {$by1 - 0.6}] [expr {$bx2 + 1.0}] [expr {$by2 + 0.6}]
    mixer_paint metal4 $vreg_x1 [expr {$by1 - 0.6}] [expr {$bx2 + 1.0}] [expr {$by2 + 0.6}]

    # ------------------------------------------------------------ LO input
    set lo_x [expr {[lindex $lo_box 2] + 1.5}]
    set box [mixer_put r_lo $lo_x [expr {$y0 + 4.5}]]
    set lo_x2 [lindex $box 2]
    lassign [mixer_term r_lo A] layer ax1 ay1 ax2 ay2
    mixer_paint metal1 $ax1 [expr {$y0 + 2.0}] $ax2 $ay2
    lassign [mixer_term r_lo B] layer bx1 by1 bx2 by2
    mixer_stack 1 6 $lo_x $by1 $lo_x2 [expr {$by1 + 10.0}]
    lassign [mixer_term c_lo top] layer tx1 ty1 tx2 ty2
    mixer_paint metal6 [expr {$tx2 - 1.0}] $by1 $lo_x2 [expr {$by1 + 10.0}]
    mixer_paint metal6 $lo_x [expr {$y0 + 2.0}] $lo_x2 $by1
    mixer_paint metal1 $ring_left [expr {$y0 + 2.0}] $lo_x2 [expr {$y0 + 3.4}]

    # ------------------------------------------------------------ IF lines
    set clamp_x [mixer_grid [expr {max($lo_x2, $vreg_x2) + 2.0}]]
    set clamp_w [mixer_clamp_width m_clp]
    set shunt_x [mixer_grid [expr {$clamp_x + $clamp_w + 3.0}]]
    lassign [mixer_size c_ifp] shunt_w shunt_h
    set edge [mixer_grid [expr {$shunt_x + $shunt_w + 1.0}]]
    foreach sign {-1 1} {
        lassign $if_band($sign) low high
        mixer_paint metal3 $if_x1 $low $edge $high
        mixer_stack 3 4 $clamp_x $low $edge $high
        set if_y($sign) [expr {($low + $high) / 2.0}]
    }

    # ------------------------------------------------------------ IF clamps
    # M_CLP hangs below IF_P and M_CLN stands above IF_N, mirrored about the
    # IF axis between the VREG line and the shunts.
    foreach {name sign} {m_clp -1 m_cln 1} {
        lassign $if_band($sign) low high
        set bus [mixer_clamp $name [expr {$clamp_x + 2.6}] $sign $low $high]
        lassign $bus bx1 by1 bx2 by2
        mixer_paint metal4 $vreg_x1 $by1 $bx1 $by2
        mixer_paint metal4 $vreg_x1 [expr {$sign < 0 ? $by1 : $by2}] $vreg_x2 $axis
    }

    # ------------------------------------------------------------ IF shunts
    # C_IFP hangs below IF_P and C_IFN stands above IF_N, mirrored about the
    # IF axis. Their top plates drop onto the lines at staggered points,
    # because the two TopMetal1 tabs would otherwise sit closer than TM1.b.
    foreach {name sign tab} {c_ifp -1 0.0 c_ifn 1 10.0} {
        lassign $if_band($sign) low high
        if {$sign < 0} {
            set box [mixer_put $name $shunt_x [expr {$low - 2.4 - $shunt_h}]]
        } else {
            set box [mixer_put $name $shunt_x [expr {$high + 2.4}]]
        }
        lassign [mixer_term $name top] layer tx1 ty1 tx2 ty2
        set x1 [expr {$tx1 + $tab}]
        set x2 [expr {$x1 + 8.0}]
        mixer_stack 3 6 $x1 $low $x2 $high
        if {$sign < 0} {
            mixer_paint metal6 $x1 [expr {$ty2 - 1.0}] $x2 $high
        } else {
            mixer_paint metal6 $x1 $low $x2 [expr {$ty1 + 1.0}]
        }
        lassign [mixer_term $name bottom] layer bx1 by1 bx2 by2
        mixer_paint metal5 [expr {$bx2 - 1.0}] $by1 [expr {$edge + 2.0}] [expr {$by1 + 8.0}]
        set shunt_vss($sign) [list metal5 [expr {$edge + 1.0}] [expr {$by1 + 4.0}]]
    }

    # ------------------------------------------------------------ ports
    set top_y [expr {$band_high - 0.3}]
    dict set ports bbox    [list $x0 $y0 [expr {$edge + 2.0}] [expr {$band_high + 2.0}]]
    dict set ports VREG    [list metal4 [expr {($vreg_x1 + $vreg_x2) / 2.0}] $top_y]
    dict set ports VSS     [list metal1 [expr {$x0 + 40.0}] [expr {$y0 + 2.4}]]
    dict set ports RF      [list metal3 [expr {$x0 + 2.4}] [expr {($rf_low + $rf_high) / 2.0}]]
    dict set ports LO_IN   [list metal6 [expr {($lo_x + $lo_x2) / 2.0}] [expr {$y0 + 2.4}]]
    dict set ports IF_P    [list metal3 [expr {$edge - 0.4}] $if_y(-1)]
    dict set ports IF_N    [list metal3 [expr {$edge - 0.4}] $if_y(1)]
    dict set ports I_MIX   [list metal4 $imix_x $top_y]
    dict set ports tail    [list metal2 [expr {($riser_left + $riser_right) / 2.0}] $axis]
    dict set ports b5      [list metal5 [expr {($base_x1 + $base_x2) / 2.0}] [expr {$lo_top + 0.5}]]
    dict set ports b6      [list metal6 [expr {($base_x1 + $base_x2) / 2.0}] [expr {$ring_high + 3.0}]]
    dict set ports vb_lo   [list metal4 [expr {($vb_x1 + $vb_x2) / 2.0}] $axis]
    dict set ports base_r  $base_r
    dict set ports VSS_IFP $shunt_vss(-1)
    dict set ports VSS_IFN $shunt_vss(1)
    foreach {transistor net} {q4a e4a q4b e4b q4c e4c q4r er} {
        dict set ports $net $emitter($transistor)
    }
    foreach key [dict keys $ports] {
        if {$key ne "bbox"} {
            lassign [dict get $ports $key] layer x y
            dict set ports $key [list $layer [mixer_grid $x] [mixer_grid $y]]
        }
    }
    return $ports
}
