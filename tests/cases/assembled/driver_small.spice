* pa_driver in miniature: one inverter per side
.subckt pa_driver INP INN GP GN VDDD VSS
X0 GP INP VSS VSS sg13_lv_nmos w=1u l=0.13u
X1 GP INP VDDD VDDD sg13_lv_pmos w=2u l=0.13u
X2 GN INN VSS VSS sg13_lv_nmos w=1u l=0.13u
X3 GN INN VDDD VDDD sg13_lv_pmos w=2u l=0.13u
.ends pa_driver
