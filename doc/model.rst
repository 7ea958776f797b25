.. ============================================================================
.. model.rst   error-budget model of gain, noise and compression
.. ============================================================================

Error-budget model
==================

1 Model
-------

The error-budget model in ``model/`` cascades the LNA and the mixer. Its
parameters come from short block simulations that the model bench runs at the
corner being judged, and its conversion gain is compared with one whole-circuit
receive run at the same corner. No parameter is typed in or carried over from
another corner or from an earlier run. Each function of ``model/budget.py``
computes one of the equations below (voltage gains as ratios, powers in watts).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Function
     - Equation
   * - ``gain_cascade``
     - G = G_lna G_mix
   * - ``image_power_ratio``
     - G_im / G_sig = \|A_lna(1217.42 MHz) / A_lna(1575.42 MHz)\|²
   * - ``available_power_gain``
     - G_lna,P = (\|V_th\|² / 8 Re Z_out) / (\|E\|² / 8 R_s)
   * - ``second_stage_noise_factor``
     - F_mix = 1 + (F_chain - F_lna) G_lna,P, in each frozen switching state
   * - ``frozen_state_average``
     - F_bb = (F_mix,low + F_mix,high) / 2
   * - ``hard_switching_dsb_factor``
     - F_mix,DSB = (π² / 8) F_bb
   * - ``ssb_noise_factor``
     - F_ssb = (F_lna + (F_mix,DSB - 1) / G_lna,P) (1 + G_im / G_sig)
   * - ``p1db_cascade``
     - 1 / P1dB = 1 / P1dB_lna + G_lna,P / P1dB_mix

2 Block simulations
-------------------

The model bench (``python3 -m model.bench``, the command bench ``model`` of
``signoff/gimlet_front.toml``) simulates the cells ptat_bias, regulator and
core that signoff hands it, with the core and the regulator extracted from
their layouts. Every deck holds the whole macro with the board parts of
``benches/board.inc`` and the supplies of ``benches/supplies.inc``, so each
block sees its real source and load. Each deck is one ngspice process on one
thread. lna_ac runs first, because the mixer sweep takes its drive from it.
The three sweep decks and the receive deck then run side by side, each in
its own folder under the run's, and frozen runs last, because it takes the
LO extremes from the mixer sweep. The decks are listed below.

.. list-table::
   :header-rows: 1
   :widths: 15 40 45

   * - Deck
     - Analysis
     - Parameters
   * - lna_ac
     - AC at 1217.42 and 1575.42 MHz with the LO at rest, driven once from the
       RF port and once by a current into lna_out, and .noise at lna_out
     - G_lna at the signal and the image, Z_out, V_th, G_lna,P, F_lna
   * - lna_sweep
     - nine transients of the LNA from the RF port with the LO at rest, each
       measured over 12 RF periods after 12 ns
     - P1dB_lna
   * - mixer_sweep_low, mixer_sweep_high
     - eight transients of the mixer with the LO applied and a current into
       lna_out, four in each deck, each measured over 5 IF periods after
       20 ns
     - G_mix, P1dB_mix, the LO extremes at Q5's base
   * - frozen
     - .noise at 1575.42 MHz at the IF pins and at lna_out, with the
       switching pair held at each LO extreme
     - F_mix,low and F_mix,high
   * - receive
     - the deck of ``benches/receive.sp`` as it stands
     - the transistor gain that the model is compared with

G_lna is the voltage gain from the available source voltage (half the source
EMF) to lna_out with the mixer as load. The lna_ac deck copies the netlist with
a 0 V source between the LNA's coupling capacitor and lna_out, so that the
current that the LNA delivers is known. Z_out and V_th then follow from the two
drives, and G_lna,P is the available power gain. The noise source of the RF
port is noiseless, so the noise factors refer it to 290 K whatever the corner's
temperature.

The mixer is driven by a 1575.42 MHz current into lna_out, with the LNA at rest
in place as its source impedance. Each current is the LNA's short-circuit
output current at an RF port power of -50, -40, -35, -32, -30, -27, -24 and
-21 dBm, so the mixer's P1dB comes out referred to the RF port and is
converted to its own input by G_lna,P. G_mix is the ratio of the differential
IF tone at 179 MHz to the tone at lna_out at -50 dBm, the receive bench's
power. The LNA is swept at -45, -40, -35, -32, -30, -27, -24, -21 and
-18 dBm. Each input P1dB is the power at which the gain first lies 1 dB below
its value at the lowest power, read from a monotone cubic through the
points. A sweep that does not compress by 1 dB fails the bench, and so does
a crossing between two points more than 3 dB apart, whose error names the
interval as the only bound the sweep gives. On a soft limiter whose true
P1dB is -29.87 dBm the model's points give it within 0.15 dB (model tests).

3 Mixer noise estimate
----------------------

ngspice has no periodic noise analysis, so the mixer's noise is an estimate
from .noise on its two frozen switching states. The LO is AC-coupled to Q5's
base through C_LO, so the LO source cannot hold the pair at DC. The frozen
deck therefore sets Q5's base to each extreme that it reaches in the mixer's
-50 dBm transient, relative to VB_LO, by a source and a 1 H inductor from
VB_LO, which are open at RF. In each state the noise factor of the whole chain
at the IF pins, less that of the LNA at lna_out, times G_lna,P, gives the
mixer's own.

