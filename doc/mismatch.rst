.. ============================================================================
.. mismatch.rst   gain and current mismatch by device group
.. ============================================================================

Mismatch sensitivity
====================

1 Bias chain
------------

Every bias current of the RF core is a copy of one PTAT current. Sections 2
to 6 describe the design before its resize, in which Q1 (one npn13G2
instance) and Q2 (four instances, Q2a to Q2d) of ptat_bias set
ΔVBE = VT ln 4 across R_PTAT, and the PMOS mirrors copy the resulting I_PTAT
into I_LNA1, I_LNA2, I_MIX and I_EA. Q1a takes its current from the Q1b
replica, Q3 from the Q3b and Q3c mirror with M1 and M2, and Q4 from the Q4r
replica. The conversion gain goes as a ratio of like resistors over
temperature, but at one temperature it still follows the bias currents, so an
error of I_PTAT reaches the gain through every stage.

The kit's mismatch models draw one random area factor for each npn13G2
instance, with a sigma of 10 % whatever its emitter count (Nx), so the ratio
of two HBTs matches only as well as their instance counts allow. sg13_hv and
sg13_lv MOS draw threshold and mobility errors that shrink as 1/sqrt(W L m),
and rsil and rppd draw their sheet resistance, width and length. Each of these
subcircuits takes the instance parameter mm_ok, which turns its draw off.

2 Run
-----

The run is the receive bench at tt (3.0 V, 27 °C) on the schematic netlists
of all four blocks, with 10 mismatch samples. signoff passes a sample to
ngspice as the kit's mismatch libraries (mos_tt_mismatch, res_typ_mismatch,
cap_typ_mismatch, hbt_typ_mismatch) and ``.option seed=N``, and sample N
uses seed N, so the seeds are 1 to 10. For each device group,
``python3 -m gimlet.sensitivity`` (``make mismatch``) copies the leaf
netlists and netlist/core.spice into ``build/mismatch/GROUP/``, adds
mm_ok=0 to every kit device outside the group, and runs the copies through a
scratch configuration that holds the tt corner and the receive bench of the
sign-off configuration. The copies are taken from one snapshot of the
netlists, and the report refuses groups that ran on different ones. The
snapshot of this run has C_BE at 20.8 x 20.8 um.

The groups are listed below. The rest group holds every kit device that no
other group names, and the total group keeps every draw.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Group
     - Devices
   * - dvbe_hbt
     - Q1, Q2a to Q2d and QX of ptat_bias
   * - dvbe_mos
     - MN_A, MN_B, MP_A, MP_B, their cascodes MC1_A, MC2_A, MC1_B and MN_PB, and the cascode bias leg MN_X, MN_PX and MP_X
   * - ptat_resistor
     - R_PTAT, R_TRIM0 to R_TRIM2, their switches M_TRIM0 to M_TRIM2 and M_EN
   * - output_mirrors
     - MP, MC1 and MC2 of the LNA1, LNA2, MIX and EA outputs
   * - lna_input
     - Q1a_1, Q1a_2, Q1b_1, Q1b_2, R_E1B and R_B1B
   * - lna_tia
     - Q3, Q3b, Q3c, M1, M2, R_E3B, R_E3C, R_F and R_L1
   * - mixer_tail
     - Q4a to Q4c, Q4r, R_E4Sa to R_E4Pc, R_ERs, R_ERp and R_BR
   * - switching_pair
     - Q5, Q6, R_VBT, R_VBB, R_B5, R_B6, R_CMP and R_CMN
   * - regulator
     - every device of the regulator
   * - rest
     - start-up and BIAS_OK devices of ptat_bias, R_DAMP, R_B1, R_B4, R_LO and every cap_cmim

A device with mm_ok=0 takes no random number, so the draws of the devices
that follow it move up in the sequence. Sample N of a group is therefore not
the same draw as sample N of the total, except for dvbe_hbt, whose Q1 and Q2
lead the deck. Each group's ten samples are still an unbiased estimate of its
own variance. With ten samples a sigma is known only to within 0.73 to 1.65
times its estimate (90 % confidence).

3 Results
---------

