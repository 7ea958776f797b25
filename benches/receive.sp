* receive: whole macro converting RF at -50 dBm to the 179 MHz IF

* ============================================================================
* receive.sp   conversion gain, supply current and IF bias
* ============================================================================

.include ../netlist/gimlet_front.spice
.include dut.inc
.include board.inc
.include supplies.inc

* ---------------------------------------------------------------- RF tone
* peak EMF of -50 dBm available from 50 Ohm
.param prf_dbm = -50
.param vrf_emf = {2*sqrt(2*50*1e-3*pwr(10, prf_dbm/10))}
vrf rf_emf 0 dc 0 sin(0 {vrf_emf} 1575.42e6)

* ---------------------------------------------------------------- LO
* peak EMF of -3 dBm available from 50 Ohm
vlo lo_emf 0 dc 0 sin(0 0.4477 1396.42e6)

* ---------------------------------------------------------------- analysis
* The window is 5 IF periods (27.93 ns) after 28.27 ns of settling, a
* common period of every LO and RF product to 0.006 cycles. At a 9.5 ps
* step cap the run is about 5,900 time points.
* The default Sparse solver stays. Under KLU the operating point failed in
* one run in four to one in seven over the corners and mismatch samples.
.save v(if_p) v(if_n) v(vreg) i(vbat) v(rf_port)
.control
tran 9.5p 56.21n 0 9.5p
meas tran ibat avg i(vbat) from=28.27n to=56.21n
meas tran if_p_avg avg v(if_p) from=28.27n to=56.21n
meas tran if_n_avg avg v(if_n) from=28.27n to=56.21n
meas tran vreg_avg avg v(vreg) from=28.27n to=56.21n
let idd_ma = -1000*ibat
let if_dc_v = (if_p_avg + if_n_avg)/2
let vreg_v = vreg_avg
let time_points = length(time)
print idd_ma if_dc_v vreg_v time_points
let if_diff = v(if_p) - v(if_n)
wrdata receive.dat if_diff
.endc
.end
