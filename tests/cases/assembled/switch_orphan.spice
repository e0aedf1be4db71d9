* a cascode whose drain and source reach neither output through the wiring
.subckt pa_switch OUTP OUTN GP GN VCAS VSS VDDD
X0 sa GP VSS VSS sg13_lv_nmos w=10u l=0.13u
X1 sb GN VSS VSS sg13_lv_nmos w=10u l=0.13u
X2 OUTP__label3xt0 VCAS sa VSS sg13_hv_nmos w=10u l=0.45u
X3 OUTN__label4xt0 VCAS sb VSS sg13_hv_nmos w=10u l=0.45u
X4 OUTP__label3xt9 VCAS sa VSS sg13_hv_nmos w=10u l=0.45u
Rw0 OUTP OUTP__label3xt0 0.5
Rw1 OUTN OUTN__label4xt0 0.5
.ends pa_switch
