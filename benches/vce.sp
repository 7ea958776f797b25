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
* -50 and -30 dBm run as receive does, 5 IF periods after 28.27 ns of
* settling, about 5,900 time points each. The -10 dBm burst starts at eight
* onset phases 89.5 ps (an eighth of an LO period) apart, 20 ns into its run
* after the operating point, and each run stops at 30.7 ns, 10 ns after
* onset and past its peak at about 3 ns, in about 3,800 time points. The
* IF common mode's recovery over the next few hundred ns is recorded by
* make overload-recovery.
.save v(if_p) v(if_n)
.control
tran 9.5p 56.21n 0 9.5p
let if_diff = v(if_p) - v(if_n)
wrdata vce_small.dat if_diff
destroy all

alterparam prf_dbm = -30
reset
tran 9.5p 56.21n 0 9.5p
let if_diff = v(if_p) - v(if_n)
wrdata vce.dat if_diff
let time_points = length(time)
set nominal = $curplot

alterparam prf_dbm = -10
set stress_plots = ( )
foreach onset 20.0000e-9 20.0895e-9 20.1790e-9 20.2685e-9 20.3581e-9 20.4476e-9 20.5371e-9 20.6266e-9
  alterparam rf_onset = $onset
  reset
  tran 9.5p 30.7n 0 9.5p
  let time_points = length(time)
  let onset_ns = $onset*1e9
  set stress_plots = ( $stress_plots $curplot )
end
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
meas tran q4_vce_a_min min q4_vce_a from=28.27n to=56.21n
meas tran q4_vce_b_min min q4_vce_b from=28.27n to=56.21n
meas tran q4_vce_c_min min q4_vce_c from=28.27n to=56.21n
meas tran q4_vbc_max_v max q4_vbc from=28.27n to=56.21n
meas tran q5_vbc_max_v max q5_vbc from=28.27n to=56.21n
meas tran q6_vbc_max_v max q6_vbc from=28.27n to=56.21n
let q4_vce_min_v = q4_vce_a_min
if q4_vce_b_min < q4_vce_min_v
  let q4_vce_min_v = q4_vce_b_min
end
if q4_vce_c_min < q4_vce_min_v
  let q4_vce_min_v = q4_vce_c_min
end
.endc

* ---------------------------------------------------------------- stress at -10 dBm
.include ../build/bench/plot_probes.spice
.control
setplot $nominal
let vce_overload_v = 0
let lv_overload_v = 0
let hv_overload_v = 0
let overload_points = 0
let overload_onset_ns = 0
foreach stress_plot $stress_plots
  let burst_onset_ns = {$stress_plot}.onset_ns
  let burst_vce_v = {$stress_plot}.vce_probe_max
  let burst_lv_v = {$stress_plot}.lv_probe_max
  let burst_hv_v = {$stress_plot}.hv_probe_max
  let burst_points = {$stress_plot}.time_points
  print burst_onset_ns burst_vce_v
  if burst_vce_v > vce_overload_v
    let vce_overload_v = burst_vce_v
    let overload_onset_ns = burst_onset_ns
  end
  if burst_lv_v > lv_overload_v
    let lv_overload_v = burst_lv_v
  end
  if burst_hv_v > hv_overload_v
    let hv_overload_v = burst_hv_v
  end
  if burst_points > overload_points
    let overload_points = burst_points
  end
end
let lv_both = vector(2)
let lv_both[0] = lv_probe_max
let lv_both[1] = lv_overload_v
let lv_stress_v = vecmax(lv_both)
let hv_both = vector(2)
let hv_both[0] = hv_probe_max
let hv_both[1] = hv_overload_v
let hv_stress_v = vecmax(hv_both)
let nominal_points = time_points
print vce_max_v vce_overload_v overload_onset_ns lv_stress_v hv_stress_v
print q4_vce_min_v q4_vbc_max_v q5_vbc_max_v q6_vbc_max_v
print nominal_points overload_points
.endc
.end
