.. ============================================================================
.. failures.rst   design failures met, with cause and fix
.. ============================================================================

Design failures
===============

Each note gives the symptom, its cause and the fix that is now in the design.

1 Mixer bias
------------

**Q4 ran 5 % under its replica ratio.** The replica Q4r and the three Q4
slices share one base node through R_B4, but only Q4's 30 times larger base
current dropped across R_B4. The slices ran at 2.6 mA instead of 2.85 mA at tt (block bench of the mixer
with a PTAT stand-in, schematic, not part of CI).
R_BR, 30 times R_B4, now feeds Q4r's base, so both bases see the same drop.

2 IF common mode
----------------

**Q5 and Q6 reached a VCE of 1.98 V at -30 dBm.** The IF collectors swung
from 0.46 to 2.40 V, growing over the whole run. The two IF chokes and the pin
capacitance form a common-mode tank near 30 MHz whose only loss is the
340 kOhm choke shunt. At -30 dBm Q4 rectifies part of the RF, so its mean
current steps when the tone starts, and the undamped tank rang up. A 2 pF
shunt capacitor on each IF pin was tried first and changed nothing, because
the swing was at the tank frequency and not at RF. R_CMP and R_CMN (2 kOhm
rppd from each IF pin to VREG) now damp the common mode. They carry no DC,
and they cost 0.5 dB of differential gain (``receive`` at tt, schematic,
25.75 dB before and 25.22 dB after). The largest VCE is 1.40 V
at ss_cold (``vce`` bench, schematic).

3 LNA input stability
---------------------

**S11 at the RF_IN pad rose to +0.5 dB between 1.2 and 1.6 GHz.** With the
100 fF pads and the 1 nH bond wire in place, the emitter network of Q1a turned
the input resistance negative. R_DAMP (100 Ohm rsil from RF_E to VSS) now
loads the emitter, and the largest S11 at the pad is -0.15 dB at 0.1 GHz
(``lna_sparam``, ss_cold, schematic). The noise figure stays at 2.2 dB.

4 Regulator standby stress
--------------------------

**The upper pass device saw 3.46 V in standby at 3.6 V.** The lower device
M_GUARD, with its gate at VSS, was meant to hold the middle node one threshold
above VREG, but with its body on its source that node fell to 0.14 V. M_GUARD's
body now sits on VBAT, which raises its threshold and holds the middle node
near 0.9 V. The largest hv device voltage is 3.16 V (``startup``, ff_hot at
3.6 V, schematic).

**VREG reached 1.68 V while the battery was held between 1.5 and 1.75 V.** The
PMOS mirror load of the first stage ran out of headroom, so the amplifier lost
control of the pass gate. The mirror devices were widened to 24/1 um, and VREG
now stays under 1.41 V in that sweep (block bench of the regulator, not part
of CI).

5 Bias enable
-------------

**The gate line of the PTAT core's NMOS pair rose to VBAT when EN fell.** The
enable switch sat in the common emitter return of Q1, Q2 and the bias copy QX,
and VCN followed the battery once EN opened it, above the rating of the
devices on that line. M_EN now switches only the return of R_PTAT, and Q1 and
QX keep their emitters on VSS (block bench of ptat_bias, not part of CI).

6 Core layout
-------------

**The three Q4 emitters lost their names in extraction.** LVS matched the
core, but the emitter nets of Q4a, Q4b and Q4c came out as ``emitter``,
``emitter_`` and ``emitter__``, so ``vce`` could not find them. The three
slices are interchangeable, so LVS cannot tell which layout net is which
schematic net, and the nets keep the names of the PCells' own texts. Each
emitter net now carries a label in the top cell with its extracted name
(``xmixer_e4a``). A label written as ``xmixer/e4a`` is dropped by Magic.

**Contact arrays of the VSS ring merged with the blocks' tap rings.** The
first core put the blocks' own tap rings over the core's ring, and Magic
joined the overlapping contact and via regions into bars that broke CntB.a,
CntB.b, V1.a and M1.c1 several hundred times (KLayout DRC of core). The
core's ring now carries contacts and vias only in its outer 2 um, and the
blocks sit 0.5 um in from the cell's corner, so their rings overlap only the
ring's bare inner edge.