The table below gives the conversion gain (gain_db) and the battery current
(idd_ma) of each group over its ten samples. The nominal run of the same
netlists, without mismatch, gives 25.75 dB and 7.741 mA.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Group
     - Gain sigma (dB)
     - Gain min (dB)
     - Gain max (dB)
     - Current sigma (mA)
     - Current min (mA)
     - Current max (mA)
   * - dvbe_hbt
     - 0.728
     - 24.97
     - 26.89
     - 0.456
     - 7.319
     - 8.526
   * - lna_input
     - 0.269
     - 25.21
     - 26.02
     - 0.001
     - 7.752
     - 7.757
   * - mixer_tail
     - 0.161
     - 25.44
     - 25.89
     - 0.116
     - 7.551
     - 7.876
   * - lna_tia
     - 0.092
     - 25.62
     - 25.94
     - 0.074
     - 7.700
     - 7.916
   * - dvbe_mos
     - 0.046
     - 25.67
     - 25.80
     - 0.028
     - 7.708
     - 7.781
   * - switching_pair
     - 0.043
     - 25.67
     - 25.80
     - 0.000
     - 7.755
     - 7.755
   * - regulator
     - 0.011
     - 25.74
     - 25.78
     - 0.013
     - 7.735
     - 7.782
   * - rest
     - 0.011
     - 25.75
     - 25.78
     - 0.008
     - 7.748
     - 7.768
   * - ptat_resistor
     - 0.010
     - 25.74
     - 25.77
     - 0.006
     - 7.749
     - 7.768
   * - output_mirrors
     - 0.005
     - 25.75
     - 25.76
     - 0.004
     - 7.751
     - 7.766
   * - root sum of the groups
     - 0.801
     -
     -
     - 0.477
     -
     -
   * - total
     - 0.808
     - 24.75
     - 27.27
     - 0.439
     - 7.346
     - 8.521

The groups' variances add up to the total within the accuracy of ten
samples, so the groups cover the spread and interact little.

4 Dominant terms
----------------

The ΔVBE core's HBTs set most of the spread. The ratio of Q2's four instances
to Q1's one instance has a sigma of 0.1 sqrt(1 + 1/4) = 11.2 %, which moves
ΔVBE by 2.9 mV against its 35.8 mV, so I_PTAT and every current copied from
it has a sigma near 8 %. Across the dvbe_hbt samples the gain follows the
battery current as its 1.45th power (least-squares fit, correlation 0.999).
Most of the battery current is a copy of I_PTAT, so the gain goes as about
the 1.4th power of I_PTAT, more than the 0.5 of the input stage and the 0.4 of
the degenerated transconductor would give alone. Alone this group gives a
gain sigma of 0.73 dB and a current sigma of 0.46 mA, and it holds the
total's highest current (sample 1) and lowest gain (sample 6).

The LNA input pair comes second. Q1a takes its current from the Q1b replica
through their area ratio, and two instances against two give a ratio sigma of
10 %. Q1a's emitter sits on the bond wire with no resistor, so nothing
degenerates that error, and the gain moves with the square root of Q1a's
current. The battery current does not move, because R_L1 fixes the sum of
Q1a's and R_F's currents. The mixer tail comes third. Q4 also copies a
replica, Q4r, which is one instance against Q4's three, but R_E4 and R_ER
degenerate the error. Q4's 3 mA is part of the battery current, so this group
moves the current as well. The TIA group adds 0.09 dB and 0.07 mA. Its likely
source is M1, a 1.5 x 0.5 um device that sets Q3's current through M2, but the
group was not divided further.

The MOS of the ΔVBE core stay under 0.05 dB. Q1 and Q2 share their base, so
the MN_A and MN_B pair sets only Q2's collector voltage and its offset does
not add to ΔVBE. The MOS enter through the MP_A to MP_B current ratio, which
moves ΔVBE by VT times its relative error, and those devices are 80 um² each.
The PTAT resistors, the output mirrors, the regulator and the switching pair
also stay under 0.05 dB, because their devices are large or their errors are
divided by a degenerated or fed-back stage.

5 Proposed resizes
------------------

The changes below cut the three dominant terms. The expected sigma scales each
group's measured sigma by the ratio of the new to the present area-ratio
sigma of its HBTs, so it assumes that the HBTs dominate their group. Every
count below is of separate instances, because the kit draws one area error
per instance.

