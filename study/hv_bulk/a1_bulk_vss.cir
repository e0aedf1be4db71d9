pa_core hv_bulk attempt 1: cascode bulk at VSS

.include corner.inc
.param SWSOA=1

* OPERATING POINT
.param f0=1.84e9 per={1/f0} tr=25p
.param vpa=1.2 vcas=1.8
.param nglv=80 nghv=50
.param ltank=18n ctank=0.2p q=30 rload=200
.param wtank={2*3.141592653589793*f0}

* DRIVE AND SUPPLIES
VGP gp 0 PULSE(0 {vdd} 0 {tr} {tr} {per/2-tr} {per})
VGN gn 0 PULSE(0 {vdd} {per/2} {tr} {tr} {per/2-tr} {per})
VPA vpa 0 PWL(0 0 {10*per} {vpa})
VCAS vcas 0 {vcas}
VDDH vddh 0 {vddh}

* SWITCH AND CASCODE, P SIDE
XM1P x1p gp 0 0 sg13_lv_nmos w=800u l=0.13u ng={nglv}
XM2P outp vcas x1p 0 sg13_hv_nmos w=500u l=0.45u ng={nghv}

* SWITCH AND CASCODE, N SIDE
XM1N x1n gn 0 0 sg13_lv_nmos w=800u l=0.13u ng={nglv}
XM2N outn vcas x1n 0 sg13_hv_nmos w=500u l=0.45u ng={nghv}

* OFF-DIE TANK AND LOAD
L1P vpa l1p {ltank/2}
R1P l1p outp {wtank*ltank/2/q}
L1N vpa l1n {ltank/2}
R1N l1n outn {wtank*ltank/2/q}
CT outp ct1 {ctank}
RCT ct1 outn {1/(wtank*ctank*q)}
RL outp outn {rload}

.tran {per/256} {60*per} 0 {per/256}

.control
set num_threads=1
set filetype=binary
save v(gp) v(gn) v(vcas) v(vddh) v(x1p) v(x1n) v(outp) v(outn) i(vpa) v(vpa)
run
write run.raw
quit
.endc

.end
