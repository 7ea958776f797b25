.. ============================================================================
.. run_cost.rst   measuring windows, solver and run time
.. ============================================================================

Simulation cost
===============

1 Windows and solver
--------------------

Every whole-macro transient that measures a tone (receive, spread, vce, the
model's power sweeps and its receive run, and the trim and power-sweep
records) now ends 5 IF periods (27.93 ns) after the 28.27 ns settle. The LO
and RF frequencies are within 0.02 % of 39/5 and 44/5 of the IF, so the
window holds 39.006 LO and 44.006 RF periods and every mixing product lies
within 0.02 cycles of a whole number of cycles in it. A receive run is then
5,927 time points at the 9.5 ps step ceiling, against 14,747 for the old
window of 20 IF periods. The step ceiling is unchanged. The model's mixer
sweep measures 5 IF periods after its 20 ns settle, in place of 3.

The decks keep ngspice's default Sparse solver. Under KLU the operating
point of the whole macro failed in one run in four to one in seven over the
corners and mismatch samples, whatever the junction gmin, and where it
worked KLU saved 16 % of a receive run and gave the same gain to 0.0001 dB
(doc/failures.rst, section 16). Only the start-up bench, which begins with
the battery at 0 V, runs under KLU. The tone measurement refuses a window
that starts before the settle or lies outside the run, and a known-answer
test recovers a 3 mV IF tone beside LO and RF tones 20 dB above it within
0.1 % on the new window (tests/test_waveform.py).

2 Figures before and after
--------------------------

The figures below were simulated once each at tt (3.0 V, 27 C, mid trim,
core extracted, bias generator from its schematic) with ``signoff sim``.
Column A is the benches of the last landed design (20 IF periods, Sparse
solver, regulator schematic with its wire estimates). Column B is the new
windows with that same regulator schematic, run under KLU with a junction
gmin of 10 pS before KLU was dropped. Column C is the tt run of CI, with
the new windows under Sparse and the regulator extracted, and its start-up
bench at the 20 ns ceiling of section 4. A against B shows
the effect of the windows, and B against C that of the extraction, since
KLU with that gmin moved the receive gain by 0.0003 dB at most. The
vce figures of column A come from one burst onset, those of B and C from
the worst of eight. Column B's vce run let its first burst run on to
150 ns, and its worst burst was the second, which stopped at 30.7 ns as in
column C.

=========================================  =========  =========  =========
Figure                                     A          B          C
=========================================  =========  =========  =========
receive gain_db (dB)                       25.8537    25.8529    25.8527
receive idd_ma (mA)                        7.7269     7.7272     7.7271
receive if_dc_v (V)                        1.39275    1.39208    1.39209
receive vreg_v (V)                         1.39596    1.39596    1.39599
receive time points                        14,747     5,927      5,927
spread spread_db (dB)                      0.70131    0.70092    0.70092
spread gain_min_db (dB)                    25.3514    25.3507    25.3506
spread gain_max_db (dB)                    26.0527    26.0516    26.0515
vce gain_small_db, -50 dBm (dB)            25.8537    25.8529    25.8527
vce gain_db, -30 dBm (dB)                  25.3557    25.3571    25.3598
vce gain_drop_db (dB)                      0.4980     0.4958     0.4929
vce vce_max_v (V)                          1.32404    1.32403    1.31940
vce q4_vce_min_v (V)                       0.37210    0.37210    0.37251
vce q4_vbc_max_v (V)                       0.44245    0.44245    0.44206
vce q5_vbc_max_v (V)                       0.48522    0.48522    0.48346
vce q6_vbc_max_v (V)                       0.30048    0.30048    0.29541
vce vce_overload_v (V)                     1.48229    1.48538    1.48660
vce lv_stress_v (V)                        1.17978    1.18148    1.18319
vce hv_stress_v (V)                        1.81031    1.81031    1.81163
model gain_model_db (dB)                   25.9080    25.9071    25.9051
model gain_error_db (dB)                   0.0543     0.0542     0.0524
model g_mix_db (dB)                        11.4489    11.4480    11.4461
model p1db_lna_dbm (dBm)                   -26.440    -26.440    -26.471
model p1db_mix_input_dbm (dBm)             -23.819    -23.562    -23.625
model p1db_dbm (dBm)                       -28.334    -28.246    -28.288
model nf_ssb_db (dB)                       5.6697     5.6697     5.6697
tia_kick kick_residual_pct (%)             0.3348     0.3348     0.3236
startup vreg_peak_v, 3.6 V (V)             1.46448    1.46448    1.45207
startup settle_us, 2.4 V (us)              7.852      7.852      8.004
startup hv_stress_v, 3.6 V (V)             3.0004     3.0004     2.9951
=========================================  =========  =========  =========

