.subckt pa_bias VCAS VDDH VDDD VSS
XR1 VDDH VCAS VSS rppd w=1u l=17.11u b=8 ps=0.18u
.ends pa_bias