**An extracted receive run costs three times a schematic one.** The
extracted core holds 116 sg13_lv_pmos instances, because Magic extracts each
of M2's 115 fingers as its own device, and every one is a PSP model
evaluation. A receive transient at tt took 164 s of one core on the extracted
core, 88 s with M2 joined into one device by hand and 51 s on the schematic
(ngspice alone, one thread, one run each, not part of CI), and the spread
bench's nine transients then ran past signoff's 30-minute limit in CI. M2 is
now drawn as 23 fingers of 8.08 um. M1 keeps its single 1.5 um finger, and
M2 is 7.7 % wider than 115 times M1 to make up for the narrow finger's higher
current density, which leaves the ratio within 0.7 % at tt, ss and ff
(sg13_lv_pmos pair at the mirror's bias, ngspice, not part of CI). The spread
bench also has 75 minutes.

7 Bias core resize
------------------

**Eight parallel Q1 instances left ngspice without an operating point.** To
cut the gain's mismatch, Q1 of the Delta-VBE core was first split into eight
instances of Nx=1. The receive bench at ss_cold and the startup bench at
2.4 V then failed in every step of ngspice's operating-point search (gmin,
source and transient stepping). Four instances of Nx=2, or one of Nx=8, with
the same Q2 array converged in the same deck, so Q1 is now four instances of
Nx=2 against sixteen of Nx=4 for Q2 (ptat_bias, 8:1).

**The first resize left the specification's 4:1 ratio.** The first core
that converged everywhere used an 8:1 area ratio (four Q1 units of Nx=2
against sixteen Q2 of Nx=4), which the specification's cascoded 4:1 ΔVBE
source does not allow. Q2 was made sixteen units of Nx=2, for 4:1 again, and
MP_A with its cascodes was doubled, so that Q1 runs at twice Q2's current and
ΔVBE stays VT ln 8. The gain sigma is the same 0.46 dB in 30 samples at tt.

**The start-up target came from an operating point that could be dead.**
The startup bench took its PTAT target from a separate ``op`` at full
battery. With the resized core that ``op`` landed in the zero-current state
in two of ten mismatch samples at ss_cold, although the transient started
normally, so the bench refused those samples as not started. The target is
now the settled PTAT voltage over the last 5 us of each enabled window, which
must lie within 25 % of VT ln 8 (``gimlet/settle.py``), so a core that stays
dead or settles elsewhere still fails.

**Ten samples read the mismatch sigma at 0.335 dB where 30 read 0.46 dB.**
The first resized core gave a gain sigma of 0.335 dB in the ten samples of
the CI run, and the same design redrawn gave 0.65 dB in ten samples, because
the redraw reordered the netlist and with it the draws. Thirty samples gave
0.46 dB for both orders. Variants of the core are now compared on 30 samples
(``receive`` at tt, schematic, seeds 1 to 30), and ten-sample figures are
quoted as a range, not as a sigma.

8 Redrawn schematics
--------------------

**The Miller fault stopped applying.** Its patch changed one line of the old
regulator schematic by context, so after the redraw ``patch`` rejected the
hunk and the fault could not run, which signoff counts as a failed check.
The patch was made again against the redrawn sheet. A fault patch that edits
a schematic must be rebuilt whenever that sheet is redrawn.

9 RF overload and the core's returns
------------------------------------

**The IF pins carried more LO and RF than IF.** At -30 dBm and ss_cold each
IF pin carried 325 mV of LO and 190 mV of common-mode RF beside 165 mV of IF,
because above 1 GHz each pin saw only its 0.6 pF and R_CMP. C_IFP and C_IFN
(1 pF cap_cmim, 890 ohm at 179 MHz) now shunt each pin to VSS. They cost
0.19 dB of conversion gain (``receive`` at tt on the extracted core, 25.92 dB
before and 25.73 dB after), and the largest npn13G2 V_CE at -30 dBm fell from
CI's 1.42 V to 1.30 V (``vce`` at ss_cold, 3.6 V, extracted core).

