* The cells of bench model
* core, extracted by Magic
.subckt core VREG VSS RF_IN RF_E LO_IN IF_P IF_N I_LNA1 I_LNA2 I_MIX
X59 xlna_tia_out lna_out cap_cmim l=45u w=45u
X79 I_MIX lna_out VSS rppd l=4u w=0.5u b=0
Xmixer_XQ4a xmixer_tail lna_out xmixer_e4a VSS npn13g2 nx=10
Cw258 lna_out xlna_tia_out 3.50254e-15
.ends
.subckt ptat_bias VBAT VSS EN TRIM0 TRIM1 TRIM2 I_LNA1 I_LNA2 I_MIX I_EA BIAS_OK
X1 lna_out xlna_tia_out cap_cmim l=45u w=45u
.ends
