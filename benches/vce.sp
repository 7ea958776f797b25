* vce: collector-emitter voltage of every npn13G2 with RF at -30 dBm and at the -10 dBm maximum

* ============================================================================
* vce.sp   device stress, compression and headroom at -50, -30 and -10 dBm
* ============================================================================

.include ../netlist/gimlet_front.spice
.include dut.inc
.include board.inc
.include supplies.inc

* ---------------------------------------------------------------- stimulus
* peak EMF available from 50 Ohm, -50 dBm first, then -30 dBm, then a
* -10 dBm burst that starts at rf_onset
.param prf_dbm  = -50
.param rf_onset = 0
.param vrf_emf  = {2*sqrt(2*50*1e-3*pwr(10, prf_dbm/10))}
vrf rf_emf 0 dc 0 sin(0 {vrf_emf} 1575.42e6 {rf_onset})
vlo lo_emf 0 dc 0 sin(0 0.4477 1396.42e6)

* ---------------------------------------------------------------- analysis
* Time points: 14,737 at -50 and -30 dBm and about 25,000 for the burst
* (15,790 at the step limit, the rest while it overdrives Q4), each under
* 30,000. The burst starts 20 ns into its run, after the operating point, so
* its onset overshoot is inside the window.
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
let time_points = length(time)
set nominal = $curplot

alterparam prf_dbm = -10
alterparam rf_onset = 20n
reset
tran 9.5p 150n 0 9.5p
let time_points = length(time)
set overload = $curplot
setplot $nominal
.endc

* ---------------------------------------------------------------- stress at -30 dBm
* The probe files add the terminals of every npn13G2, sg13_hv and sg13_lv
* device and leave each largest stress in the current plot.
.include ../build/bench/vce_probes.spice
.include ../build/bench/lv_probes.spice
.include ../build/bench/stress_probes.spice
.control
let vce_max_v = vce_probe_max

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
setplot $overload
.endc

* ---------------------------------------------------------------- stress at -10 dBm
.include ../build/bench/vce_probes.spice
.include ../build/bench/lv_probes.spice
.include ../build/bench/stress_probes.spice
.control
let vce_overload_v = vce_probe_max
let overload_points = time_points
let lv_both = vector(2)
let lv_both[0] = {$nominal}.lv_probe_max
let lv_both[1] = lv_probe_max
let lv_stress_v = vecmax(lv_both)
let hv_both = vector(2)
let hv_both[0] = {$nominal}.hv_probe_max
let hv_both[1] = hv_probe_max
let hv_stress_v = vecmax(hv_both)
let vce_max_v = {$nominal}.vce_max_v
let q4_vce_min_v = {$nominal}.q4_vce_min_v
let q4_vbc_max_v = {$nominal}.q4_vbc_max_v
let q5_vbc_max_v = {$nominal}.q5_vbc_max_v
let q6_vbc_max_v = {$nominal}.q6_vbc_max_v
let nominal_points = {$nominal}.time_points
print vce_max_v vce_overload_v lv_stress_v hv_stress_v
print q4_vce_min_v q4_vbc_max_v q5_vbc_max_v q6_vbc_max_v
print nominal_points overload_points
.endc
.end
