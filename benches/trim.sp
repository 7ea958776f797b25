* trim: whole macro converting RF at -50 dBm to the 179 MHz IF at one trim code

* ============================================================================
* trim.sp   receive with TRIM2..TRIM0 set from trim_code
* ============================================================================

.include ../netlist/gimlet_front.spice
.include dut.inc
.include board.inc

* ---------------------------------------------------------------- supplies
* As supplies.inc, with each trim pin at 1.2 V where its bit of trim_code is set
.param trim_code = 4
.param trim2_v = {1.2*floor(trim_code/4)}
.param trim1_v = {1.2*(floor(trim_code/2) - 2*floor(trim_code/4))}
.param trim0_v = {1.2*(trim_code - 2*floor(trim_code/2))}
vbat    vbat 0 {vdd}
vvref   vref_source 0 {vref}
rvref   vref_source vref 10k
ven     en_source 0 1.2
ren     en_source en 1k
vtrim2  trim2_source 0 {trim2_v}
rtrim2  trim2_source trim2 1k
vtrim1  trim1_source 0 {trim1_v}
rtrim1  trim1_source trim1 1k
vtrim0  trim0_source 0 {trim0_v}
rtrim0  trim0_source trim0 1k

* ---------------------------------------------------------------- stimulus
.param prf_dbm = -50
.param vrf_emf = {2*sqrt(2*50*1e-3*pwr(10, prf_dbm/10))}
vrf rf_emf 0 dc 0 sin(0 {vrf_emf} 1575.42e6)
vlo lo_emf 0 dc 0 sin(0 0.4477 1396.42e6)

* ---------------------------------------------------------------- analysis
* The receive bench's window and step
.save v(if_p) v(if_n) v(vreg) i(vbat) v(trim2) v(trim1) v(trim0)
.control
tran 9.5p 56.21n 0 9.5p
meas tran ibat avg i(vbat) from=28.27n to=56.21n
let idd_ma = -1000*ibat
let trim_read = 4*(v(trim2)[0] gt 0.6) + 2*(v(trim1)[0] gt 0.6) + (v(trim0)[0] gt 0.6)
print idd_ma trim_read
let if_diff = v(if_p) - v(if_n)
wrdata receive.dat if_diff
.endc
.end
