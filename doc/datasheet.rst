.. ============================================================================
.. datasheet.rst   gimlet-front GPS L1 LNA and mixer macro
.. ============================================================================

gimlet-front datasheet
======================

1 Description
-------------

gimlet-front is a GPS L1 receiver front end in IHP SG13G2. An LNA and a
single-balanced mixer take the 1575.42 MHz signal from a 50 Ohm antenna path
to a first IF of 179 MHz, with the LO at 1396.42 MHz. The LNA and the mixer
transconductor run on PTAT collector currents set by ΔVBE over an rsil
resistor, and the resistors that set the gain are rsil too, so the
conversion gain follows a ratio of like resistors and holds within 1 dB from
-40 to 85 C. A 1.4 V regulator feeds the RF core and the IF load, so the
lithium cell (2.4 to 3.6 V) reaches only the bias generator and the
regulator.

The blocks are joined as shown below.

.. code-block:: text

    VBAT ────┬────────────────────────┬─────────────────────────────────────
             │                        │
      ┌──────┴──────┐  I_EA, BIAS_OK ┌┴─────────────┐
   EN─┤ ptat_bias   ├───────────────►│ regulator    ├── VREG 1.4 V ──┬── IF load
   TRIM┤ ΔVBE 4:1   │                │ Miller + pass│◄── VREF 1.2 V  │
      └──────┬──────┘                └──────────────┘                │
             │ I_LNA1, I_LNA2, I_MIX (PTAT)                          │
      ┌──────┴───────────────────────────────────────────────────────┴──┐ core
   RF_IN┤ lna: Q1a + replica ──► Q3 TIA ──||──► mixer: Q4 ──► Q5/Q6 ├── IF_P, IF_N
   RF_E ┤                                         LO_IN ──||──►       │
      └──────────────────────────────────────────────────────────────────┘

The bias generator's ΔVBE core runs Q1 (four npn13G2 units) at twice the
current of Q2 (sixteen units of the same size), so ΔVBE = VT ln 8 across
R_PTAT. Its PTAT current is copied to the LNA input stage (1.5 mA), the TIA
(2.8 mA), the mixer transconductor (3.0 mA) and the regulator's error
amplifier. The LNA is an inductively degenerated common-emitter stage, Q1a
(six units), biased from its replica Q1b (three units) and DC-coupled into a
shunt-feedback TIA, Q3 with R_F. The mixer's transconductor Q4 is degenerated
by R_E4 and biased from its replica Q4r, and the LO drives one base of the
switching pair Q5 and Q6 while the other is decoupled at its bias. Each IF pin
carries a 1 pF shunt to VSS and an sg13_lv PMOS clamp to VREG, which hold the
switching pair within its V_CE rating under RF overload. The regulator's pass
gate is held at VBAT without bias current until the bias generator is up, so
a fast battery connection does not lift VREG. A battery detector in the
regulator puts it back into that state whenever the battery falls below
about 2 V, so VREG returns through the soft start after a brown-out.

2 Pins
------

The macro's pins are listed below. The EN input current is the start-up
current of the bias generator, which is drawn from EN while EN is high.

.. list-table::
   :header-rows: 1
   :widths: 14 14 36 36

   * - Pin
     - Type
     - Level
     - Function
   * - VBAT
     - supply
     - 2.4 to 3.6 V
     - lithium cell
   * - VSS
     - ground
     - 0 V
     - ground and emitter return
   * - VREF
     - analog in
     - 1.2 V, source resistance up to 10 kOhm
     - regulator reference from the chip's bandgap
   * - EN
     - digital in
     - 1.2 V CMOS, input current 0.18 to 0.27 uA while high
     - enable, every current off when low
   * - TRIM[2:0]
     - digital in
     - 1.2 V CMOS
     - PTAT current trim, binary, 100 is the mid code
   * - RF_IN
     - RF in
     - base pad
     - from the off-chip 10 nH base inductor
   * - RF_E
     - RF
     - emitter pad
     - to ground through the 1 nH bond wire
   * - LO_IN
     - RF in
     - 1396.42 MHz, -3 dBm from 50 Ohm
     - terminated in 50 Ohm on chip, AC-coupled
   * - IF_P, IF_N
     - RF out
     - open collector
     - 179 MHz IF current into 250 Ohm differential
   * - VREG
     - supply out
     - 1.4 V, 15 mA rated
     - regulated rail, DC return of the IF load

3 Absolute maximum ratings
--------------------------

