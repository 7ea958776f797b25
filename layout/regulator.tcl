# ============================================================================
# regulator.tcl   1.4 V regulator, pass stack and decoupling
# ============================================================================

source [file join [file dirname [file normalize [info script]]] place.tcl]

drc off
cellname create regulator
load regulator -silent

# ---------------------------------------------------------------- devices
# Each row is placed left to right. Source strips (even) drop to the row's
# lower channel, drain strips (odd) and the gate rise to its upper channel.
#        name            pcell    w      l      ng  drain         gate          source
set row_bias {
    m_bias           nmosHV   4      2      1   I_EA          I_EA          VSS
    m_tail           nmosHV   8      2      1   TAIL          I_EA          TAIL_EN
    m_keep_fb        nmosHV   1      4      1   X_FB          I_EA          TAIL_EN
    m_keep_ref       nmosHV   1      4      1   X_REF         I_EA          TAIL_EN
    m_hold_sink      nmosHV   1      4      1   HOLD_CASCODE  I_EA          TAIL_EN
    m_enable         nmosHV   10     0.45   1   TAIL_EN       BIAS_OK_INT   VSS
    m_clear_off      nmosHV   1      1      1   CLEAR         BIAS_OK_INT   VSS
    m_clear          nmosHV   10     0.45   1   VREF_SS       CLEAR         VSS
    m_uv_sink        nmosHV   1      4      1   UV_CAS        I_EA          VSS
    m_uv_hyst_sink   nmosHV   1      4      1   UV_CAS        I_EA          UV_HYST
    m_uv_hyst        nmosHV   1      1      1   UV_HYST       UV_LOW        VSS
    m_uv_pull        nmosHV   2      1      1   BIAS_OK_INT   UV_LOW        VSS
    m_uv_flag_n      nmosHV   1      1      1   UV_LOW        UV_CAS        VSS
}
# M_FB and M_REF are split into halves in the order FB, REF, REF, FB, so the
# pair shares one centroid.
set row_pair {
    m_limit          nmosHV   20     1      2   X_FB          LIMIT         TAIL
    m_fb_a           nmosHV   10     1      1   X_FB          FB            TAIL
    m_ref_a          nmosHV   10     1      1   X_REF         VREF_SS       TAIL
    m_ref_b          nmosHV   10     1      1   X_REF         VREF_SS       TAIL
    m_fb_b           nmosHV   10     1      1   X_FB          FB            TAIL
    m_cas_fb         nmosHV   4      1      1   MIRROR        VBAT          X_FB
    m_cas_ref        nmosHV   4      1      1   PGATE         VBAT          X_REF
    m_hold_cascode   nmosHV   1      1      1   HOLD_BIAS     VBAT          HOLD_CASCODE
    m_uv_cascode     nmosHV   1      1      1   UV_X          VBAT          UV_CAS
}
set row_mirror {
    m_mirror_in      pmosHV   24     1      1   MIRROR        MIRROR        VBAT
    m_mirror_out     pmosHV   24     1      1   PGATE         MIRROR        VBAT
    m_hold_ref       pmosHV   4      1      1   HOLD_BIAS     HOLD_BIAS     VBAT
    m_hold_off       pmosHV   4      1      1   HOLD          HOLD_BIAS     VBAT
    m_sense          pmosHV   2.4    0.45   1   SENSE_MID     PGATE         VBAT
    m_sense_guard    pmosHV   3      0.45   1   LIMIT         VSS           SENSE_MID
    m_hold_top       pmosHV   20     0.45   1   HOLD_MID      HOLD          VBAT
    m_hold_bottom    pmosHV   20     0.45   1   PGATE         HOLD          HOLD_MID
    m_uv_sense       pmosHV   4      1      1   UV_X          VREF          VBAT
}
# Ladder devices and the VREF devices sit in their own wells, each tied to
# its source.
set row_ladder {
    m_hold_ladder1   pmosHV   0.5    10     1   HOLD_LADDER1  HOLD_LADDER1  VBAT
    m_hold_ladder2   pmosHV   0.5    10     1   HOLD_LADDER2  HOLD_LADDER2  HOLD_LADDER1
    m_hold_ladder3   pmosHV   0.5    10     1   HOLD_LADDER3  HOLD_LADDER3  HOLD_LADDER2
    m_hold_ladder4   pmosHV   0.5    10     1   HOLD          HOLD          HOLD_LADDER3
    m_hold_ladder5   pmosHV   0.5    10     1   HOLD_LADDER4  HOLD_LADDER4  HOLD
    m_hold_ladder6   pmosHV   0.5    10     1   HOLD_LADDER5  HOLD_LADDER5  HOLD_LADDER4
    m_hold_ladder7   pmosHV   0.5    10     1   VSS           VSS           HOLD_LADDER5
    m_clear_on       pmosHV   1      1      1   CLEAR         BIAS_OK_INT   VREF
    m_uv_flag_p      pmosHV   1      1      1   UV_LOW        UV_CAS        VREF
}
# Resistors as pieces of equal length in series, both ends at the top.
#        name            w      l       pieces  top end       other end
set row_resistors {
    r_balance        0.5    480     10      VBAT          MIRROR
    r_hold           0.5    480     10      VBAT          PGATE
    r_mid            0.5    40      2       HOLD_MID      PGATE
    r_soft           0.5    288     6       VREF          VREF_SS
    r_limit          1      76.8    2       LIMIT         VSS
    r_null           2      11.5    2       VREG          MILLER
    r_div1           1      96      2       SENSE         FB
    r_div2           1      96      2       FB            DIV2
    r_div3           1      96      2       DIV2          DIV3
    r_div4           1      96      2       DIV3          DIV4
    r_div5           1      96      2       DIV4          DIV5
    r_div6           1      96      2       DIV5          DIV6
    r_div7           1      96      2       DIV6          VSS
    r_uv_gate        0.5    196     4       BIAS_OK       BIAS_OK_INT
}

