.. ============================================================================
.. layout.rst   drawn RF core, floorplan, matching and route resistance
.. ============================================================================

Core layout
===========

1 Floorplan
-----------

The cell core holds the LNA, the mixer and the 20 pF of VREG decoupling in
281.8 x 235.7 um (0.066 mm²). ``make layout`` runs ``layout/core.tcl`` in
Magic, which sources ``layout/lna.tcl`` and ``layout/mixer.tcl`` and writes
``build/layout/core.gds``. Every device is a kit PCell written to GDS by
``layout/devices.py`` and read into Magic after ``gds readonly true``. Routes
are painted by the scripts. The LNA sits on the left, the mixer at the lower
right, and the four decoupling plates in one row along the top. A substrate-tap
ring in Metal1 and Metal2 runs round the whole cell on VSS, and each block's
own tap rings overlap its inner edge.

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
     - bottom edge, at the mixer's right end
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
     - Metal1
     - the outer ring

The nets that benches probe inside the core are labelled in the top cell with
their extracted names (``lna_out``, ``xlna_TIA_IN``, ``xlna_TIA_OUT``,
``xmixer_tail``, ``xmixer_e4a`` to ``xmixer_e4c``, ``xmixer_b5``,
``xmixer_b6`` and the replica and mirror nodes). Without the labels the three
Q4 emitters, which LVS cannot tell apart, came out of extraction as
``emitter``, ``emitter_`` and ``emitter__``.

2 Matching and isolation
------------------------

Q1a's two halves and Q1b's two replica halves stand in one row in the order
Q1a, Q1b, Q1b, Q1a, inside their own tap ring. Q3b stands beside Q3c, and M1
beside M2 in one orientation. Q4's three slices stand in one row with the
replica Q4r between the first and second slice, every emitter resistor upright
with its top aligned. Q6 is the mirror image of Q5 about the IF axis, the two
IF lines are mirror images of each other, and a tap ring surrounds the pair.
The LO path (LO_IN, C_LO and b5) lies at the mixer's lower right, at least
12 um from the RF bus with a VSS strap between them.

3 Route resistance
------------------

Only capacitance is extracted, so each route that carries signal or bias
current is drawn wide and short enough to stay near or under 1 % of what it
feeds. The estimates below take the kit's typical sheet resistances (Metal1
0.110, Metal2 to Metal5 0.088, TopMetal1 0.018 and TopMetal2 0.011 ohm per
square) and 9 ohm per Via1 to Via4 cut, 2.2 ohm per TopVia1 cut and 1.1 ohm per
TopVia2 cut, with cut counts read from the written GDS.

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
     - 0.13 ohm
     - 224-cut stacks across each device, TopMetal1 and TopMetal2
     - bases, 50 ohm source
   * - Q4a, Q4b, Q4c emitter to the VSS bus (each)
     - 0.10 ohm
     - Metal2 column 14.3 um wide, 330 Via1 cuts, Metal1 pads
     - R_E4, 23.7 ohm (0.4 %)
   * - Q4r emitter to the VSS bus
     - 0.86 ohm
     - Metal2 1.2 um wide, 39 Via1 cuts
     - R_ERs and R_ERp, 237 ohm (0.4 %)
   * - tail, axis to Q5 or Q6 (each)
     - 0.10 ohm
     - Metal2 trunk 5 um wide
     - 1/gm of the pair, about 17 ohm (0.6 %)
   * - IF_P, IF_N (each)
     - 0.89 ohm
     - 98 Via1 and Via2 cuts, Metal3 3.5 um wide
     - 125 ohm per side (0.7 %)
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
   * - Q3's emitter to VSS
     - 0.11 ohm
     - 527-cut stack, Metal5 plate 12 um wide, joined to the ring in Metal5
     - 1/gm3, about 9.3 ohm (1.2 %)
   * - R_DAMP to RF_E
     - 0.49 ohm
     - 287-cut stack, Metal5 strap
     - R_DAMP, 104 ohm (0.5 %)
   * - VREG to R_L1
     - 1.5 ohm
     - Metal4 trunk 4 um wide
     - R_L1, 378 ohm (0.4 %)
   * - REPLICA_EMITTER
     - 1.7 ohm
     - Metal2 1.8 um wide
     - R_E1B, 343 ohm (0.5 %)
   * - MIRROR_EMITTER_B, MIRROR_EMITTER_C
     - 3.2 ohm each
     - Metal2 1 to 1.2 um wide
     - R_E3B 1.06 kOhm, R_E3C 4.2 kOhm (0.3 %)

Q3's emitter return is the one route over 1 %. It reaches 0.11 ohm only
through the Metal5 joint to the core's ring beside the LNA, and 1/gm3 is its
own small-signal figure, not a resistor that sets a ratio, so the gain moves
by about 0.1 dB. RF_IN's 0.13 ohm is set by the via stacks on the bases, which
already span each device's full width.

4 Checks
--------

``signoff run signoff/core.toml`` judges the drawn core with the kit's KLayout
DRC deck, LVS against the lna and mixer schematics and ``netlist/core.spice``,
and extraction. The extracted netlist was read once after each change. Every
npn13G2 carries its emitter count (nx=10 for each Q4 slice and for Q1a, whose
two halves extraction merges, nx=8 for Q3, nx=4 for Q3b, Q5 and Q6, nx=1 for
Q1b, Q3c and Q4r). Two planted layout faults guard the check: Q5's and Q6's
collector lines crossed on their way to the IF pins, and Q5 drawn with three
emitters. Both fail lvs in signoff/core.toml.
