# Gain under mismatch, attempt 4: the ΔVBE core and Q4r split into more units

The ΔVBE core of ptat_bias was split from four Q1 and sixteen Q2 units to
eight Q1 and 32 Q2 units, all of Nx=2 (Q2a to Q2d eight each). The area ratio
stays 4:1 and MP_A still runs Q1 at twice Q2's current, so ΔVBE = VT ln 8 and
R_PTAT and the trim legs keep their lengths. QX goes from Nx=4 to Nx=8, so
that it still copies I_PTAT now that Q1 holds 16 emitters. The ratio sigma of
the core falls from 0.1 sqrt(1/4 + 1/16) = 5.6 % to 0.1 sqrt(1/8 + 1/32) =
4.0 %, which moves I_PTAT by 1.9 % instead of 2.7 %.

The mixer's replica Q4r was split into three units of Nx=1, drawn side by side
between Q4a and Q4b with R_ER under the middle one. Against Q4's three slices
its ratio sigma falls from 11.5 % to 8.2 %. Each unit runs at a third of the
former emitter density, so R_ER must drop VT ln 3 more. That extra drop was
put in rsil alone (R_ERs 25 um long and 0.5 um wide in place of 4 um by 1 um,
R_ERp unchanged), because I_MIX follows VT over R_PTAT, which is rsil.
Trial E of doc/mismatch.rst put part of it in rppd. In operating-point decks
of the mixer alone, fed with each corner's I_MIX, that mix re-centred at tt
(both pieces 4 % longer) moved Q4 by +6 % at ss and -40 C and by -9 % at ss
and 85 C against the design before. With rsil alone Q4 stays within -2.2 %
and +1.4 % of the design before (+0.1 % at tt, -1.1 % at ss and -40 C,
-2.2 % at ss and 85 C, +1.4 % at ff and 85 C). The core stays DRC clean and LVS matched, and
the extracted netlist keeps the three Q4r units as three nx=1 devices.

Earlier splits into eight Q1 units had found no operating point. With the
split drawn here (Q1 units of Nx=2, QX scaled), every run below reached its
operating point: startup at tt, ss_cold and ff_hot at 2.4 and 3.6 V (ten
mismatch samples each at 2.4 V for tt and ss_cold), dvbe_loop at the three
corners with ten samples each (gain margin 9.50 dB or more), receive at
ss_cold (-40 C) with ten samples (lowest gain 23.55 dB), and every receive
sample below.

The 30-sample record was run as in `make mismatch-extracted`, slow and hot
first:

    signoff sim signoff/gimlet_front.toml receive --corner ss_cold --at temp=85 --samples 30 -j 2 --out build/mismatch_extracted/slow_hot
    signoff sim signoff/gimlet_front.toml receive --corner tt --at temp=27 --samples 30 -j 2 --out build/mismatch_extracted/tt
    python3 -m gimlet.sensitivity --expect 30 --samples-of build/mismatch_extracted/tt build/mismatch_extracted/slow_hot

The core and the regulator are extracted and ptat_bias is simulated from its
schematic. The design before this attempt was run the same way from a clean
copy of the branch's starting commit, and its seeds 1 to 10 repeat CI's
figures exactly. The table below gives the gain over seeds 1 to 10 (CI's
samples) and over seeds 1 to 30. The added instances take their own draws,
so the samples of the two designs do not pair one by one.

| Design | Run | Samples | Gain mean (dB) | Gain sigma (dB) | Lowest (dB) | Mean less three sigma (dB) | Current mean (mA) | Current sigma (mA) |
|--------|-----|---------|----------------|-----------------|-------------|----------------------------|-------------------|--------------------|
| before | tt, CI's samples | 10 | 25.74 | 0.72 | 23.91 (sample 1) | 23.57 | 7.693 | 0.458 |
| before | tt, seeds 1 to 30 | 30 | 25.86 | 0.56 | 23.91 (sample 1) | 24.18 | 7.794 | 0.371 |
| before | ss, wcs, 2.4 V, 85 C, CI's samples | 10 | 23.65 | 0.78 | 21.68 (sample 1) | 21.30 | 6.611 | 0.403 |
| before | ss, wcs, 2.4 V, 85 C, seeds 1 to 30 | 30 | 23.78 | 0.60 | 21.68 (sample 1) | 21.98 | 6.697 | 0.321 |
| split | tt, CI's samples | 10 | 25.76 | 0.55 | 24.59 (sample 1) | 24.13 | 7.726 | 0.328 |
| split | tt, seeds 1 to 30 | 30 | 25.78 | 0.43 | 24.59 (sample 1) | 24.48 | 7.722 | 0.263 |
| split | ss, wcs, 2.4 V, 85 C, CI's samples | 10 | 23.59 | 0.58 | 22.36 (sample 1) | 21.84 | 6.584 | 0.278 |
| split | ss, wcs, 2.4 V, 85 C, seeds 1 to 30 | 30 | 23.60 | 0.46 | 22.36 (sample 1) | 22.22 | 6.578 | 0.225 |

