pa_driver into pa_switch with the off-die tank, driven by a differential square wave

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include pa_driver.spice
.include pa_switch.spice
.temp 27

* OPERATING POINT
.param vddd=1.2
.param f0=1.84e9 per={1/f0} tin=50p
.param vpa=1.2
* The tank, its load resistance and VCAS come from the sizing file.
.include sizing.inc

* DRIVE AND SUPPLIES
VINP inp 0 PULSE(0 {vddd} 0 {tin} {tin} {per/2-tin} {per})
VINN inn 0 PULSE({vddd} 0 0 {tin} {tin} {per/2-tin} {per})
VDDD vddd 0 {vddd}
VPA vpa 0 PWL(0 0 {10*per} {vpa})
VCAS vcas 0 {vcas}

* DRIVER AND SWITCH
* The zero-volt sources read the gate current of each side.
XDRV inp inn gp_drive gn_drive vddd 0 pa_driver
VGP gp_drive gp 0
VGN gn_drive gn 0
XDUT outp outn gp gn vcas 0 vddd pa_switch

* OFF-DIE TANK AND LOAD
XTANK vpa outp outn tank
RLOAD outp outn {rload}

.tran {per/512} {60*per} 0 {per/512}

.control
set num_threads=1
set filetype=binary
run
write driver.raw
rusage time
quit
.endc

.end
