* pa_driver, extracted by Magic (two stages of one side, cut down by hand)
.subckt pa_driver INP INN GP GN VDDD VSS
X0 gp1__label6xt2 INP__label0xt1 VSS__label14xt195 VSS__label14xt194 sg13_lv_nmos w=2u l=0.13u
X1 VDDD__label15xt3 INP__label0xt2 gp1__label6xt3 VDDD__label15xt0 sg13_lv_pmos w=4u l=0.13u
X2 VSS__label14xt117 gp1__label6xt4 GP__label1xt8 VSS__label14xt116 sg13_lv_nmos w=6u l=0.13u
X3 GP__label1xt9 gp1__label6xt5 VDDD__label15xt7 VDDD__label15xt0 sg13_lv_pmos w=12u l=0.13u
Rw1 gp1 gp1__label6xt2 0.0612
Rw2 GP GP__label1xt8 0.05
.ends pa_driver
