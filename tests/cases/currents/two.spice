* two fingers, the second continued on a second line
.subckt pair OUTP GP VSS
X1 OUTP__d GP__g net_m VSS__b sg13_hv_nmos w=10u l=0.45u
X2 net_m GP__g VSS__s VSS__b sg13_lv_nmos ad=1.9p
+ w=10u l=0.13u
R0 OUTP OUTP__d 1
R1 VSS VSS__s 1
C0 net_m VSS 1f
.ends pair
