* startup: battery ramp from 0 V, then EN low and high again

* ============================================================================
* startup.sp   settling, overshoot and device stress over power-up
* ============================================================================

.include ../netlist/gimlet_front.spice
.include dut.inc
.include board.inc

* ---------------------------------------------------------------- supplies
* The transient starts from a dead battery. Events are 40 us apart.
vbat    vbat 0 dc {vdd} pwl(0 0 2u {vdd})
vvref   vref_source 0 {vref}
rvref   vref_source vref 10k
ven     en_source 0 dc 1.2 pwl(0 1.2 40u 1.2 40.001u 0 80u 0 80.001u 1.2)
ren     en_source en 1k
vtrim2  trim2_source 0 1.2
rtrim2  trim2_source trim2 1k
rtrim1  trim1 0 1k
rtrim0  trim0 0 1k
vrf     rf_emf 0 dc 0
vlo     lo_emf 0 dc 0

* ---------------------------------------------------------------- analysis
* The probe files add the terminals of every npn13G2, sg13_hv and sg13_lv device.
.save v(vreg) v(xdut.xbias.vr) v(xdut.xbias.ve) i(vbat) i(ven)
.control
tran 10n 120u 0 10n
let ptat_v = v(xdut.xbias.vr) - v(xdut.xbias.ve)
let vreg_v = v(vreg)
wrdata startup.dat vreg_v ptat_v
meas tran ibat_standby avg i(vbat) from=70u to=80u
let ioff_ua = -1e6*ibat_standby
meas tran ien_enabled avg i(ven) from=30u to=40u
let en_current_ua = -1e6*ien_enabled
let vreg_peak_v = vecmax(v(vreg))
let time_points = length(time)
print ioff_ua en_current_ua vreg_peak_v time_points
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
