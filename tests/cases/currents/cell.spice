* one cascode and two switches sharing a VSS strip
.subckt pa_switch OUTP OUTN GP GN VCAS VSS VDDD
XA net_x__a_1_2t0 VCAS__label2xt0 OUTP__label13xt1 VSS__label16xt10 sg13_hv_nmos w=10u l=0.45u
XB net_x GP__label7xt0 VSS__label16xt2 VSS__label16xt11 sg13_lv_nmos w=10u l=0.13u
XC VSS__label16xt2 GP__label7xt0 net_x__a_1_2t3 VSS__label16xt12 sg13_lv_nmos w=10u l=0.13u
R0 OUTP OUTP__label13xt1 1
R1 net_x net_x__a_1_2t0 2
R2 net_x net_x__a_1_2t3 2
R3 VSS VSS__label16xt2 1
R4 VSS VSS__label16xt10 5
R5 VSS__label16xt10 VSS__label16xt11 5
R6 VSS__label16xt11 VSS__label16xt12 5
R7 GP GP__label7xt0 10
R8 VCAS VCAS__label2xt0 10
C0 OUTP VSS 1f
.ends pa_switch
