* pa_switch in miniature: two units per side, Magic-style node names, one drain reached only through a chain
.subckt pa_switch OUTP OUTN GP GN VCAS VSS VDDD
X0 sa GP__label1xt0 VSS__label9xt0 VSS__label9xt1 sg13_lv_nmos w=10u l=0.13u
X1 VSS__label9xt2 GP__label1xt1 sb VSS__label9xt3 sg13_lv_nmos w=10u l=0.13u
X2 sc GN__label2xt0 VSS__label9xt4 VSS__label9xt5 sg13_lv_nmos w=10u l=0.13u
X3 sd GN__label2xt1 VSS__label9xt6 VSS__label9xt7 sg13_lv_nmos w=10u l=0.13u
X4 OUTP__label3xt0 VCAS__label5xt0 sa VSS__label9xt8 sg13_hv_nmos w=10u l=0.45u
X5 sb VCAS__label5xt1 far VSS__label9xt9 sg13_hv_nmos w=10u l=0.45u
X6 OUTN__label4xt0 VCAS__label5xt2 sc VSS__label9xt10 sg13_hv_nmos w=10u l=0.45u
X7 sd__a VCAS__label5xt3 OUTP__label4xt1 VSS__label9xt11 sg13_hv_nmos w=10u l=0.45u
X8 OUTN__label4xt2 VCAS__label5xt4 sd VSS__label9xt12 sg13_hv_nmos w=10u l=0.45u
Rw0 OUTP OUTP__label3xt0 0.5
Rw1 OUTP OUTP__label3xt1 0.5
Rw2 OUTP__label3xt1 mid 0.2
Rw3 mid far 0.2
Rw4 OUTN OUTN__label4xt0 0.5
Rw5 OUTN OUTN__label4xt2 0.5
Rw6 OUTN__label4xt2 OUTP__label4xt1 0.3
Rw7 sd sd__a 0.1
Rw8 GP GP__label1xt0 1
Rw9 GP GP__label1xt1 1
Rw10 GN GN__label2xt0 1
Rw11 GN GN__label2xt1 1
Rw12 VCAS VCAS__label5xt0 1
Rw13 VCAS__label5xt0 VCAS__label5xt1 1
Rw14 VCAS__label5xt1 VCAS__label5xt2 1
Rw15 VCAS__label5xt2 VCAS__label5xt3 1
Rw16 VCAS__label5xt3 VCAS__label5xt4 1
Rw17 VSS VSS__label9xt0 1
Cw0 OUTP__label3xt0 VSS__label9xt8 1f
Cw1 GP__label1xt0 GN__label2xt0 2f
.ends pa_switch