The nominal runs of the same netlists are below, against the design before
this attempt (receive, core and regulator extracted, ptat_bias schematic).

| Corner | Gain before (dB) | Gain now (dB) | Current before (mA) | Current now (mA) |
|--------|------------------|---------------|---------------------|------------------|
| tt, 27 C | 25.853 | 25.855 | 7.727 | 7.723 |
| ss, wcs, 2.4 V, 85 C | 23.766 | 23.669 | 6.640 | 6.581 |
| ff_hot | 26.666 | 26.720 | 9.037 | 9.078 |

The supply_current row holds at tt (7.723 mA). At ff_hot the battery current
is above 8.5 mA in both designs, and Q4's 1.4 % at that corner adds 0.04 mA.
The spread bench at ss_cold gives a gain spread of 1.10 dB and a lowest gain
of 23.67 dB (one run, not repeated at the other corners).

Every sample at slow and hot now stays above 22 dB, so gain_mismatch_slow_hot
holds on CI's seeds. The mean less three sigma of those ten samples is
21.84 dB, so gain_mismatch_slow_hot_3sigma still fails, while the 30 samples
give 22.22 dB. On 30 samples the sigma fell from 0.56 to 0.43 dB at tt and
from 0.60 to 0.46 dB at slow and hot, against the 0.35 dB aimed at. The gain
still follows the battery current with a correlation of 0.90 at tt and 0.91 at slow
and hot (1.5 and 1.9 dB per mA). The current's sigma of 3.4 % is about twice
what the split ΔVBE core gives alone.

A sensitivity run of the new design (receive at tt on the schematics, seeds 1
to 10, `python3 -m gimlet.sensitivity --fresh -j 2 dvbe_hbt mixer_tail
dvbe_mos output_mirrors lna_tia regulator`) gives the groups below. Its
nominal is 25.88 dB and 7.789 mA.

| Group | Gain sigma (dB) | Current sigma (mA) |
|-------|-----------------|--------------------|
| dvbe_hbt | 0.155 | 0.095 |
| mixer_tail | 0.158 | 0.116 |
| lna_tia | 0.096 | 0.087 |
| dvbe_mos | 0.056 | 0.033 |
| regulator | 0.008 | 0.010 |
| output_mirrors | 0.006 | 0.005 |
| root sum of the six | 0.248 | 0.177 |

The ΔVBE core and the mixer tail are still the two largest terms, at about
0.16 dB each. Q4's own three slices now weigh as much as the replica in the
mixer tail, so a further cut there needs Q4 in more slices as well. With the
input pair, which gave 0.21 dB before its split into units (doc/mismatch.rst
section 8) and was not run here, these groups add up to about 0.3 dB, so the
extracted runs spread more than the schematic groups explain.

## On the final design

The split was then merged with the smaller C_B of the input match and the
regulator's battery detector. The detector's devices take mismatch draws of
their own, so CI's ten samples are new draws again. `make mismatch-extracted`
was run on that design (core and regulator extracted, ptat_bias schematic),
and the table below gives its figures.

| Run | Samples | Gain mean (dB) | Gain sigma (dB) | Lowest (dB) | Mean less three sigma (dB) | Current mean (mA) | Current sigma (mA) |
|-----|---------|----------------|-----------------|-------------|----------------------------|-------------------|--------------------|
| tt, CI's samples | 10 | 25.85 | 0.55 | 24.72 (sample 1) | 24.20 | 7.707 | 0.345 |
| tt, seeds 1 to 30 | 30 | 25.81 | 0.45 | 24.72 (sample 1) | 24.48 | 7.728 | 0.281 |
| ss, wcs, 2.4 V, 85 C, CI's samples | 10 | 23.76 | 0.57 | 22.61 (sample 1) | 22.05 | 6.561 | 0.278 |
| ss, wcs, 2.4 V, 85 C, seeds 1 to 30 | 30 | 23.72 | 0.46 | 22.61 (sample 1) | 22.34 | 6.589 | 0.233 |

The nominal gain is 25.89 dB at tt and 23.80 dB at slow and hot. On CI's
samples the mean less three sigma at slow and hot is 22.05 dB, so
gain_mismatch_slow_hot_3sigma is met by 0.05 dB, and every sample stays
above 22 dB. The margin is within what another set of ten draws can move,
because the 30 samples give a sigma of 0.46 dB, still over the 0.35 dB
aimed at. The gain follows the battery current with a correlation of 0.91
on 30 samples at both corners (1.4 dB per mA at tt, 1.8 dB per mA at slow
and hot).
