* p1db_sweep: whole macro converting RF from -50 to -18 dBm to the 179 MHz IF

* ============================================================================
* p1db_sweep.sp   conversion gain against RF power on transistors
* ============================================================================

.include ../netlist/gimlet_front.spice
.include dut.inc
.include board.inc
.include supplies.inc

* ---------------------------------------------------------------- stimulus
* peak EMF available from 50 Ohm, and the LO of the receive bench
.param prf_dbm = -50
.param vrf_emf = {2*sqrt(2*50*1e-3*pwr(10, prf_dbm/10))}
vrf rf_emf 0 dc 0 sin(0 {vrf_emf} 1575.42e6)
vlo lo_emf 0 dc 0 sin(0 0.4477 1396.42e6)

* ---------------------------------------------------------------- analysis
* Each power is a receive transient of its own, with the receive window.
.save v(if_p) v(if_n)
.control
foreach power -50 -40 -35 -32 -30 -27 -24 -21 -18
  alterparam prf_dbm = $power
  reset
  tran 9.5p 56.21n 0 9.5p
  let if_diff = v(if_p) - v(if_n)
  wrdata sweep_{$power}.dat if_diff
  destroy all
end
.endc
.end
