pa_switch finger currents, driven by the extracted pa_driver, with the off-die tank

* CORNER
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.temp 27
.param vdd=1.2

* The metered switch, the save list of its meters and the driver are written next to this deck.
.include pa_switch.spice
.include meters.inc
.include pa_driver.spice

* OPERATING POINT
.param f0=1.84e9 per={1/f0} tr=50p
.param vpa=1.2
* The tank, its load resistance and VCAS come from the sizing file.
.include sizing.inc

* DRIVE AND SUPPLIES
* The phase path drives the chains rail to rail with 50 ps edges, and the chains drive the switch gates.
VINP inp 0 PULSE(0 {vdd} 0 {tr} {tr} {per/2-tr} {per})
VINN inn 0 PULSE(0 {vdd} {per/2} {tr} {tr} {per/2-tr} {per})
XDRV inp inn gp gn vddd 0 pa_driver
VPA vpa 0 PWL(0 0 {10*per} {vpa})
VCAS vcas 0 {vcas}
VDDD vddd 0 {vdd}

XDUT outp outn gp gn vcas 0 vddd pa_switch

* OFF-DIE TANK AND LOAD
XTANK vpa outp outn tank
RLOAD outp outn {rload}

.save v(outp) v(outn) v(vpa) i(vpa)
.tran {per/128} {60*per} 0 {per/128}

.control
set num_threads=1
set filetype=binary
run
write currents.raw
quit
.endc

.end