**A -10 dBm burst still drives Q5 past 1.6 V at its onset.** The shunts
brought the steady burst from 1.9 to 1.52 V at ss_cold, but in the first
3 ns of the burst the IF common mode rises from 1.4 to 2.25 V while the tail
rises by 0.5 V, and Q5 reaches 1.90 V at ss_cold, 2.06 V at tt and 2.24 V at
ff_hot (``vce``, extracted core). The burst steps Q4's rectified mean current,
and the step rings the common-mode tank of the two 10 uH chokes and the pin
capacitance (about 40 to 50 MHz, near 1.2 kOhm characteristic impedance),
which R_CMP and R_CMN damp only to a Q near 1. A 20 ns envelope ramp still
gave 2.08 V at ff_hot (burst deck, 3.6 V), so the ring is not an artefact of
an abrupt onset. A shunt to VSS lowers the ring only as the square root of
its capacitance and loads the differential IF as well. A 2 pF shunt reached 1.65 V at ss_cold for
0.48 dB of gain, which the slow-hot mismatch row cannot spare, so the design
keeps 1 pF (``doc/attempts/vce_overload-1.md`` and ``-2.md``). M_CLP and
M_CLN, 160 um sg13_lv_pmos clamps from each IF pin to VREG with the gate and
n-well on VREG, now hold the pins near VREG + 0.55 V at the onset. Q5 reaches
1.585 V at ss_cold (3.6 V) and 1.374 V at ff_hot (3.6 V) (``vce``, extracted
core, ``doc/attempts/vce_overload-3.md``).

**A wider clamp barely lowered the onset peak at ss_cold.** Going from 40 to
320 um moved the largest V_CE only between 1.62 and 1.59 V (burst deck,
ss_cold, 3.6 V), because at -40 C the clamp conducts only above VREG plus
|Vtp|, and the tail still dips to 0.36 V at each RF trough under the clamped
pin. The margin at ss_cold is therefore set by the PMOS threshold and not by
the clamp width. 160 um in 20 um fingers was kept as the widest size that
fits beside the shunts.

**The first drawn clamp failed the latch-up rule LU.a.** Its only n-well tie
lay at the far end of the 20 um fingers, so the IF end of the p+ diffusion
was more than 20 um from a tie. Ties now run along both sides of each clamp
as well.

**The Q3 and Q4 emitter currents shared the tap ring.** About 6.6 mA at 85 C
returned through the 3 um ring to a VSS label in the cell's corner, 0.75 ohm
from Q3's emitter plate. Q3 and Q4 now reach a TopMetal2 VSS pin on their own
straps, 0.12 ohm from Q3's plate and 0.06 ohm common to the Q4 slices
(``doc/layout.rst``).

**vb_lo and base_r had no labels in the top cell.** Both kept their names in
a clean extraction, because LVS named them, but under a layout fault the model
bench would have lost vb_lo and the vce bench base_r. Both are labelled now,
and every probed name was found in the extracted netlist.

**A fault patch applied in a scratch copy under build/ changed nothing.**
``git apply`` run inside a folder of the project's own work tree skips every
path outside that folder without a message, so the scratch copy kept the
clean layout and its LVS matched. The core's fault patches are now checked
in scratch copies with ``patch -p1``, and each failed for its named reason.

10 Battery connection
---------------------

**VREG reached 2.59 V when the battery was connected in 50 ns.** With EN
high at ff_hot and 3.6 V, the 50 ns edge of the ``startup`` bench took VREG
to 2.59 V, Q3c to a V_CE of 2.36 V and an sg13_lv device to 2.12 V, and at
2.4 V VREG still reached 1.53 V (extracted core, regulator on its schematic).
Only R_HOLD (245 kOhm) held the pass gate up, so C_MILLER and the pass
device's gate-drain capacitance pulled PGATE down with the edge, and C_SOFT
stayed charged from VREF while the battery was away, so the reference never
ramped. The gate is now held by M_HOLD_TOP and M_HOLD_BOTTOM, whose gate
HOLD sits at 3/7 of VBAT on a string of seven diode-connected devices and on
C_HOLD. The string draws a few nA and needs no bias, and HOLD is lifted to
VBAT by a 2.5 uA copy of I_EA once BIAS_OK is asserted. C_SOFT is emptied by
M_CLEAR, whose gate is taken to VREF through M_CLEAR_ON while BIAS_OK is low,
so the reference ramps from zero at every battery connection and every EN
rise.