The absolute maximum ratings below are the conditions that the benches drive
and under which every device stays within the kit's ratings (npn13G2 V_CE at
1.6 V, sg13_hv at 3.3 V and sg13_lv at 1.5 V between any two terminals).
Operation outside them is not characterised.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Pin or condition
     - Rating
     - Shown by
   * - VBAT
     - 0 to 3.6 V
     - ``startup`` at 2.4 and 3.6 V, every corner
   * - VBAT connection with EN high
     - edges of 50 ns or longer, 0 to 3.6 V
     - ``startup`` battery edges of 50 ns and 2 us, rows ``vreg_peak`` and the
       device stress rows
   * - EN, TRIM[2:0]
     - 0 to 1.2 V, through 1 kOhm or more
     - every bench drives them so; higher levels were not run
   * - VREF
     - 0 to 1.2 V, source resistance up to 10 kOhm
     - every bench drives it so; higher levels were not run
   * - RF_IN
     - -10 dBm available from 50 Ohm through L_b, stepped on at any time
     - ``vce`` -10 dBm burst at eight onset phases of the LO, rows
       ``vce_overload``, ``rf_hv_stress`` and ``rf_lv_stress``, and the
       burst held to 500 ns in doc/overload.rst
   * - LO_IN
     - -3 dBm available from 50 Ohm
     - every transient bench; other LO levels were not run
   * - IF_P, IF_N
     - DC only through the board chokes to VREG, no external bias
     - every bench with the 250 Ohm load and 10 uH chokes
   * - VREG
     - 15 mA load, no external source or capacitor needed
     - ``ldo_loop`` at 15 and 1.5 mA
   * - RF_E
     - to VSS through the 1 nH bond wire only
     - every bench
   * - Junction temperature
     - -40 to 85 C
     - every row runs at both ends

4 Electrical characteristics
----------------------------

The table below gives each figure's minimum, typical and maximum. Minimum and
maximum are taken over the three locked corners (tt at 3.0 V and 27 C,
ss_cold with wcs passives and HBT at 2.4 V and -40 C, ff_hot with bcs at
3.6 V and 85 C) and over both temperature ends where a project row runs
there. Typical is tt. The source column gives signoff's label of the run and
the blocks that were extracted or schematic in it. signoff labels every
whole-macro run "schematic", because the bias generator is simulated from
its schematic there, while the core and the regulator are extracted from
their layouts. A schematic copy is a schematic of the core with one loop opened.
A model figure comes from the error-budget model, whose parameters are block
simulations at the same corner, and its mixer noise is an estimate from
.noise on the two frozen switching states. The trim is at code 100 and RF at
-50 dBm unless stated. Every figure is from the last run of ``make test``.
The crossed corners of doc/crossings.rst were recorded before the IF shunts
and clamps, the unit input stage and the regulator's hold ladder, and are not
included.

.. include:: characteristics.rst

The largest VREG of the start-up bench comes when EN falls, not at power-up
or at a battery connection. The core's current stops before the hold stack
pulls the pass gate up to VBAT, so VREG rises from 1.396 to 1.452 V at tt and
3.6 V, 0.18 us after EN falls, and it is back under 1.40 V 0.4 us after EN
falls and under 0.1 V after 4 us (``startup``, core and regulator
extracted). With the regulator's schematic the same bench read 1.464 V.

A battery brown-out to 1.5 V for 5 us with 0.5 us edges, as the start-up
bench now applies, does not lift VREG. The regulator's battery detector
trips at 1.92 V at ff_hot and 2.10 V at ss_cold on a falling battery
(``ldo_loop`` at 15 mA), so VREG falls to zero during the sag, and the reference ramps again
from zero when the battery returns. VREG is back within 2 % of its final
value 4.9 to 7.6 us after the battery, with no overshoot, at every locked
corner, at slow and hot and at ff with 2.4 V (``startup``, core and regulator
extracted). Without the detector it peaked at 1.557 V at ff_hot and 1.637 V
at ss with wcs passives, 3.6 V and 85 C, because a battery edge of 4.2 V/us
needs about 20 uA from the error amplifier to slew C_MILLER, and the loop
holds VREG 0.1 V high for as long as the edge lasts. The detector also sets
where ``ldo_loop`` sees VREG fall as the battery is lowered, so its dropout_v
now reads 0.56 to 0.74 V, the detector's threshold less VREG, where it read
0.44 to 0.46 V for the pass device alone.

The headroom of the mixer's transistors with RF at -30 dBm is given below,
worst over 2.4, 3.0 and 3.6 V at each corner (``vce``, core and regulator
extracted, bias generator schematic). A positive V_BC is forward bias.

.. include:: headroom.rst

5 Typical curves
----------------

The conversion gain over temperature at three battery voltages is shown
below for each corner. The voltages of each corner lie on one line because
the core sees only the regulated rail (``spread``, extracted core).

.. image:: plots/gain_spread.png

S11 through the base inductor over frequency is shown below at the locked
corners and at the far temperature end of ss_cold and ff_hot
(``lna_sparam``, extracted core).

