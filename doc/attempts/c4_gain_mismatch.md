# Gain mismatch sigma, attempts toward 0.3 dB

The aim is a conversion-gain sigma near 0.3 dB at tt. Every attempt below
changed only the Delta-VBE core of ptat_bias and ran the receive bench with
`signoff sim` at tt (3.0 V, 27 C) on the schematics with mismatch samples.
Before any change the extracted core gave 0.81 dB in 10 samples.

| Attempt | Delta-VBE core | Samples | Gain sigma (dB) | Outcome |
|---------|----------------|---------|-----------------|---------|
| 1 | eight Q1 and 32 Q2 units of Nx=1, 4:1 | 10 | 0.38 | no operating point at 2.4 V (startup at tt and ss_cold) nor in receive at ss_cold |
| 2 | four Q1 units of Nx=2 against 16 Q2 of Nx=4, 8:1 area | 30 | 0.46 | every run converged; area ratio departs from the specification's 4:1 |
| 3 | eight Q1 and 32 Q2 units of Nx=2, 4:1 | not run | not run | no operating point in dvbe_loop at ss_cold |
| 4 | four Q1 and 16 Q2 units of Nx=2, 4:1, equal currents | 30 | 0.61 | every run converged |
| 5 | as 4 with MP_A doubled, so Q1 runs at twice Q2's current (built) | 30 | 0.46 | every run converged, 20 startup samples included |

The built core reaches 0.46 dB. The remaining terms are the Delta-VBE core
(about 0.24 dB), the LNA input pair (0.27 dB) and the mixer tail (0.16 dB),
from the sensitivity run in doc/mismatch.rst. Splitting Q1a, Q1b and Q4r into
unit devices would change the drawn core and is expected to reach about
0.38 dB. More units in the Delta-VBE core left ngspice without an operating
point in attempts 1 and 3.
