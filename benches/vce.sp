* vce: collector-emitter voltage of every npn13G2 with RF at -30 dBm

* ============================================================================
* vce.sp   largest VCE, compression and headroom at -50 and -30 dBm
* ============================================================================

.include ../netlist/gimlet_front.spice
.include dut.inc
.include board.inc
.include supplies.inc

* ---------------------------------------------------------------- stimulus
* peak EMF available from 50 Ohm, -50 dBm first and then -30 dBm
.param prf_dbm = -50
.param vrf_emf = {2*sqrt(2*50*1e-3*pwr(10, prf_dbm/10))}
vrf rf_emf 0 dc 0 sin(0 {vrf_emf} 1575.42e6)
vlo lo_emf 0 dc 0 sin(0 0.4477 1396.42e6)

* ---------------------------------------------------------------- analysis
* The probe files add the terminals of every npn13G2 and sg13_lv device.
.save v(if_p) v(if_n)
.control
tran 9.5p 140n 0 9.5p
let if_diff = v(if_p) - v(if_n)
wrdata vce_small.dat if_diff
destroy all
alterparam prf_dbm = -30
reset
tran 9.5p 140n 0 9.5p
let if_diff = v(if_p) - v(if_n)
wrdata vce.dat if_diff
.endc
.include ../build/bench/vce_probes.spice
.include ../build/bench/lv_probes.spice
.control
let vce_max_v = vce_probe_max
let lv_stress_v = lv_probe_max

* Q4 and switching-pair headroom over the receive window
let q4_vce_a = v(xdut.xcore.xmixer_tail) - v(xdut.xcore.xmixer_e4a)
let q4_vce_b = v(xdut.xcore.xmixer_tail) - v(xdut.xcore.xmixer_e4b)
let q4_vce_c = v(xdut.xcore.xmixer_tail) - v(xdut.xcore.xmixer_e4c)
let q4_vbc = v(xdut.xcore.lna_out) - v(xdut.xcore.xmixer_tail)
let q5_vbc = v(xdut.xcore.xmixer_b5) - v(if_p)
let q6_vbc = v(xdut.xcore.xmixer_b6) - v(if_n)
meas tran q4_vce_a_min min q4_vce_a from=28.27n to=140n
meas tran q4_vce_b_min min q4_vce_b from=28.27n to=140n
meas tran q4_vce_c_min min q4_vce_c from=28.27n to=140n
meas tran q4_vbc_max_v max q4_vbc from=28.27n to=140n
meas tran q5_vbc_max_v max q5_vbc from=28.27n to=140n
meas tran q6_vbc_max_v max q6_vbc from=28.27n to=140n
let q4_vce_min_v = q4_vce_a_min
if q4_vce_b_min < q4_vce_min_v
  let q4_vce_min_v = q4_vce_b_min
end
if q4_vce_c_min < q4_vce_min_v
  let q4_vce_min_v = q4_vce_c_min
end
print vce_max_v lv_stress_v q4_vce_min_v q4_vbc_max_v q5_vbc_max_v q6_vbc_max_v
.endc
.end
