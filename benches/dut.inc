* ============================================================================
* dut.inc   the macro on the board
* ============================================================================

xdut vbat 0 vref en trim2 trim1 trim0 rf_in rf_e lo_in if_p if_n vreg gimlet_front
