* standby: operating point with EN low, every device's terminal voltages

* ============================================================================
* standby.sp   device ratings at the standby operating point
* ============================================================================

.include ../netlist/gimlet_front.spice
.include dut.inc
.include board.inc

* ---------------------------------------------------------------- supplies
vbat    vbat 0 {vdd}
vvref   vref_source 0 {vref}
rvref   vref_source vref 10k
ven     en_source 0 0
ren     en_source en 1k
vtrim2  trim2_source 0 1.2
rtrim2  trim2_source trim2 1k
rtrim1  trim1 0 1k
rtrim0  trim0 0 1k
vrf     rf_emf 0 dc 0
vlo     lo_emf 0 dc 0

* ---------------------------------------------------------------- analysis
* The start-up bench reaches standby from a battery at 0 V, where the
* charge on each node between two off devices comes from the ramp. A
* battery held for long leaves those nodes where leakage puts them, which
* only the operating point shows.
.save i(vbat)
.control
op
let ioff_ua = -1e6*i(vbat)
print ioff_ua
.endc
.include ../build/bench/vce_probes.spice
.include ../build/bench/stress_probes.spice
.include ../build/bench/lv_probes.spice
.control
let vce_peak_v = vce_probe_max
let hv_stress_v = hv_probe_max
let lv_stress_v = lv_probe_max
print vce_peak_v hv_stress_v lv_stress_v
.endc
.end
