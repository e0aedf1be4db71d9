.subckt pa_driver INP INN GP GN VDDD VSS
XP1N GP INP VSS VSS nokit_nmos w=2u l=0.13u ng=1
.ends pa_driver
