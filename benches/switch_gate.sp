pa_switch gate charge in operation and the input charge of the first driver stage

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include pa_switch.spice
.include first_stage.spice
.temp 27

* OPERATING POINT
.param vddd=1.2
.param f0=1.84e9 per={1/f0} tr=25p tin=50p
.param vpa=1.2
* The tank, its load resistance and VCAS come from the sizing file.
.include sizing.inc

* SWITCH WITH AN IDEAL GATE DRIVE
VGP gp 0 PULSE(0 {vddd} 0 {tr} {tr} {per/2-tr} {per})
VGN gn 0 PULSE(0 {vddd} {per/2} {tr} {tr} {per/2-tr} {per})
VPA vpa 0 PWL(0 0 {10*per} {vpa})
VCAS vcas 0 {vcas}
VDDD vddd 0 {vddd}
XDUT outp outn gp gn vcas 0 vddd pa_switch

* OFF-DIE TANK AND LOAD
XTANK vpa outp outn tank
RLOAD outp outn {rload}

* FIRST STAGE WITH A FANOUT OF FOUR
* Each load is a separate instance, because m= on a subcircuit can be dropped.
VIN in 0 PULSE(0 {vddd} 0 {tin} {tin} {per/2-tin} {per})
XFIRST in mid vddd 0 first_stage
XLOAD1 mid load1 vddd 0 first_stage
XLOAD2 mid load2 vddd 0 first_stage
XLOAD3 mid load3 vddd 0 first_stage
XLOAD4 mid load4 vddd 0 first_stage

.tran {per/512} {60*per} 0 {per/512}

.control
set num_threads=1
set numdgt=8
run

* CHARGE OF ONE FULL SWING
* The gate rises from 59 T and falls from 59.5 T, so each window holds one whole edge.
let igate = -i(vgp)
let iinput = -i(vin)
meas tran qgate_rise integ igate from=32.065217e-9 to=32.336957e-9
meas tran qgate_fall integ igate from=32.336957e-9 to=32.608696e-9
meas tran qfirst_rise integ iinput from=32.065217e-9 to=32.336957e-9
meas tran qfirst_fall integ iinput from=32.336957e-9 to=32.608696e-9
let gate_charge_pc = 1e12*(qgate_rise - qgate_fall)/2
let gate_cap_pf = gate_charge_pc/mean(v(vddd))
let first_charge_fc = 1e15*(qfirst_rise - qfirst_fall)/2
let first_cap_ff = first_charge_fc/mean(v(vddd))
print gate_charge_pc gate_cap_pf first_charge_fc first_cap_ff
quit
.endc

.end
