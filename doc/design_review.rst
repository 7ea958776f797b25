.. ============================================================================
.. design_review.rst   review findings of the gimlet-front plan
.. ============================================================================

Design review
=============

1 Findings on the plan
----------------------

The plan was reviewed by hand calculation before any circuit was drawn. Each
finding below gives the failing case, its severity, the fix and the run that
shows it. A finding is serious where a specification row would fail.

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 30 20

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covering run
   * - R1
     - serious
     - Q3 fed from (VREG - VBE)/R lost the tracking of R_F, and the gain fell
       from 25.3 to 22.5 dB between -40 and 85 C at tt.
     - Q3 runs on a PTAT leg, so g_m3 R_F is fixed. The rppd share of R_E4
       sets the residual slope.
     - ``spread`` at tt, ss_cold and ff_hot
   * - R2
     - serious
     - At -30 dBm the input stage drives about 1.1 mA peak into the TIA. Q3 at
       1.5 mA cut off and P1dB fell to about -31 dBm.
     - Q3 at 2.8 mA. The model must cascade the LNA's and the mixer's own
       compression.
     - ``vce`` gain_drop_db (-50 against -30 dBm on transistors) and the
       model's p1db_dbm, at every corner
   * - R3
     - serious
     - 11 nH needs 0.93 pF at the base to resonate, and no match capacitor was
       listed, so S11 reached only -9.1 dB at ss_cold.
     - C_BE and C_B in cap_cmim, Q1a at 1.5 mA.
     - ``lna_sparam`` s11_db at every corner
   * - R4
     - serious
     - A separate pass stage put the output pole near 2.2 MHz, giving 27 to 36
       degrees at one-tenth load.
     - The pass device is the Miller amplifier's output stage, with an rppd
       nulling resistor.
     - ``ldo_loop`` at 12 mA and 1.2 mA, every corner
   * - R5
     - serious
     - With EN rising at 3.6 V and no bias, the amplifier pulled the pass gate
       low, VREG ran towards VBAT and Q4 saw 2.3 V.
     - Pass gate held at VBAT until BIAS_OK, soft start on the reference, pass
       current limited.
     - ``startup`` at 2.4 and 3.6 V, vreg_peak_v and vce_peak_v
   * - R6
     - moderate
     - The pass device, the amplifier output and the level shifters held the
       whole battery, above the 3.3 V rating of sg13_hv devices.
     - Stacked devices wherever the battery can appear. EN and TRIM are 1.2 V
       inputs.
     - ``startup`` hv_stress_v
   * - R7
     - moderate
     - The stability figure was taken through L_b's 3.3 Ohm and without pads,
       so a negative input resistance could hide.
     - 100 fF on every RF pin, peak S11 taken at the RF_IN pad plane.
     - ``lna_sparam`` s11_peak_db at every corner
   * - R8
     - moderate
     - A series-loss choke model dropped 0.56 V and saturated Q5 and Q6.
     - Choke modelled as 2 Ohm in series and 340 kOhm across.
     - ``receive`` if_dc_v
   * - R9
     - moderate
     - At ff, -40 C and top trim the core draws up to about 10 mA, above an
       8 mA rating.
     - VREG rated at 12 mA, and later at 15 mA for the LO blocks (D1 to D12
       below).
     - ``ldo_loop`` at 15 and 1.5 mA
   * - R10
     - moderate
     - The input stage has 1.4 to 2.1 dB more gain at the image, so image
       rejection and the SSB noise figure miss their stretch rows.
     - Accepted. Both stay stretch rows.
     - ``lna_sparam`` image_rejection_db (missed, listed in signoff/pending);
       ``model`` nf_ssb_db (met)
   * - R11
     - moderate
     - Two events in 30 us left 13 us each, so a 15 us start-up voided the run.
     - 40 us of window for each event. A start-up that never completes reads
       as the whole window.
     - ``startup``, and the settling tests of the measurement code
   * - R12
     - moderate
     - Kind models runs no DRC or LVS, so a layout fault would pass.
     - A separate configuration of kind analog for the drawn core.
     - signoff/core.toml and signoff/regulator.toml, with the layout faults
       ``crossed_if_collectors`` and ``q5_three_emitters``