# ---------------------------------------------------------------- floorplan
#                     value
set track_pitch       0.9
set track_width       0.4
set device_gap        2.4
set ladder_gap        4.0
set resistor_gap      1.5
set spine_pitch       1.0
set spine_width       0.4
set row_left          4.0
set pass_fingers      24
set guard_fingers     30
set cap_pitch         74.0

# ---------------------------------------------------------------- helpers
proc via_box {via x1 y1 x2 y2} {
    rect $via $x1 $y1 $x2 $y2
}

# Metals low..high over one box with vias between them. TopMetal1 (6) reaches
# 0.5 um past TopVia1 and every other metal 0.1 um past its vias.
proc stack {low high x1 y1 x2 y2} {
    for {set level $low} {$level < $high} {incr level} {
        foreach metal [list $level [expr {$level + 1}]] {
            set margin [expr {$metal == 6 ? 0.5 : 0.1}]
            rect metal$metal [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]
        }
        rect via$level $x1 $y1 $x2 $y2
    }
}

proc params_of {pcell w l ng} {
    if {$pcell eq "rppd"} {
        return [list w=${w}u l=${l}u b=0]
    }
    return [list w=${w}u l=${l}u ng=$ng]
}

# Channel tracks: every net a row's terminals need gets one Metal3 track in
# the channel, in order of first use.
proc channel {nets y direction} {
    global track_pitch
    set tracks {}
    set index 0
    foreach net $nets {
        if {[dict exists $tracks $net]} continue
        dict set tracks $net [expr {$y + $direction * $index * $track_pitch}]
        incr index
    }
    return $tracks
}

# A Metal2 stub of width 0.3 from (x, y1) to the track of net, with Via2 there
proc stub {x y1 tracks net} {
    global track_width used
    set y [dict get $tracks $net]
    set low  [expr {min($y1 - 0.25, $y - 0.2)}]
    set high [expr {max($y1 + 0.25, $y + 0.2)}]
    rect metal2 $x $low [expr {$x + 0.3}] $high
    via_box via2 [expr {$x + 0.02}] [expr {$y - 0.13}] [expr {$x + 0.28}] [expr {$y + 0.13}]
    lappend used($net,$y) $x
}

# Tracks are drawn from their leftmost stub to their net's spine.
proc draw_tracks {} {
    global used track_width spine_x spine_span
    foreach key [array names used] {
        lassign [split $key ,] net y
        set xs [lsort -real $used($key)]
        set left [lindex $xs 0]
        set right [expr {[lindex $xs end] + 0.3}]
        if {[info exists spine_x($net)]} {
            set right [expr {max($right, $spine_x($net) + 0.4)}]
            via_box via3 [expr {$spine_x($net) + 0.07}] [expr {$y - 0.13}] [expr {$spine_x($net) + 0.33}] [expr {$y + 0.13}]
            lappend spine_span($net) $y
        }
        rect metal3 $left [expr {$y - $track_width / 2}] $right [expr {$y + $track_width / 2}]
    }
}

