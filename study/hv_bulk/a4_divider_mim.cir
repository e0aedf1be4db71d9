pa_core hv_bulk attempt 4 with a divider and a well capacitor: two MIMs set the coupling of the well to the drain

.include corner.inc
.param SWSOA=1

* OPERATING POINT
.param f0=1.84e9 per={1/f0} tr=25p
* ton delays each switch's turn-on and leaves its turn-off where it was.
.param ton=0
.param vpa=1.2 vcas=1.8
.param nglv=80 nghv=50
* Tank for the larger coupling capacitor (12 nH in total, 0.01 pF stands in for no capacitor).
.param ltank=12n ctank=0.01p q=30 rload=200
.param wtank={2*3.141592653589793*f0}
.param wbox=16u lbox=62u
* Well resistors: kit rppd, 2 um wide. At res_typ 6 um gives about 0.81 kohm from the well to the
* cascode source and 3 um about 0.42 kohm from the well to VSS, so the well sits at about a third
* of the source's DC level.
.param wrw=2u lrw=6u lrg=3u
* Coupling capacitor: kit cap_cmim, square, about 1.5 fF/um2.
.param cc=2p
* Well capacitor: kit cap_cmim from the well to VSS.
.param cw=0.5p
.param sidew={sqrt(cw/1.5e-15)*1e-6}
.param sidec={sqrt(cc/1.5e-15)*1e-6}

* DRIVE AND SUPPLIES
VGP gp 0 PULSE(0 {vdd} {ton} {tr} {tr} {per/2-tr-ton} {per})
VGN gn 0 PULSE(0 {vdd} {per/2+ton} {tr} {tr} {per/2-tr-ton} {per})
VPA vpa 0 PWL(0 0 {10*per} {vpa})
VCAS vcas 0 {vcas}
VDDH vddh 0 {vddh}

* SWITCH AND CASCODE, P SIDE
XM1P x1p gp 0 0 sg13_lv_nmos w=800u l=0.13u ng={nglv}
XM2P outp vcas x1p wp sg13_hv_nmos w=500u l=0.45u ng={nghv}
XRWP wp x1p 0 rppd w={wrw} l={lrw}
XCWP outp wp cap_cmim w={sidec} l={sidec}
XIWP wp vddh 0 isolbox w={wbox} l={lbox}
XCGP wp 0 cap_cmim w={sidew} l={sidew}
XRGP wp 0 0 rppd w={wrw} l={lrg}

* SWITCH AND CASCODE, N SIDE
XM1N x1n gn 0 0 sg13_lv_nmos w=800u l=0.13u ng={nglv}
XM2N outn vcas x1n wn sg13_hv_nmos w=500u l=0.45u ng={nghv}
XRWN wn x1n 0 rppd w={wrw} l={lrw}
XCWN outn wn cap_cmim w={sidec} l={sidec}
XIWN wn vddh 0 isolbox w={wbox} l={lbox}
XCGN wn 0 cap_cmim w={sidew} l={sidew}
XRGN wn 0 0 rppd w={wrw} l={lrg}

* OFF-DIE TANK AND LOAD
L1P vpa l1p {ltank/2}
R1P l1p outp {wtank*ltank/2/q}
L1N vpa l1n {ltank/2}
R1N l1n outn {wtank*ltank/2/q}
CT outp ct1 {ctank}
RCT ct1 outn {1/(wtank*ctank*q)}
RL outp outn {rload}

* Set the wells for the operating point (see attempt 2).
.nodeset v(wp)=0 v(wn)=0

.tran {per/256} {60*per} 0 {per/256}

.control
set num_threads=1
set filetype=binary
save v(gp) v(gn) v(vcas) v(vddh) v(x1p) v(x1n) v(wp) v(wn) v(outp) v(outn) v(vpa) i(vpa)
run
write run.raw
quit
.endc

.end
