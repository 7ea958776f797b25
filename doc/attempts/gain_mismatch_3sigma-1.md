# Gain under mismatch, attempt 1: six single-emitter Q1a units

Q1a was drawn as six npn13G2 units of Nx=1 against five Q1b units of Nx=1,
in one row (dummy, three Q1a, five Q1b, three Q1a, dummy), so that the
area ratio of the input stage is averaged over eleven instances instead of
four. The ratio sigma falls from 10 % to 0.1 sqrt(1/6 + 1/5) = 6.1 %.
R_E1B was lengthened from 96 to 218.25 um, which put Q1a back at 1.51 mA at
tt (operating point, schematic). The ΔVBE core, the mixer and the regulator
were not changed.

The table below gives the runs of this attempt.

| Run | Netlist | Samples | Gain mean (dB) | Gain sigma (dB) | Nominal gain (dB) |
|-----|---------|---------|----------------|-----------------|-------------------|
| receive at tt, seeds 1 to 10 (CI's samples) | extracted core | 10 | 25.48 | 0.44 | 25.33 |
| receive at tt | schematic | 0 | | | 25.22 |
| receive at tt, input stage before the change | schematic | 0 | | | 25.80 |

The sigma reached 0.44 dB against 0.65 dB before, still above the 0.35 dB
aimed at. The six single-emitter units also cost 0.58 dB of nominal gain
(schematic, tt), and the noise figure at ss with wcs passives and 85 C rose
from 2.76 to 3.10 dB (lna_noise, extracted core), because six Nx=1 devices
in parallel have a higher base resistance than two of Nx=5. The loss of
mean gain outweighs the smaller sigma at slow and hot, so the attempt was
replaced by attempt 2 before its slow-hot samples were run.