# One MOS device with its origin at the lower left of its active area.
# Strips are covered by Metal1 with Via1, the gate strap runs above the
# fingers, and every terminal is taken to its channel track.
proc mos {name pcell w l ng x y drain gate source lower upper} {
    set cell [device_cell $pcell [params_of $pcell $w $l $ng]]
    box 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
    set pitch [expr {$l + 0.38}]
    set finger [expr {double($w) / $ng}]
    for {set k 0} {$k <= $ng} {incr k} {
        set xs [expr {$x + $k * $pitch}]
        rect metal1 $xs $y [expr {$xs + 0.3}] [expr {$y + $finger}]
        rect metal2 $xs [expr {$y - 0.05}] [expr {$xs + 0.3}] [expr {$y + $finger + 0.05}]
        via_box via1 [expr {$xs + 0.02}] [expr {$y + 0.02}] [expr {$xs + 0.28}] [expr {$y + max($finger - 0.02, 0.28)}]
        if {$k % 2 == 0} {
            stub $xs [expr {$y + 0.1}] $lower $source
        } else {
            stub $xs [expr {$y + $finger - 0.1}] $upper $drain
        }
    }
    set right [expr {$x + $ng * $pitch + 0.3}]
    set strap [expr {$y + $finger + 0.18}]
    rect poly [expr {$x + 0.34}] $strap [expr {$x + 0.34 + ($ng - 1) * $pitch + $l}] [expr {$strap + 0.6}]
    rect poly [expr {$x - 1.2}] $strap [expr {$x + 0.34}] [expr {$strap + 0.6}]
    rect pc [expr {$x - 1.14}] [expr {$strap + 0.1}] [expr {$x - 0.74}] [expr {$strap + 0.5}]
    rect metal1 [expr {$x - 1.2}] [expr {$strap + 0.05}] [expr {$x - 0.68}] [expr {$strap + 0.55}]
    via_box via1 [expr {$x - 1.1}] [expr {$strap + 0.17}] [expr {$x - 0.84}] [expr {$strap + 0.43}]
    stub [expr {$x - 1.12}] [expr {$strap + 0.3}] $upper $gate
    return $right
}

# One resistor as pieces in series, joined in Metal1 at alternating ends.
proc resistor {name w l pieces x y top other upper} {
    global resistor_gap
    set piece [expr {round(double($l) / $pieces * 200.0) / 200.0}]
    set cell [device_cell rppd [params_of rppd $w $piece 1]]
    set pitch [expr {$w + $resistor_gap}]
    for {set k 0} {$k < $pieces} {incr k} {
        set xk [expr {$x + $k * $pitch}]
        box 0 0 0 0
        getcell $cell child 0 0 parent ${xk}um ${y}um
        identify ${name}_[expr {$k + 1}]
        select clear
        if {$k == $pieces - 1} break
        if {$k % 2 == 0} {
            rect metal1 [expr {$xk + 0.02}] [expr {$y - 0.43}] [expr {$xk + $pitch + $w - 0.02}] [expr {$y - 0.13}]
        } else {
            rect metal1 [expr {$xk + 0.02}] [expr {$y + $piece + 0.13}] [expr {$xk + $pitch + $w - 0.02}] [expr {$y + $piece + 0.43}]
        }
    }
    set top_y [expr {$y + $piece + 0.28}]
    foreach {xk net} [list $x $top [expr {$x + ($pieces - 1) * $pitch}] $other] {
        set xm [expr {$xk + $w / 2.0 - 0.15}]
        via_box via1 [expr {$xm + 0.02}] [expr {$top_y - 0.13}] [expr {$xm + 0.28}] [expr {$top_y + 0.13}]
        stub $xm [expr {$top_y - 0.05}] $upper $net
    }
    return [expr {$x + ($pieces - 1) * $pitch + $w}]
}

# Substrate or well tap strip from the kit's PCell, Metal1 to a Metal2 stub
proc tap {pcell x1 y1 x2 y2} {
    set cell [device_cell $pcell [list w=[format %.2f [expr {$x2 - $x1}]]u l=[format %.2f [expr {$y2 - $y1}]]u]]
    box 0 0 0 0
    getcell $cell child 0 0 parent ${x1}um ${y1}um
    select clear
    rect metal1 $x1 $y1 $x2 $y2
}

# ---------------------------------------------------------------- rows
# Lower channel first, then the devices, then the upper channel. Each row
# returns the height at which the next one may start.
proc row_nets {row field} {
    set nets {}
    foreach {name pcell w l ng drain gate source} $row {
        switch $field {
            lower { lappend nets $source }
            upper { lappend nets $drain $gate }
        }
    }
    return $nets
}

proc row_height {row} {
    set height 0
    foreach {name pcell w l ng drain gate source} $row {
        set height [expr {max($height, double($w) / $ng)}]
    }
    return $height
}

