# ============================================================================
# core.tcl   RF core: LNA, mixer, VREG decoupling and VSS ring
# ============================================================================

source [file join [file dirname [file normalize [info script]]] place.tcl]
source [file join $layout_dir lna.tcl]
source [file join $layout_dir mixer.tcl]

drc off
cellname create core
load core -silent

# ---------------------------------------------------------------- floorplan
#                  x       y
set lna_at     {   0.5     0.5 }
set mixer_at   { 142.0     0.5 }
set ring_width   3.0
set cap_side    57.7
set cap_gap      3.0
set vreg_gap     8.0
set vss_x1     124.0
set vss_x2     142.0

# ---------------------------------------------------------------- helpers
proc point {ports name} {
    return [dict get $ports $name]
}

# Metals low..high over one box, with vias between them. TopMetal1 (6)
# reaches 0.5 um past its vias, TopMetal2 (7) 0.6 um and every other metal
# 0.1 um.
proc stack {low high x1 y1 x2 y2} {
    for {set level $low} {$level < $high} {incr level} {
        foreach metal [list $level [expr {$level + 1}]] {
            set margin [expr {$metal == 6 ? 0.5 : ($metal == 7 ? 0.6 : 0.1)}]
            rect metal$metal [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]
        }
        rect via$level $x1 $y1 $x2 $y2
    }
}

# Substrate-tap ring on VSS, diffusion with Metal1 and Metal2. Contacts and
# vias fill only its outer 2 um, so the blocks' own rings can overlap its
# inner edge without merging their contact arrays into it.
proc tap_ring {x1 y1 x2 y2 width} {
    set xa [expr {$x1 + $width}]
    set xb [expr {$x2 - $width}]
    set ya [expr {$y1 + $width}]
    set yb [expr {$y2 - $width}]
    foreach {a b c d} [list $x1 $y1 $x2 $ya  $x1 $yb $x2 $y2  $x1 $ya $xa $yb  $xb $ya $x2 $yb] {
        rect ptap $a $b $c $d
        rect metal1 $a $b $c $d
        rect metal2 $a $b $c $d
    }
    set xa [expr {$x1 + 2.0}]
    set xb [expr {$x2 - 2.0}]
    set ya [expr {$y1 + 2.0}]
    set yb [expr {$y2 - 2.0}]
    foreach {a b c d} [list $xa $y1 $xb $ya  $xa $yb $xb $y2  $x1 $y1 $xa $y2  $xb $y1 $x2 $y2] {
        rect ptapc [expr {$a + 0.2}] [expr {$b + 0.2}] [expr {$c - 0.2}] [expr {$d - 0.2}]
        rect via1 [expr {$a + 0.3}] [expr {$b + 0.3}] [expr {$c - 0.3}] [expr {$d - 0.3}]
    }
}

# ---------------------------------------------------------------- blocks
set lna   [draw_lna {*}$lna_at]
set mixer [draw_mixer {*}$mixer_at]

set width  [expr {[lindex [dict get $mixer bbox] 2] + $ring_width}]
set cap_row [expr {[lindex [dict get $lna bbox] 3] + 8.0}]
set cap_top [expr {$cap_row + $cap_side + 1.2}]
set height [expr {$cap_top + 2.0 + 3.0 + 1.0 + $ring_width}]

# ---------------------------------------------------------------- VSS ring
# The blocks' own tap rings and the mixer's VSS bus overlap this ring.
tap_ring 0 0 $width $height $ring_width

# Q3's emitter plate also joins the ring in Metal5 beside the LNA
lassign [point $lna VSS_Q3] layer x y
stack 2 5 0.4 [expr {$y - 4.0}] 2.3 [expr {$y + 4.0}]
rect metal5 0.3 [expr {$y - 4.1}] [expr {$x + 1.0}] [expr {$y + 4.1}]

# ---------------------------------------------------------------- VSS straps
# Q3's and Q4's emitter currents reach the VSS pin on their own TopMetal2
# straps, which meet only at the pin, so neither flows through the ring.
lassign [point $lna VSS_Q3] layer q3_x q3_y
set q3_low  [expr {$q3_y - 5.4}]
set q3_high [expr {$q3_y + 4.0}]
stack 5 7 [expr {$q3_x - 2.8}] $q3_low [expr {$q3_x + 19.8}] $q3_high
rect metal7 0.3 [expr {$q3_low - 6.0}] $vss_x2 [expr {$q3_high + 0.6}]
rect metal7 $vss_x1 0 $vss_x2 [expr {$q3_high + 0.6}]

