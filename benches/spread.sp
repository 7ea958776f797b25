* spread: conversion gain over battery and temperature at one process corner

* ============================================================================
* spread.sp   receive runs at 2.4, 3.0, 3.6 V and -40, 27, 85 C
* ============================================================================

.include ../netlist/gimlet_front.spice
.include dut.inc
.include board.inc
.include supplies.inc

* ---------------------------------------------------------------- stimulus
.param prf_dbm = -50
.param vrf_emf = {2*sqrt(2*50*1e-3*pwr(10, prf_dbm/10))}
vrf rf_emf 0 dc 0 sin(0 {vrf_emf} 1575.42e6)
vlo lo_emf 0 dc 0 sin(0 0.4477 1396.42e6)

* ---------------------------------------------------------------- sweep
* The corner's process stays; battery and temperature step through the grid.
* Each run is the receive bench's, 5 IF periods after 28.27 ns of settling.
* The battery current bounds the load on VREG from above.
.save v(if_p) v(if_n) i(vbat)
.control
let point = 0
foreach celsius -40 27 85
  foreach battery 2.4 3.0 3.6
    option temp = $celsius
    alter vbat dc = $battery
    tran 9.5p 56.21n 0 9.5p
    let if_diff = v(if_p) - v(if_n)
    wrdata spread_{$&point}.dat if_diff
    meas tran ibat_avg avg i(vbat) from=28.27n to=56.21n
    let ibat_ma = -1000*ibat_avg
    print ibat_ma
    let point = point + 1
    destroy all
  end
end
.endc
.end