2 Findings of the second review
-------------------------------

The second reading found two more cases, entered below in the same form.

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 30 20

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covering run
   * - S1
     - serious
     - Settling judged against the run's own final value passes a bias that
       never starts, and an enable that does nothing passes too.
     - Settling is judged against absolute targets: VREG at 1.4 V and the
       PTAT voltage at its settled value, read over the last 5 us of each
       enabled window and refused unless it lies within 25 % of VT ln 8. A
       separate operating point was dropped as the target because it can
       land in the zero-current state of a started core. The battery current
       with EN low is printed and held to 1 uA.
     - ``startup`` settle_us and ioff_ua
   * - S2
     - moderate
     - A noise figure from .noise with the source resistor at the circuit's
       temperature reads 0.5 dB low at 85 C.
     - The bench's source resistor is noiseless and the figure is
       1 + vn^2 / (4 k 290 K 50 Ohm).
     - ``lna_noise`` nf_db, and the noise tests of the measurement code

3 Findings on the first circuit
-------------------------------

The landed circuit was read device by device and run at crossings of process,
passives, battery and temperature that no locked corner reaches. The findings
are entered below with the covering runs, all of them on the extracted core
unless the run says schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 30 20

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covering run
   * - C1
     - serious
     - At ss with wcs passives and HBT, 2.4 V and 85 C the schematic gave an
       LNA noise figure of 3.04 dB, S11 of -10.8 dB and 23.1 dB of gain, and
       no locked corner went there.
     - The input match was re-centred on the extracted core. Its real part
       runs from 28 ohm at slow-hot to 56 ohm at fast-cold, and its resonance
       from 1460 to 1700 MHz, so C_BE was cut from 0.75 to 0.65 pF (20.8 um
       square) to lift gm1 Le/C and centre the resonance between the two. C_B
       stays at 8.1 um. Worst S11 went from -9.78 to -11.85 dB (ss_cold at
       85 C) with -12.10 dB at ff_hot and -40 C, and the noise figure at
       slow-hot from 3.13 to 2.77 dB. Conversion gain rose 0.5 to 0.65 dB at
       every corner and gain_drop from 0.49 to 0.56 dB (``receive``, ``vce``,
       extracted). The sweep of C_BE (18 to 22.3 um) and C_B (8.1 to 10 um)
       behind the choice is in doc/attempts/c1_input_match.md.
     - project rows ``lna_noise_temperature_ends`` and
       ``s11_temperature_ends`` (both temperature ends at every corner), and
       ``gain_temperature_ends``, which holds ``spread``'s lowest gain over
       every battery voltage and both temperature ends
   * - C2
     - serious
     - The TIA (Q3 with R_F) and the Delta-VBE core are feedback loops whose
       stability no bench showed.
     - Tian probes in schematic copies that ``gimlet/loopcut.py`` writes
       with one terminal opened: Q3's base for the TIA, MP_A's gate for the
       Delta-VBE core. The core's loop is positive feedback with \|T\| under
       one at every frequency, so it has no crossover and no phase margin,
       and its figure is the margin of \|T\| below unity. On the extracted
       core, where no loop can be opened, a 100 ps current kick into
       TIA_IN must decay.
     - ``tia_loop`` pm_deg at least 45 degrees (64.5 at ff_hot, the worst,
       schematic copy), ``dvbe_loop`` gain_margin_db at least 6 dB (7.3 at
       ss_cold, schematic copy), ``tia_kick`` kick_residual_pct at most 5 %
       (0.62 % at ff_hot, extracted, with 6.5 % overshoot at tt)
   * - C3
     - moderate
     - M1 and M2 are sg13_lv_pmos on the 1.4 V rail, rated 1.5 V, and VREG
       peaked at 1.47 V in start-up at ff with wcs passives and 3.6 V.
     - Probes over every pair of an sg13_lv device's four terminals. VREG
       to VSS is not across any lv device, and the largest pair voltage is
       0.81 V (``startup`` and ``vce``, tt at 3.6 V, extracted).
     - project rows ``startup_lv_stress`` and ``rf_lv_stress``
   * - C4
     - serious
     - In 10 samples at tt the gain spanned 24.19 to 26.78 dB (sigma
       0.83 dB), so slow and hot less three sigma fell under 22 dB.
     - A sensitivity run (``make mismatch``, doc/mismatch.rst) put 0.73 of
       the 0.81 dB in the Delta-VBE core's HBTs: the kit draws a 10 % area
       error per npn13G2 instance whatever its size, and Q1 (one instance)
       against Q2 (four) gave I_PTAT an 8 % sigma, which reaches every bias
       current. Q1 is now four instances of Nx=2 and Q2 sixteen of Nx=2, so
       the area ratio stays 4:1, and MP_A is doubled so that Q1 runs at
       twice Q2's current and Delta-VBE is VT ln 8. R_PTAT and the trim legs
       are 1.5 times longer for the same current. In 30 samples at tt the
       gain sigma is 0.46 dB (``receive``, schematic, seeds 1 to 30), and the
       Delta-VBE loop's margin rose from 7.3 to 9.8 dB. The 0.3 dB aimed at
       is not reached: the LNA input pair (0.27 dB) and the mixer's Q4r
       replica (0.16 dB) are not split, and more instances in the core left
       ngspice without an operating point. The variants are listed in
       doc/mismatch.rst.
     - project row ``gain_mismatch_slow_hot`` (10 samples at ss with wcs
       passives, 85 C), the locked row ``conversion_gain_mismatch``, and
       ``make mismatch``
   * - C5
     - moderate
     - At -30 dBm Q4's V_CE fell to 0.33 V at ss_cold and Q5's base-collector
       junction reached +0.71 V forward at ff_hot.
     - ``vce`` also runs the -50 dBm tone and prints gain_drop_db, Q4's
       lowest V_CE and the largest forward V_BC of Q4, Q5 and Q6 over the
       receive window. The drop is 0.51 to 0.57 dB at every corner and
       battery voltage, so VB_LO was not moved. Q4's V_CE still falls to
       0.32 V at ss_cold and Q5's junction reaches +0.73 V forward at ff_hot
       (``vce``, extracted).
     - project row ``gain_drop`` at every corner and battery voltage
   * - C6
     - moderate
     - The four leaf schematics were grids of devices joined only by net
       labels, so their topology could not be read.
     - Each is redrawn in signal-flow order with wires, labels only on ports
       and long nets, and the reason for each size beside its device.
       ``make schematic-check`` showed the same devices on the same nodes
       before and after, apart from the later resize of the Delta-VBE core.
     - LVS of the core against the redrawn lna and mixer, and the receive
       bench (25.894 dB at tt before and after the redraw)
   * - C7
     - minor
     - ptat_bias draws its start-up current from the EN pin (MP_SU's source
       is EN), which no pin table stated.
     - The datasheet's pin table gives the EN input current while enabled,
       0.18 uA at ss_cold to 0.27 uA at ff_hot (``startup`` en_current_ua,
       extracted core).
     - datasheet, ``startup``