.. list-table::
   :header-rows: 1
   :widths: 6 14 44 12 12 12

   * - #
     - Group
     - Change
     - Gain sigma now (dB)
     - Gain sigma expected (dB)
     - Current sigma expected (mA)
   * - A
     - dvbe_hbt
     - Q1 as 8 unit instances and Q2 as 32 (each of Q2a to Q2d as 8) in one common-centroid array. The ratio stays 4:1 and R_PTAT is unchanged (40 HBTs).
     - 0.728
     - 0.257
     - 0.161
   * - B
     - dvbe_hbt
     - Q1 as 8 unit instances and Q2 as 16 instances of Nx=4, a ratio of 8:1. R_PTAT and the three trim legs are 1.5 times longer (ln 8 / ln 4), so I_PTAT is unchanged (24 HBTs).
     - 0.728
     - 0.188
     - 0.118
   * - C
     - dvbe_hbt
     - as B with 16 units of Q1 and 32 instances of Q2 (48 HBTs)
     - 0.728
     - 0.133
     - 0.083
   * - D
     - lna_input
     - Q1a as 10 unit instances (Nx=1) in place of two of Nx=5, interleaved with Q1b, and Q1b as 4 unit instances with R_E1B lengthened to keep Q1a at 1.5 mA (VT ln 2 more drop, 151.9 um in place of 96 um)
     - 0.269
     - 0.159
     - 0.001
   * - E
     - mixer_tail
     - Q4r as 3 unit instances at the same 100 uA, with R_ER raised by VT ln 3 (28 mV more drop)
     - 0.161
     - 0.114
     - 0.082

Without the dvbe_hbt term the other groups still add up to 0.33 dB, so a gain
sigma near 0.3 dB needs the input pair and the mixer tail as well. B with D
and E gives an expected 0.29 dB and a current sigma of 0.16 mA, and C with D
and E gives 0.26 dB and 0.14 mA. With the sigmas that the trials of D and E
reached (section 6), these become 0.28 and 0.25 dB. The kit's area model does
not shrink an HBT's error with its emitter count, so B and C count an Nx=4
device as no better matched than a unit device. A larger device on silicon
matches better than that.

Every change in ptat_bias moves the ΔVBE loop, so dvbe_loop and startup must
be run again with it. D changes the input stage's layout and parasitics, so
lna_sparam and lna_noise must be run again as well. The Q1b and Q4r replicas
must be re-centred by simulation. The rppd part of R_ER has an end resistance
of about 70 Ohm at 1 um width, so its resistance does not scale with its
length.

6 Trials
--------

The trials below were run on scratch copies of the netlists under
``build/mismatch/``, in the same receive run at tt on the schematic with
seeds 1 to 10. The ``--split`` option of ``gimlet.sensitivity`` draws an
instance as several copies and can set their parameters, for example
``--split ptat_bias:Q2a=4,Nx=4 --split ptat_bias:R_PTAT=1,l=259.5e-6`` for
part of B, with ``--tag`` naming the trial's folder. The added
instances take their own draws, so a trial's samples are new draws and do not
pair with the present design's samples one by one.

Two trials kept only the changed group's draws on. They give that group's
new sigma and show whether its replica stayed centred.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Group, change
     - Nominal gain (dB)
     - Gain sigma (dB)
     - Gain sigma expected (dB)
     - Nominal current (mA)
     - Current sigma (mA)
   * - lna_input, D
     - 25.75
     - 0.118
     - 0.159
     - 7.741
     - 0.001
   * - mixer_tail, E
     - 25.60
     - 0.131
     - 0.114
     - 7.636
     - 0.087

D keeps the nominal gain. In E, R_ER was lengthened to 10.6 um of rsil and
1.47 um of rppd, and Q4 runs about 3.5 % under its 3 mA, so R_ER needs about
4 % more.

The trials with every draw on are below, against the present design.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 18 13 13

   * - Netlist
     - Nominal gain (dB)
     - Gain sigma (dB)
     - Gain range (dB)
     - Nominal current (mA)
     - Current sigma (mA)
   * - present design
     - 25.75
     - 0.808
     - 24.75 to 27.27
     - 7.741
     - 0.439
   * - A
     - 25.62
     - 0.380
     - 24.96 to 26.16
     - 7.646
     - 0.212
   * - B
     - 25.76
     - 0.374
     - 25.06 to 26.27
     - 7.729
     - 0.191
   * - A, D and E
     - 25.44
     - 0.333
     - 24.95 to 26.03
     - 7.526
     - 0.210
   * - B, D and E
     - no operating point
     - 0.26 (7 samples)
     - 25.45 to 26.06
     - no operating point
     - 0.15 (7 samples)

