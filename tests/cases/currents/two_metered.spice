* two fingers, the second continued on a second line
.subckt pair OUTP GP VSS
X1 X1_d X1_g X1_s VSS__b sg13_hv_nmos w=10u l=0.45u
VX1_d OUTP__d X1_d 0
VX1_g GP__g X1_g 0
VX1_s net_m X1_s 0
X2 X2_d X2_g X2_s VSS__b sg13_lv_nmos ad=1.9p w=10u l=0.13u
VX2_d net_m X2_d 0
VX2_g GP__g X2_g 0
VX2_s VSS__s X2_s 0
R0 OUTP OUTP__d 1
R1 VSS VSS__s 1
C0 net_m VSS 1f
.ends pair