Between A and B every gain moves by 0.0022 dB or less and every voltage by
under 1 mV, with three exceptions. vce_overload_v and lv_stress_v rise by
3.1 and 1.7 mV because B takes the worst of eight onset phases, and the
second phase (20.09 ns) is the worst at tt. The model's P1dB moves by
0.09 dB because the mixer sweep's window grew from 3 to 5 IF periods. A
run with KLU and the old 3-period window gave -28.335 dBm, within 0.001 dB
of column A, so the window and not the solver moves it. The mixer's own
compression point moves by 0.26 dB with it, while the gain at -50 dBm,
which the model compares with the transistors, moves by 0.001 dB. Three IF
periods are 23.4 LO periods, so the old window did not hold whole periods of
the LO, and the 5-period window is the one taken.

Between B and C the netlist changes, because the regulator is extracted.
The gains move by 0.003 dB or less and the model's P1dB by 0.04 dB. The
largest V_CE at -30 dBm falls by 4.6 mV and Q6's forward V_BC by 5.1 mV,
the lv and hv stresses rise by 1.7 and 1.3 mV, the VREG peak at EN's fall
falls by 12 mV, and the start-up time at 2.4 V grows by 0.15 us.

3 Model P1dB at ff_hot
----------------------

The model's P1dB moved far more at ff_hot than at tt. The mixer's gain
there compresses slowly, by 0.8 dB at -27 dBm and 1.1 dB at -24 dBm, so a
small error in the gain at the upper powers moves the 1 dB crossing by a
few dB. The runs below are of the model bench at ff_hot.

======================================================  ==========
Run                                                     P1dB (dBm)
======================================================  ==========
last landing's CI, 3 IF periods, regulator schematic    -29.55
3 IF periods, regulator extracted                       -30.06
5 IF periods, regulator extracted (this CI)             -28.51
5 IF periods after a 60 ns settle, regulator extracted  -28.32
======================================================  ==========

The 3-period window ended 36.8 ns into the run, before the response to the
strongest tones had settled, and read the compression early. The 5-period window ends at 47.9 ns and reads within
0.2 dB of one that waits 40 ns longer, so it is kept with the 20 ns settle.

4 Step ceilings
---------------

Coarser step ceilings were tried once each with ``signoff sim`` (core and
regulator extracted). The receive bench's 9.5 ps ceiling stays, because a
coarser one moved the gain by more than 0.02 dB, as the table below shows
against CI's runs at 9.5 ps.

=======  ======  =======  ============  ===========
Ceiling  Points  tt (dB)  ss_cold (dB)  ff_hot (dB)
=======  ======  =======  ============  ===========
9.5 ps   5,927   25.853   24.804        26.666
12 ps    4,694   25.835   24.783        26.651
15 ps    3,771   25.810   24.756        26.630
19 ps    3,111   25.784   24.731        26.608
=======  ======  =======  ============  ===========

The start-up bench, whose events are microseconds apart, now runs at a
20 ns ceiling in about 12,200 time points in place of 23,000 at 10 ns. Over
the three corners at 2.4 and 3.6 V, the 20 ns runs moved the largest
npn13G2 V_CE by 1.1 mV at most, the VREG peak, the hv and lv stresses by
0.1 mV at most, the settling time by 0.012 us at most and the standby
current by 0.02 nA at most against CI's 10 ns runs.

5 Run time
----------

The times below are those of one run at tt of each bench. Column A was
run on this machine with three to seven other runs beside it, and column C
is CI's last run with seven. They are rough, because the runs beside them
differ and the machine's speed varies by up to 85 % between CI runs.

=============  =====  =====
Bench          A (s)  C (s)
=============  =====  =====
receive        59     52
spread         527    316
vce            256    260
model          320    200
startup        157    43
tia_kick       20     23
=============  =====  =====

A receive run now takes 5,927 time points where it took 14,747. vce runs
eight burst onsets of about 3,840 time points each where it ran one burst
of 23,000, so it costs more per run than before. The model's mixer sweep takes
3,846 to 4,596 time points a power in place of 2,952 to 3,588, and its
three sweep decks and its receive run now go side by side, so its run
takes about a third of its CPU time. The start-up bench runs under KLU
and at a 20 ns ceiling.
One receive run with the regulator's schematic took 29 s under KLU
(column B) against 37 s with the regulator extracted, with other runs
beside both, so the extracted regulator costs about 1.3 times its
schematic.