**A discharge gate fed from VBAT was too slow when cold.** The first clear
circuit set M_CLEAR's gate with a diode string from VBAT like the hold. At
ss_cold its string current was so small that the gate had risen by only
0.22 V after 40 us of standby, so C_SOFT was still charged at the next EN
rise (stand-in bench of the regulator and bias generator, schematic, not in
CI). VREF is present whenever the reference is needed, so it now drives the
gate through M_CLEAR_ON, which BIAS_OK turns off.

**The hold current sink saw 3.29 V in standby.** M_HOLD_SINK first drained
HOLD_BIAS directly, which its PMOS diode pulls to VBAT with the tail off, so
its drain-source voltage reached 3.29 V at tt and 3.47 V at ff_hot, both at
3.6 V (``startup``, schematic). M_HOLD_CASCODE, gate on VBAT like M_CAS_FB,
now takes that voltage.

11 Regulator layout
-------------------

**C_SOFT broke the kit's largest MIM area.** A single 81.6 um plate is
6659 um², above the 5625 um² a cap_cmim may have (MIM.g). C_SOFT is now two
plates of 57.7 um in parallel, in the schematic and in the layout.

**The pass devices were out of reach of a well tie.** With one ntap strip at
the left of the pass stack, and one under the mirror row, fingers more than
20 um from a tie failed LU.a. Ties now run between M_PASS and M_GUARD, right
of M_GUARD, and above and below the mirror row.

**The extracted regulator lost its operating point at ss_cold.** With the
regulator extracted, every ``op`` of ``ldo_loop`` at ss_cold failed through
gmin, source and transient stepping, so no loop gain was computed. The
resistor pieces' joints and other extracted nets reach the rest of the
circuit through high-resistance paths only, and the Newton matrix went
singular. The deck now sets ``rshunt=1e12``, which put the operating point
within reach and moved the margins at tt by under 0.02 deg. A DC sweep of
the battery for the dropout failed the same way at tt, so dropout is now
read from a battery ramp in the transient.

**The extracted regulator made every whole-macro transient slower.** The
``startup`` run at tt took 7.5 minutes with the regulator extracted against
about 2 minutes with it on its schematic, with the same 22,800 time points.
A stand-in bench of the regulator and the bias generator alone ran 63 s on
the schematic and 142 s extracted, 121 s with the 54 pass and guard fingers
merged back into two devices, and 124 s without the 640 extracted coupling
capacitors, so the fingers and the coupling capacitance share the cost.
A whole-macro ``receive`` run at tt took 6.3 minutes with 14,747 time points,
against about 90 s before, so the regulator is still too costly to simulate
extracted, and CI would exceed its 30 minutes. This is not yet repaired.

12 Input stage and its joints
-----------------------------

**The extracted core simulated Q1a as one device.** The gain spread more on
the extracted core than on the schematics (ten samples at tt gave 0.65 dB,
thirty schematic samples 0.46 dB). signoff rebuilds every npn13G2 of a drawn
cell from the emitters that share its four nets, and where their count
equals an Nx that the core's schematics use, it writes one device of that
Nx. Q1a's two drawn halves held 10 emitters, the Nx of each Q4 slice, so the
extracted Q1a was one instance with one area draw against Q1b's two, a ratio
sigma of 12.2 % instead of 10 %. The input stage is now six Q1a units and
five Q1b units, counts that no Nx of the core equals, and the extracted
netlist holds eleven separate devices. A first draft of four Q1a units of
Nx=2 came out as one device of Nx=8, the Nx of Q3.

**R_L1's joints carried four times the Metal1 limit.** Each piece of R_L1
was joined to the next by the 0.26 um Metal1 head strips of the PCells,
which the kit's process specification rates at 0.36 mA, against 1.5 mA.
Along R_F's 8 um heads the same strips added about 3 Ohm per joint of
current-crowding resistance, which capacitance-only extraction leaves out.
Every rsil joint is now a plate over both heads, so the current leaves each
contact bar straight into it. R_L1's plates and the top plate of R_F carry
Metal2 and a Via1 array as well, and the estimated joint resistance is taken
off the lengths of R_L1 and R_F.

