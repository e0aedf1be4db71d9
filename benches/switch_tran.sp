pa_switch transient with an ideal drive and the off-die tank

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include pa_switch.spice
.temp 27

* OPERATING POINT
.param f0=1.84e9 per={1/f0} tr=25p
.param vdd=1.2 vpa=1.2 vddd=1.2
* The tank, its load resistance and VCAS come from the sizing file.
.include sizing.inc

* DRIVE AND SUPPLIES
VGP gp 0 PULSE(0 {vdd} 0 {tr} {tr} {per/2-tr} {per})
VGN gn 0 PULSE(0 {vdd} {per/2} {tr} {tr} {per/2-tr} {per})
VPA vpa 0 PWL(0 0 {10*per} {vpa})
VCAS vcas 0 {vcas}
VDDD vddd 0 {vddd}

XDUT outp outn gp gn vcas 0 vddd pa_switch

* OFF-DIE TANK AND LOAD
XTANK vpa outp outn tank
RLOAD outp outn {rload}

.tran {per/256} {60*per} 0 {per/256}

.control
set num_threads=1
set filetype=binary
save v(outp) v(outn) v(vpa) i(vpa) @rload[i] @vpa[p]
run
write tran.raw v(outp) v(outn) v(vpa) i(vpa)

* SECOND FIGURES
* The supply power is the source's own power averaged over cycles 40 to 60, and the load power comes
* from the voltage and current of RLOAD itself. fourier takes the last cycle only.
let psupply = -@vpa[p]
meas tran pdc_meas avg psupply from=21.73913043e-9 to=32.60869565e-9
fourier 1.84e9 v(outp,outn) @rload[i]
rusage time
quit
.endc

.end