B keeps the nominal gain and current of the present design and halves both
sigmas, as expected for the dvbe_hbt term alone (0.38 dB and 0.18 mA). A runs
0.13 dB and 0.095 mA below the present design, because VR falls from 37.0 to
36.6 mV, which a slightly shorter R_PTAT can take back. A with D and E reaches
0.33 dB, as the sum of its groups predicts, and its nominal is low by A's and
E's offsets together.

B with D and E gives the lowest spread in the seven samples that ran (read
from their run logs), but its nominal run and samples 4, 5 and 7 found no
operating point. In each, ngspice's gmin and source stepping
failed and the transient operating point stopped with "timestep too small".
The same happened to Q2 as 8 instances of Nx=8 with Q1 as 8 units (ratio 8),
in the nominal run and in all ten samples. In operating-point runs of the same
deck, Q2 as 16 instances of Nx=4 against 8 units of Q1 (B alone), and as 4
instances of Nx=8 against one Q1, converged. The cause was not found. A
resized ΔVBE core must therefore be shown to reach its operating point in
every sample and at every corner, start-up included, before its sigma can be
trusted.

7 Resized core
--------------

The resized core keeps the 4:1 npn13G2 area ratio of the design and splits
both sides into unit instances. Q1 is four instances of Nx=2 and Q2 sixteen
(Q2a to Q2d, four each), all of Nx=2, and MP_A with its two cascodes is drawn
as two units (m=2), so Q1 runs at twice Q2's current. The density ratio is
then 8 and ΔVBE = VT ln 8, which divides every area error by ln 8 instead of
ln 4. R_PTAT and the three trim legs are 1.5 times longer, which keeps
I_PTAT, and QX is one Nx=4 device, which keeps its current at I_PTAT.

The table below lists the variants that were run. The sigma of a 10-sample
run is known only to a factor of about 0.7 to 1.7, and one such run of B
(extracted core, seeds 1 to 10) read 0.335 dB, so every variant was judged
on 30 samples (receive at tt on the schematics, seeds 1 to 30).

.. list-table::
   :header-rows: 1
   :widths: 46 14 14 26

   * - ΔVBE core
     - Nominal gain (dB)
     - Gain sigma (dB)
     - Operating point
   * - one Q1 against four Q2 of Nx=1, 4:1 (before)
     - 25.75
     - 0.81 (10 samples)
     - every run
   * - eight Q1 and 32 Q2 of Nx=1, 4:1 (A)
     - 25.75
     - 0.38 (10 samples)
     - none at 2.4 V (startup, tt and ss_cold) nor at ss_cold (receive)
   * - four Q1 of Nx=2 against 16 Q2 of Nx=4, 8:1 area
     - 25.89
     - 0.46
     - every run, 20 mismatch samples of startup included
   * - eight Q1 and 32 Q2 of Nx=2, 4:1
     - 25.75
     - not run
     - none in dvbe_loop at ss_cold
   * - four Q1 and 16 Q2 of Nx=2, 4:1, equal currents
     - 25.75
     - 0.61
     - every run
   * - four Q1 and 16 Q2 of Nx=2, 4:1, Q1 at twice the current (built)
     - 25.92
     - 0.46
     - every run

The built core halves the spread on the schematics, but the 0.3 dB aimed at
is not reached. With the ΔVBE term at about 0.24 dB, the LNA input pair
(0.27 dB) and the mixer tail (0.16 dB) are now as large. Below that the
kit's model needs many more HBT instances in the ΔVBE core, and eight
parallel unit instances already left ngspice without an operating point.
CI's ten samples of the same design on the extracted core gave a gain sigma
of 0.65 dB at tt and 0.69 dB at ss with wcs passives, 2.4 V and 85 °C, where
the mean of 23.95 dB less three sigma is 21.9 dB. Every one of those samples
stays above 22 dB, but the three-sigma floor at slow and hot does not.
Section 8 explains the larger spread of the extracted core, and section 9
gives the input stage that replaced the two-against-two replica.

The start-up bench now takes its PTAT target from the settled transient,
because its separate operating point landed in the zero-current state in two
samples at ss_cold while the transient started normally.

8 Resized core and the extracted netlist
----------------------------------------

The sensitivity run was repeated on the resized ΔVBE core of section 7, with
the input stage as it was then drawn (Q1a as two instances of Nx=5 against
two Q1b of Nx=1), for the four groups that had mattered (receive at tt,
schematic, seeds 1 to 10). The table below gives the gain of each group over
its ten samples. The nominal gain of the same netlists is 25.79 dB.

