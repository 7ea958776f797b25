.subckt core VREG VSS RF_IN RF_E LO_IN IF_P IF_N I_LNA1 I_LNA2 I_MIX
xlna   VREG VSS RF_IN RF_E I_LNA1 I_LNA2 lna_out                  lna
xmixer VREG VSS lna_out LO_IN IF_P IF_N I_MIX                       mixer
.ends core
