# The well and tank sections of a sizing file, at the point of the second review.

[tank]
inductance_nh = 12.0  # both halves together
capacitance_pf = 0.0

[well]
coupling_pf = 1.15  # cap_cmim, square
rppd_w_um = 2.0
source_l_um = 12.08
ground_l_um = 14.82
box_w_um = 16.0  # isolbox of the cascode bulk study
box_l_um = 62.0
