# a refined point in the form python3 -m pa_core.refine writes
[point]
switch_width_um = 780
cascode_width_um = 510
coupling_pf = 0.9794
upper_rppd_um = [2, 11.42]
lower_rppd_um = [2, 18.97]
upper_rppd_ohm_typ = 1511
lower_rppd_ohm_typ = 2486
clamp_units = 0
tank_nh = 12.25
tank_pf = 0
vcas_target_v = 1.738
vcas_window_v = [1.6, 1.85]
