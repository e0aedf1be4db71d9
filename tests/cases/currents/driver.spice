* two chains of two small inverters, standing in for the extracted driver
.subckt pa_driver INP INN GP GN VDDD VSS
XP1 P1 INP VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1
XN1 P1 INP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XP2 GP P1 VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1
XN2 GP P1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XP3 N1 INN VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1
XN3 N1 INN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XP4 GN N1 VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1
XN4 GN N1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends pa_driver
