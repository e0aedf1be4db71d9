pa_switch off-state drain capacitance at 1.84 GHz

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include pa_switch.spice
.temp 27

* BIAS
.param f0=1.84e9 vpa=1.2 vddd=1.2
* VCAS comes from the sizing file.
.include sizing.inc
VGP gp 0 0
VGN gn 0 0
VCAS vcas 0 {vcas}
VDDD vddd 0 {vddd}

* AC ON OUTP
* The sine is used by the transient only. Its 10 mV amplitude is repeated in the control block.
VOP_P outp_p 0 DC {vpa} AC 1 SIN({vpa} 10m {f0})
VON_P outn_p 0 DC {vpa}
XP outp_p outn_p gp gn vcas 0 vddd pa_switch

* AC ON OUTN
VOP_N outp_n 0 DC {vpa}
VON_N outn_n 0 DC {vpa} AC 1
XN outp_n outn_n gp gn vcas 0 vddd pa_switch

.control
set num_threads=1
set numdgt=10

ac lin 1 1.84e9 1.84e9
let omega = 2*pi*1.84e9
let cdrain_p_ff = 1e15*imag(-i(vop_p))/omega
let cdrain_n_ff = 1e15*imag(-i(von_n))/omega
let gdrain_p_us = 1e6*real(-i(vop_p))
let gdrain_n_us = 1e6*real(-i(von_n))
print cdrain_p_ff cdrain_n_ff gdrain_p_us gdrain_n_us

* QUADRATURE CURRENT IN TRANSIENT
* Cycles 4 to 7 of a 10 mV sine are kept, and the current is projected onto cos(wt).
let tstep = 1/1.84e9/256
let tstop = 8/1.84e9
tran $&tstep $&tstop 0 $&tstep
linearize
let quadrature = -i(vop_p)*cos(2*pi*1.84e9*time)
let window = quadrature[1024,2047]
let cdrain_p_tran_ff = 1e15*2*mean(window)/(10e-3*2*pi*1.84e9)
print cdrain_p_tran_ff
quit
.endc

.end
