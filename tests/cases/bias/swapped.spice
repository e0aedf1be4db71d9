* two fingers of one device, the second drawn with drain and source swapped
.subckt pa_bias VCAS VDDH VDDD VSS
XR1 VDDH X1 VSS rppd w=1u l=17.11u b=8 ps=0.18u
X0 VCAS__1 X1 X2__1 X2__2 sg13_hv_nmos w=10u l=2u
X1 X2__3 X1 VCAS__2 X2__4 sg13_hv_nmos w=10u l=2u
X2 X2 X2 VSS VSS sg13_lv_nmos w=10u l=1u
R0 VCAS VCAS__1 1.5
.ends pa_bias
