* ldo_loop: regulator loop gain at 15 and 1.5 mA, a load step between them, and dropout

* ============================================================================
* ldo_loop.sp   Tian probe between VREG and the divider's sense input
* ============================================================================

* ---------------------------------------------------------------- blocks
xbias vbat_in 0 en trim0 trim1 trim2 i_lna1 i_lna2 i_mix i_ea bias_ok ptat_bias
xreg  vbat_in 0 vref i_ea bias_ok sense vreg regulator
.include supplies.inc

* ---------------------------------------------------------------- dropout
* The battery seen by the blocks falls from {vdd} to 1.6 V after 110 us.
vdrop vbat vbat_in dc 0 pwl(0 0 110u 0 200u {vdd-1.6})

* ---------------------------------------------------------------- core stand-in
* The core's replicas take the bias outputs and its 20 pF of cap_cmim sit on VREG.
xq_lna1 i_lna1 i_lna1 0 0 npn13G2 Nx=1
xq_lna2 i_lna2 i_lna2 0 0 npn13G2 Nx=1
xq_mix  i_mix  i_mix  0 0 npn13G2 Nx=1
xcdec   vreg 0 cap_cmim w=57.7e-6 l=57.7e-6 m=4

* ---------------------------------------------------------------- load
* 93.3 Ohm draws the rated 15 mA from 1.4 V, and 933 Ohm one tenth of it
rload vreg 0 93.3
iload vreg 0 dc 0 pwl(0 0 20u 0 21u 13.5m 60u 13.5m 61u 0 100u 0 101u 13.5m)

* ---------------------------------------------------------------- probe
vprobe sense vreg dc 0 ac 1
iprobe 0 vreg dc 0 ac 0

* ---------------------------------------------------------------- analysis
.save v(vreg) v(sense) v(vbat_in) i(vprobe)
.control
let point = 0
foreach load full tenth
  if point > 0
    alter rload = 933
  end
  alter vprobe ac = 1
  alter iprobe ac = 0
  ac dec 40 1e3 1e9
  let out_re = real(v(vreg))
  let out_im = imag(v(vreg))
  let sense_re = real(v(sense))
  let sense_im = imag(v(sense))
  wrdata loop_{$load}_v.dat out_re out_im sense_re sense_im
  alter vprobe ac = 0
  alter iprobe ac = 1
  ac dec 40 1e3 1e9
  let probe_re = real(i(vprobe))
  let probe_im = imag(i(vprobe))
  wrdata loop_{$load}_i.dat probe_re probe_im
  let point = point + 1
end

* load step between one-tenth and full load, then the battery ramp at full
* load. 200 us at a 10 ns ceiling is about 20,000 time points, under the
* budget of 30,000 for one run.
tran 10n 200u 0 10n
meas tran vreg_before avg v(vreg) from=15u to=20u
meas tran vreg_low min v(vreg) from=20u to=40u
meas tran vreg_high max v(vreg) from=60u to=80u
let step_droop_mv = 1000*(vreg_before - vreg_low)
let step_overshoot_mv = 1000*(vreg_high - vreg_before)
print step_droop_mv step_overshoot_mv

* dropout: the battery at which VREG has fallen 2 % from its value at full
* load, less VREG there
meas tran vreg_loaded avg v(vreg) from=105u to=110u
let vreg_edge = 0.98*vreg_loaded
meas tran vbat_edge find v(vbat_in) when v(vreg)=vreg_edge fall=1 td=110u
let dropout_v = vbat_edge - vreg_edge
print vreg_loaded dropout_v
.endc
.end