proc mos_row {row y well extra_lower} {
    global track_pitch row_left device_gap ladder_gap
    set lower_nets [concat $extra_lower [row_nets $row lower]]
    set count [llength [lsort -unique $lower_nets]]
    set tap_y $y
    set y_row [expr {$y + 2.0 + $count * $track_pitch + 0.8}]
    set lower [channel $lower_nets [expr {$y_row - 0.8}] -1]
    set height [row_height $row]
    set upper_nets [row_nets $row upper]
    if {$well eq "vbat"} {
        set upper_nets [concat VBAT $upper_nets]
    }
    set upper [channel $upper_nets [expr {$y_row + $height + ($well eq "vbat" ? 3.2 : 1.8)}] 1]
    set x [expr {$row_left + 2.0}]
    set gap [expr {$well eq "own" ? $ladder_gap : $device_gap}]
    foreach {name pcell w l ng drain gate source} $row {
        set x0 [expr {$x + 1.2}]
        set right [mos $name $pcell $w $l $ng $x0 $y_row $drain $gate $source $lower $upper]
        if {$well eq "own"} {
            # own well, tapped below the device and tied to its source strip
            rect nwell [expr {$x0 - 2.0}] [expr {$y_row - 3.0}] [expr {$right + 1.0}] [expr {$y_row + 1.3}]
            tap ntap1 $x0 [expr {$y_row - 2.4}] [expr {$x0 + 2.0}] [expr {$y_row - 1.4}]
            rect metal1 $x0 [expr {$y_row - 1.4}] [expr {$x0 + 0.3}] $y_row
        }
        set x [expr {$right + $gap}]
    }
    set right $x
    switch $well {
        p {
            tap ptap1 $row_left $tap_y $right [expr {$tap_y + 1.0}]
            stub [expr {$row_left + 0.2}] [expr {$tap_y + 0.5}] $lower VSS
            rect via1 [expr {$row_left + 0.22}] [expr {$tap_y + 0.37}] [expr {$row_left + 0.48}] [expr {$tap_y + 0.63}]
        }
        vbat {
            # taps below and above, so no finger lies 20 um from a tie
            set tap_top [expr {$y_row + $height + 1.0}]
            rect nwell [expr {$row_left - 0.6}] [expr {$tap_y - 0.6}] [expr {$right + 0.6}] [expr {$tap_top + 1.6}]
            tap ntap1 $row_left $tap_y $right [expr {$tap_y + 1.0}]
            stub [expr {$row_left + 0.2}] [expr {$tap_y + 0.5}] $lower VBAT
            rect via1 [expr {$row_left + 0.22}] [expr {$tap_y + 0.37}] [expr {$row_left + 0.48}] [expr {$tap_y + 0.63}]
            tap ntap1 $row_left $tap_top $right [expr {$tap_top + 1.0}]
            stub [expr {$row_left + 0.2}] [expr {$tap_top + 0.5}] $upper VBAT
            rect via1 [expr {$row_left + 0.22}] [expr {$tap_top + 0.37}] [expr {$row_left + 0.48}] [expr {$tap_top + 0.63}]
        }
    }
    set count [llength [dict keys $upper]]
    return [list $right [expr {$y_row + $height + ($well eq "vbat" ? 3.2 : 1.8) + $count * $track_pitch + 1.0}]]
}

proc resistor_row {row y} {
    global track_pitch row_left resistor_gap
    set nets {}
    set height 0
    foreach {name w l pieces top other} $row {
        lappend nets $top $other
        set height [expr {max($height, double($l) / $pieces)}]
    }
    tap ptap1 $row_left $y [expr {$row_left + 2.0}] [expr {$y + 1.0}]
    set y_row [expr {$y + 3.0}]
    set upper [channel [concat VSS $nets] [expr {$y_row + $height + 1.4}] 1]
    stub [expr {$row_left + 0.2}] [expr {$y + 0.5}] $upper VSS
    rect via1 [expr {$row_left + 0.22}] [expr {$y + 0.37}] [expr {$row_left + 0.48}] [expr {$y + 0.63}]
    set x [expr {$row_left + 3.0}]
    foreach {name w l pieces top other} $row {
        set right [resistor $name $w $l $pieces $x $y_row $top $other $upper]
        set x [expr {$right + 3.0}]
    }
    set count [llength [dict keys $upper]]
    return [list $x [expr {$y_row + $height + 1.4 + $count * $track_pitch + 1.0}]]
}

set y 2.0
set widths {}
foreach {row well extra} [list $row_bias p VSS  $row_pair p VSS  $row_mirror vbat VBAT  $row_ladder own {}] {
    lassign [mos_row $row $y $well $extra] right y
    lappend widths $right
}
lassign [resistor_row $row_resistors $y] right y
lappend widths $right
set rows_top $y

