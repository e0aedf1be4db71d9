* pa_bias in miniature: one resistor into one diode-connected device
.subckt pa_bias VCAS VDDH VDDD VSS
X0 VDDH VCAS VSS rppd w=0.5u l=20u
X1 VCAS VCAS VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends pa_bias