The mean of the two states is a baseband noise factor and not a DSB one. Hard
switching passes each sideband with (2/π)² of the frozen-state power gain,
while white noise folds in from every odd LO harmonic with its whole density,
so the estimate is multiplied by π²/8 (0.91 dB). f_mix_dsb_db and nf_ssb_db are
printed and recorded as estimates. Noise of the LNA at the LO harmonics other
than the image, and the switching pair's noise during its transitions, are
left out.

4 Figures
---------

The bench prints the figures below. The specification's rows judge p1db_dbm
(at least -30 dBm), gain_error_db (at most 1 dB) and nf_ssb_db (at most 8 dB,
a stretch row).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - gain_model_db
     - model conversion gain, g_lna_db + g_mix_db
   * - gain_receive_db
     - conversion gain of the receive run at the same corner
   * - gain_error_db
     - \|gain_model_db - gain_receive_db\|
   * - p1db_dbm
     - cascaded input P1dB
   * - nf_ssb_db
     - SSB noise figure, an estimate
   * - g_lna_db, g_image_db
     - G_lna at 1575.42 and 1217.42 MHz
   * - g_lna_available_db, z_lna_out_re_ohm, z_lna_out_im_ohm
     - G_lna,P and Z_out at 1575.42 MHz
   * - f_lna_db
     - LNA noise figure at lna_out, LO at rest
   * - g_mix_db
     - G_mix from lna_out to the differential IF
   * - f_mix_low_db, f_mix_high_db, f_mix_dsb_db
     - mixer noise figure in each frozen state, and the DSB estimate
   * - p1db_lna_dbm, p1db_mix_dbm
     - input P1dB of the LNA at the RF port, and of the mixer at its input
       as power available from the LNA
   * - p1db_mix_input_dbm
     - the mixer's P1dB referred to the RF port

5 Results
---------

The figures below come from the model bench of the last CI run at each
locked corner (``make test``), on the core and the regulator extracted from
their layouts with the bias generator from its schematic. The noise
figures of the mixer and the SSB noise figure are estimates.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - gain_model_db
     - 25.91
     - 24.86
     - 26.71
   * - gain_receive_db
     - 25.85
     - 24.80
     - 26.67
   * - gain_error_db
     - 0.05
     - 0.06
     - 0.05
   * - p1db_dbm
     - -28.29
     - -28.61
     - -28.51
   * - nf_ssb_db (estimate)
     - 5.67
     - 5.88
     - 5.49
   * - g_lna_db
     - 14.46
     - 13.11
     - 15.27
   * - g_image_db
     - 15.28
     - 14.28
     - 15.79
   * - g_lna_available_db
     - 13.71
     - 12.52
     - 14.58
   * - f_lna_db
     - 1.97
     - 1.95
     - 1.98
   * - g_mix_db
     - 11.45
     - 11.76
     - 11.44
   * - f_mix_dsb_db (estimate)
     - 5.15
     - 4.72
     - 5.49
   * - p1db_lna_dbm
     - -26.47
     - -26.67
     - -26.25
   * - p1db_mix_dbm
     - -9.91
     - -11.66
     - -10.00

The model's P1dB meets the specification's -30 dBm with 1.39 dB to spare at
ss_cold. At ff_hot it read -29.55 dBm before the mixer sweep's window grew
from 3 to 5 IF periods. The shorter window ended 16.8 ns after the 20 ns
settle, while the IF common mode was still recovering from the strongest
tones, and read the mixer's compression early, by 1.5 dB at ff_hot
(doc/run_cost.rst). The whole-path power sweep recorded in "Input compression" (section
2) was run on the design before the IF shunts and clamps and the unit input
stage, when it found the input P1dB 0.9 to 1.1 dB above the model's, and it
was not run again. The image lies 0.5 to 1.2 dB above the signal at lna_out,
so it adds about 3.5 dB to the SSB noise figure.

6 Planted fault
---------------

The fault ``re4_rppd_as_rsil`` of ``signoff/gimlet_front.toml`` draws the
rppd share of every R_E4 in rsil, in the mixer schematic and in
``layout/mixer.tcl`` together, so LVS still matches. Each slice's R_E4 falls
from 23.7 to 4.9 Ohm, the mixer's gain rises by about 5.5 dB and its
transconductor loses most of its degeneration. In the fault run of the
last CI (``make test``, core and regulator extracted, bias schematic) the
model's P1dB fell to -31.27 dBm at tt, -31.70 dBm at ss_cold and -31.61 dBm
at ff_hot, so ``input_p1db`` fails as it must. The mixer's own crossing lay
at -29.14 to -29.79 dBm (referred to the RF port), between sweep points
3 dB apart, so the model reads it rather than bounding it. The figure of
-36.5 to -40.0 dBm given for the earlier design came from a mixer sweep with
no point between -50 and -27 dBm, and was an interpolation. R_E4 at exactly one tenth needs ten times the width, which does
not fit Q4's slot in the layout, so this slip is planted in its place.
