# RF overload, 2 pF IF shunts

C_IFP and C_IFN were enlarged to 2 pF (36.5 x 36.5 um) in a scratch copy of
the schematic and layout, then drawn, extracted and simulated as in the first
attempt. The burst is -10 dBm, started 30 ns into a 200 ns transient.

| Figure | 1 pF | 2 pF | Run |
|--------|------|------|-----|
| largest npn13G2 V_CE, -10 dBm burst | 1.88 V (Q5) | 1.65 V (Q5) | burst deck at ss_cold, 2.4 V |
| conversion gain | 25.73 dB | 25.43 dB | `receive` at tt |

The onset still exceeds the kit's 1.6 V, and the shunts then cost 0.48 dB of
gain against none. That takes the lowest slow-hot mismatch sample of CI's run
(22.33 dB before any shunt) under 22 dB, so the design keeps 1 pF. A shunt
large enough for the onset (about 3 pF by the trend) would cost about 0.9 dB.