.. list-table::
   :header-rows: 1
   :widths: 30 17 17 17 19

   * - Group
     - Gain sigma (dB)
     - Gain min (dB)
     - Gain max (dB)
     - Gain mean (dB)
   * - dvbe_hbt
     - 0.178
     - 25.61
     - 26.16
     - 25.86
   * - lna_input
     - 0.206
     - 25.28
     - 25.97
     - 25.74
   * - mixer_tail
     - 0.167
     - 25.49
     - 25.93
     - 25.72
   * - lna_tia
     - 0.096
     - 25.59
     - 25.94
     - 25.78
   * - root sum of the four
     - 0.33
     -
     -
     -

The input pair is now the largest term, and the ΔVBE core and the mixer
tail follow close behind. Q4's replica (mixer_tail, 0.167 dB) belongs to
the mixer and was not changed. The 0.206 dB of the input pair is a Q1a
current error near 5 %, half of the 10 % ratio error, because R_B1's drop
follows Q1a's base current and takes back part of the error.

The extracted core spreads more than this because of how its netlist is
built. signoff rebuilds every npn13G2 of a drawn cell from the emitters that
share its four nets. Where their count equals an Nx that the core's
schematics use, it writes one device of that Nx, and otherwise one device
for each drawn instance. Q1a's two halves held 10 emitters, the Nx of each
Q4 slice, so the extracted Q1a was one instance with one area draw against
Q1b's two, a ratio sigma of 0.1 sqrt(1 + 1/2) = 12.2 %. The schematic
figures above therefore understate the extracted input pair.

9 Unit input stage
------------------

Q1a is now six npn13G2 units of Nx=2 and Q1b three units of Nx=1. They are
drawn in one row inside the input stage's tap ring, with a dummy at each end
and the three Q1b units in the middle (dummy, three Q1a, three Q1b, three
Q1a, dummy), so that Q1a and Q1b share one centroid. Each unit is its own
area draw, so the ratio sigma of the input stage falls from 10 % to
0.1 sqrt(1/6 + 1/3) = 7.1 %. Q1a keeps twelve emitters at 125 uA each, close
to the ten at 150 uA of the two Nx=5 halves, which keeps its base resistance
and with it the gain, S11 and noise figure. R_E1B is 112.25 um for the
density ratio of 3.75 between Q1a and Q1b, which sets Q1a at 1.510 mA at tt
and 1.254 mA at ss_cold (operating point, schematic, 1.510 and 1.250 mA
before).

Six units of Nx=1 against five Q1b units were tried first and give a
smaller ratio sigma of 6.1 %, but their base resistance cost 0.58 dB of gain
(receive at tt, schematic) and raised the noise figure at ss and 85 °C from
2.76 to 3.10 dB. The unit counts follow from section 8. Q1a's 12 emitters
and Q1b's 3 are no Nx of the core, so the extracted netlist keeps all nine
devices apart, which was confirmed by reading it. Four units of Nx=2 would
have been rebuilt as one device of Nx=8, the Nx of Q3.

The RF figures of the new stage are below (lna_sparam and lna_noise on the
extracted core, bias and regulator from their schematics), against the
figures before the change.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure, worst over tt, ss_cold and ff_hot at their own and both end temperatures
     - Limit
     - Before
     - Unit input stage
   * - S11 at 1575.42 MHz
     - -9 dB
     - -11.98 dB
     - -11.16 dB (ss_cold, 85 °C)
   * - LNA noise figure
     - 3.5 dB
     - 2.76 dB
     - 2.76 dB (ss_cold, 85 °C)
   * - Largest S11 at the RF_IN pad, 0.1 to 20 GHz
     - 0 dB
     - -0.15 dB
     - -0.16 dB (ss_cold)

