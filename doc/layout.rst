.. ============================================================================
.. layout.rst   drawn RF core, floorplan, joints, returns and checks
.. ============================================================================

Core layout
===========

1 Floorplan
-----------

The cell core holds the LNA, the mixer and the 20 pF of VREG decoupling in
323.9 x 235.7 um (0.076 mm²). ``make layout`` runs ``layout/core.tcl`` in
Magic, which sources ``layout/lna.tcl`` and ``layout/mixer.tcl`` and writes
``build/layout/core.gds``. Every device is a kit PCell written to GDS by
``layout/devices.py`` and read into Magic after ``gds readonly true``. Routes
are painted by the scripts. The LNA sits on the left, the mixer at the lower
right, and the four decoupling plates in one row along the top. The IF
clamps M_CLP and M_CLN and the IF shunt capacitors C_IFP and C_IFN stand at
the mixer's right end, one of each on each side of the IF lines. A substrate-tap ring in Metal1 and Metal2 runs round the whole
cell on VSS, and each block's own tap rings overlap its inner edge.

The ports lie on the cell's edges as listed below.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Layer
     - Position
   * - RF_IN, RF_E
     - TopMetal2
     - left edge, beside the input stage
   * - LO_IN
     - TopMetal1
     - bottom edge, under the switching pair
   * - IF_P, IF_N
     - Metal3
     - right edge, 4.7 um apart about the IF axis
   * - VREG
     - TopMetal1
     - top edge, between the second and third plates
   * - I_LNA1, I_MIX
     - Metal4
     - top edge
   * - I_LNA2
     - Metal3
     - top edge
   * - VSS
     - TopMetal2
     - bottom edge, x = 124 to 142 um, where the Q3 and Q4 return straps meet

The picture below is drawn by ``doc/plots/core_layout.py`` from
``build/layout/core.gds`` with every metal and via layer shown.

.. image:: plots/core_layout.png

2 Matching and isolation
------------------------

The input row holds, inside its own tap ring, a dummy, three Q1a units, the
three Q1b units, three Q1a units and a dummy, so Q1a and its replica share one
centroid. Q1a has 12 emitters and Q1b 3, because signoff rebuilds each
npn13G2 from the emitters that share its nets and would merge units whose
total equals an Nx of the schematics into one device with one mismatch draw. Q3b stands beside Q3c, and M1
beside M2 in one orientation. Q4's three slices stand in one row with the
replica Q4r (three single-emitter units side by side, R_ER under the middle
one) between the first and second slice, every emitter resistor upright
with its top aligned. Q6 is the mirror image of Q5 about the IF axis, the two
IF lines are mirror images of each other, and a tap ring surrounds the pair.
M_CLP hangs below IF_P and M_CLN stands above IF_N, mirror images of each
other between the VREG line and the shunts. Each sits in its own n-well on
VREG with ties along both sides and the far end, because the IF end of a
20 um finger would otherwise lie more than 20 um from a tie (LU.a). C_IFP
hangs below IF_P and C_IFN stands above IF_N at the same distance. Their
TopMetal1 tabs land on the lines 10 um apart, because two tabs facing each
other across the 1.2 um gap between the lines would break the TopMetal1
spacing rule. The LO path (LO_IN, C_LO and b5) lies at the mixer's lower
right, at least 12 um from the RF bus with a VSS strap between them.

3 Joints and straps
-------------------

Every joint and strap in the mixer and at the core level that carries DC
current is drawn for its current at 85 °C. The currents are the operating
point at ff_hot (ff, bcs passives, 3.6 V, 85 °C) on the schematic netlists.
The limits are the maximum current densities of the SG13G2 process
specification (section 2.15, rated for 11 years at 105 °C): Metal1 1 mA/um,
Metal2 to Metal5 2 mA/um, TopMetal1 15 mA/um and TopMetal2 16 mA/um, with
0.4 mA per Via1 to Via4 cut, 1.4 mA per TopVia1 cut and 10 mA per TopVia2 cut.
The table gives each mixer and core joint's current, its narrowest drawn
section and the limit of that section.

