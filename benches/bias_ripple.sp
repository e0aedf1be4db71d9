pa_switch transient with VCAS from pa_bias, an ideal drive and the off-die tank

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include pa_switch.spice
.include pa_bias.spice
.temp 27

* OPERATING POINT
.param f0=1.84e9 per={1/f0} tr=25p
.param vdd=1.2 vpa=1.2 vddd=1.2 vddh=3.3
* The tank, its load resistance and VCAS come from the sizing file.
.include sizing.inc

* DRIVE AND SUPPLIES
VGP gp 0 PULSE(0 {vdd} 0 {tr} {tr} {per/2-tr} {per})
VGN gn 0 PULSE(0 {vdd} {per/2} {tr} {tr} {per/2-tr} {per})
VPA vpa 0 PWL(0 0 {10*per} {vpa})
VDDD vddd 0 {vddd}
VDDH vddh 0 {vddh}

XDUT outp outn gp gn vcas 0 vddd pa_switch
XBIAS vcas vddh vddd 0 pa_bias

* OFF-DIE TANK AND LOAD
XTANK vpa outp outn tank
RLOAD outp outn {rload}

.tran {per/256} {60*per} 0 {per/256}

.control
set num_threads=1
set filetype=binary
save v(vcas)
run
write tran.raw v(vcas)
quit
.endc

.end
