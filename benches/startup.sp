* startup: battery ramp, EN toggle, battery edges of 50 ns and 2 us, then a brown-out, with EN high

* ============================================================================
* startup.sp   settling, overshoot and device stress over power-up
* ============================================================================

.include ../netlist/gimlet_front.spice
.include dut.inc
.include board.inc

* ---------------------------------------------------------------- supplies
* Events are 40 us apart: battery ramp at 0, EN low at 40 us and high at
* 80 us, then the battery is removed for 9 us before each fresh connection,
* in 50 ns at 130 us and in 2 us at 180 us. At 225 us the battery sags to
* 1.5 V in 0.5 us, stays there 5 us and returns in 0.5 us, which puts the
* pass device in dropout with the loop still enabled. VREF stays up
* throughout, as a chip bandgap on another supply would.
vbat    vbat 0 dc {vdd} pwl(0 0 2u {vdd} 120u {vdd} 121u 0 130u 0 130.05u {vdd}
+                           170u {vdd} 171u 0 180u 0 182u {vdd}
+                           225u {vdd} 225.5u 1.5 230.5u 1.5 231u {vdd})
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
* 260 us at a 20 ns ceiling took 14,600 to 16,800 time points over the
* corners and batteries, under the 30,000 of one run. On the first 220 us,
* a 10 ns ceiling took 23,000 and moved no figure by more than 1.1 mV or
* 0.012 us at any corner or battery.
* The probe files add the terminals of every npn13G2, sg13_hv and sg13_lv
* device. KLU is safe here, because the run starts from a battery at 0 V
* and needs no operating point search.
.option klu
.save v(vreg) v(vbat) v(xdut.xbias.vr) v(xdut.xbias.ve) i(vbat) i(ven)
.control
tran 20n 260u 0 20n
let ptat_v = v(xdut.xbias.vr) - v(xdut.xbias.ve)
let vreg_v = v(vreg)
let vbat_v = v(vbat)
wrdata startup.dat vreg_v ptat_v vbat_v
meas tran ibat_standby avg i(vbat) from=70u to=80u
let ioff_ua = -1e6*ibat_standby
meas tran ien_enabled avg i(ven) from=30u to=40u
let en_current_ua = -1e6*ien_enabled
meas tran vreg_ramp_v max v(vreg) from=0 to=40u
meas tran vreg_enable_v max v(vreg) from=80u to=120u
meas tran vreg_fast_edge_v max v(vreg) from=130u to=170u
meas tran vreg_slow_edge_v max v(vreg) from=180u to=220u
meas tran vreg_brownout_v max v(vreg) from=225u to=260u
let vreg_peak_v = vecmax(v(vreg))
let time_points = length(time)
print ioff_ua en_current_ua vreg_ramp_v vreg_enable_v vreg_fast_edge_v vreg_slow_edge_v vreg_brownout_v vreg_peak_v time_points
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
