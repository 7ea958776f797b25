* dvbe_loop: loop gain of the opened loop by a Tian probe

* ============================================================================
* dvbe_loop.sp   Tian probe in the schematic copy
* ============================================================================

.include ../build/bench/cut_dvbe.spice
xdut vbat 0 vref en trim2 trim1 trim0 rf_in rf_e lo_in if_p if_n vreg sense drive gimlet_front_dvbe
.include board.inc
.include supplies.inc

* ---------------------------------------------------------------- stimulus
vrf rf_emf 0 dc 0
vlo lo_emf 0 dc 0

* ---------------------------------------------------------------- probe
vprobe sense drive dc 0 ac 1
iprobe 0 drive dc 0 ac 0

* ---------------------------------------------------------------- analysis
.save v(sense) v(drive) i(vprobe)
.control
alter vprobe ac = 1
alter iprobe ac = 0
ac dec 40 1e4 1e11
let out_re = real(v(drive))
let out_im = imag(v(drive))
let sense_re = real(v(sense))
let sense_im = imag(v(sense))
wrdata loop_v.dat out_re out_im sense_re sense_im
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 1e4 1e11
let probe_re = real(i(vprobe))
let probe_im = imag(i(vprobe))
wrdata loop_i.dat probe_re probe_im
.endc
.end
