* one sg13_lv pmos with four distinct terminals, and one with drain tied to gate
.subckt mirror VREG VSS IN OUT
XM1 IN IN VREG VREG sg13_lv_pmos w=1.5u l=0.5u ng=1 m=1
XM2 OUT IN VREG well sg13_lv_pmos w=15u l=0.5u ng=10 m=1
.ends mirror
