.subckt core VREG VSS RF_IN RF_E LO_IN IF_P IF_N I_LNA1 I_LNA2 I_MIX
X59 xlna_tia_out lna_out cap_cmim l=45u w=45u
X60 lna_out xlna_tia_out cap_cmim l=5u w=5u
.ends