The nominal conversion gain is unchanged: 25.37 dB at tt and 23.97 dB at
ss_cold, both at 85 °C, against 25.36 and 23.97 dB before (receive,
schematic). R_L1 and R_F are drawn 0.2 and 0.6 um shorter, which takes off
the estimated resistance of their new joints (about 0.7 and 0.5 Ohm). The
simulation sees no joint, so it reads the gain about 0.1 dB low. The TIA
loop keeps a phase margin of 64.1 deg and a kick residual of 0.61 % at
ff_hot (tia_loop on the schematic copy, tia_kick on the extracted core). At
-30 dBm the largest npn13G2 V_CE is 1.42 V (ss_cold, 3.6 V) and the gain
drops by at most 0.56 dB (ff_hot, 3.0 V), as before (vce, extracted core).
The model's input P1dB is -29.17 dBm at ff_hot and -28.53 dBm at ss_cold
(model on the extracted core's blocks).

10 Gain under mismatch on the extracted core
--------------------------------------------

``make mismatch-extracted`` runs receive on the extracted core, with the bias
generator and the regulator from their schematics, at tt and at ss with wcs
passives, 2.4 V and 85 °C, for 30 samples with seeds 1 to 30, and prints the
table below. Seeds 1 to 10 are CI's samples, so the first ten samples of
each run give the figures that CI's rows judge. The first two lines are
CI's ten samples of the design before the unit input stage.

.. list-table::
   :header-rows: 1
   :widths: 34 10 12 12 12 20

   * - Run
     - Samples
     - Mean (dB)
     - Sigma (dB)
     - Lowest (dB)
     - Mean less three sigma (dB)
   * - tt, CI's samples, before
     - 10
     -
     - 0.65
     - 24.36
     -
   * - ss_cold at 85 °C, CI's samples, before
     - 10
     - 23.95
     - 0.69
     - 22.33
     - 21.9
   * - tt, CI's samples
     - 10
     - 25.81
     - 0.49
     - 24.79
     - 24.33
   * - tt, seeds 1 to 30
     - 30
     - 25.76
     - 0.42
     - 24.79
     - 24.51
   * - ss_cold at 85 °C, CI's samples
     - 10
     - 23.77
     - 0.54
     - 22.62
     - 22.15
   * - ss_cold at 85 °C, seeds 1 to 30
     - 30
     - 23.72
     - 0.44
     - 22.62
     - 22.40

On CI's ten samples the mean less three sigma at slow and hot is now
22.15 dB, above the 22 dB that the project row gain_mismatch_slow_hot_3sigma
holds, and every sample stays above 22 dB (lowest 22.62 dB, sample 1). The
gain sigma is 0.49 dB at tt and 0.54 dB at slow and hot on CI's samples, and
0.42 and 0.44 dB on 30 samples, so the 0.35 dB aimed at is not reached. The
nominal gain of the extracted core is 25.85 dB at tt and 23.80 dB at slow
and hot. signoff labels these runs "schematic", because the bias generator
and the regulator have no layout yet.

Across the 30 samples at tt the gain follows the battery current with a
correlation of 0.85 (least-squares slope 1.5 dB per mA, current sigma
0.23 mA), and the part of the gain that does not follow the current has a
sigma of 0.22 dB. The input pair and the TIA move the gain without moving
the battery current, so the larger share now comes from the terms that do,
the ΔVBE core and the mixer tail, where Q4 copies Q4r as three slices
against one instance. Neither was changed here, and more units in the ΔVBE
core have left ngspice without an operating point (section 7).

11 After the IF repairs
-----------------------

The IF shunts and clamps that hold the switching pair under RF overload cost
0.24 dB of gain, and R_CMP, R_CMN and R_F were then resized to give back
0.22 dB (doc/attempts/gain_mismatch_3sigma-3.md). The table below gives CI's
ten samples of that design (``make test``, core extracted, bias generator
and regulator schematic).

.. list-table::
   :header-rows: 1
   :widths: 34 10 12 12 12 20

   * - Run
     - Samples
     - Mean (dB)
     - Sigma (dB)
     - Lowest (dB)
     - Mean less three sigma (dB)
   * - tt, CI's samples
     - 10
     - 25.70
     - 0.56
     - 24.48
     - 24.02
   * - ss_cold at 85 °C, CI's samples
     - 10
     - 23.63
     - 0.60
     - 22.35
     - 21.85

The three-sigma floor at slow and hot misses its 22 dB row by 0.15 dB, and
the row is listed in signoff/pending. A regulator resistor added after
section 10's runs changed the order of the mismatch draws, so these are not
the same ten draws as in section 10, and the 30-sample record of
``make mismatch-extracted`` was not run again on this design.

12 Split ΔVBE core and Q4r replica
----------------------------------

The ΔVBE core now holds eight Q1 units and 32 Q2 units (Q2a to Q2d eight
each), all npn13G2 of Nx=2, with Q1 at twice Q2's current as in section 7.
ΔVBE stays VT ln 8, so R_PTAT and the trim legs keep their lengths. QX is one
Nx=8 device, so that it still copies I_PTAT from Q1's sixteen emitters. The
ratio sigma of the core falls from 5.6 % to 4.0 %.

The mixer's Q4r is three units of Nx=1, drawn side by side between Q4a and
Q4b, which cuts its ratio sigma against Q4's three slices from 11.5 % to
8.2 %. The units run at a third of the former emitter density, so R_ERs is
25 by 0.5 um of rsil to add VT ln 3. That drop must follow I_MIX, which goes
as VT over R_PTAT, so it is drawn in the same rsil. Q4 stays within -2.2 %
and +1.4 % of the former design at tt, at ss at -40 and 85 °C, and at ff at
85 °C (doc/failures.rst, section 24).

The eight-unit splits of section 7 failed for two reasons. In trial A, QX
stayed at Nx=1, so the cascode bias leg ran at an eighth of I_PTAT and MP_A
was left 0.10 V of V_SD at 2.4 V. With QX scaled, ngspice still found no
operating point at ss, 2.4 V and -40 °C whenever Q1 was eight single-emitter
units, although a battery sweep and a battery ramp both reach the normal
state. Q1 therefore keeps units of Nx=2 (doc/failures.rst, sections 22 and
23). The split core reaches its operating point in every run made:
startup at the three locked corners at 2.4 and 3.6 V (ten mismatch samples
at 2.4 V at tt and ss_cold), dvbe_loop at the three corners with ten samples
each (lowest gain margin 9.50 dB) and every receive sample below.

A sensitivity run of the split design (receive at tt on the schematics,
seeds 1 to 10, nominal 25.88 dB and 7.789 mA) gives the groups below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Group
     - Gain sigma (dB)
     - Current sigma (mA)
   * - dvbe_hbt
     - 0.155
     - 0.095
   * - mixer_tail
     - 0.158
     - 0.116
   * - lna_tia
     - 0.096
     - 0.087
   * - dvbe_mos
     - 0.056
     - 0.033
   * - regulator
     - 0.008
     - 0.010
   * - output_mirrors
     - 0.006
     - 0.005
   * - root sum of the six
     - 0.248
     - 0.177

The ΔVBE core and the mixer tail are still the two largest terms, at about
0.16 dB each. Q4's own three slices now weigh as much as the replica, so a
further cut of the mixer tail needs Q4 in more slices as well. The groups
lna_input, switching_pair, ptat_resistor and rest were not run. With the
input pair near 0.2 dB, the groups add up to about 0.3 dB, while the
extracted runs below spread by 0.46 dB, and the cause of the difference
was not found.

The table below gives ``make mismatch-extracted`` on the final design, which
holds the split core and replica, the smaller C_B of the input match and the
regulator's battery detector (receive, core and regulator extracted,
ptat_bias schematic). Seeds 1 to 10 are CI's samples. The first two lines
are the design before the split, run the same way.

