# Gain under mismatch, attempt 2: six Q1a units of Nx=2 against three Q1b

Q1a was drawn as six npn13G2 units of Nx=2 against three Q1b units of Nx=1,
in one common-centroid row with a dummy at each end (dummy, three Q1a,
three Q1b, three Q1a, dummy). The ratio sigma of the input stage falls from
10 % to 0.1 sqrt(1/6 + 1/3) = 7.1 %. Q1a keeps twelve emitters, so its
base resistance, gain and noise figure stay as before, which attempt 1 lost.
R_E1B is 112.25 um, which puts Q1a at 1.510 mA at tt and 1.254 mA at
ss_cold (operating point, schematic). The unit counts were chosen so that
the extracted netlist keeps every unit as its own device. The ΔVBE core, the
mixer and the regulator were not changed.

The table below gives the receive runs on the extracted core (bias and
regulator from their schematics), from `make mismatch-extracted`.

| Run | Samples | Gain mean (dB) | Gain sigma (dB) | Lowest (dB) | Mean less three sigma (dB) |
|-----|---------|----------------|-----------------|-------------|----------------------------|
| tt, CI's samples (seeds 1 to 10) | 10 | 25.81 | 0.49 | 24.79 | 24.33 |
| tt, seeds 1 to 30 | 30 | 25.76 | 0.42 | 24.79 | 24.51 |
| ss, wcs, 2.4 V, 85 C, CI's samples | 10 | 23.77 | 0.54 | 22.62 | 22.15 |
| ss, wcs, 2.4 V, 85 C, seeds 1 to 30 | 30 | 23.72 | 0.44 | 22.62 | 22.40 |

Before this change CI's samples gave 0.65 dB at tt and 0.69 dB at slow and
hot, where the mean less three sigma was 21.9 dB.

The three-sigma floor at slow and hot reached 22.15 dB on CI's samples and
22.40 dB on 30 samples, so the project row holds. The sigma reached 0.49 dB
(tt) and 0.54 dB (slow and hot) on CI's samples, against the 0.35 dB aimed
at. The gain now follows the battery current (correlation 0.85 at tt), which
the ΔVBE core and the mixer's Q4r replica set, and neither was changed.
