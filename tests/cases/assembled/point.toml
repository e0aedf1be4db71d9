# Design point of the cascode wells and the tank, from the search of the second review on the study deck
# with the extracted wiring. The sizing will write the same tables into src/pa_core/sizing.toml.

[coupling]
capacitance_pf = 1.15  # cap_cmim, square

[well_resistors]
width_um = 2.0  # rppd
to_source_um = 12.08
to_vss_um = 14.82

[tank]
inductance_nh = 12.0  # both halves together
capacitance_pf = 0.0

# The p-well to nBuLay and NWell ring junction, as drawn in the cascode bulk study.
[well_junction]
model = "isolbox"
width_um = 16.0
length_um = 62.0

[bias]
vcas = "pa_bias"
