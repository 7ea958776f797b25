# Gain under mismatch, attempt 3: the gain taken back after the IF shunts and clamps

The unit input stage of attempt 2 was merged with the 1 pF IF shunts (0.19 dB
of gain at tt) and the IF clamps (0.05 dB). With both, ten samples at ss with
wcs passives, 2.4 V and 85 C gave a mean less three sigma of 21.92 dB
(`signoff sim ... receive --corner ss_cold --at temp=85 --samples 10`, core
extracted, bias and regulator schematic). R_CMP and R_CMN were raised from
2 to 3 kOhm, which takes less of the IF current now that the clamps hold the
common-mode ring, and R_F was drawn at the longest its row takes (77.75 um in
place of 77.1 um). The same run then gave 22.14 dB (nominal 23.77 dB, sigma
0.56 dB).

A 20 kOhm resistor added to the regulator for its hold stack changed the
order of the mismatch draws, so CI's ten samples are a different set. The
table below gives them from the last CI run (`make test`, core extracted,
bias and regulator schematic).

| Run | Samples | Gain mean (dB) | Gain sigma (dB) | Lowest (dB) | Mean less three sigma (dB) |
|-----|---------|----------------|-----------------|-------------|----------------------------|
| tt, CI's samples | 10 | 25.70 | 0.56 | 24.48 | 24.02 |
| ss, wcs, 2.4 V, 85 C, CI's samples | 10 | 23.63 | 0.60 | 22.35 | 21.85 |

Every sample stays above 22 dB, but the three-sigma floor at slow and hot is
21.85 dB against 22 dB, so the row gain_mismatch_slow_hot_3sigma stays in
signoff/pending. Between the scratch run and CI's, the sigma moved from 0.56
to 0.60 dB on a change that moves no device on the signal path, which shows
how little ten samples pin it down (a factor of 0.7 to 1.7). The gain follows
the battery current, which the ΔVBE core and the mixer's Q4r replica set,
and a further cut needs both split into more units, which section 7 of
doc/mismatch.rst found left ngspice without an operating point.