# Each Q4 slice drops from the mixer's VSS bus under its own emitter column
foreach net {e4a e4b e4c} {
    lassign [point $mixer $net] layer x
    stack 3 7 [expr {$x - 7.0}] 2.8 [expr {$x + 7.0}] 10.4
}
lassign [point $mixer e4c] layer x
rect metal7 $vss_x1 0 [expr {$x + 7.6}] 11.0

# IF shunt bottom plates to the ring at the right edge
foreach key {VSS_IFP VSS_IFN} {
    lassign [point $mixer $key] layer x y
    rect metal5 [expr {$x - 1.0}] [expr {$y - 4.0}] [expr {$width - 0.3}] [expr {$y + 4.0}]
    stack 2 5 [expr {$width - 2.6}] [expr {$y - 3.9}] [expr {$width - 0.4}] [expr {$y + 3.9}]
}

# ---------------------------------------------------------------- LNA to mixer
# lna_out leaves C_OUT's bottom plate in Metal5 and drops to the mixer's
# Metal3 RF bus in the channel between the blocks.
lassign [point $lna OUT] layer out_x out_y
lassign [point $mixer RF] layer rf_x rf_y
set channel [expr {$out_x + 3.0}]
rect metal5 [expr {$out_x - 0.5}] [expr {$out_y - 2.0}] [expr {$channel + 2.6}] [expr {$out_y + 2.0}]
stack 3 5 [expr {$channel + 0.1}] [expr {$out_y - 1.9}] [expr {$channel + 2.5}] [expr {$out_y + 1.9}]
rect metal3 $channel [expr {$rf_y - 2.0}] [expr {$channel + 2.6}] [expr {$out_y + 2.0}]
rect metal3 $channel [expr {$rf_y - 2.0}] [expr {$rf_x + 0.5}] [expr {$rf_y + 2.0}]
label lna_out FreeSans 0.2um 0 0 0 c metal3

# ---------------------------------------------------------------- decoupling
# Four plates of cap_cmim between VREG (top plate) and VSS, in one row over
# both blocks. Bias lines pass under them in Metal3 and Metal4, which the
# VSS bottom plates shield.
set x [expr {$ring_width + 4.0}]
set plates {}
for {set index 0} {$index < 4} {incr index} {
    set box [device xcdec_$index cmim [list w=${cap_side}u l=${cap_side}u] $x $cap_row]
    lappend plates $box
    set x [expr {[lindex $box 2] + ($index == 1 ? $vreg_gap : $cap_gap)}]
}
set plates_left  [lindex $plates 0 0]
set plates_right [lindex $plates end 2]

# VSS: the bottom plates joined in Metal5 above the row and dropped onto
# the ring at both ends
set strap_low [expr {$cap_top + 1.0}]
rect metal5 $plates_left [expr {$cap_top - 1.0}] $plates_right [expr {$strap_low + 2.0}]
foreach box $plates {
    rect metal5 [lindex $box 0] [lindex $box 3] [lindex $box 2] [expr {$strap_low + 2.0}]
}
rect metal5 0.3 $strap_low $plates_left [expr {$strap_low + 2.0}]
stack 2 5 0.4 [expr {$strap_low - 6.0}] [expr {$ring_width - 0.4}] [expr {$strap_low + 1.9}]
rect metal5 0.3 [expr {$strap_low - 6.1}] $plates_left [expr {$strap_low + 2.0}]

# VREG: a TopMetal1 rail under the row, joined to each top plate, fed by the
# LNA's and the mixer's VREG lines and brought up between the middle plates
set rail_low  [expr {$cap_row - 6.0}]
set rail_high [expr {$cap_row - 2.0}]
set rail_right [expr {max($plates_right, [lindex [point $mixer VREG] 1] + 3.0)}]
rect metal6 $plates_left $rail_low $rail_right $rail_high
foreach box $plates {
    set centre [expr {([lindex $box 0] + [lindex $box 2]) / 2.0}]
    rect metal6 [expr {$centre - 10.0}] $rail_high [expr {$centre + 10.0}] [expr {$cap_row + 4.0}]
}
lassign [point $lna VREG] layer x y
rect metal4 [expr {$x - 2.0}] [expr {$y - 1.0}] [expr {$x + 2.0}] $rail_high
stack 4 6 [expr {$x - 1.9}] [expr {$rail_low + 0.6}] [expr {$x + 1.9}] [expr {$rail_high - 0.6}]
lassign [point $mixer VREG] layer x y
rect metal4 [expr {$x - 2.0}] [expr {$y - 1.0}] [expr {$x + 2.0}] $rail_high
stack 4 6 [expr {$x - 1.9}] [expr {$rail_low + 0.6}] [expr {$x + 1.9}] [expr {$rail_high - 0.6}]
set vreg_x [expr {[lindex $plates 1 2] + $vreg_gap / 2.0}]
rect metal6 [expr {$vreg_x - 2.0}] $rail_low [expr {$vreg_x + 2.0}] $height