4 Findings on the layout plan
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 30 20

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covering run
   * - L1
     - serious
     - Slow and hot was never judged, and one tt mismatch sample already
       lost more than the 0.8 dB allowed for extraction, cmim and mismatch.
     - Same as C1 and C4.
     - the rows of C1 and C4, on the extracted core
   * - L2
     - serious
     - An unlabelled inner net loses its name on extraction.
     - Every probed inner net is labelled in the top cell with its extracted
       name (``lna_out``, ``xlna_TIA_IN``, ``xmixer_e4a``), and the probe
       generator names nets below the core as extraction does (a net n of
       xlna is xlna_n). The three Q4 emitters had come out as ``emitter``,
       ``emitter_`` and ``emitter__`` before they were labelled.
     - ``lna_noise``, ``lna_sparam``, ``vce`` and ``tia_kick`` on the
       extracted core
   * - L3
     - serious
     - The kit's netgen setup deletes Nx, so a wrong emitter count might
       pass LVS.
     - The extracted core was read: every npn13G2 carries its count. Q5
       drawn with three emitters fails lvs.
     - fault ``q5_three_emitters`` in signoff/core.toml
   * - L4
     - serious
     - An R_E4 patch to the schematic alone never reaches the simulated
       netlist once the core is drawn.
     - The R_E4 fault changes the mixer schematic and layout/mixer.tcl
       together, so LVS still matches and only the figures move. R_E4 at
       one tenth needs ten times the width, which does not fit Q4's slot
       (KLayout DRC and LVS of the patched core fail), so the fault is the
       slip that fits: the rppd share of every R_E4 drawn in rsil, which
       takes each slice from 23.7 to 4.9 ohm.
     - fault ``re4_rppd_as_rsil`` in signoff/gimlet_front.toml, which fails
       ``input_p1db``
   * - L5
     - serious
     - The model's only comparison with transistors is small-signal gain.
     - ``vce`` prints gain_drop_db, held at 1 dB or less at every corner and
       battery voltage, which shows an input P1dB above -30 dBm on
       transistors.
     - project row ``gain_drop``
   * - L6
     - moderate
     - Crossed Q5 and Q6 collectors might read as a swap of IF_P and IF_N.
     - The run shows that signoff fails it: b5 and b6 are wired differently
       in the layout.
     - fault ``crossed_if_collectors`` in signoff/core.toml
   * - L7
     - moderate
     - G_im/G_sig taken as a voltage ratio reads the image term 0.35 dB low
       at ss_cold, and averaging the frozen switching states leaves out the
       folding of hard switching.
     - The model squares the voltage-gain ratio and multiplies the frozen
       states' average noise factor by pi^2/8, and it labels the mixer noise
       an estimate.
     - model tests with known answers (``tests/test_model.py``)
   * - L8
     - moderate
     - A trim table in a datasheet had no run behind it.
     - ``make trim-table`` runs receive at every trim code at tt and writes
       doc/trim.rst, which the datasheet quotes.
     - ``make trim-table``