13 Extracted regulator in the macro
-----------------------------------

**A whole-macro receive transient took 378 s with the regulator extracted.**
The budget is about 120 s, and the spread bench runs nine such transients in
one deck, so CI would have run far past its 30 minutes. Scratch copies of the
same receive run at tt, three at a time on one thread each, separated the
cost: 199 s with the regulator's 640 coupling capacitors removed, 400 s with
its 54 pass and guard fingers merged into four instances, and 74 s with the
regulator's schematic. The coupling capacitors, which tie most of the
regulator's nets to one another, cost more than the devices. A KLU solver run
failed at the transient operating point. The macro's configuration now takes
the regulator's schematic, with wire loads of 400 fF on PGATE, 1 pF on MID
and 750 fF on VREG read from the extraction, and the drawn regulator is
judged alone in ``signoff/regulator.toml``. The schematic's hold ladder has
no DC path, so every configuration sets a 1 TOhm shunt on each node.

That cost did not return once the measuring window was cut to 5 IF periods.
One receive transient at tt (5,927 time points, one thread, up to seven
other runs beside it) took 39 s with the regulator extracted and 30 s with
its schematic under the Sparse solver, and 37 s and 25 s under KLU, so the
extraction costs 1.3 to 1.5 times the schematic, under the factor of two
that would call for thinning its parasitics. The 378 s of the earlier
scratch run was not reproduced, and its cause was not found. The macro's
runs now simulate the extracted regulator with all 668 of its capacitors,
and the wire estimates are gone from the schematic.

14 Hold stack midpoint
----------------------

**An sg13_hv device saw 3.58 V in the vce bench at ss_cold and 3.6 V.** Once
BIAS_OK rises, HOLD goes to VBAT and both devices of the pass-gate hold stack
turn off, so nothing set the node between them. The whole-macro benches that
start from the operating point found it at 18 mV, which left the upper
device holding the whole battery (operating point of the vce deck with the
regulator's schematic). The start-up bench had not shown it, because its
battery ramp charged the node through the devices before they turned off.
R_MID, 20 kOhm of rppd from the midpoint to PGATE, now holds the node at
PGATE. It carries no current while the stack is on, because both of its ends
are then at VBAT. The largest hv voltage in the vce bench fell to 2.37 V.

15 Three-sigma gain after the IF repairs
----------------------------------------

**The IF shunts and clamps took the slow-hot gain floor under 22 dB.** The
unit input stage had left the mean less three sigma of CI's ten samples at
22.15 dB on its own branch. The 1 pF IF shunts and the clamps cost 0.24 dB
together, which put it at 21.92 dB. R_CMP and R_CMN were raised from 2 to
3 kOhm and R_F drawn at the longest its row takes, which gave back 0.22 dB
(22.14 dB in a scratch run), but adding R_MID to the regulator changed the
order of the mismatch draws, and CI's ten samples then gave 21.85 dB with a
sigma of 0.60 dB. The row stays in signoff/pending with its three recorded
attempts.

16 Operating point under KLU
----------------------------

**ngspice found no operating point for the whole macro under KLU.** With
``.option klu`` in the receive deck and the regulator extracted, gmin
stepping, source stepping and the transient operating point all failed at
tt, with "singular matrix" warnings at lna_out, at nodes of the LNA's mirror
and at an rsil's inner node. The same deck under the default Sparse solver
converged, so the circuit has its operating point and the fault lies in the
solver. A scratch bench that ran only the operating point of the receive
deck under KLU failed in one of the three locked corners and in five of
twenty mismatch samples. A junction gmin of 10 pS passed those twenty-three,
but the first CI run with it lost the operating point in ``core.toml``'s
receive run at ff_hot and in one point of spread at ff_hot, and 100 pS still
failed in eleven of 74 runs over the corners, both temperature ends, the
three battery voltages and the mismatch samples. A smaller pivot threshold,
more iterations, more gmin or source steps, ``noopiter``, the trapezoidal
method, a 10 GOhm ``rshunt``, a shorter or finer transient operating point
(``optran``) and an operating point found under Sparse before switching to
KLU all failed at one or more of the failing points. KLU saved only 16 % of
a receive run here (25.4 s against 30.3 s at tt, the same 5,927 time points
and the same gain to 0.0001 dB), so every deck that starts from an operating
point keeps the Sparse solver. The start-up bench begins with the battery at
0 V, needs no search for its operating point, and runs under KLU, which
found it in all sixteen of its runs and gave the same figures as Sparse at
tt and 3.6 V.

17 Slow-hot gain samples with the regulator extracted
-----------------------------------------------------

**A mismatch sample at ss with wcs passives, 2.4 V and 85 C fell to 21.68 dB.**
Every one of CI's ten samples there had stayed above 22 dB with the
regulator's schematic. Extracted, the regulator is 144 devices, among them
54 pass and guard fingers, each with a mismatch draw of its own, so every
sample now draws differently. Sample 1 draws 16 % less battery current than
the mean of the other nine, and its gain is 2 dB under theirs. The sigma on
the ten samples rose from 0.60 to 0.78 dB at slow and hot, and the mean less
three sigma fell from 21.85 to 21.30 dB. Nothing in the design changed, so
the draw and not the circuit moved these rows. The cure is the further split
of the ΔVBE core and Q4r that doc/mismatch.rst names, and until then both
slow-hot rows stand in ``signoff/pending``.

18 Model compression read early
-------------------------------

**The model's P1dB at ff_hot depended on the mixer sweep's window by
1.5 dB.** With the regulator extracted, the old window of 3 IF periods after
the 20 ns settle read -30.06 dBm at ff_hot, under the specification's
-30 dBm, where the landed design had read -29.55 dBm. That window ended
36.8 ns into each run, before the response to the strongest tones had
settled, and at ff_hot the mixer's gain compresses so slowly (1.1 dB at
-24 dBm) that a small error there moves the 1 dB crossing by dB. The sweep
now measures 5 IF periods, a common period of the LO and RF, and reads
-28.51 dBm, within 0.2 dB of a run that waits 40 ns longer (-28.32 dBm).
All four runs are of the model bench at ff_hot (doc/run_cost.rst,
section 3).

