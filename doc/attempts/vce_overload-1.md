# RF overload, 1 pF IF shunts

C_IFP and C_IFN, 1 pF of cap_cmim (25.8 x 25.8 um) from each IF pin to VSS,
were drawn into the core, extracted and simulated with the bias generator and
the regulator from their schematics. The burst is -10 dBm at 1575.42 MHz,
started 30 ns into a 200 ns transient with the LO at -3 dBm.

| Figure | Before the shunts | With the shunts | Run |
|--------|-------------------|-----------------|-----|
| largest npn13G2 V_CE, -10 dBm burst | 2.34 V at the onset (drawn-core review) | 1.88 V (Q5), 2.7 ns after the onset | `vce` at ss_cold, 2.4 and 3.6 V |
| largest npn13G2 V_CE, -10 dBm, last 40 ns | 1.9 V (drawn-core review) | 1.52 V (Q5) | burst deck at ss_cold, 2.4 V |
| largest npn13G2 V_CE, -30 dBm | 1.42 V (CI) | 1.30 V | `vce` at ss_cold, 3.6 V |
| conversion gain | 25.92 dB | 25.73 dB | `receive` at tt |

The limit is the kit's 1.6 V. The settled burst now meets it and the onset
does not. At the onset the IF common mode rises from 1.4 to 2.25 V within
2.5 ns while the tail rises from 0.43 to 0.93 V, and it then rings down to
0.15 V before it settles over about 100 ns. The ring is the common-mode tank
of the two 10 uH chokes and the pin capacitance, excited by the step of Q4's
rectified mean current. The committed bench (burst from 20 to 150 ns) gives
1.90 V at ss_cold (3.6 V), 2.06 V at tt (3.0 V) and 2.24 V at ff_hot (3.6 V). With the burst's envelope
ramped over 20 ns instead of stepped, ff_hot at 3.6 V still reaches 2.08 V
(burst deck), so the ring does not come from the abrupt onset alone.