.. image:: plots/s11.png

The LNA noise figure over frequency, with the source referred to 290 K, is
shown below (``lna_noise``, extracted core).

.. image:: plots/noise_figure.png

The IF output against the RF input power is shown below for the transistors
(``make p1db-sweep``, extracted core) beside the error-budget model's input
P1dB at the same corner.

.. image:: plots/if_output.png

6 Trim table
------------

The trim pins set the PTAT current in binary steps of about 6 %. The table
below is the record of ``make trim-table`` (``receive`` at tt, core
extracted), which is kept in doc/trim.rst. It was recorded before the IF
shunts and clamps and the unit input stage, which lowered the gain at code
100 by about 0.3 dB and were then offset by R_F and R_CMP, and it was not
rerun since.

.. include:: trim.rst
   :start-after: at each code.
   :end-before: Code 111

Code 111 draws 8.78 mA at 3.0 V, above the specification's 8.5 mA, which is
held at code 100 only.

7 Application notes
-------------------

The parts below are off the macro and are assumed by every bench.

.. list-table::
   :header-rows: 1
   :widths: 22 24 54

   * - Part
     - Value
     - Note
   * - L_b, base inductor
     - 10 nH, Q of 30 (3.3 Ohm)
     - In series from the SAW filter to RF_IN. With the 1 nH emitter bond
       wire it resonates the 0.65 pF of C_BE and Q1a at 1575.42 MHz. A
       different value moves the S11 minimum, which spans 1535 to 1800 MHz
       over the corners with 10 nH.
   * - L_e, emitter bond wire
     - 1 nH, Q of 30 (0.33 Ohm)
     - From RF_E to ground. It sets the real part of the input impedance
       (gm1 L_e / C, 30 to 59 Ohm over the corners) and the input stage's
       transconductance, so its length must be held.
   * - IF chokes
     - 10 uH to VREG, 2 Ohm series
     - One from each of IF_P and IF_N to VREG, which carry the mixer's DC
       current. Their self-resonance must lie well above 179 MHz.
   * - SAW load
     - 250 Ohm differential
     - The IF filter and its matching resistor, with about 0.5 pF from each
       output to ground.
   * - RF source
     - 50 Ohm through 100 pF
     - The DC block stands for the SAW filter ahead of the LNA.

The tolerances of the board parts over which S11 stays at or under -9 dB and
the conversion gain at or above 22 dB at every corner, slow and hot included,
are given below, from the record of ``make board-tolerance`` (``lna_sparam``
and ``receive`` with each part scaled, core extracted), which is kept in
doc/board.rst with every run.

.. include:: board.rst
   :start-after: every other part anywhere within its own.
   :end-before: 2 Runs

8 Layout
--------

The LNA, the mixer and 20 pF of VREG decoupling are drawn as one cell, core,
of 323.9 x 235.7 um (0.076 mm²) by ``layout/core.tcl`` in Magic. The cell is
DRC clean in the kit's KLayout deck and matches the lna and mixer schematics
in LVS (``signoff run signoff/core.toml``). RF_IN and RF_E lie on the left
edge, LO_IN at the bottom, IF_P and IF_N on the right edge, VREG and the
bias inputs at the top, and the VSS pin on the bottom edge where the emitter
returns of Q3 and Q4 meet. The regulator is drawn as its own cell of 309.3 x
324.6 um (0.099 mm²) by ``layout/regulator.tcl``, DRC clean and matching its
schematic (``signoff run signoff/regulator.toml``). The macro's runs simulate
both cells extracted. The bias generator is not drawn. The floorplans, the
matching, the joints and the route resistances are in doc/layout.rst.

.. image:: plots/core_layout.png

9 Open points
-------------

The items of ``signoff/pending`` are these. The image rejection stretch row
is missed (-1.17 dB at ss_cold against 6 dB), because the input stage's gain
falls as 1/f and the TIA has no image shaping, and the SSB noise figure
estimate carries the image's noise in full. The conversion gain's mismatch
sigma on CI's ten samples is 0.72 dB at tt and 0.78 dB at slow and hot,
against the 0.35 dB aimed at. At ss with wcs passives, 2.4 V and 85 C the
mean less three sigma is 21.30 dB and the lowest sample 21.68 dB, both under
their 22 dB rows. That sample draws 16 % less battery current than the mean
of the other nine. The samples drew otherwise before the regulator was
extracted, because its fingers take mismatch draws of their own, and the
ΔVBE core and Q4r, which set most of the spread, are not yet split further
(doc/mismatch.rst). Q4's V_CE at -30 dBm falls to 0.33 V at ss_cold, under
the 0.4 V where the HBT model's measurements start.