19 Burst runs cut too short
---------------------------

**Stopping vce's burst runs 6 ns after onset missed the worst sg13_lv
stress.** The onset peak of V_CE comes about 3 ns after the burst starts,
so a trial stop at 26.7 ns kept every V_CE figure to 0.1 mV, but the
largest lv voltage at ss_cold and 2.4 V fell from 1.216 to 1.186 V, because
the IF clamps see their largest voltage while the IF common mode falls
after the onset. The runs stop at 30.7 ns, and the 500 ns record of
doc/overload.rst shows no lv or hv voltage above vce's.

20 Brown-out overshoot
----------------------

**A battery brown-out lifted VREG to 1.64 V.** With the battery sagged to
1.5 V for 5 us and returned in 0.5 us, VREG peaked at 1.557 V at ff_hot and
1.637 V at ss with wcs passives, 3.6 V and 85 °C (``startup``, core and
regulator extracted). Bounding the error amplifier's swing could not help.
At ff_hot the pass gate sits in dropout only 30 mV from its regulated
value, and a sag to 1.9 V that never left regulation still peaked at
1.489 V, because the returning edge of 4.2 V/us takes about 21 uA of the
amplifier's current to slew C_MILLER and the loop holds VREG about 0.12 V
high for as long as the edge lasts. A capacitor from the pass gate to VBAT
made it worse (1.572 V), and a doubled tail or half of C_MILLER helped only
in part (1.514 and 1.502 V) while moving the loop. A battery detector now
puts the regulator back into its power-up state below 1.92 V (ff_hot) to
2.10 V (ss_cold), so VREG restarts through the soft start and recovers with
no overshoot at every corner (vreg_peak, vreg_peak_slow_hot and
brownout_settle rows).

21 Board tolerances judged part by part
---------------------------------------

