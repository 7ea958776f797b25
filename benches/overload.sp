* overload: a -10 dBm RF burst held for 480 ns, the IF common mode's recovery

* ============================================================================
* overload.sp   switching-pair V_CE over a long -10 dBm burst
* ============================================================================

.include ../netlist/gimlet_front.spice
.include dut.inc
.include board.inc
.include supplies.inc

* ---------------------------------------------------------------- stimulus
* -10 dBm available from 50 Ohm, on at 20 ns as in vce's first onset phase
.param vrf_emf = {2*sqrt(2*50*1e-3*pwr(10, -10/10))}
vrf rf_emf 0 dc 0 sin(0 {vrf_emf} 1575.42e6 20n)
vlo lo_emf 0 dc 0 sin(0 0.4477 1396.42e6)

* ---------------------------------------------------------------- analysis
* About 80,000 time points, past the 30,000 of a CI run, so this is a
* record outside CI.
.save v(if_p) v(if_n) v(xdut.xcore.xmixer_tail)
.control
tran 9.5p 500n 0 9.5p
let q5_vce = v(if_p) - v(xdut.xcore.xmixer_tail)
let q6_vce = v(if_n) - v(xdut.xcore.xmixer_tail)
let if_cm = (v(if_p) + v(if_n))/2
wrdata overload.dat q5_vce q6_vce if_cm
let time_points = length(time)
print time_points
.endc
.include ../build/bench/vce_probes.spice
.include ../build/bench/lv_probes.spice
.include ../build/bench/stress_probes.spice
.control
let vce_run_max_v = vce_probe_max
let lv_run_max_v = lv_probe_max
let hv_run_max_v = hv_probe_max
print vce_run_max_v lv_run_max_v hv_run_max_v
.endc
.end