5 Findings on the drawn core
----------------------------

The landed macro was reviewed with its core drawn and extracted, and the
review drove the modes that no bench drove (fast battery edges, RF overload).
Each finding below gives the failing case, the repair now in the design and
the run that shows it. Figures are from the runs named, with the core
extracted and the bias generator and regulator from their schematics unless
stated.

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 30 20

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covering run
   * - D1
     - serious
     - With EN high and the battery connected in 50 ns at ff_hot and 3.6 V,
       VREG reached 2.59 V, Q3c's V_CE 2.36 V and an sg13_lv device 2.12 V,
       because only a 245 kOhm resistor held the pass gate and the soft-start
       capacitor stayed charged.
     - Two stacked hv PMOS clamp the pass gate to VBAT while BIAS_OK is low.
       Their gate sits at 3/7 of VBAT on a ladder of diode-connected PMOS,
       which needs no bias current, and a copy of I_EA releases it. M_CLEAR
       empties C_SOFT while BIAS_OK is low. The startup bench adds 50 ns and
       2 us battery edges with EN high. VREG now peaks at 1.46 V at tt,
       where the peak is the overshoot as EN falls, not a battery edge.
     - project row ``vreg_peak`` and the rows ``startup_vce_peak``,
       ``startup_hv_stress``, ``startup_lv_stress`` over every edge at 2.4
       and 3.6 V
   * - D2
     - serious
     - At -10 dBm Q5's V_CE reached 1.9 V settled and 2.34 V at the tone's
       onset, over the kit's 1.6 V, and at -30 dBm the IF pins carried more
       LO and RF than IF.
     - A 1 pF cmim shunt on each IF pin, which costs 0.19 dB of gain, and
       an sg13_lv PMOS clamp from each IF pin to VREG, which costs 0.05 dB,
       given back by R_CMP, R_CMN and R_F.
       The shunts alone left the onset at 2.24 V, because the step of Q4's
       rectified current rings the common-mode tank of the IF chokes. The
       clamp holds each pin at about VREG + 0.6 V, and Q5 peaks at 1.593 V
       at ss_cold. The absolute maximum RF input is -10 dBm. Three attempts
       are recorded in doc/attempts/.
     - project rows ``vce_overload`` (1.6 V), ``rf_hv_stress`` and
       ``rf_lv_stress`` over the -10 dBm burst, onset included
   * - D3
     - moderate
     - Q4's V_CE falls to 0.33 V at -30 dBm at ss_cold, under the 0.4 V
       where the HBT model's measurements start.
     - Not repaired here. It goes with the LO buffer, which can drive a
       larger switching pair. ``vce`` prints q4_vce_min_v.
     - ``vce`` q4_vce_min_v, headroom table of the datasheet
   * - D4
     - serious
     - CI's ten samples gave a gain sigma of 0.65 dB at tt and 0.69 dB at
       slow and hot, so the mean less three sigma was 21.9 dB. The extracted
       core also merged Q1a's two Nx=5 halves into one device with one
       mismatch draw.
     - Q1a is six units of Nx=2 against three Q1b units of Nx=1 in one
       common-centroid row, with the replica's emitter rsil re-centred. Unit
       counts that equal no schematic Nx keep the units apart in the
       extracted netlist. On CI's samples the sigma is now 0.56 dB at tt and
       0.60 dB at slow and hot, and the mean less three sigma there is
       21.85 dB, so the row and the 0.35 dB aim stay in signoff/pending with
       three recorded attempts.
     - project row ``gain_mismatch_slow_hot_3sigma``, and ``make
       mismatch-extracted`` (doc/mismatch.rst)
   * - D5
     - serious
     - R_L1's joints were Metal1 strips 0.26 um wide carrying 1.42 mA, four
       times the Metal1 limit.
     - Every joint that carries current is a plate over both resistor heads
       with Metal2 and a Via1 array where the current needs it, checked
       against the process specification's limits at 85 C.
     - joint tables of doc/layout.rst
   * - D6
     - serious
     - R_F's joints added 5.9 Ohm that capacitance-only extraction cannot
       see, which raised the LNA gain by 0.86 dB.
     - Wide joints of about 0.5 Ohm for R_F and 0.7 Ohm for R_L1, taken off
       each resistor's drawn length.
     - doc/layout.rst, ``receive`` and ``model`` on the redrawn core
   * - D7
     - moderate
     - vb_lo and base_r were probed but not labelled in the top cell.
     - Both are labelled, and every probed name was found in the extracted
       netlist.
     - ``signoff extract signoff/core.toml core``, doc/layout.rst
   * - D8
     - moderate
     - About 5.8 mA of Q3 and Q4 current returned through a 3 um VSS ring,
       0.75 Ohm from Q3's joint to the label.
     - Q3 and Q4 reach a TopMetal2 VSS pin on their own straps, 0.12 Ohm for
       Q3 and 0.06 Ohm common plus 0.18 Ohm for each Q4 slice.
     - return table of doc/layout.rst
   * - D9
     - serious
     - The datasheet marked start-up, standby and stress figures
       "extracted", though the devices behind them were schematic.
     - The characteristics table is generated with signoff's own label and
       the list of blocks extracted and schematic in each run.
     - ``make datasheet-tables``, tests of gimlet/datasheet.py
   * - D10
     - moderate
     - The mixer's power sweep had no point between -50 and -27 dBm, so its
       P1dB under the R_E4 fault was interpolation.
     - The LNA and mixer sweeps have points at -40, -35, -32 and -30 dBm,
       and the model refuses a crossing bracketed by points more than 3 dB
       apart, naming the interval instead.
     - model tests with a known soft limiter, the ``model`` bench
   * - D11
     - moderate
     - The image-rejection sign, the gain_drop sign and the model bench's
       drive and sense glue had no known-answer test, and one test wrote into
       committed cases.
     - Known-answer tests in both signs, and the sweep tests write to
       pytest's tmp_path.
     - tests/test_post.py, tests/test_model.py
   * - D12
     - minor
     - The README and this document disagreed with CI, and the layout
       picture left out Metal5 and the upper vias.
     - Documents brought in line with the last CI run, and the picture draws
       every metal and via.
     - README, doc/layout.rst

