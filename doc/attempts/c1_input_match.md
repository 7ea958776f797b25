# Input match re-centring, C_BE and C_B sweep

The extracted core's netlist was copied per run and only the sizes of C_BE
and C_B were changed in the copy. Each row ran `lna_sparam` and `lna_noise`
(extracted core, bias and regulator from their schematics) at ss_cold
(ss, wcs, 2.4 V) and ff_hot (ff, bcs, 3.6 V) at both temperature ends and at
tt, 27 C. S11 is at 1575.42 MHz through L_b, in dB.

| C_BE (um) | C_B (um) | S11 ss 85 C | S11 ss -40 C | S11 tt 27 C | S11 ff -40 C | S11 ff 85 C | NF ss 85 C (dB) |
|-----------|----------|-------------|--------------|-------------|--------------|-------------|-----------------|
| 22.3      | 8.1      | -9.79       | -14.53       | -17.92      | -16.57       | -20.07      | 3.13            |
| 21        | 8.1      | -11.60      | -17.91       | -18.54      | -12.58       | n/r         | 2.82            |
| 21        | 8.5      | -11.25      | -17.19       | -18.30      | -12.95       | -15.57      | 2.84            |
| 21        | 9        | -10.80      | -16.30       | -17.87      | -13.44       | n/r         | 2.87            |
| 20.5      | 8.1      | -12.19      | -18.52       | -17.27      | -11.43       | -13.73      | 2.71            |
| 20        | 8.1      | -12.59      | -18.19       | -15.72      | -10.43       | -12.36      | 2.62            |
| 20        | 9        | -11.84      | -17.35       | -16.03      | -11.08       | n/r         | 2.67            |
| 20        | 10       | -10.94      | -15.98       | -15.96      | -11.94       | -13.63      | 2.72            |
| 19        | 10       | -11.47      | -15.58       | -13.82      | -9.94        | n/r         | 2.55            |
| 18        | 8.1      | -11.35      | -12.63       | -10.39      | -7.37        | -8.35       | 2.37            |
| 18        | 10       | -11.18      | -13.64       | -11.54      | -8.36        | -9.35       | 2.41            |

n/r: not run. The first row is the design before re-centring.

C_BE = 20.8 um with C_B = 8.1 um was then drawn, extracted and run through
`signoff sim` (`lna_sparam`, `lna_noise` at ss_cold, tt and ff_hot, each at
-40, 27 and 85 C): worst S11 -11.85 dB at ss_cold 85 C, -12.10 dB at ff_hot
-40 C, noise figure 2.77 dB at ss_cold 85 C.
