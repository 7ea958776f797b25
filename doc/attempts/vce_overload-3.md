# RF overload, PMOS clamps on the IF pins

M_CLP and M_CLN are sg13_lv_pmos devices (l = 0.13 um) with the source on
IF_P or IF_N and the gate, drain and n-well on VREG. They stay off while a
pin is below VREG + |Vtp| and take the common-mode ring current at the burst
onset, when the pin would otherwise rise from 1.4 to 2.25 V. No terminal pair
sees more than about 1.2 V. The 1 pF shunts C_IFP and C_IFN are kept.

## 1 Sizing

The clamp was first sized in a burst deck that runs only the -10 dBm
transient (onset at 20 ns, 90 ns long) on the extracted core of the 1 pF
design, with the two clamps added between the IF pins and VREG in the deck.
The table gives the largest npn13G2 V_CE of each size at ss_cold and 3.6 V.

| Clamp (each pin) | Finger width | Largest V_CE | Largest IF pin |
|------------------|--------------|--------------|----------------|
| 40 um, ng = 4    | 10 um        | 1.622 V      | 2.00 V         |
| 80 um, ng = 4    | 20 um        | 1.617 V      | 1.99 V         |
| 160 um, ng = 4   | 40 um        | 1.610 V      | 1.98 V         |
| 160 um, ng = 8   | 20 um        | 1.585 V      | 1.96 V         |
| 320 um, ng = 8   | 40 um        | 1.604 V      | 1.97 V         |

With 40 um the same deck gave 1.529 V at tt (3.0 V) and 1.444 V at ff_hot
(3.6 V), against 2.06 and 2.24 V without a clamp. Width barely helps because
the clamp holds the pin at VREG + 0.55 to 0.6 V at ss_cold, set by |Vtp| at
-40 C, while the tail still swings at RF down to 0.36 V. The peak V_CE is the
clamped pin less a tail trough, so it moves by about 20 mV with the RF phase
at the plateau and not in order of width. 160 um in eight 20 um fingers was
drawn, because it fits beside the shunts.

## 2 Drawn clamp

M_CLP hangs below IF_P and M_CLN stands above IF_N between the VREG line and
the shunts, each in its own n-well with ties along both sides and the far
end. The core grew from 311.3 to 323.9 um in width. DRC and LVS of the core
pass (`signoff run signoff/core.toml --only drc,lvs`), and the extracted
core holds 120 devices. The figures below are from `signoff sim` of the
committed benches on that extracted core, with the bias generator and the
regulator from their schematics.

| Figure       | Limit    | tt, 3.0 V | ss_cold, 2.4 V | ss_cold, 3.0 V | ss_cold, 3.6 V | ff_hot, 2.4 V | ff_hot, 3.6 V |
|--------------|----------|-----------|----------------|----------------|----------------|---------------|---------------|
| vce_overload | <= 1.6 V | 1.474 V   | 1.585 V        | 1.585 V        | 1.585 V        | 1.372 V       | 1.374 V       |
| vce_max      | <= 1.5 V | 1.242 V   | 1.288 V        | 1.290 V        | 1.291 V        | 1.177 V       | 1.177 V       |
| gain_drop    | <= 1 dB  | 0.506 dB  | 0.507 dB       | 0.507 dB       | 0.507 dB       | 0.492 dB      | 0.492 dB      |
| rf_lv_stress | <= 1.5 V | 1.144 V   | 1.179 V        | 1.178 V        | 1.178 V        | 1.131 V       | 1.132 V       |
| rf_hv_stress | <= 3.3 V | 1.771 V   | 1.881 V        | 1.890 V        | 2.237 V        | 1.859 V       | 2.303 V       |

The conversion gain at tt (`receive`, 3.0 V) is 25.68 dB against 25.73 dB
with the shunts alone. The largest sg13_lv figure is now the clamp itself
when the ring swings the pins about 1.2 V under VREG after the onset.

## 3 Outcome

The clamp meets vce_overload at every corner and battery voltage that was
run, with 15 mV to spare at ss_cold, where the threshold of the PMOS sets the
clamped level. The other rows it can move stay within their limits. tt at 2.4
and 3.6 V and ff_hot at 3.0 V were not run, nor the slow-hot mismatch samples
of conversion gain. From the 0.05 dB that the clamp costs at tt, the lowest
slow-hot sample is expected near 22.1 dB against 22 dB, which a mismatch run
must confirm. No second idea was drawn.
