* lna_noise: LNA noise figure at 1575.42 MHz with the mixer as its load

* ============================================================================
* lna_noise.sp   .noise at the LNA output, source referred to 290 K
* ============================================================================

.include ../netlist/gimlet_front.spice
.include dut.inc
.include board.inc
.include supplies.inc

* ---------------------------------------------------------------- stimulus
* The LO rests at its bias, so the switching pair sits in one frozen state.
vrf rf_emf 0 dc 0 ac 1
vlo lo_emf 0 dc 0

* ---------------------------------------------------------------- analysis
.control
noise v(xdut.xcore.lna_out) vrf lin 1 1575.42e6 1575.42e6
let inoise_v = inoise_spectrum
let onoise_v = onoise_spectrum
print inoise_v onoise_v
noise v(xdut.xcore.lna_out) vrf lin 33 1.2e9 2.0e9
* The sweep leaves its integrated plot current. Its spectrum is noise2,
* because the one-point run above makes no integrated plot.
setplot noise2
let sweep_inoise_v = inoise_spectrum
wrdata lna_noise_sweep.dat sweep_inoise_v
.endc
.end
