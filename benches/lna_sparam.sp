* lna_sparam: input match, pad-plane stability and image gain of the LNA

* ============================================================================
* lna_sparam.sp   S11 through the base inductor and at the RF_IN pad
* ============================================================================

.include ../netlist/gimlet_front.spice
.include dut.inc
.include board.inc
.include supplies.inc

* ---------------------------------------------------------------- board port
vrf rf_emf 0 dc 0 ac 1
vlo lo_emf 0 dc 0

* ---------------------------------------------------------------- pad-plane copy
* A second macro with its own supplies, driven by a current into the RF_IN pad
* with the bond wire and pads in place. Its input impedance gives S11 at the pad.
xpad vbat_pad 0 vref_pad en_pad trim2_pad trim1_pad trim0_pad pad_rf_in pad_rf_e pad_lo_in pad_if_p pad_if_n pad_vreg gimlet_front
vbat_pad   vbat_pad 0 {vdd}
vvref_pad  vref_pad_source 0 {vref}
rvref_pad  vref_pad_source vref_pad 10k
ven_pad    en_pad_source 0 1.2
ren_pad    en_pad_source en_pad 1k
vtrim2_pad trim2_pad_source 0 1.2
rtrim2_pad trim2_pad_source trim2_pad 1k
rtrim1_pad trim1_pad 0 1k
rtrim0_pad trim0_pad 0 1k
iport      0 pad_rf_in dc 0 ac 1
cpad_rf2   pad_rf_in 0 100f
lemitter2  pad_rf_e pad_lemitter_mid {1n*le_scale}
rlemitter2 pad_lemitter_mid 0 0.33
cpad_e2    pad_rf_e 0 100f
rlo2       pad_lo_in 0 50
cpad_lo2   pad_lo_in 0 100f
rif2       pad_if_p pad_if_n 250
lchoke_p2  pad_vreg pad_choke_p {10u*choke_scale}
rchoke_p2  pad_choke_p pad_if_p 2
lchoke_n2  pad_vreg pad_choke_n {10u*choke_scale}
rchoke_n2  pad_choke_n pad_if_n 2
cif_p2     pad_if_p 0 0.6p
cif_n2     pad_if_n 0 0.6p

* ---------------------------------------------------------------- analysis
.save v(rf_port) v(xdut.xcore.lna_out) v(pad_rf_in)
.control
ac lin 401 1e9 2e9
let port_re = real(v(rf_port))
let port_im = imag(v(rf_port))
let out_re = real(v(xdut.xcore.lna_out))
let out_im = imag(v(xdut.xcore.lna_out))
wrdata sparam_board.dat port_re port_im out_re out_im
ac dec 200 1e8 2e10
let z_re = real(v(pad_rf_in))
let z_im = imag(v(pad_rf_in))
wrdata sparam_pad.dat z_re z_im
.endc
.end