# ---------------------------------------------------------------- decoupling
# C_REG's seven plates fill two columns and the top of a third, beside
# C_SOFT, C_MILLER and C_HOLD. Every plate but C_MILLER's has its bottom
# on VSS, joined in Metal5, and C_REG's tops are joined in TopMetal1.
#        name        side   x                         y
set caps [list \
    c_reg_1     70.0   2.0                       2.0 \
    c_reg_2     70.0   2.0                       [expr {2.0 + $cap_pitch}] \
    c_reg_3     70.0   2.0                       [expr {2.0 + 2 * $cap_pitch}] \
    c_reg_4     70.0   [expr {2.0 + $cap_pitch}]     2.0 \
    c_reg_5     70.0   [expr {2.0 + $cap_pitch}]     [expr {2.0 + $cap_pitch}] \
    c_reg_6     70.0   [expr {2.0 + $cap_pitch}]     [expr {2.0 + 2 * $cap_pitch}] \
    c_reg_7     70.0   [expr {2.0 + 2 * $cap_pitch}] 154.0 \
    c_soft_1    57.7   [expr {2.0 + 2 * $cap_pitch}] 2.0 \
    c_soft_2    57.7   211.0                     2.0 \
    c_miller    60.5   [expr {2.0 + 2 * $cap_pitch}] 89.0 \
    c_hold      12.0   233.0                     70.0 \
]
foreach {name side x y} $caps {
    set cell [device_cell cmim [list w=${side}u l=${side}u]]
    box 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
    set plate($name) [list $x $y [expr {$x + $side}] [expr {$y + $side}]]
}
set cap_right [expr {211.0 + 57.7 + 0.6}]
set cap_top   [expr {154.0 + 70.0 + 0.6}]

# VSS bottoms: Metal5 bridges across the gaps
set column_0 [expr {2.0 + 25.0}]
set column_1 [expr {2.0 + $cap_pitch + 25.0}]
foreach x [list $column_0 $column_1] {
    rect metal5 $x 70.0 [expr {$x + 20.0}] [expr {2.0 + $cap_pitch + 2.0}]
    rect metal5 $x [expr {70.0 + $cap_pitch}] [expr {$x + 20.0}] [expr {2.0 + 2 * $cap_pitch + 2.0}]
}
foreach y [list 27.0 [expr {27.0 + $cap_pitch}] [expr {27.0 + 2 * $cap_pitch}]] {
    rect metal5 70.0 $y [expr {2.0 + $cap_pitch + 2.0}] [expr {$y + 20.0}]
}
rect metal5 [expr {70.0 + $cap_pitch}] 27.0 [expr {2.0 + 2 * $cap_pitch + 2.0}] 47.0
rect metal5 [expr {70.0 + $cap_pitch}] 170.0 [expr {2.0 + 2 * $cap_pitch + 2.0}] 190.0
rect metal5 235.0 59.0 243.0 71.0
rect metal5 207.0 20.0 212.0 40.0

# VREG tops: TopMetal1 bridges over the same gaps
foreach x [list $column_0 $column_1] {
    rect metal6 $x 70.0 [expr {$x + 20.0}] [expr {2.0 + $cap_pitch + 2.0}]
    rect metal6 $x [expr {70.0 + $cap_pitch}] [expr {$x + 20.0}] [expr {2.0 + 2 * $cap_pitch + 2.0}]
}
foreach y [list 27.0 [expr {27.0 + $cap_pitch}] [expr {27.0 + 2 * $cap_pitch}]] {
    rect metal6 70.0 $y [expr {2.0 + $cap_pitch + 2.0}] [expr {$y + 20.0}]
}
rect metal6 [expr {70.0 + $cap_pitch}] 170.0 [expr {2.0 + 2 * $cap_pitch + 2.0}] 190.0

# C_SOFT's halves: tops joined in TopMetal1 on VREF_SS
rect metal6 205.0 20.0 214.0 40.0

# ---------------------------------------------------------------- spines
# One Metal4 spine per net that joins channels, ports or plates, right of
# the rows and plates. The power nets come first.
set spine_left [expr {max([tcl::mathfunc::max {*}$widths], $cap_right) + 4.0}]
set spine_nets {VSS PGATE VBAT VREG VREF I_EA BIAS_OK SENSE VREF_SS MILLER HOLD}
foreach key [array names used] {
    lassign [split $key ,] net y
    lappend channels($net) $y
}
foreach net [lsort [array names channels]] {
    if {[llength [lsort -unique $channels($net)]] > 1 && $net ni $spine_nets} {
        lappend spine_nets $net
    }
}
set index 0
foreach net $spine_nets {
    set spine_x($net) [expr {$spine_left + $index * $spine_pitch}]
    set spine_span($net) {}
    incr index
}
draw_tracks