# ---------------------------------------------------------------- bias lines
lassign [point $lna I_LNA1] layer x y
rect $layer [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] $height
set i_lna1 [list $layer $x]
lassign [point $lna I_LNA2] layer x y
rect $layer [expr {$x - 0.5}] [expr {$y - 1.0}] [expr {$x + 0.5}] $height
set i_lna2 [list $layer $x]
lassign [point $mixer I_MIX] layer x y
rect $layer [expr {$x - 0.75}] [expr {$y - 1.0}] [expr {$x + 0.75}] $height
set i_mix [list $layer $x]

# ---------------------------------------------------------------- edge ports
lassign [point $lna RF_E] layer x y
rect metal7 0 [expr {$y - 2.9}] [expr {$x + 1.0}] [expr {$y + 7.0}]
set rf_e [list $y]
lassign [point $lna RF_IN] layer x y
rect metal7 0 [expr {$y - 6.0}] [expr {$x + 1.0}] [expr {$y + 2.0}]
set rf_in [list $y]
lassign [point $mixer LO_IN] layer x y
rect metal6 [expr {$x - 2.0}] 0 [expr {$x + 2.0}] [expr {$y + 1.0}]
set lo_in [list $x]
foreach name {IF_P IF_N} {
    lassign [point $mixer $name] layer x y
    rect metal3 [expr {$x - 1.0}] [expr {$y - 1.75}] $width [expr {$y + 1.75}]
    set edge($name) $y
}

# ---------------------------------------------------------------- labels
# Ports on the core's edge, probed inner nets on their own metal
set top [expr {$height - 0.5}]
pin RF_IN  metal7 0.5 [lindex $rf_in 0]
pin RF_E   metal7 0.5 [lindex $rf_e 0]
pin LO_IN  metal6 [lindex $lo_in 0] 0.5
pin IF_P   metal3 [expr {$width - 0.5}] $edge(IF_P)
pin IF_N   metal3 [expr {$width - 0.5}] $edge(IF_N)
pin VREG   metal6 $vreg_x $top
pin I_LNA1 [lindex $i_lna1 0] [lindex $i_lna1 1] $top
pin I_LNA2 [lindex $i_lna2 0] [lindex $i_lna2 1] $top
pin I_MIX  [lindex $i_mix 0] [lindex $i_mix 1] $top
pin VSS    metal7 [expr {($vss_x1 + $vss_x2) / 2.0}] 0.5

foreach {name block key} {
    xlna_TIA_IN           lna   TIA_IN
    xlna_TIA_OUT          lna   TIA_OUT
    xlna_REPLICA_BASE     lna   REPLICA_BASE
    xlna_REPLICA_EMITTER  lna   REPLICA_EMITTER
    xlna_MIRROR_GATE      lna   MIRROR_GATE
    xlna_MIRROR_EMITTER_B lna   MIRROR_EMITTER_B
    xlna_MIRROR_EMITTER_C lna   MIRROR_EMITTER_C
    xmixer_tail           mixer tail
    xmixer_e4a            mixer e4a
    xmixer_e4b            mixer e4b
    xmixer_e4c            mixer e4c
    xmixer_er             mixer er
    xmixer_b5             mixer b5
    xmixer_b6             mixer b6
    xmixer_vb_lo          mixer vb_lo
    xmixer_base_r         mixer base_r
} {
    lassign [point [set $block] $key] layer x y
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name FreeSans 0.2um 0 0 0 c $layer
}

# ---------------------------------------------------------------- output
select top cell
puts "core: [format %.2f $width] x [format %.2f $height] um"
gds write build/layout/core.gds
quit -noprompt