.. list-table::
   :header-rows: 1
   :widths: 32 12 36 20

   * - Joint or strap
     - Current
     - Narrowest section
     - Limit
   * - Q4 emitter to R_E4S, each slice
     - 1.16 mA
     - Metal2 14.3 um, 330 Via1
     - 28.6 mA
   * - R_E4S to R_E4P, each slice
     - 1.16 mA
     - Metal1 and Metal2 9.96 um, Via1 array
     - 29.9 mA
   * - R_E4P to the VSS bus, each slice
     - 1.16 mA
     - Metal1 to Metal3 9.96 um, Via1 and Via2 arrays
     - 49.8 mA
   * - VSS bus to the Q4 return strap, each slice
     - 1.16 mA
     - 232 Via2 (295 Via1, 464 Via3 and Via4, 144 TopVia1, 21 TopVia2)
     - 92.8 mA
   * - Q4 collectors to the tail bus, all slices
     - 3.48 mA
     - Metal2 5.1 um
     - 10.2 mA
   * - tail riser and trunk to the pair
     - 3.48 mA
     - Metal2 5 um
     - 10 mA
   * - Q5 or Q6 emitter stub, mean
     - 1.74 mA
     - Metal2 1.56 um (the PCell's emitter strip)
     - 3.1 mA
   * - Q5 or Q6 collector to the IF line
     - 1.74 mA
     - Metal1 to Metal3 3.5 um
     - 7 mA
   * - IF line to the pin
     - 1.74 mA
     - Metal3 3.5 um
     - 7 mA
   * - LO_IN to R_LO, RMS at -3 dBm
     - 3.2 mA
     - TopMetal1 4 um
     - 60 mA
   * - VREG to the LNA
     - 5.0 mA
     - Metal4 4 um, 48 Via4 and 12 TopVia1
     - 8 mA
   * - VREG to R_CMP, R_CMN and R_VBT
     - 0.05 mA
     - Metal4 1.5 um
     - 3 mA
   * - R_VBB piece joints
     - 0.05 mA
     - Metal1 1 um
     - 1 mA
   * - R_BR piece joints
     - under 0.01 mA
     - Metal1 0.5 um
     - 0.5 mA

The Q5 and Q6 emitter stubs are the most heavily loaded section, at 56 % of
their limit. They keep the PCell's strip height, because a step of a few
nanometres at the joint is a Metal2 notch. The VREG feed of the LNA is the
next at 62 %. The LO termination carries no DC, and its RMS current is far
under the limit. M_CLP and M_CLN carry no DC and conduct only for a few
nanoseconds at the onset of an overload, so their strips are drawn as in the
LNA's M2, with Metal2 over every strip and Via1 along its length.

A joint inside a split resistor is counted into that resistor. R_E4's rsil and
rppd pieces are joined by 0.01 ohm, which is 0.04 % of R_E4 (23.7 ohm). The
joints of R_VBB (33.8 kOhm, eight pieces) and R_BR (66.6 kOhm, four pieces)
add about 0.2 and 0.3 ohm each. All three are below one 5 nm drawing step of
the resistor's length, so the drawn lengths are those of the schematic.

The LNA's joints are listed below, with their currents at ff_hot and 85 °C,
the narrowest drawn width and the limit of that width. Every rsil joint is a
Metal1 plate over both resistor heads, and R_L1's joints and R_F's top joint
add Metal2 and a Via1 array.

.. list-table::
   :header-rows: 1
   :widths: 32 14 22 14 18

   * - Joint or strap
     - Current
     - Narrowest section
     - Limit
     - Resistance
   * - R_L1 joints, four, 36 Via1 each
     - 1.64 mA
     - Metal1 2.0 um and Metal2 2.0 um
     - 6.0 mA
     - 0.15 ohm each
   * - R_L1 end to TIA_IN, 36 Via1
     - 1.64 mA
     - Metal1 1.96 um
     - 1.96 mA
     - 0.17 ohm
   * - R_L1 end to VREG, Via1 to Via3 stack
     - 1.64 mA
     - Metal1 1.96 um
     - 1.96 mA
     - 0.03 ohm
   * - R_F bottom joint
     - 0.21 mA DC, about 1 mA peak at RF
     - Metal1 3.0 um
     - 3.0 mA
     - 0.32 ohm
   * - R_F top joint, 185 Via1
     - as above
     - Metal1 3.0 um and Metal2 3.0 um
     - 9.0 mA
     - 0.20 ohm
   * - R_E1B joints, four
     - 0.12 mA
     - Metal1 1.0 um
     - 1.0 mA
     - 0.44 ohm each
   * - Q1a collector straps, six
     - 0.31 mA each
     - Metal1 3.7 um
     - 3.7 mA
     -
   * - TIA_IN bus and riser
     - 1.84 mA
     - Metal3 2.0 um
     - 4 mA
     -
   * - Q3 collector and emitter
     - 3.3 mA
     - Metal1 14.8 um
     - 14.8 mA
     -
   * - M2 drain strips, twelve
     - 0.29 mA each
     - Metal1 0.3 um
     - 0.36 mA
     -
   * - VREG trunk of the LNA
     - 5.0 mA
     - Metal4 4.0 um
     - 8.0 mA
     -

R_L1's joints (about 0.7 ohm in all) and R_F's (about 0.5 ohm) are taken off
the resistors' drawn lengths, which are 107.6 and 77.1 um. R_E1B's joints
(1.8 ohm, 0.45 % of R_E1B) are not, because Q1a's current was re-centred by
simulation with them in place. M2's drain strips are the most heavily loaded
section of the LNA, at 81 % of their limit at ff_hot and 85 °C.

4 Returns
---------

The emitter currents of Q3 and Q4 reach the VSS pin on their own TopMetal2
straps, which meet only at the pin, so neither current flows through the tap
ring or through the other's strap. Q3's strap runs 16 um wide from Q3's Metal5
emitter plate to the pin column and down the 18 um column to the bottom edge,
which stands at x = 124 to 142 um, clear of the input row's RF_E strap.
Q4's strap runs 11 um wide along the bottom edge from the pin to the three
slices, and each slice drops onto it from the mixer's VSS bus under its own
emitter column. The tap ring still joins Q3's plate to the mixer's VSS bus,
but at about 3.5 ohm against 0.12 ohm for each strap it carries about 15 uA.
C_IFP and C_IFN return through the ring at the right edge, because they carry
only LO and RF current.

The resistances below take the typical sheet and via resistances of the
process specification (Metal1 0.110, Metal2 to Metal5 0.088, TopMetal1 0.018
and TopMetal2 0.011 ohm per square, 9 ohm per Via1 to Via4 cut, 2.2 ohm per
TopVia1 cut and 1.1 ohm per TopVia2 cut). The metals rise by about 21 % at
85 °C.

.. list-table::
   :header-rows: 1
   :widths: 30 12 14 44

   * - Return
     - Current
     - Resistance
     - Build-up
   * - Q3, emitter plate to the VSS pin
     - 3.10 mA
     - 0.12 ohm
     - 297 TopVia1 and 44 TopVia2 over the plate, TopMetal2 16 um and 18 um, about 8 squares
   * - Q4, common part to the VSS pin
     - 3.48 mA
     - 0.06 ohm
     - TopMetal2 11 um, 5 squares to the first slice
   * - Q4, each slice from its R_E4P to the strap
     - 1.16 mA
     - 0.18 ohm
     - Metal1 9.96 um into the bus, stacked vias as in section 3
   * - Q4, along the strap from the first to the third slice
     - 2.32 to 1.16 mA
     - 0.06 ohm
     - TopMetal2 11 um, 5.4 squares

Q3's return was 0.75 ohm through the 3 um ring before the strap, 8 % of
1/gm3. It is now 0.12 ohm, 1.3 % of 1/gm3 (about 9.3 ohm), in series with
the 0.11 ohm of Q3's own emitter stack. Each Q4 slice sees its 0.18 ohm drop,
its 0.10 ohm emitter column and three times the 0.06 ohm common part, 0.46 ohm
in all or 1.9 % of R_E4.

5 Route resistance
------------------

Only capacitance is extracted, so each signal and bias route is drawn wide
and short enough to stay near or under 1 % of what it feeds. The estimates
below use the same sheet and via resistances as section 4, with cut counts
read from the written GDS.

.. list-table::
   :header-rows: 1
   :widths: 28 14 30 28

   * - Route
     - Estimate
     - Build-up
     - Feeds
   * - RF_E, pad edge to both Q1a emitters
     - 0.09 ohm
     - 420-cut stacks, Metal5 and TopMetal1 plane, TopMetal2 9.9 um wide
     - 1 nH bond wire, about 10 ohm
   * - RF_IN, pad edge to both Q1a bases
     - 0.14 ohm
     - 224-cut stacks across each device, TopMetal1, and TopMetal2 over the first 49 um from the edge, where it runs 2.1 um from RF_E's (TM2.bR allows that for 50 um at most)
     - bases, 50 ohm source
   * - Q4r emitter to the VSS bus
     - 0.86 ohm
     - Metal2 1.2 um wide, 39 Via1 cuts
     - R_ERs and R_ERp, about 535 ohm (0.2 %)
   * - tail, axis to Q5 or Q6 (each)
     - 0.10 ohm
     - Metal2 trunk 5 um wide
     - 1/gm of the pair, about 17 ohm (0.6 %)
   * - IF_P, IF_N (each)
     - 1.3 ohm
     - 98 Via1 and Via2 cuts, Metal3 3.5 um wide, Metal3 and Metal4 past the shunts
     - 125 ohm per side (1.0 %)
   * - IF shunt, top plate to its IF line
     - 0.25 ohm
     - TopMetal1 8 um tab, 24 TopVia1, about 120 Via3 and Via4
     - C_IFP or C_IFN, 114 ohm at 1396 MHz (0.2 %)
   * - LO_IN to R_LO
     - 0.36 ohm
     - TopMetal1 4 um wide, stacks of 168 cuts
     - 50 ohm termination (0.7 %)
   * - b5, C_LO to Q5's base
     - 0.65 ohm
     - Metal5 5 um wide, stacks of 70 cuts
     - C_LO, 84 ohm at 1396 MHz (0.8 %)
   * - TIA_IN, R_F to Q3's base
     - 0.29 ohm
     - Metal2 to Metal4 bus 5.5 um wide
     - R_F, 69 ohm (0.4 %)
   * - TIA_OUT, Q3's collector to R_F
     - 0.39 ohm
     - 465-cut stack, Metal3 plate
     - R_F, 69 ohm (0.6 %)
   * - R_DAMP to RF_E
     - 0.49 ohm
     - 287-cut stack, Metal5 strap
     - R_DAMP, 104 ohm (0.5 %)
   * - REPLICA_EMITTER
     - 1.7 ohm
     - Metal2 1.8 um wide
     - R_E1B, 343 ohm (0.5 %)
   * - MIRROR_EMITTER_B, MIRROR_EMITTER_C
     - 3.2 ohm each
     - Metal2 1 to 1.2 um wide
     - R_E3B 1.06 kOhm, R_E3C 4.2 kOhm (0.3 %)

6 Labels and extracted devices
------------------------------

Every inner net that a bench or the model probes is labelled in the top cell
with its extracted name, so that it keeps its name under a layout fault:
``lna_out``, ``xlna_TIA_IN``, ``xlna_TIA_OUT``, ``xlna_REPLICA_BASE``,
``xlna_REPLICA_EMITTER``, ``xlna_MIRROR_GATE``, ``xlna_MIRROR_EMITTER_B``,
``xlna_MIRROR_EMITTER_C``, ``xmixer_tail``, ``xmixer_e4a`` to ``xmixer_e4c``,
``xmixer_er``, ``xmixer_b5``, ``xmixer_b6``, ``xmixer_vb_lo`` (the model's
switch bias) and ``xmixer_base_r`` (Q4r's base, a vce probe). Each of these
names was found in ``build/extracted/core.spice`` after ``make netlists
layout`` and ``signoff extract signoff/core.toml core``. Without the labels
the three Q4 emitters, which LVS cannot tell apart, came out of extraction as
``emitter``, ``emitter_`` and ``emitter__``.

The extracted core holds the devices below, each simulated as its own
instance.

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - Device
     - Count
     - Note
   * - npn13g2
     - 21
     - nx=2 for each of the six Q1a units and for the two dummies (merged into one device on VSS), nx=10 for each Q4 slice, nx=8 for Q3, nx=4 for Q3b, Q5 and Q6, nx=1 for the three Q1b units, Q3c and the three Q4r units
   * - sg13_lv_pmos
     - 40
     - M1, the 23 fingers of M2 and the eight fingers each of M_CLP and M_CLN
   * - rsil
     - 18
     - resistor pieces
   * - rppd
     - 36
     - resistor pieces
   * - cap_cmim
     - 14
     - C_IFP and C_IFN included
   * - total
     - 127
     -

7 Checks
--------

``signoff run signoff/core.toml`` judges the drawn core with the kit's KLayout
DRC deck, LVS against the lna and mixer schematics and ``netlist/core.spice``,
and extraction. Three planted faults guard the drawn core. Each was applied
with ``patch -p1`` to a scratch copy of the project and built with ``make
netlists layout``, with the results below. The patches were rebuilt when the
IF clamps were drawn and the three LVS runs repeated on the clamped core. The
P1dB of re4_rppd_as_rsil is from the core before the clamps.

.. list-table::
   :header-rows: 1
   :widths: 28 30 42

   * - Fault
     - Run
     - Result
   * - crossed_if_collectors
     - lvs, signoff/core.toml
     - fails, b5 and b6 wired differently in the layout and the schematic
   * - q5_three_emitters
     - lvs, signoff/core.toml
     - fails, XQ5 has 4 emitters in the schematic and 3 in the layout
   * - re4_rppd_as_rsil
     - lvs, signoff/core.toml, then ``model`` at tt
     - LVS matches, input P1dB -32.59 dBm against -30 dBm

8 Regulator
-----------

The regulator is drawn as its own cell, regulator, of 308.3 x 324.6 um
(0.098 mm²) by ``layout/regulator.tcl`` in Magic, and ``make layout`` writes
``build/layout/regulator.gds``. The error amplifier's devices stand in rows
with their resistors beside them. M_FB and M_REF are split into halves in the
order FB, REF, REF, FB, so the input pair shares one centroid, and the hold
ladder's devices sit in their own wells, each tied to its source. The pass
device M_PASS is drawn as 24 fingers and its guard M_GUARD as 30 fingers of
50 um, and C_REG's seven plates lie over the amplifier rows. The strips of
the pass stack carry 1.25 mA at most at the 15 mA rating, in Metal1 to Metal3
1.3 um wide, and the load current leaves on Metal4 and Metal5 buses 16 um
wide. Every joint that carries load current was sized to at most 1 mA per um
of metal width, which is within the Metal1 limit of section 3. The via counts
of the pass strips are not listed here.

``signoff run signoff/regulator.toml`` judges the cell with the kit's KLayout
DRC deck (no errors), LVS against the regulator schematic (match), extraction
and one row on the extracted regulator, the phase margin at 15 mA. The
extracted regulator holds 156 devices: 72 sg13_hv_pmos (54 of them the pass
and guard fingers), 23 sg13_hv_nmos, 50 rppd pieces and 11 cap_cmim, with 807
coupling capacitors between its nets. The battery detector adds eight MOS
devices to the amplifier rows and one resistor of four pieces to the resistor
row. The PMOS of its output inverter, M_UV_FLAG_P, stands beside M_CLEAR_ON in
the ladder row, in its own well tied to VREF. The macro's runs simulate this
extraction whole, which costs a receive transient 1.3 to 1.5 times the
regulator's schematic (doc/failures.rst, section 13).
