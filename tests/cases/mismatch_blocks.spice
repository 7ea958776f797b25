* two blocks for the mismatch group rewriter
**.subckt bias VBAT VSS OUT
XQ1 VB VB VSS VSS npn13G2 Nx=1
XQ2a X2 VB VR VSS npn13G2 Nx=1
XQ2b X2 VB VR VSS npn13G2 Nx=1
XR_PTAT VR VSS VSS rsil w=0.5e-6 l=173e-6 m=1 b=0
XMP_A XA VGP VBAT VBAT sg13_hv_pmos w=20u
+ l=4u ng=1 m=1
XC_WIRE1 VGP VSS cparasitic C=30f
**.ends
