* a unit of two kit devices, two wiring resistors, one wiring capacitor and a nested cell
.subckt unit IN OUT VSS
X0 OUT IN__n1 VSS VSS sg13_lv_nmos w=1u l=0.13u
X1 OUT IN__n2 VSS rppd w=1u l=2u
Rw0 IN IN__n1 0.5
Rw1 IN IN__n2 0.5
Cw0 IN__n1 OUT 1f
Xtap OUT VSS tap
.ends unit

.subckt tap A B
M1 A A B B nmos_generic
Rw0 A B 1k
Cw0 A B 1f
Cw1 A B 2f
.ends tap
