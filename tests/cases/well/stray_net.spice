* switch.spice with C5 on a net that is not part of the core
.subckt pa_switch OUTP OUTN GP GN VCAS VSS VDDD
XC1 OUTP__d1 VCAS__g net_xp__c1 VSS__b sg13_hv_nmos w=10u l=0.45u
XC2 net_xp__c2 VCAS__g OUTP__d2 VSS__b sg13_hv_nmos w=10u l=0.45u
XC3 OUTN__d1 VCAS__g net_xn__c VSS__b sg13_hv_nmos w=10u l=0.45u
XC4 OUTN__d2 VCAS__g net_xn__c VSS__b sg13_hv_nmos
+ w=10u l=0.45u
XS1 net_xp__s GP__g1 VSS__s1 VSS__b sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u
XS3 VSS__s3 GP__label0 net_xp__s VSS__b sg13_lv_nmos w=10u l=0.13u
XS2 net_xn__s GN__g2 VSS__s2 VSS__b sg13_lv_nmos w=10u l=0.13u

* OUTP 1 + 2 || 3 = 2.2, fingers 3 and 4
R0 OUTP OUTP__a 1
R1 OUTP__a OUTP__d1 2
R2 OUTP__a OUTP__d2 3

* OUTN the same with the values swapped, fingers 4 and 3
R3 OUTN OUTN__a 1
R4 OUTN__a OUTN__d1 3
R5 OUTN__a OUTN__d2 2

* VSS P side 1 || 2 = 0.667, N side 0.25, bulk not counted
R6 VSS VSS__s1 1
R7 VSS VSS__s3 2
R8 VSS VSS__s2 250m
R9 VSS VSS__b 10
R10 VSS__s3 VSS__s3x 1meg

* SWITCH NODES P 1 || 1 + 0.5 = 1.0, N 0.75
R11 net_xp__c1 net_xp 1
R12 net_xp__c2 net_xp 1
R13 net_xp net_xp__s 0.5
R14 net_xn__c net_xn__s 0.75

* GATES P 2 || 2 = 1.0, N 0.5
R15 GP GP__g1 2
R16 GP GP__label0 2
R17 GN GN__g2 500m

C0 OUTP VSS 1f
C1 OUTN VSS 1e-15
C2 OUTP__d1 net_xp__c1 50f
C3 OUTP__a net_xp 30f
C4 net_xp__s VSS 100f
C5 net_xp stray__1 40f
C6 OUTN__d1 net_xn__c 70f
C7 net_xn__s VSS 120f
C8 OUTP__a OUTP 5f
C9 OUTP OUTN 2f
C10 OUTP VCAS__g 10f
C11 GP__g1 net_xp 3f
C12 net_xn 0 20f
.ends pa_switch
