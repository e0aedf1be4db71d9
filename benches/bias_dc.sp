pa_bias operating point at one VDDH

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include pa_bias.spice
.temp 27

.param vddh=3.3 vddd=1.2

VDDH vddh 0 {vddh}
VDDD vddd 0 {vddd}
XDUT vcas vddh vddd 0 pa_bias

.control
set num_threads=1
set filetype=binary
op
write dc.raw all
quit
.endc

.end