# Plate nets drop onto their spines through a Metal5 island
proc plate_drop {net y top} {
    global spine_x
    set x $spine_x($net)
    rect metal5 [expr {$x - 1.3}] [expr {$y - 1.5}] [expr {$x + 1.7}] [expr {$y + 1.5}]
    rect via4 [expr {$x + 0.07}] [expr {$y - 0.5}] [expr {$x + 0.33}] [expr {$y + 0.5}]
    if {$top} {
        rect via5 [expr {$x - 1.0}] [expr {$y - 1.2}] [expr {$x + 1.4}] [expr {$y + 1.2}]
    }
    lappend ::spine_span($net) $y
}
rect metal5 [lindex $plate(c_soft_2) 2] 10.0 [expr {$spine_x(VSS) + 1.2}] 14.0
plate_drop VSS 12.0 0
rect metal6 [expr {[lindex $plate(c_soft_2) 2] - 5.0}] 40.0 [expr {$spine_x(VREF_SS) + 2.0}] 45.0
plate_drop VREF_SS 42.5 1
lassign $plate(c_miller) x1 y1 x2 y2
rect metal5 $x2 [expr {$y2 - 4.5}] [expr {$spine_x(PGATE) + 1.2}] [expr {$y2 - 0.5}]
plate_drop PGATE [expr {$y2 - 2.5}] 0
set y [expr {($y1 + $y2) / 2.0}]
rect metal6 [expr {$x2 - 5.0}] [expr {$y - 2.5}] [expr {$spine_x(MILLER) + 2.0}] [expr {$y + 2.5}]
plate_drop MILLER $y 1
rect metal6 [expr {[lindex $plate(c_hold) 2] - 5.0}] 74.0 [expr {$spine_x(HOLD) + 2.0}] 79.0
plate_drop HOLD 76.5 1

# ---------------------------------------------------------------- pass stack
# M_PASS and M_GUARD side by side. Each strip is Metal1 to Metal3 over its
# whole finger and carries a twelfth of the load at most, so the stack is
# 1.3 um of metal for 1.25 mA. Buses are Metal4 under Metal5, 16 um wide.
set bus_height   16.0
set y_pass [expr {$cap_top + 30.0}]
set x_pass [expr {$row_left + 4.0}]
set pass_pitch 0.83
set pass_finger [expr {1200.0 / $pass_fingers}]
set guard_finger [expr {1500.0 / $guard_fingers}]
set x_guard [expr {$x_pass + $pass_fingers * $pass_pitch + 6.0}]
set pass_right  [expr {$x_pass + $pass_fingers * $pass_pitch + 0.3}]
set guard_right [expr {$x_guard + $guard_fingers * $pass_pitch + 0.3}]
set low_bus  [list [expr {$y_pass - 2.0 - $bus_height}] [expr {$y_pass - 2.0}]]
set mid_bus  [list [expr {$y_pass + 51.5}] [expr {$y_pass + 51.5 + $bus_height}]]

proc power_strips {x y finger fingers down_bus up_bus} {
    global pass_pitch
    for {set k 0} {$k <= $fingers} {incr k} {
        set xs [expr {$x + $k * $pass_pitch}]
        rect metal1 $xs $y [expr {$xs + 0.3}] [expr {$y + $finger}]
        foreach via {via1 via2} {
            rect $via [expr {$xs + 0.02}] [expr {$y + 0.1}] [expr {$xs + 0.28}] [expr {$y + $finger - 0.1}]
        }
        lassign [expr {$k % 2 == 0 ? $down_bus : $up_bus}] low high
        set y1 [expr {min($y, $low)}]
        set y2 [expr {max($y + $finger, $high)}]
        rect metal2 [expr {$xs - 0.1}] $y1 [expr {$xs + 0.4}] $y2
        rect metal3 [expr {$xs - 0.1}] $y1 [expr {$xs + 0.4}] $y2
        rect via3 [expr {$xs + 0.02}] [expr {$low + 0.3}] [expr {$xs + 0.28}] [expr {$high - 0.3}]
    }
}