**Adding slow and hot to the board-tolerance record would have shown L_b
with no tolerance at all.** The record judged each board part with the
other parts anywhere in their own swept range, and at slow and hot S11
misses -9 dB with L_e at -30 %, the end of its sweep, whatever L_b is. The
record now judges the tolerances as one set, counting a run only when
every part in it lies within its own stated tolerance, and a tolerance
stands only where runs at both of its ends meet every row at every corner.

22 Split ΔVBE core starved its cascode bias
-------------------------------------------

**Eight Q1 units against 32 Q2 units left MP_A in triode at 2.4 V.** The
split copied Q1 eight times but left QX, which sets the cascode bias leg
from a copy of Q1's density, at Nx=1, so that leg ran at an eighth of
I_PTAT. At tt and 2.4 V, VCPB rose from 0.65 to 1.37 V, MP_A kept only
0.10 V of V_SD, and Q2's collector fell 0.12 V under its base. The operating
point still converged at tt into this starved state, and failed elsewhere.
QX now scales with Q1's emitter count (Nx=8 against Q1's 16 emitters at
twice I_PTAT).

23 Single-emitter diode units and the operating-point search
------------------------------------------------------------

**With QX scaled, eight Q1 units of Nx=1 still had no operating point at
ss, 2.4 V and -40 °C.** Both gmin steppings and source stepping failed, and
the transient operating point stopped at "timestep too small" after the
HBT's self-heating limiter received NaN. The circuit itself is sound there,
because a battery sweep from 0 to 2.4 V and a 2 us battery ramp both reach
the normal state (VR less VE 27.3 mV). Splitting Q2 alone converged, and so
did Q1 as one Nx=8 device, so the single-emitter diode side triggers it. No
option tried cured it (gminsteps, srcsteps, itl1, gmin, abstol, vntol, KLU,
rshunt, gminfactor, .optran). Q1 is drawn as units of Nx=2, which converge
at every corner, battery and sample run.

24 Replica drop in rppd drifted with temperature
------------------------------------------------

