# ============================================================================
# lna.tcl   LNA half of the RF core layout
# ============================================================================

# ---------------------------------------------------------------- devices
# A resistor longer than its row is drawn as straight pieces in series, joined
# by straps at their heads, which LVS merges back into one device. R_DAMP,
# R_E1B, R_L1 and R_F need an odd count of pieces and R_B1B an even one, so
# that each end lands where its route arrives. The input row holds the Q1a
# and Q1b units between two dummies (q1d).
#        name        pcell    parameters                   pieces
set lna_parts {
    q1a          npn13G2  {Nx=2}                       1
    q1b          npn13G2  {Nx=1}                       1
    q1d          npn13G2  {Nx=1}                       1
    q3           npn13G2  {Nx=8}                       1
    q3b          npn13G2  {Nx=4}                       1
    q3c          npn13G2  {Nx=1}                       1
    c_be         cmim     {w=20.8u l=20.8u}            1
    c_b          cmim     {w=6.5u l=6.5u}              1
    c_replica    cmim     {w=30u l=30u}                1
    c_out        cmim     {w=45u l=45u}                1
    c_gate       cmim     {w=40u l=40u}                1
    r_damp       rsil     {w=2u l=28.6u}               1
    r_e1b        rsil     {w=2u l=112.25u}             5
    r_l1         rsil     {w=2u l=107.6u}              5
    r_f          rsil     {w=8u l=77.75u}              3
    r_b1b        rppd     {w=0.5u l=231u}              10
    r_b1         rppd     {w=0.5u l=15.4u}             1
    r_e3b        rppd     {w=1u l=3.85u}               1
    r_e3c        rppd     {w=1u l=16.2u}               1
    m1           pmos     {w=1.5u l=0.5u ng=1}         1
    m2           pmos     {w=185.84u l=0.5u ng=23}     1
}

# Order of the input row from left to right: a dummy, three Q1a units, the
# three Q1b units, three Q1a units and a dummy, so both share one centroid.
#
# signoff rebuilds each npn13G2 from the emitters that share its nets. It
# keeps the drawn units apart only while their total emitter count is no Nx
# that the core's schematics use, so Q1a has 12 emitters and Q1b 3, never 8
# or 10.
set lna_row {q1d q1a q1a q1a q1b q1b q1b q1a q1a q1a q1d}

# ---------------------------------------------------------------- table
proc lna_part {name} {
    foreach {part pcell params pieces} $::lna_parts {
        if {$part eq $name} {
            return [list $pcell $params $pieces]
        }
    }
    error "lna: no part $name"
}

# A size in um (w, l), or a count (Nx, ng), of one part.
proc lna_size {name key} {
    foreach word [lindex [lna_part $name] 1] {
        lassign [split $word =] found value
        if {$found ne $key} continue
        if {[regexp {^([-0-9.eE+]+)u$} $value -> number]} {
            return $number
        }
        if {$key in {Nx ng}} {
            return $value
        }
        return [expr {$value * 1e6}]
    }
    error "lna: $name has no $key"
}

proc lna_pieces {name} {
    return [lindex [lna_part $name] 2]
}

# Length of one piece, on the 5 nm grid.
proc lna_piece {name} {
    return [expr {round(double([lna_size $name l]) / [lna_pieces $name] * 200.0) / 200.0}]
}

proc lna_check {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        error "lna: $message"
    }
}

# ---------------------------------------------------------------- drawing
# Coordinates are in um from the block's own origin, and may be expressions
# of the caller's variables.
proc lna_eval {args} {
    set values {}
    foreach value $args {
        lappend values [uplevel 2 [list expr $value]]
    }
    return $values
}

proc lna_box {x1 y1 x2 y2} {
    box [expr {$::lna_ox + $x1}]um [expr {$::lna_oy + $y1}]um [expr {$::lna_ox + $x2}]um [expr {$::lna_oy + $y2}]um
}

proc lna_rect {layer args} {
    lna_box {*}[lna_eval {*}$args]
    paint $layer
}

