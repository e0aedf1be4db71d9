count case: two instances of one cell, a nested cell, a kit device and bench elements at the top

.lib cornerMOSlv.lib mos_tt
.include cell.spice
.param per=1n

V1 a 0 1
VMETER a b 0
X1 b c 0 unit
X2 b d 0 unit
XCAP c d cap_cmim w=10u l=10u
R1 c d 200
L1 a c 1n
C1 d 0
+ 1p

.control
* no element in here counts
R9 a 0 1
run
.endc

.end