foreach {name width finger fingers x} [list m_pass 1200 $pass_finger $pass_fingers $x_pass m_guard 1500 $guard_finger $guard_fingers $x_guard] {
    set cell [device_cell pmosHV [list w=${width}u l=0.45u ng=$fingers]]
    box 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y_pass}um
    identify $name
    select clear
}
# pass: sources down to VBAT, drains up to MID; guard: sources up to MID,
# drains down to VREG
power_strips $x_pass $y_pass $pass_finger $pass_fingers $low_bus $mid_bus
power_strips $x_guard $y_pass $guard_finger $guard_fingers $low_bus $mid_bus
foreach {x1 x2} [list [expr {$x_pass - 0.3}] [expr {$pass_right + 3.6}]  [expr {$x_guard - 0.3}] [expr {$guard_right + 0.2}]] {
    rect metal4 $x1 [lindex $low_bus 0] $x2 [lindex $low_bus 1]
    rect metal5 $x1 [lindex $low_bus 0] $x2 [lindex $low_bus 1]
    rect via4 [expr {$x1 + 0.3}] [expr {[lindex $low_bus 0] + 0.3}] [expr {$x2 - 0.3}] [expr {[lindex $low_bus 1] - 0.3}]
}
rect metal4 [expr {$x_pass - 0.3}] [lindex $mid_bus 0] [expr {$guard_right + 0.2}] [lindex $mid_bus 1]
rect metal5 [expr {$x_pass - 0.3}] [lindex $mid_bus 0] [expr {$guard_right + 0.2}] [lindex $mid_bus 1]
rect via4 $x_pass [expr {[lindex $mid_bus 0] + 0.3}] [expr {$guard_right - 0.1}] [expr {[lindex $mid_bus 1] - 0.3}]

# well and VBAT tap around both devices
set well_left  [expr {$x_pass - 4.0}]
set well_right [expr {$guard_right + 4.0}]
rect nwell $well_left [expr {$y_pass - 1.5}] $well_right [expr {$y_pass + $guard_finger + 1.5}]
tap ntap1 [expr {$well_left + 0.6}] [expr {$y_pass - 0.9}] [expr {$well_left + 1.6}] [expr {$y_pass + $guard_finger + 0.9}]
rect metal1 [expr {$well_left + 0.6}] [expr {[lindex $low_bus 1] - 1.1}] [expr {$well_left + 1.6}] [expr {$y_pass + 1.0}]
stack 1 4 [expr {$well_left + 0.7}] [expr {[lindex $low_bus 1] - 1.0}] [expr {$well_left + 1.5}] [expr {[lindex $low_bus 1] - 0.3}]
rect metal4 [expr {$well_left + 0.6}] [expr {[lindex $low_bus 1] - 1.1}] [expr {$x_pass - 0.3}] [expr {[lindex $low_bus 1] - 0.2}]
# taps between the devices and right of the guard, so no finger lies 20 um
# from a tie
set x_gap_tap [expr {$pass_right + 2.5}]
tap ntap1 $x_gap_tap [expr {$y_pass - 0.9}] [expr {$x_gap_tap + 1.0}] [expr {$y_pass + $guard_finger + 0.9}]
rect metal1 $x_gap_tap [expr {[lindex $low_bus 1] - 1.1}] [expr {$x_gap_tap + 1.0}] [expr {$y_pass + 1.0}]
stack 1 4 [expr {$x_gap_tap + 0.1}] [expr {[lindex $low_bus 1] - 1.0}] [expr {$x_gap_tap + 0.9}] [expr {[lindex $low_bus 1] - 0.3}]
set x_right_tap [expr {$guard_right + 2.5}]
tap ntap1 $x_right_tap [expr {$y_pass - 0.9}] [expr {$x_right_tap + 1.0}] [expr {$y_pass + $guard_finger + 0.9}]
rect metal1 $x_right_tap [expr {$y_pass - 1.0}] [expr {$x_right_tap + 1.0}] [expr {$y_pass + 1.0}]
stack 1 3 [expr {$x_right_tap + 0.1}] [expr {$y_pass - 0.9}] [expr {$x_right_tap + 0.9}] [expr {$y_pass - 0.3}]

# gate straps: PGATE above the pass, VSS below the guard
set strap [expr {$y_pass + $pass_finger + 0.18}]
rect poly [expr {$x_pass - 1.6}] $strap [expr {$x_pass + 0.34 + ($pass_fingers - 1) * $pass_pitch + 0.45}] [expr {$strap + 0.6}]
rect pc [expr {$x_pass - 1.54}] [expr {$strap + 0.1}] [expr {$x_pass - 0.74}] [expr {$strap + 0.5}]
stack 1 5 [expr {$x_pass - 1.5}] [expr {$strap + 0.15}] [expr {$x_pass - 0.78}] [expr {$strap + 0.45}]
set strap_low [expr {$y_pass - 0.78}]
rect poly [expr {$x_guard + 0.34}] $strap_low [expr {$guard_right + 1.6}] [expr {$strap_low + 0.6}]
rect pc [expr {$guard_right + 0.74}] [expr {$strap_low + 0.1}] [expr {$guard_right + 1.54}] [expr {$strap_low + 0.5}]
stack 1 5 [expr {$guard_right + 0.78}] [expr {$strap_low + 0.15}] [expr {$guard_right + 1.5}] [expr {$strap_low + 0.45}]

