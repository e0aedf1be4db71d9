pa_core assembled: extracted pa_driver, pa_switch with the cascode wells, and pa_bias, with the off-die tank

* CORNER
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.temp 27
.param vddd=1.2 vddh=3.3 vpa=1.2

* CELLS AND DESIGN POINT
* pa_switch_wells.spice is the extracted switch with each cascode bulk moved onto its side's well port, and
* point.inc holds the well, coupling and tank values of the design point. Both are written next to this deck.
.include pa_driver.spice
.include pa_switch_wells.spice
.include pa_bias.spice
.include point.inc
.include saves.inc

* OPERATING POINT
.param f0=1.84e9 per={1/f0} tin=50p
.param q=30 rload=200
.param wtank={2*3.141592653589793*f0}

* DRIVE AND SUPPLIES
VINP inp 0 PULSE(0 {vddd} 0 {tin} {tin} {per/2-tin} {per})
VINN inn 0 PULSE({vddd} 0 0 {tin} {tin} {per/2-tin} {per})
VDDD vddd 0 {vddd}
VDDH vddh 0 {vddh}
VPA vpa 0 PWL(0 0 {10*per} {vpa})

* DRIVER, SWITCH AND BIAS
* The zero-volt source reads the driver's share of the VDDD current.
VDRV vddd vddd_drv 0
XDRV inp inn gp gn vddd_drv 0 pa_driver
XSW outp outn gp gn vcas 0 vddd wellp welln swp swn pa_switch_wells
XBIAS vcas vddh vddd 0 pa_bias

* CASCODE WELL, P SIDE
XCWP outp wellp cap_cmim w={cside} l={cside}
XRSP wellp swp 0 rppd w={wres} l={lsource}
XRGP wellp 0 0 rppd w={wres} l={lground}
XIWP wellp vddh 0 isolbox w={wbox} l={lbox}

* CASCODE WELL, N SIDE
XCWN outn welln cap_cmim w={cside} l={cside}
XRSN welln swn 0 rppd w={wres} l={lsource}
XRGN welln 0 0 rppd w={wres} l={lground}
XIWN welln vddh 0 isolbox w={wbox} l={lbox}

* OFF-DIE TANK AND LOAD
* A tank capacitor across the outputs, where the design point has one, is in point.inc.
LP vpa lp {ltank/2}
RLP lp outp {wtank*ltank/2/q}
LN vpa ln {ltank/2}
RLN ln outn {wtank*ltank/2/q}
RLOAD outp outn {rload}

* The wells start from 0 V, as in the cascode bulk study.
.nodeset v(wellp)=0 v(welln)=0

.tran {per/128} {60*per} 0 {per/128}

.control
set num_threads=1
set filetype=binary
run
write assembled.raw
quit
.endc

.end
