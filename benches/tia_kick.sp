* tia_kick: current kick into the TIA input, which must decay

* ============================================================================
* tia_kick.sp   kick response of the LNA's transimpedance stage
* ============================================================================

.include ../netlist/gimlet_front.spice
.include dut.inc
.include board.inc
.include supplies.inc

* ---------------------------------------------------------------- stimulus
* 20 uA for 100 ps into the TIA's summing node moves its output by about
* 1 mV, well inside the small-signal range.
vrf   rf_emf 0 dc 0
vlo   lo_emf 0 dc 0
ikick 0 xdut.xcore.xlna_tia_in dc 0 pwl(0 0 2n 0 2.02n 20u 2.1n 20u 2.12n 0)

* ---------------------------------------------------------------- analysis
.save v(xdut.xcore.xlna_tia_out)
.control
tran 2p 12n 0 2p
let tia_out = v(xdut.xcore.xlna_tia_out)
wrdata tia_kick.dat tia_out
.endc
.end