# PGATE and VSS reach their spines in Metal5, VBAT below the buses
rect metal5 [expr {$x_pass - 1.6}] [expr {$strap - 0.1}] [expr {$spine_x(PGATE) + 0.9}] [expr {$strap + 0.7}]
set y_gate [expr {$strap + 0.3}]
rect via4 [expr {$spine_x(PGATE) + 0.07}] [expr {$y_gate - 0.3}] [expr {$spine_x(PGATE) + 0.33}] [expr {$y_gate + 0.3}]
lappend spine_span(PGATE) $y_gate
rect metal5 [expr {$guard_right + 0.68}] [expr {$strap_low + 0.05}] [expr {$spine_x(VSS) + 0.9}] [expr {$strap_low + 0.55}]
set y_vss [expr {$strap_low + 0.3}]
rect via4 [expr {$spine_x(VSS) + 0.07}] [expr {$y_vss - 0.2}] [expr {$spine_x(VSS) + 0.33}] [expr {$y_vss + 0.2}]
lappend spine_span(VSS) $y_vss
set y_link [expr {[lindex $low_bus 0] - 3.0}]
rect metal5 [expr {$x_pass - 0.3}] [expr {$y_link - 0.5}] [expr {$x_pass + 3.0}] [lindex $low_bus 0]
rect metal5 [expr {$x_pass - 0.3}] [expr {$y_link - 0.5}] [expr {$spine_x(VBAT) + 0.9}] [expr {$y_link + 0.5}]
rect via4 [expr {$spine_x(VBAT) + 0.07}] [expr {$y_link - 0.3}] [expr {$spine_x(VBAT) + 0.33}] [expr {$y_link + 0.3}]
lappend spine_span(VBAT) $y_link
rect metal3 [expr {$x_right_tap + 0.1}] [expr {$y_link - 0.4}] [expr {$x_right_tap + 0.9}] [expr {$y_pass - 0.3}]
stack 3 5 [expr {$x_right_tap + 0.2}] [expr {$y_link - 0.3}] [expr {$x_right_tap + 0.8}] [expr {$y_link + 0.3}]
set y_vreg [expr {([lindex $low_bus 0] + [lindex $low_bus 1]) / 2.0}]
rect metal5 $guard_right [expr {$y_vreg - 1.0}] [expr {$spine_x(VREG) + 0.9}] [expr {$y_vreg + 1.0}]
rect via4 [expr {$spine_x(VREG) + 0.07}] [expr {$y_vreg - 0.5}] [expr {$spine_x(VREG) + 0.33}] [expr {$y_vreg + 0.5}]
lappend spine_span(VREG) $y_vreg

# VREG bus up to the plates in TopMetal1
set riser_left  [expr {$x_guard + 2.0}]
set riser_right [expr {$guard_right - 2.0}]
rect via5 [expr {$riser_left + 0.5}] [expr {[lindex $low_bus 0] + 0.6}] [expr {$riser_right - 0.5}] [expr {[lindex $low_bus 1] - 0.6}]
rect metal6 $riser_left 150.0 $riser_right [lindex $low_bus 1]

# ---------------------------------------------------------------- spine bodies
foreach net $spine_nets {
    if {[llength $spine_span($net)] == 0} continue
    set low  [expr {[tcl::mathfunc::min {*}$spine_span($net)] - 0.5}]
    set high [expr {[tcl::mathfunc::max {*}$spine_span($net)] + 0.5}]
    if {$net in {VREF I_EA BIAS_OK SENSE VSS}} {
        set high [expr {$y_pass + 70.0}]
    }
    rect metal4 $spine_x($net) $low [expr {$spine_x($net) + $spine_width}] $high
    set spine_top($net) $high
}

# ---------------------------------------------------------------- labels
set width  [expr {$spine_x([lindex $spine_nets end]) + 3.0}]
set height [expr {$y_pass + 70.0}]
foreach net {VREF I_EA BIAS_OK SENSE VSS} {
    pin $net metal4 [expr {$spine_x($net) + 0.2}] [expr {$spine_top($net) - 0.3}]
}
pin VBAT metal5 [expr {($x_pass + $pass_right) / 2.0}] [expr {[lindex $low_bus 0] + 2.0}] 1.0
pin VREG metal6 [expr {($riser_left + $riser_right) / 2.0}] 160.0 1.0

# ---------------------------------------------------------------- output
select top cell
puts "regulator: [format %.2f $width] x [format %.2f $height] um"
gds write build/layout/regulator.gds
quit -noprompt
