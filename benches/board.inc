* ============================================================================
* board.inc   board, pads and loads around gimlet_front
* ============================================================================

* ---------------------------------------------------------------- tolerances
* Board-part values as fractions of nominal, swept by make board-tolerance
.param lb_scale = 1
.param le_scale = 1
.param choke_scale = 1

* ---------------------------------------------------------------- RF input
* rf_emf is driven by the bench. The source resistor is noiseless, so the
* noise figure can refer the source to 290 K whatever the corner's temperature.
rrf_source rf_emf rf_port 50 noisy=0
crf_block  rf_port rf_block 100p
lbase      rf_block lbase_mid {10n*lb_scale}
rlbase     lbase_mid rf_in 3.3
cpad_rf    rf_in 0 100f
lemitter   rf_e lemitter_mid {1n*le_scale}
rlemitter  lemitter_mid 0 0.33
cpad_e     rf_e 0 100f

* ---------------------------------------------------------------- LO
* lo_emf is driven by the bench
rlo_source lo_emf lo_in 50
cpad_lo    lo_in 0 100f

* ---------------------------------------------------------------- IF load
rif        if_p if_n 250
lchoke_p   vreg choke_p {10u*choke_scale}
rchoke_p   choke_p if_p 2
rshunt_p   vreg if_p 340k
lchoke_n   vreg choke_n {10u*choke_scale}
rchoke_n   choke_n if_n 2
rshunt_n   vreg if_n 340k
cif_p      if_p 0 0.5p
cif_n      if_n 0 0.5p
cpad_if_p  if_p 0 100f
cpad_if_n  if_n 0 100f