6 Findings on the plan for the repairs
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 30 20

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covering run
   * - P3
     - serious
     - A DC loop that sensed R_L1's drop would have railed, because Q3's V_BE
       fixes that drop.
     - No loop was built. Unit arrays set Q1a's current (D4).
     - ``gain_mismatch_slow_hot_3sigma``
   * - P5
     - serious
     - The regulator's 120 and 150 pass and guard fingers would extract as
       about 270 PSP instances and slow every whole-macro transient.
     - The pass and guard devices are drawn as 24 and 30 fingers of 50 um.
       A receive transient at tt still took 378 s with the regulator
       extracted, 199 s with its 640 coupling capacitors removed, 400 s with
       its fingers merged and 74 s with its schematic (scratch runs, three at
       a time, one thread each). The macro's runs therefore
       take the regulator's schematic with wire loads from its extraction,
       and the drawn regulator is judged alone in signoff/regulator.toml
       (signoff/pending).
     - CI time in the README, ``signoff/regulator.toml``

7 Findings on the repairs and the drawn regulator
-------------------------------------------------

The landed repairs were reviewed on a clean-clone CI run, and scratch runs
were made of the receive deck with another solver and shorter windows, of
the overload burst at several onset phases and of the start-up bench. The
findings are entered below with the change that answers each. E3 is
answered in part, because the gain's sigma still misses the 0.35 dB aimed
at. The crossings rerun for E7 found two misses that no locked corner
shows, and both are listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 30 20

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covering run
   * - E1
     - serious
     - CI took 53 minutes on 8 cores against an aim of 30. Each
       whole-macro transient ran 20 IF periods (14,747 time points) under
       ngspice's default Sparse solver, and spread's nine such runs in one
       deck set the critical path at about 21 minutes a corner.
     - Every whole-macro transient that measures a tone ends 5 IF periods
       (27.93 ns) after the 28.27 ns settle, a common period of the LO and
       RF products, in about 5,900 points, and the model's mixer sweep
       measures 5 IF periods in place of 3. KLU lost the operating point in
       one run in four to seven and saved 16 % where it worked, so only the
       start-up bench runs under it (doc/failures.rst, section 16). The
       start-up bench's ceiling went from 10 to 20 ns, while the tone
       benches keep 9.5 ps, which a coarser ceiling showed they need. Every
       changed figure at tt is compared with the old window in
       doc/run_cost.rst.
     - CI wall time and each bench's run time in the README, the tone tests
       of tests/test_waveform.py
   * - E2
     - serious
     - The regulator was drawn but simulated in the macro from its
       schematic with estimated wire loads, so two of the four leaves never
       ran extracted in the macro.
     - The regulator has its layout key in signoff/gimlet_front.toml and its
       wire estimates are deleted. One extracted receive transient costs 1.3
       to 1.5 times the schematic's (doc/failures.rst, section 13).
     - signoff's cell list and label of every macro row
   * - E3
     - serious
     - The mean less three sigma of the gain at ss with wcs passives, 2.4 V
       and 85 °C was 21.85 dB on CI's ten samples (sigma 0.60 dB), and the
       ΔVBE core's split into eight and 32 units had been dropped for want
       of an operating point at 2.4 V.
     - Two causes were found. QX had not been scaled with Q1, which starved
       the cascode bias leg, and eight single-emitter Q1 units defeat
       ngspice's operating-point search at ss and -40 °C although the
       circuit reaches its state on a battery ramp (doc/failures.rst,
       sections 22 and 23). The core is now eight Q1 and 32 Q2 units of
       Nx=2 with QX at Nx=8, and Q4r is three units with its extra drop in
       rsil (section 24). On CI's samples the three-sigma floor at slow and
       hot is 22.05 dB, and the 30-sample sigma is 0.46 dB against the
       0.35 dB aimed at (doc/attempts/gain_mismatch_3sigma-4.md).
     - ``gain_mismatch_slow_hot_3sigma``, ``make mismatch-extracted``
       (doc/mismatch.rst, section 12)
   * - E4
     - serious
     - A battery sag to 1.5 V for 5 us, returning in 0.5 us, lifted VREG
       to 1.557 V at ff_hot and 1.637 V at ss with wcs passives, 3.6 V and
       85 °C. The returning edge slews C_MILLER faster than the error
       amplifier can follow, and a sag to 1.9 V that stays in regulation
       still reached 1.489 V, so a bound on the amplifier's swing would not
       have helped.
     - A battery detector in the regulator holds it in its power-up state
       (tail off, soft-start capacitor cleared, pass gate held) while the
       battery is below 1.92 to 2.10 V, so VREG returns through the soft
       start after every brown-out (doc/failures.rst, section 20). The
       start-up bench applies the sag after its other events.
     - ``vreg_peak``, ``vreg_peak_slow_hot``, ``brownout_settle`` and the
       start-up rating rows at 2.4 and 3.6 V
   * - E5
     - serious
     - At ss with wcs passives, 2.4 V and 85 °C, S11 was -8.84 dB with L_e
       at -15 % and L_b at +5 %, inside the tolerances that the datasheet
       stated from runs at the three locked corners alone.
     - C_B, the shunt capacitor at RF_IN, is cut from 0.1 pF to 65 fF
       (6.5 um square), which centres the input resonance between slow and
       hot and ff at -40 °C with the board unchanged. The worst S11 over L_b
       ±5 % and L_e ±15 % is -9.88 dB at slow and hot in the record and
       -9.89 dB in an lna_sparam run at ff_hot and -40 °C, the other end.
       The noise figure and gain are a little better. ``make board-tolerance`` runs slow and
       hot as a fourth corner and judges the tolerances as one set
       (doc/failures.rst, section 21).
     - doc/board.rst
   * - E6
     - moderate
     - The -10 dBm burst's onset was run at one phase of the LO, and other
       phases reached within 63 mV of the one that vce used, so nothing
       showed the worst phase.
     - vce starts the burst at eight phases an eighth of an LO period apart
       and prints the worst as vce_overload_v with its onset time. Each
       burst run stops 10 ns after onset, and the slower recovery of the IF
       common mode is recorded outside CI by ``make overload-recovery``.
     - ``vce_overload`` at every corner and battery, doc/overload.rst
   * - E7
     - moderate
     - doc/crossings.rst predated the IF shunts and clamps, the unit input
       stage and the regulator repair.
     - ``make crossings`` was rerun on the final design with the regulator
       extracted, and it now also holds the burst rows, the brown-out rows
       and a standby operating point. It found two misses. The -10 dBm
       burst takes Q5 to 1.626 V at ss_bcs (ss devices, bcs passives,
       -40 °C, 2.4 V), and with EN low at 3.6 V the regulator's pass stack
       leaves M_SENSE at 3.596 V at ss, -40 °C (doc/failures.rst, section
       26), which the new standby row also shows at tt (3.310 V). Both stay
       in signoff/pending.
     - doc/crossings.rst, ``standby_hv_stress``
   * - E8
     - minor
     - When EN falls, the core's current stops before the pass gate is held,
       and VREG rises by about 60 mV, which sets the worst of the VREG peak
       row.
     - Stated in the datasheet beside the VREG rating, with the peak from
       the run that has the regulator extracted.
     - ``startup`` vreg_peak_v at tt and 3.6 V
   * - E9
     - minor
     - The pin table claimed every current off with EN low, an EN current
       range without its corners, and a VREG rating without load edges.
     - The EN, VREF and VREG rows now say what holds.
     - datasheet sections 2 and 3
