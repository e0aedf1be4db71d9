pa_core hv_bulk attempt 3 variant: stacked LV and three HV per side, upper gates coupled to drain

.include corner.inc
.param SWSOA=1

* OPERATING POINT
.param f0=1.84e9 per={1/f0} tr=25p
.param vpa=1.2 vcas=1.8 vb2=2.4 vb3=2.9
.param cc2=0.1p cg2=1p cc3=0.2p cg3=1p
* Tank retuned for the larger drain capacitance of the stack, C across the outputs left out.
.param ltank=6n ctank=0.01p q=30 rload=200
.param wtank={2*3.141592653589793*f0}
.param wlv=800u whv1=500u whv2=500u whv3=500u
.param nglv=80 nghv=50
.param wbox=16u lbox=62u

* DRIVE AND SUPPLIES
VGP gp 0 PULSE(0 {vdd} 0 {tr} {tr} {per/2-tr} {per})
VGN gn 0 PULSE(0 {vdd} {per/2} {tr} {tr} {per/2-tr} {per})
VPA vpa 0 PWL(0 0 {10*per} {vpa})
VCAS vcas 0 {vcas}
VB2 vb2 0 {vb2}
VB3 vb3 0 {vb3}
VDDH vddh 0 {vddh}

* SWITCH AND STACK, P SIDE
XM1P x1p gp 0 0 sg13_lv_nmos w={wlv} l=0.13u ng={nglv}
XM2P x2p vcas x1p x1p sg13_hv_nmos w={whv1} l=0.45u ng={nghv}
XM3P x3p g2p x2p x2p sg13_hv_nmos w={whv2} l=0.45u ng={nghv}
XM4P outp g3p x3p x3p sg13_hv_nmos w={whv3} l=0.45u ng={nghv}
XCC2P outp g2p cap_cmim w={sqrt(cc2/1.5e-15)*1e-6} l={sqrt(cc2/1.5e-15)*1e-6}
XCG2P g2p 0 cap_cmim w={sqrt(cg2/1.5e-15)*1e-6} l={sqrt(cg2/1.5e-15)*1e-6}
XRB2P vb2 g2p 0 rhigh w=0.5u l=2u
XCC3P outp g3p cap_cmim w={sqrt(cc3/1.5e-15)*1e-6} l={sqrt(cc3/1.5e-15)*1e-6}
XCG3P g3p 0 cap_cmim w={sqrt(cg3/1.5e-15)*1e-6} l={sqrt(cg3/1.5e-15)*1e-6}
XRB3P vb3 g3p 0 rhigh w=0.5u l=2u

* SWITCH AND STACK, N SIDE
XM1N x1n gn 0 0 sg13_lv_nmos w={wlv} l=0.13u ng={nglv}
XM2N x2n vcas x1n x1n sg13_hv_nmos w={whv1} l=0.45u ng={nghv}
XM3N x3n g2n x2n x2n sg13_hv_nmos w={whv2} l=0.45u ng={nghv}
XM4N outn g3n x3n x3n sg13_hv_nmos w={whv3} l=0.45u ng={nghv}
XCC2N outn g2n cap_cmim w={sqrt(cc2/1.5e-15)*1e-6} l={sqrt(cc2/1.5e-15)*1e-6}
XCG2N g2n 0 cap_cmim w={sqrt(cg2/1.5e-15)*1e-6} l={sqrt(cg2/1.5e-15)*1e-6}
XRB2N vb2 g2n 0 rhigh w=0.5u l=2u
XCC3N outn g3n cap_cmim w={sqrt(cc3/1.5e-15)*1e-6} l={sqrt(cc3/1.5e-15)*1e-6}
XCG3N g3n 0 cap_cmim w={sqrt(cg3/1.5e-15)*1e-6} l={sqrt(cg3/1.5e-15)*1e-6}
XRB3N vb3 g3n 0 rhigh w=0.5u l=2u

* ISOLATED P-WELLS, RINGS AT VDDH
* Box size is a layout estimate for 50 fingers of 10 um (about 830 um2 of well).
XI2P x1p vddh 0 isolbox w={wbox} l={lbox}
XI3P x2p vddh 0 isolbox w={wbox} l={lbox}
XI4P x3p vddh 0 isolbox w={wbox} l={lbox}
XI2N x1n vddh 0 isolbox w={wbox} l={lbox}
XI3N x2n vddh 0 isolbox w={wbox} l={lbox}
XI4N x3n vddh 0 isolbox w={wbox} l={lbox}

* OFF-DIE TANK AND LOAD
L1P vpa l1p {ltank/2}
R1P l1p outp {wtank*ltank/2/q}
L1N vpa l1n {ltank/2}
R1N l1n outn {wtank*ltank/2/q}
CT outp ct1 {ctank}
RCT ct1 outn {1/(wtank*ctank*q)}
RL outp outn {rload}

* Set the wells for the operating point. Without it the isolation-well diode model
* settles on a false solution with milliamperes flowing out of reverse-biased wells.
.nodeset v(x1p)=0 v(x2p)=0 v(x3p)=0 v(x1n)=0 v(x2n)=0 v(x3n)=0

.tran {per/256} {60*per} 0 {per/256}

.control
set num_threads=1
set filetype=binary
save v(gp) v(gn) v(vcas) v(vb2) v(vb3) v(vddh) v(x1p) v(x1n) v(x2p) v(x2n) v(x3p) v(x3n) v(g2p) v(g2n) v(g3p) v(g3n) v(outp) v(outn) v(vpa) i(vpa)
run
write run.raw
quit
.endc

.end