# Vias from metal `low` to metal `high` over one box (6 is TopMetal1, 7
# TopMetal2). Each metal reaches 0.1 um past its vias for the endcap rules,
# TopMetal1 0.5 um past TopVia1, and both top metals 0.6 um past TopVia2.
proc lna_vias {args} {
    lassign [lna_eval {*}[lrange $args 0 3]] x1 y1 x2 y2
    lassign [lrange $args 4 5] low high
    foreach {metal via margin} {6 5 0.5  6 6 0.6  7 6 0.6} {
        if {$low <= $via && $via < $high} {
            lna_box [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]
            paint metal$metal
        }
    }
    for {set k $low} {$k < $high} {incr k} {
        foreach metal [list $k [expr {$k + 1}]] {
            if {$metal < 6} {
                lna_box [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
                paint metal$metal
            }
        }
        lna_box $x1 $y1 $x2 $y2
        paint via$k
    }
}

# One piece of a part, with the PCell's own origin at (x, y).
proc lna_place {instance name x y} {
    lassign [lna_eval $x $y] x y
    lassign [lna_part $name] pcell params pieces
    if {$pieces > 1} {
        set params [lmap word $params {expr {[string match l=* $word] ? "l=[lna_piece $name]u" : $word}}]
    }
    set cell [device_cell $pcell $params]
    box 0 0 0 0
    getcell $cell child 0 0 parent [expr {$::lna_ox + $x}]um [expr {$::lna_oy + $y}]um
    identify lna_$instance
    select clear
}

# Tap ring of width w, with its contacts 0.2 um inside the diffusion.
proc lna_ring {diffusion contact args} {
    lassign [lna_eval {*}$args] x1 y1 x2 y2 w
    set xa [expr {$x1 + $w}]
    set xb [expr {$x2 - $w}]
    set ya [expr {$y1 + $w}]
    set yb [expr {$y2 - $w}]
    foreach {a b c d} [list $x1 $y1 $x2 $ya  $x1 $yb $x2 $y2  $x1 $ya $xa $yb  $xb $ya $x2 $yb] {
        lna_box $a $b $c $d
        paint $diffusion
        paint metal1
    }
    foreach {a b c d} [list $xa $y1 $xb $ya  $xa $yb $xb $y2  $x1 $y1 $xa $y2  $xb $y1 $x2 $y2] {
        lna_box [expr {$a + 0.2}] [expr {$b + 0.2}] [expr {$c - 0.2}] [expr {$d - 0.2}]
        paint $contact
    }
}

# The pieces of one resistor side by side from x at pitch p, in series
# through joints at their heads, starting at the `start` end of the leftmost
# piece. Returns the x of the rightmost piece.
#
# A joint is a Metal1 plate `plate` um tall laid over both heads, so the
# current leaves each contact bar straight into the plate rather than along
# the 0.26 um head strip. Where `stack` names the joint's side (top, bottom
# or both), a Metal2 plate and a Via1 array double it.
proc lna_chain {name x y p start {plate 0.26} {stack 0}} {
    lassign [lna_eval $x $y $p] x y p
    set w [lna_size $name w]
    set l [lna_piece $name]
    set n [lna_pieces $name]
    set head [expr {[lindex [lna_part $name] 0] eq "rsil" ? 0.07 : 0.13}]
    set end [expr {$start eq "bottom" ? "top" : "bottom"}]
    for {set k 0} {$k < $n} {incr k} {
        lna_place ${name}_[expr {$k + 1}] $name [expr {$x + $k * $p}] $y
        if {$k == $n - 1} break
        set y1 [expr {$end eq "top" ? $y + $l + $head : $y - $head - $plate}]
        set y2 [expr {$y1 + $plate}]
        set x1 [expr {$x + $k * $p + 0.02}]
        set x2 [expr {$x + ($k + 1) * $p + $w - 0.02}]
        lna_box $x1 $y1 $x2 $y2
        paint metal1
        if {$stack in [list both $end]} {
            lna_box $x1 $y1 $x2 $y2
            paint metal2
            set inner [expr {$end eq "top" ? $y1 + 0.4 : $y1 + 0.1}]
            lna_box [expr {$x1 + 0.1}] $inner [expr {$x2 - 0.1}] [expr {$inner + $plate - 0.5}]
            paint via1
        }
        set end [expr {$end eq "top" ? "bottom" : "top"}]
    }
    return [expr {$x + ($n - 1) * $p}]
}

# ---------------------------------------------------------------- block
# Draws the lna subcircuit inside a rectangle whose lower-left corner is
# (x0, y0), 2 um clear of its outline (the tap ring's implant reaches 0.03 um
# past its diffusion), and returns its bbox and a point {layer x y} on the
# metal of each port and probed inner net.
proc draw_lna {x0 y0} {
    set ::lna_ox [expr {$x0 + 2.1}]
    set ::lna_oy [expr {$y0 + 2.1}]

    foreach name {r_damp r_e1b r_l1 r_f} {
        lna_check {[lna_pieces $name] % 2 == 1} "$name needs an odd count of pieces"
    }
    lna_check {[lna_pieces r_b1b] % 2 == 0} "r_b1b needs an even count of pieces"
    lna_check {[lna_size m1 ng] == 1} "m1 is drawn with one finger"

    # ------------------------------------------------ sizes
    set span_a [expr {1.85 * ([lna_size q1a Nx] - 1)}]
    set span_b [expr {1.85 * ([lna_size q1b Nx] - 1)}]
    lna_check {[lna_size q1b Nx] == 1 && [lna_size q1d Nx] == 1} "q1b and q1d are drawn as single-emitter units"
    set span_3 [expr {1.85 * ([lna_size q3 Nx] - 1)}]
    set span_3b [expr {1.85 * ([lna_size q3b Nx] - 1)}]
    set span_3c [expr {1.85 * ([lna_size q3c Nx] - 1)}]
    foreach name {c_be c_b c_replica c_out c_gate} {
        set cw($name) [lna_size $name w]
        set cl($name) [lna_size $name l]
    }

    # ------------------------------------------------ frame
    set yA 43.5
    set yT 69.0
    set yM 91.0
    set x_ring_a [expr {4.6 + $cw(c_be) + 2.2}]

    # input row at a 1 um gap between device outlines
    set x [expr {$x_ring_a + 5.35}]
    foreach name $::lna_row {
        lappend row_x $x
        lappend row_$name $x
        set x [expr {$x + 1.85 * ([lna_size $name Nx] - 1) + 7.7}]
    }
    set x_ring_a2 [expr {[lindex $row_x end] + 4.35}]
    set half [expr {[llength $row_q1b] / 2}]
    lna_check {[llength $row_q1b] % 2 == 1} "the Q1b units need an odd count, one of them on the row's centre"
    set qa1 [lindex $row_q1a 0]
    set qb1 [lindex $row_q1b 0]
    set gap [lindex $row_q1b $half]
    set qb2 [lindex $row_q1b [expr {$half + 1}]]
    set qb_end [lindex $row_q1b end]

    # ------------------------------------------------ left column
    set y_be [expr {$yA + 4.0 - $cl(c_be)}]
    lna_check {$cl(c_be) >= 11.5} "c_be must be at least 11.5 um tall to meet the RF_IN bus"
    lna_check {$y_be - 0.6 >= 4.6 + $cl(c_b) + 1.6} "c_b and c_be overlap"
    lna_check {$cw(c_b) >= 3.7 && $cw(c_be) >= 3.7} "c_b or c_be is too narrow for its TopMetal1 strap"
    lna_place c_b c_b 4.6 4.6
    lna_place c_be c_be 4.6 $y_be

    # RF_IN: C_B's top plate joined to C_BE's in TopMetal1
    lna_rect metal6 5.6 {4.6 + $cl(c_b) - 1} {3.6 + min($cw(c_b), $cw(c_be))} {$y_be + 1}
    set x_island [expr {4.6 + $cw(c_b) + 2.2}]
    lna_rect metal6 {4.6 + $cw(c_b) - 1} 5.6 {$x_island + 4.5} 10.6

    # RF_IN down beside C_B to R_B1
    lna_rect metal5 $x_island 6.1 {$x_island + 4} 10.1
    lna_vias {$x_island + 0.5} 6.6 {$x_island + 3.5} 9.6 5 6
    lna_vias {$x_island + 0.2} 6.3 {$x_island + 3.8} 9.9 3 5

    # C_B's bottom plate to the VSS ring
    lna_rect metal5 0.3 5.6 5.6 {4.6 + $cl(c_b) - 1}
    lna_vias 0.4 5.7 1.6 {4.6 + $cl(c_b) - 1.1} 2 5

    # ------------------------------------------------ row B: replica bias
    # R_DAMP: VSS at the bottom, RF_E at the top
    set x_damp [expr {$x_ring_a + 2.35}]
    set w_damp [lna_size r_damp w]
    lna_check {3.5 + [lna_piece r_damp] + 0.33 <= 32.5} "r_damp is too long for its row"
    set x_last [lna_chain r_damp $x_damp 3.5 {$w_damp + 2} bottom]
    lna_rect metal1 {$x_damp + 0.02} 2 {$x_damp + $w_damp - 0.02} 3.43
    # R_DAMP's top lands on Metal5 through a wide stack beside it, because the
    # resistor's own head has room for a few vias only
    set x_stack [expr {4.6 + $cw(c_be) + 0.9}]
    lna_check {$x_damp - $x_stack >= 3.0} "no room for R_DAMP's RF_E stack"
    lna_rect metal1 {$x_last + 0.02} {3.5 + [lna_piece r_damp]} {$x_last + $w_damp - 0.02} 33.9
    lna_rect metal1 $x_stack 14 {$x_damp - 0.2} 33.9
    lna_rect metal1 $x_stack 32.0 {$x_last + $w_damp - 0.02} 33.9
    lna_vias {$x_stack + 0.1} 14.1 {$x_damp - 0.3} 33.8 1 5
    lna_rect metal5 {$x_stack - 0.4} 14 {$x_damp - 0.2} {$yA - 2}

    # R_B1: RF_IN at the bottom, I_LNA1 at the top
    set x_b1 [expr {$x_last + $w_damp + 1.5}]
    set w_b1 [lna_size r_b1 w]
    set x_b1c [expr {$x_b1 + $w_b1 / 2}]
    lna_check {12 + [lna_size r_b1 l] <= 31.5} "r_b1 is too long for its row"
    lna_place r_b1 r_b1 $x_b1 12
    lna_rect metal1 {$x_b1c - 0.5} 6.1 {$x_b1c + 0.5} 11.87
    lna_vias {$x_b1c - 0.4} 6.2 {$x_b1c + 0.4} 8.0 1 3
    lna_rect metal3 $x_island 6.1 {$x_b1c + 0.5} 8.1
    lna_rect metal1 {$x_b1c - 0.5} {12 + [lna_size r_b1 l]} {$x_b1c + 0.5} 33.8
    lna_vias {$x_b1c - 0.4} 32.6 {$x_b1c + 0.4} 33.7 1 4

    # R_E1B: VSS at the bottom of the leftmost piece, REPLICA_EMITTER at the
    # top of the rightmost one, which sits under the centre Q1b unit
    set w_e1b [lna_size r_e1b w]
    set p_e1b [expr {$w_e1b + 2}]
    set y_e1b [expr {31.2 - [lna_piece r_e1b]}]
    set x_e1b [expr {$gap - $w_e1b / 2 - ([lna_pieces r_e1b] - 1) * $p_e1b}]
    lna_check {$y_e1b >= 4.5} "r_e1b is too long for its row"
    lna_check {$x_e1b - 0.18 >= $x_b1 + $w_b1 + 1.5} "r_e1b does not fit between r_b1 and the Q1b gap"
    lna_check {$y_e1b - 1.1 >= 4.5} "r_e1b's joints reach the VSS ring"
    lna_chain r_e1b $x_e1b $y_e1b $p_e1b bottom 1.0
    lna_rect metal1 {$x_e1b + 0.02} 2 {$x_e1b + $w_e1b - 0.02} {$y_e1b - 0.07}
    lna_rect metal1 {$gap - max($w_e1b / 2, 1.0) + 0.02} 31.27 {$gap + max($w_e1b / 2, 1.0) - 0.02} 32.3
    lna_rect via1 {$gap - 0.9} 31.37 {$gap + 0.9} 32.2

    # R_B1B: REPLICA_BASE at the top of the leftmost piece, under the base of
    # the Q1b unit right of the centre, and I_LNA1 at the top of the rightmost one
    set w_b1b [lna_size r_b1b w]
    set y_b1b [expr {31.1 - [lna_piece r_b1b]}]
    lna_check {$y_b1b >= 4.5} "r_b1b is too long for its row"
    lna_check {$gap + max($w_e1b / 2, 1.0) + 1.5 <= $qb2 - max($w_b1b / 2, 0.5)} "r_e1b and r_b1b overlap under Q1b"
    set x_b1b_end [lna_chain r_b1b {$qb2 - $w_b1b / 2} $y_b1b {$w_b1b + 1.5} top]
    lna_rect metal1 {$qb2 - max($w_b1b / 2, 0.5)} {$y_b1b + [lna_piece r_b1b]} {$qb2 + max($w_b1b / 2, 0.5)} 32.3
    lna_rect via1 {$qb2 - 0.4} 31.4 {$qb2 + 0.4} 32.2
    set x_b1b_endc [expr {$x_b1b_end + $w_b1b / 2}]
    lna_rect metal1 {$x_b1b_endc - 0.5} {$y_b1b + [lna_piece r_b1b]} {$x_b1b_endc + 0.5} 33.8
    lna_vias {$x_b1b_endc - 0.4} 32.6 {$x_b1b_endc + 0.4} 33.7 1 4

    # ------------------------------------------------ row A: input stage
    # Q1a and Q1b units in one common-centroid row, in a substrate-tap ring
    set index 0
    foreach name $::lna_row x $row_x {
        lna_place ${name}_[incr index] $name $x $yA
    }
    lna_ring ptap ptapc $x_ring_a 34.2 {$x_ring_a2 + 1} 52 1.0
    lna_rect metal1 $x_ring_a2 2 {$x_ring_a2 + 1} 34.2

    # dummies: collector up and base down to the ring, emitter onto the base
    foreach x $row_q1d {
        lna_rect metal1 {$x - 0.925} {$yA + 1.01} {$x + 0.925} 51.2
        lna_rect metal1 {$x - 0.975} 35.0 {$x + 0.975} {$yA - 1.02}
        lna_rect metal2 {$x - 0.4} {$yA - 2.9} {$x + 0.4} {$yA - 0.785}
        lna_rect via1 {$x - 0.3} {$yA - 2.8} {$x + 0.3} {$yA - 2.2}
    }

    foreach x $row_q1a {
        # collector up to the TIA_IN bus
        lna_rect metal1 {$x - 0.925} {$yA + 1.01} {$x + $span_a + 0.925} {$yA + 6.5}
        lna_vias {$x - 0.825} {$yA + 4.6} {$x + $span_a + 0.825} {$yA + 6.4} 1 3

        # base down to the RF_IN bus, with vias across the device's width
        lna_rect metal1 {$x - 0.975} {$yA - 8.0} {$x + $span_a + 0.975} {$yA - 1.02}
        lna_rect metal1 {$x - 3.2} {$yA - 8.0} {$x + $span_a + 3.2} {$yA - 4.1}
        lna_vias {$x - 3.1} {$yA - 7.9} {$x + $span_a + 3.1} {$yA - 4.2} 1 6

        # emitter up to the RF_E plane; Metal2 may cross the base and collector strips
        lna_rect metal2 {$x - 3.2} {$yA - 3.4} {$x + $span_a + 3.2} {$yA + 4.1}
        lna_vias {$x - 3.1} {$yA - 3.3} {$x + $span_a + 3.1} {$yA + 4.0} 2 5
    }
    set x_a_end [expr {[lindex $row_q1a end] + $span_a}]
    lna_rect metal3 {$qa1 - 0.925} {$yA + 4.5} {$x_a_end + 0.925} {$yA + 6.5}

    # RF_IN in TopMetal1 from the left edge over C_BE's top plate to every
    # base, doubled in TopMetal2. The core carries that TopMetal2 on to its
    # own left edge, at x = -lna_ox here, and the whole run stays under 50 um
    # from that edge, because a longer run beside RF_E's 9.9 um TopMetal2
    # would need 5 um of space (TM2.bR) where 2.1 um is drawn
    lna_rect metal6 0.5 {$yA - 12.0} {$x_a_end + 1.4} {$yA - 3.7}
    set x_tm2 [expr {min($x_a_end + 1.4, 49.0 - $::lna_ox)}]
    lna_rect metal7 0.5 {$yA - 12.0} $x_tm2 {$yA - 4.0}
    lna_vias {4.6 + $cw(c_be) + 2.0} {$yA - 11.4} {$x_tm2 - 0.6} {$yA - 4.6} 6 7
    set port(RF_IN) [list metal7 1.5 [expr {$yA - 6}]]

    # RF_E in Metal5, TopMetal1 and TopMetal2, from every emitter to C_BE's
    # bottom plate and the left edge. Only TopMetal2 passes over the TIA_IN
    # bus, to keep the collector-emitter coupling of Q1a small.
    lna_rect metal5 {4.6 + $cw(c_be)} {$yA - 3.4} {$x_a_end + 3.3} {$yA + 4.1}
    lna_vias {4.6 + $cw(c_be) + 2.0} {$yA - 1.4} {$x_a_end + 0.5} {$yA + 3.6} 5 6
    lna_rect metal7 0.5 {$yA - 1.9} {$x_a_end + 1.0} {$yA + 8.0}
    lna_vias {4.6 + $cw(c_be) + 2.6} {$yA - 1.3} {$x_a_end} {$yA + 3.5} 6 7
    set port(RF_E) [list metal7 1.5 [expr {$yA + 1}]]

    foreach x $row_q1b {
        lna_rect metal1 {$x - 0.925} {$yA + 1.01} {$x + 0.925} {$yA + 3.6}
        lna_rect metal1 {$x - 0.975} {$yA - 3.2} {$x + 0.975} {$yA - 1.02}
    }

    # Q1b collectors: I_LNA1, up to Metal4 above the RF_E stacks
    lna_rect metal1 {$qb1 - 0.925} {$yA + 2.6} {$qb_end + 0.925} {$yA + 3.6}
    lna_vias {$gap - 0.5} {$yA + 2.7} {$gap + 0.5} {$yA + 3.5} 1 4
    lna_rect metal4 {$gap - 0.6} {$yA + 2.6} {$gap + 0.6} {$yA + 7.4}

    # Q1b bases: REPLICA_BASE, down in Metal2 to R_B1B
    lna_rect metal1 {$qb1 - 0.975} {$yA - 3.2} {$qb_end + 0.975} {$yA - 2.4}
    lna_rect via1 {$qb2 - 0.4} {$yA - 3.2} {$qb2 + 0.4} {$yA - 2.4}
    lna_rect metal2 {$qb2 - 0.4} 31.3 {$qb2 + 0.4} {$yA - 2.4}
    set port(REPLICA_BASE) [list metal2 $qb2 36.5]

    # Q1b emitters: REPLICA_EMITTER, joined along the group and down in Metal2 to R_E1B
    lna_rect metal2 {$qb1} {$yA - 0.785} {$qb_end} {$yA + 0.77}
    lna_rect metal2 {$gap - 0.9} 31.27 {$gap + 0.9} {$yA - 0.785}
    set port(REPLICA_EMITTER) [list metal2 $gap 36.5]

    # ------------------------------------------------ row T: TIA
    # Q3: base down to TIA_IN, collector up to TIA_OUT, emitter to the VSS ring
    set xq 7.5
    lna_place q3 q3 $xq $yT
    lna_rect metal1 {$xq - 0.975} 53 {$xq + $span_3 + 0.975} {$yT - 1.02}
    lna_rect via1 {$xq - 0.875} 53.1 {$xq + $span_3 + 0.875} 58.4
    lna_rect metal1 {$xq - 0.925} {$yT + 1.01} {$xq + $span_3 + 0.925} 85.5
    lna_vias {$xq - 0.825} 78.1 {$xq + $span_3 + 0.825} 85.4 1 3
    lna_rect metal2 {$xq - 0.925} {$yT - 4.1} {$xq + $span_3 + 0.925} {$yT + 4.1}
    lna_vias {$xq - 0.825} {$yT - 4.0} {$xq + $span_3 + 0.825} {$yT + 4.0} 2 5
    lna_rect metal5 0.3 {$yT - 6} {$xq + $span_3 + 1.1} {$yT + 6}
    lna_vias 0.4 {$yT - 5.9} 1.6 {$yT + 5.9} 2 5
    lna_vias 2.1 {$yT - 5.9} 5.4 {$yT + 5.9} 1 5
    set port(VSS_Q3) [list metal5 1.0 $yT]

    # R_F: TIA_OUT at the top of the leftmost piece, beside Q3's collector,
    # and TIA_IN at the bottom of the rightmost one
    set w_f [lna_size r_f w]
    set x_f [expr {$xq + $span_3 + 7.55}]
    lna_check {58.5 + [lna_piece r_f] + 0.07 + 3.0 <= 87.5} "r_f is too long for its row"

    # The bottom joint stays on Metal1 because the TIA_IN bus below is Metal2.
    set x_f_end [lna_chain r_f $x_f 58.5 {$w_f + 2} top 3.0 top]
    lna_rect metal1 {$x_f + 0.02} {58.5 + [lna_piece r_f]} {$x_f + $w_f - 0.02} 87.4
    lna_vias {$x_f + 0.12} 84.6 {$x_f + $w_f - 0.12} 87.3 1 3
    lna_rect metal1 {$x_f_end + 0.02} 53 {$x_f_end + $w_f - 0.02} 58.43
    lna_rect via1 {$x_f_end + 0.12} 53.1 {$x_f_end + $w_f - 0.12} 57.4

    # R_L1: TIA_IN at the bottom of the leftmost piece, VREG at the top of the rightmost one
    set w_l1 [lna_size r_l1 w]
    set x_l1 [expr {$x_f_end + $w_f + 4}]
    lna_check {60 + [lna_piece r_l1] + 0.07 + 2.0 <= 84.0} "r_l1 is too long for its row"
    set x_l1_end [lna_chain r_l1 $x_l1 60 {$w_l1 + 2} bottom 2.0 both]
    lna_rect metal1 {$x_l1 + 0.02} 53 {$x_l1 + $w_l1 - 0.02} 59.93
    lna_rect via1 {$x_l1 + 0.12} 53.1 {$x_l1 + $w_l1 - 0.12} 57.4
    lna_rect metal1 {$x_l1_end + 0.02} {60 + [lna_piece r_l1]} {$x_l1_end + $w_l1 + 2.3} 83.7
    lna_rect metal1 {$x_l1_end + $w_l1 + 0.4} 76 {$x_l1_end + $w_l1 + 2.3} 83.2
    lna_vias {$x_l1_end + 0.12} 82.0 {$x_l1_end + $w_l1 - 0.1} 83.1 1 4
    lna_vias {$x_l1_end + $w_l1 + 0.5} 76.1 {$x_l1_end + $w_l1 + 2.2} 83.1 1 4

    # TIA_IN: from the Q1a collector bus up to the row's bottom bus, which is
    # Metal2 to Metal4 because R_F's end feeds Q3's base through it
    lna_rect metal3 {$qa1 - 0.5} {$yA + 4.5} {$qa1 + 2.5} 58.5
    lna_rect metal2 {$xq - 0.975} 53 {$x_l1 + $w_l1} 58.5
    lna_vias {$xq - 0.875} 53.1 {$x_l1 + $w_l1 - 0.1} 58.4 2 4
    set port(TIA_IN) [list metal3 [expr {$qa1 + 1}] 54]

    # ------------------------------------------------ trunks and right column
    # The I_LNA1 trunk rises between two Q1b units, where the row has no
    # Metal4 of its own.
    set x_i [expr {$x_l1_end + $w_l1 + 2.8}]
    set x_v [expr {10 + $cw(c_gate) + 2.0}]
    set x_out [expr {$x_i + 4.5}]
    set y_out 55.0
    lna_check {$x_i >= $qb1 && $x_i + 2 <= $qb_end} "the I_LNA1 trunk does not land over the Q1b units"
    lna_check {$x_i + 2.6 <= $x_out - 0.6} "the I_LNA1 trunk meets C_OUT"

    # C_OUT: TIA_OUT on top, OUT below, beside row T above the input row
    lna_place c_out c_out $x_out $y_out

    # ------------------------------------------------ row M: M1 and M2
    # Fingers at pitch p; strip k of M2 is a source (VREG) when even, a drain (TIA_OUT) when odd
    set length [lna_size m2 l]
    set finger [expr {[lna_size m2 w] / [lna_size m2 ng]}]
    set p [expr {$length + 0.38}]
    set fingers [lna_size m2 ng]
    set x_m2 12.0
    set x_m2_end [expr {$x_m2 + $fingers * $p + 0.3}]
    set y_vreg [expr {$yM + $finger + 2.5}]
    set y_well [expr {$yM + $finger + 7.5}]
    set finger_1 [lna_size m1 w]
    lna_check {[lna_size m1 l] == $length && $finger_1 <= $finger} "m1 needs m2's length and a finger no wider than m2's"
    lna_place m1 m1 9 $yM
    lna_place m2 m2 $x_m2 $yM
    lna_rect nwell 4.0 88.0 {$x_m2_end + 3.0} $y_well
    lna_ring ntap ntapc 4.4 88.4 {$x_m2_end + 2.6} {$y_well - 0.4} 1.0
    lna_rect metal2 4.4 $y_vreg {max($x_m2_end + 0.5, $x_v + 4.1)} {$y_vreg + 3}
    lna_rect via1 4.5 {$y_vreg + 0.1} 5.3 {$y_vreg + 2.9}
    lna_rect metal3 8.5 $y_vreg {max($x_m2_end + 0.5, $x_v + 4.1)} {$y_vreg + 3}
    lna_rect via2 8.6 {$y_vreg + 0.1} {$x_m2_end + 0.4} {$y_vreg + 2.9}

    # gate strap, contacted along its length
    lna_rect poly 9.34 {$yM + $finger + 0.18} {$x_m2 + 0.34 + ($fingers - 1) * $p + $length} {$yM + $finger + 0.78}
    lna_rect pc 9.4 {$yM + $finger + 0.28} {$x_m2 + 0.28 + ($fingers - 1) * $p + $length} {$yM + $finger + 0.68}
    lna_rect metal1 7.0 {$yM + $finger + 0.25} {$x_m2 + 0.34 + ($fingers - 1) * $p + $length} {$yM + $finger + 0.75}

    # M1: gate up to the strap past its shorter finger, source up to VREG,
    # drain onto the gate strap
    lna_rect poly 9.34 {$yM + $finger_1} {9.34 + $length} {$yM + $finger + 0.18}
    lna_rect metal1 9.0 $yM 9.3 {$yM + $finger}
    lna_rect via1 9.02 {$yM + 0.1} 9.28 {$yM + $finger - 0.1}
    lna_rect metal2 9.0 {$yM + 0.1} 9.3 {$y_vreg + 1.5}
    lna_rect metal1 {9.0 + $p} $yM {9.3 + $p} {$yM + $finger + 0.25}

    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {$x_m2 + $k * $p}]
        lna_rect metal1 $x $yM {$x + 0.3} {$yM + $finger}
        lna_rect via1 {$x + 0.02} {$yM + 0.1} {$x + 0.28} {$yM + $finger - 0.1}
        if {$k % 2 == 0} {
            lna_rect metal2 $x {$yM + 0.1} {$x + 0.3} {$y_vreg + 1.5}
        } else {
            lna_rect metal2 $x 86 {$x + 0.3} {$yM + $finger - 0.1}
        }
    }

    # TIA_OUT bus in Metal3, under the Metal2 drain bus of M2, with a
    # TopMetal1 bus from C_OUT's top plate landed on Q3's collector
    lna_rect metal3 {$xq - 0.925} 84 {$x_f + $w_f} 87.5
    lna_rect metal3 {$xq - 0.925} 78 {$x_f + $w_f} 87.5
    lna_rect metal6 {$xq - 0.925} 76 {$x_out + 10} 84
    lna_vias {$xq - 0.425} 79.5 {$xq + $span_3 + 0.425} 83.0 3 6
    set last_drain [expr {$fingers % 2 ? $fingers : $fingers - 1}]
    lna_rect metal2 {$x_m2 + $p} 86 {$x_m2 + $last_drain * $p + 0.3} 87.5
    lna_rect via2 {$x_m2 + $p + 0.1} 86.1 {$x_m2 + $last_drain * $p + 0.2} 87.4
    set port(TIA_OUT) [list metal3 [expr {$x_f - 2}] 85.5]

    # MIRROR_GATE: gate strap up in Metal3 to C_GATE's bottom plate
    lna_rect metal1 7.0 {$yM + $finger + 0.25} 8.0 {$yM + $finger + 1.25}
    lna_vias 7.0 {$yM + $finger + 0.25} 8.0 {$yM + $finger + 1.25} 1 3
    lna_rect metal3 7.0 {$yM + $finger + 0.25} 8.0 {$y_well + 8}
    set port(MIRROR_GATE) [list metal3 7.5 [expr {$y_well + 1}]]

    # ------------------------------------------------ row G: Q3 bias and C_REPLICA
    set y_gate [expr {$y_well + 4}]
    set y_g [expr {$y_well + 25}]
    lna_place c_gate c_gate 10 $y_gate
    lna_rect metal5 6.5 {$y_well + 4} 9.5 {$y_well + 8}
    lna_vias 7.0 {$y_well + 4.3} 8.0 {$y_well + 7.7} 3 5

    # VREG trunk in Metal4, with C_GATE's top plate landed on it
    lna_rect metal6 {$x_v - 3} {$y_gate + 16} {$x_v + 4} {$y_gate + 21}
    lna_rect metal5 {$x_v - 0.5} {$y_gate + 16} {$x_v + 3.5} {$y_gate + 21}
    lna_vias $x_v {$y_gate + 16.5} {$x_v + 3} {$y_gate + 20.5} 5 6
    lna_vias {$x_v - 0.3} {$y_gate + 16.2} {$x_v + 3.3} {$y_gate + 20.8} 4 5

    # Q3b, a diode on I_LNA2, beside Q3c
    set x_3b [expr {$x_v + 10}]
    set x_3c [expr {$x_3b + $span_3b + 8.45}]
    set x_e3b [expr {$x_3b + $span_3b + 2.95}]
    lna_check {[lna_size r_e3b w] <= 1.5 && [lna_size r_e3c w] <= 1.5} "r_e3b and r_e3c are drawn at most 1.5 um wide"
    lna_place q3b q3b $x_3b $y_g
    lna_place q3c q3c $x_3c $y_g
    lna_rect metal1 {$x_3b - 0.975} {$y_g - 5} {$x_3b + $span_3b + 0.975} {$y_g - 1.02}
    lna_rect metal1 {$x_3c - 0.975} {$y_g - 5} {$x_3c + $span_3c + 0.975} {$y_g - 1.02}
    lna_rect metal1 {$x_v + 5} {$y_g - 5} {$x_3c + $span_3c + 0.975} {$y_g - 4.2}
    lna_rect metal1 {$x_3b - 0.925} {$y_g + 1.01} {$x_3b + $span_3b + 0.925} {$y_g + 6}
    lna_vias {$x_3b - 0.825} {$y_g + 5.1} {$x_3b + $span_3b + 0.825} {$y_g + 5.9} 1 2
    lna_rect via1 {$x_v + 5} {$y_g - 5} {$x_v + 6} {$y_g - 4.2}
    lna_rect metal2 {$x_v + 5} {$y_g - 5} {$x_v + 6} {$y_g + 6}
    lna_rect metal2 {$x_v + 5} {$y_g + 5} {$x_3b + $span_3b + 0.925} {$y_g + 6}
    lna_vias {$x_v + 5.1} {$y_g + 5.1} {$x_v + 5.9} {$y_g + 5.9} 2 3

    # Q3b emitter: MIRROR_EMITTER_B to R_E3B, whose top goes to the VSS ring
    set l_e3b [lna_size r_e3b l]
    set w_e3b [lna_size r_e3b w]
    set x_e3bc [expr {$x_e3b + $w_e3b / 2}]
    lna_rect metal2 {$x_3b + $span_3b + 0.925} {$y_g - 0.785} {$x_e3bc + 0.5} {$y_g + 0.77}
    lna_rect metal2 {$x_e3bc - 0.5} {$y_g - 0.785} {$x_e3bc + 0.5} {$y_g + 6.75}
    lna_place r_e3b r_e3b $x_e3b {$y_g + 7}
    lna_rect metal1 {$x_e3bc - 0.7} {$y_g + 5.9} {$x_e3bc + 0.7} {$y_g + 6.87}
    lna_rect via1 {$x_e3bc - 0.45} {$y_g + 6.0} {$x_e3bc + 0.45} {$y_g + 6.75}
    set port(MIRROR_EMITTER_B) [list metal2 $x_e3bc [expr {$y_g + 3}]]

    # Q3c collector: MIRROR_GATE, up to a Metal5 strap onto C_GATE's bottom plate
    set y_strap [expr {$y_gate + $cl(c_gate) - 6}]
    lna_check {$cl(c_gate) >= 28} "c_gate is too short to meet Q3c's strap"
    lna_rect metal1 {$x_3c - 0.925} {$y_g + 1.01} {$x_3c + $span_3c + 0.925} {$y_strap + 1.6}
    lna_vias {$x_3c - 0.825} {$y_strap + 0.1} {$x_3c + $span_3c + 0.825} {$y_strap + 1.5} 1 5
    lna_rect metal5 {10 + $cw(c_gate)} $y_strap {$x_3c + $span_3c + 0.925} {$y_strap + 1.6}

    # Q3c emitter: MIRROR_EMITTER_C to R_E3C, whose top goes to the VSS ring
    set w_e3c [lna_size r_e3c w]
    set x_e3c [expr {$x_3c + $span_3c + 10.5}]
    set x_e3cc [expr {$x_e3c + $w_e3c / 2}]
    lna_rect metal2 {$x_3c + $span_3c + 0.925} {$y_g - 0.785} {$x_e3cc + 0.5} {$y_g + 0.77}
    lna_rect metal2 {$x_e3cc - 0.5} {$y_g - 0.785} {$x_e3cc + 0.5} {$y_g + 1.8}
    lna_place r_e3c r_e3c $x_e3c {$y_g + 2}
    lna_rect metal1 {$x_e3cc - 0.7} {$y_g + 0.9} {$x_e3cc + 0.7} {$y_g + 1.87}
    lna_rect via1 {$x_e3cc - 0.45} {$y_g + 1.0} {$x_e3cc + 0.45} {$y_g + 1.75}
    set port(MIRROR_EMITTER_C) [list metal2 [expr {$x_e3cc - 4}] $y_g]

    # C_REPLICA: I_LNA1 on top, VSS below
    set x_rep [expr {$x_i + 18.5}]
    set y_rep [expr {$y_well + 12}]
    lna_check {$x_i >= $x_3c + $span_3c + 1.5} "the I_LNA1 trunk meets Q3c's collector stack"
    lna_check {$y_out + $cl(c_out) + 0.6 <= $y_rep - 0.6 - 1.0} "c_out reaches c_replica"
    lna_place c_replica c_replica $x_rep $y_rep
    lna_rect metal6 {$x_i + 8.5} {$y_rep + 8} {$x_rep + 2} {$y_rep + 13}
    lna_rect metal5 {$x_i + 8.5} {$y_rep + 8} {$x_i + 12.5} {$y_rep + 13}
    lna_vias {$x_i + 9} {$y_rep + 8.5} {$x_i + 12} {$y_rep + 12.5} 5 6
    lna_vias {$x_i + 8.7} {$y_rep + 8.2} {$x_i + 12.3} {$y_rep + 12.8} 4 5
    lna_rect metal4 $x_i {$y_rep + 8} {$x_i + 12.5} {$y_rep + 13}

    # ------------------------------------------------ outline
    set W [expr {max($x_out + $cw(c_out), $x_rep + $cw(c_replica), $x_m2_end + 3.0) + 3.5}]
    set H [expr {max($y_gate + $cl(c_gate), $y_rep + $cl(c_replica), $y_g + 2 + [lna_size r_e3c l]) + 4.5}]

    # C_REPLICA's bottom plate to the VSS ring
    lna_rect metal5 {$x_rep + $cw(c_replica)} {$y_rep + 3} {$W - 0.3} {$y_rep + $cl(c_replica) - 3}
    lna_vias {$W - 1.6} {$y_rep + 3.1} {$W - 0.4} {$y_rep + $cl(c_replica) - 3.1} 2 5

    # OUT: C_OUT's bottom plate down the right edge, over the row's dummy,
    # to the point where core.tcl takes lna_out
    set y_port 27.0
    lna_check {$x_ring_a2 + 1 <= $W - 3.0} "the input row reaches the VSS ring"
    lna_check {$x_a_end + 4.3 <= $x_out + $cw(c_out) - 2} "the OUT strap meets RF_E"
    lna_rect metal5 {$x_out + $cw(c_out) - 2} {$y_port - 5} {$W - 0.5} {$y_out + 10}
    set port(OUT) [list metal5 [expr {$W - 1}] $y_port]

    # R_E3B and R_E3C tops up to the ring
    lna_rect metal1 {$x_e3bc - 0.48} {$y_g + 7 + $l_e3b} {$x_e3bc + 0.48} {$H - 2}
    lna_rect metal1 {$x_e3cc - 0.48} {$y_g + 2 + [lna_size r_e3c l]} {$x_e3cc + 0.48} {$H - 2}

    # Trunks and I_LNA2 out to the top edge
    lna_rect metal4 $x_v 79.5 {$x_v + 4} $H
    lna_vias {$x_v + 0.1} {$y_vreg + 0.1} {$x_v + 3.9} {$y_vreg + 2.9} 2 4
    lna_rect metal4 {min($x_v, $x_l1_end)} 79.5 {max($x_v + 4, $x_l1_end + $w_l1 + 2.3)} 83.2
    lna_rect metal4 {$gap - 0.6} {$yA + 6.6} {$x_i + 2} {$yA + 7.4}
    lna_rect metal4 {$x_b1c - 0.5} 32.5 {max($x_i + 2, $x_b1b_endc + 0.5)} 33.8
    lna_rect metal4 $x_i 32.5 {$x_i + 2} $H
    lna_rect metal3 {$x_v + 5} {$y_g + 5} {$x_v + 6} $H
    set port(VREG) [list metal4 [expr {$x_v + 2}] [expr {$H - 0.5}]]
    set port(I_LNA1) [list metal4 [expr {$x_i + 1}] [expr {$H - 0.5}]]
    set port(I_LNA2) [list metal3 [expr {$x_v + 5.5}] [expr {$H - 0.5}]]

    # VSS ring in Metal1 and Metal2
    lna_ring ptap ptapc 0 0 $W $H 2.0
    foreach {a b c d} [list 0 0 $W 2  0 [expr {$H - 2}] $W $H  0 2 2 [expr {$H - 2}]  [expr {$W - 2}] 2 $W [expr {$H - 2}]] {
        lna_rect via1 {$a + 0.3} {$b + 0.3} {$c - 0.3} {$d - 0.3}
    }
    set port(VSS) [list metal1 1.0 1.0]

    # ------------------------------------------------ result
    set result [dict create bbox [lmap value [list $x0 $y0 [expr {$x0 + $W + 4.2}] [expr {$y0 + $H + 4.2}]] {format %.3f $value}]]
    foreach name [lsort [array names port]] {
        lassign $port($name) layer x y
        dict set result $name [list $layer [format %.3f [expr {$::lna_ox + $x}]] [format %.3f [expr {$::lna_oy + $y}]]]
    }
    return $result
}