.. list-table::
   :header-rows: 1
   :widths: 34 10 12 12 12 20

   * - Run
     - Samples
     - Mean (dB)
     - Sigma (dB)
     - Lowest (dB)
     - Mean less three sigma (dB)
   * - tt, before the split
     - 30
     - 25.86
     - 0.56
     - 23.91
     - 24.18
   * - ss_cold at 85 °C, before the split
     - 30
     - 23.78
     - 0.60
     - 21.68
     - 21.98
   * - tt, CI's samples
     - 10
     - 25.85
     - 0.55
     - 24.72
     - 24.20
   * - tt, seeds 1 to 30
     - 30
     - 25.81
     - 0.45
     - 24.72
     - 24.48
   * - ss_cold at 85 °C, CI's samples
     - 10
     - 23.76
     - 0.57
     - 22.61
     - 22.05
   * - ss_cold at 85 °C, seeds 1 to 30
     - 30
     - 23.72
     - 0.46
     - 22.61
     - 22.34

On CI's samples the mean less three sigma at slow and hot is 22.05 dB, which
meets the gain_mismatch_slow_hot_3sigma row by 0.05 dB, and every sample
stays above 22 dB. The 30-sample sigma fell by about a quarter, to 0.45 dB
at tt and 0.46 dB at slow and hot, and still misses the 0.35 dB aimed at.
The nominal gain and battery current moved by less than 0.1 dB and 0.06 mA.
The gain still follows the battery current (correlation 0.91), and the
record is doc/attempts/gain_mismatch_3sigma-4.md.