**Putting part of Q4r's extra VT ln 3 drop in rppd moved Q4 by +6 % at
-40 °C and -9 % at 85 °C (ss).** I_MIX is VT over R_PTAT, which is rsil, so
a replica drop in another material does not track it over temperature. The
whole of R_ERs's extra drop is now rsil (25 by 0.5 um), which keeps Q4
within -2.2 % and +1.4 % of the former design at every corner tried
(operating point of the mixer alone, fed with each corner's I_MIX).

25 Detector output between two off devices
------------------------------------------

**The operating point put 3.6 V across M_UV_FLAG.** The battery detector's
flag was a PMOS pair from VBAT, M_UV_FLAG over M_UV_FLAG_GUARD, into
R_UV_LOW. With a good battery both devices were off and carried no current,
so UV_FLAG_MID between them was set by leakage alone, and the operating
point put it near VSS. An operating point of the vce deck
at ss with wcs passives, -40 °C and 3.6 V read 3.596 V from UV_FLAG_MID to
VBAT, over the 3.3 V sg13_hv rating held by rf_hv_stress and
startup_hv_stress.

UV_LOW is now driven from UV_CAS by a CMOS inverter supplied from VREF
(M_UV_FLAG_P in its own well at VREF, M_UV_FLAG_N), and M_UV_FLAG, its guard
and R_UV_LOW were removed. M_UV_CASCODE holds UV_CAS near VBAT less V_TN
with a good battery and M_UV_SINK pulls it to VSS with a low one, so the
inverter's input is always driven and it draws no static current. In
standby I_EA is off, and UV_CAS rises to VBAT less V_TN, 2.81 V at most.
The regulator's devices went from 160 to 156.

The figures below were run with the core and the regulator extracted and
the bias generator from its schematic.

.. list-table::
   :header-rows: 1

   * - Check
     - Bench and corner
     - Result
   * - Largest hv probe, operating point, EN high
     - vce deck, tt, ss_cold and ff_hot at 3.6 V
     - 2.400 V (VREF to VBAT at M_UV_SENSE)
   * - Largest detector probe, operating point, EN low
     - vce deck, tt, ss_cold and ff_hot at 3.6 V
     - 2.808 V (UV_CAS to VSS, ff_hot)
   * - rf_hv_stress
     - vce, ss_cold vdd=3.6
     - 2.402 V
   * - startup_hv_stress
     - startup, ff_hot vdd=3.6
     - 3.153 V, as before
   * - vreg_peak and vreg_peak_slow_hot
     - startup, three corners and ss_cold temp=85, 2.4 and 3.6 V
     - 1.456 V at most
   * - brownout_settle
     - startup, same runs
     - 4.91 to 7.61 us
   * - standby_current
     - startup, same runs
     - 0.060 to 0.120 uA
   * - Trip on a falling battery (vbat_edge)
     - ldo_loop, ff_hot to ss_cold
     - 1.911 to 2.093 V
   * - Hysteresis, no load
     - battery ramp on the vce deck, tt and ss_cold, DC sweep at ff_hot
     - 26, 23 and 10 mV
   * - Phase margin at 15 and 1.5 mA
     - ldo_loop, tt, ss_cold and ff_hot
     - 0.08 to 0.13 deg below the former design
   * - Gain and battery current
     - receive, tt
     - 25.839 dB and 7.722 mA (25.85 dB and 7.727 mA before)

26 Pass stack between two off devices in standby
------------------------------------------------

**With EN low, the operating point puts 3.45 V across M_PASS and 3.60 V
across M_SENSE at ss_cold and 3.6 V.** In standby the hold stack pulls the
pass gate to VBAT, so M_PASS and M_SENSE are off, and their guards M_GUARD
and M_SENSE_GUARD, whose gates sit on VSS, carry no current either. MID and
SENSE_MID are then set by leakage alone. The body of each guard on VBAT was
meant to keep MID near 0.9 V, which holds at tt (0.95 V) but not at -40 °C
in the ss corner, where MID falls to 0.15 V and SENSE_MID to 4 mV. The new
standby bench, an operating point with EN low, reads an sg13_hv stress of
3.596 V at ss_cold and 3.310 V at tt, both at 3.6 V, against the 3.3 V of
the kit, while 2.888 V at ff_hot and every point at 2.4 V stay within it.
The start-up bench did not show it, because its standby follows a battery
ramp, which leaves charge on MID. Each of these nodes needs a device that
holds it in standby, for example a string of diode-connected PMOS from VBAT
that conducts only when the node falls more than about 2.5 V under the
battery. No fix is drawn yet, and the row standby_hv_stress is listed in
signoff/pending.

27 Burst over the rating at a crossing
--------------------------------------

**The -10 dBm burst takes Q5 to 1.626 V at the crossing ss_bcs** (ss devices
with bcs passives, -40 °C, 2.4 V; ``make crossings``, core and regulator
extracted), against the kit's 1.6 V, while the locked corners stay at or
under 1.590 V (``vce``, CI). The IF clamps hold each pin at VREG plus the
clamp's |Vtp|, which is largest at ss and -40 °C. Why the bcs passives raise
the peak 36 mV over ss_cold's was not examined. The vce bench runs only the
locked corners, so no CI row saw it before the burst rows were added to the
crossings. No fix is drawn yet, and the figure is listed in signoff/pending.

28 RF_IN beside RF_E in TopMetal2
---------------------------------

**Cause: RF_IN's TopMetal2 ran 52.1 um at 2.1 um from RF_E's 9.9 um
TopMetal2,** where the kit's rule TM2.bR asks for 5 um of space beside a
line wider than 5 um over a run of more than 50 um. The LNA kept its own
TopMetal2 of RF_IN under 50 um, but the core carries both straps on to its
left edge, 3.1 um further out. The kit's KLayout deck, as the sign-off runs
it and as ``run_drc.py`` runs it here with its defaults, reports no TM2.bR
marker for such a run; a one-off KLayout space check of TopMetal2 with the
rule's three values, not committed, placed one at (26.05, 43.15) um.

**Fix: the LNA ends RF_IN's TopMetal2 49 um from the core's edge,** and the
same one-off check finds no marker on the core. RF_IN's TopMetal1 still
reaches every base, and the route estimate in Core layout, section 5, is
0.14 ohm. ``receive`` on the extracted core at tt gives 25.8928 dB.
