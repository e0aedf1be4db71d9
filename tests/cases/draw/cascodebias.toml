# CASCODE BIAS
# Parameters the issue does not give are those of cascodebias_min.

# the issue's set: the one row of 0.44 um fingers gives a gate nest far shorter than the VCAS pin
[[case]]
name = "gate_finger_044_eight_mims"
class = "CascodeBias"
outcome = "refused"
names = ["CascodeBias", "gate_rows of gate_finger", "VCAS pin", "Pin.h"]
[case.params]
target = "1.5 V"
resistor_width = "0.52 um"
resistor_length = "0.5 um"
resistor_bends = 1
peaking_width = "0.52 um"
peaking_length = "0.5 um"
peaking_bends = 1
upper_model = "sg13_lv_nmos"
upper_width = "1 um"
upper_length = "0.13 um"
upper_fingers = 1
lower_model = "sg13_lv_nmos"
lower_width = "1 um"
lower_length = "0.13 um"
lower_fingers = 1
cap_width = "64.71 um"
cap_length = "19.47 um"
cap_count = 8
gate_length = "0.45 um"
gate_finger = "0.44 um"
gate_fingers = 1
gate_rows = 1
load_current = "0 mA"
stack_current = "0 mA"

[[case]]
name = "gate_finger_one_step_short"
class = "CascodeBias"
outcome = "refused"
names = ["CascodeBias", "gate_rows of gate_finger", "Pin.h"]
[case.params]
target = "1.5 V"
resistor_width = "0.52 um"
resistor_length = "0.5 um"
resistor_bends = 1
peaking_width = "0.52 um"
peaking_length = "0.5 um"
peaking_bends = 1
upper_model = "sg13_lv_nmos"
upper_width = "1 um"
upper_length = "0.13 um"
upper_fingers = 1
lower_model = "sg13_lv_nmos"
lower_width = "1 um"
lower_length = "0.13 um"
lower_fingers = 1
cap_width = "39.37 um"
cap_length = "40.4 um"
cap_count = 1
gate_length = "0.45 um"
gate_finger = "3.07 um"
gate_fingers = 1
gate_rows = 1
load_current = "0 mA"
stack_current = "0 mA"

# the smallest cell: heads of 0.52 um, one bend and one row of 3.08 um fingers
[[case]]
name = "least_heads_bends_and_gate_finger"
class = "CascodeBias"
outcome = "builds"
catalog = "cascodebias_min"
[case.params]
target = "1.5 V"
resistor_width = "0.52 um"
resistor_length = "0.5 um"
resistor_bends = 1
peaking_width = "0.52 um"
peaking_length = "0.5 um"
peaking_bends = 1
upper_model = "sg13_lv_nmos"
upper_width = "1 um"
upper_length = "0.13 um"
upper_fingers = 1
lower_model = "sg13_lv_nmos"
lower_width = "1 um"
lower_length = "0.13 um"
lower_fingers = 1
cap_width = "39.37 um"
cap_length = "40.4 um"
cap_count = 1
gate_length = "0.45 um"
gate_finger = "3.08 um"
gate_fingers = 1
gate_rows = 1
load_current = "0 mA"
stack_current = "0 mA"

[[case]]
name = "gate_finger_under_m1d"
class = "CascodeBias"
outcome = "refused"
names = ["CascodeBias.gate_finger", "M1.d"]
[case.params]
target = "1.5 V"
resistor_width = "0.52 um"
resistor_length = "0.5 um"
resistor_bends = 1
peaking_width = "0.52 um"
peaking_length = "0.5 um"
peaking_bends = 1
upper_model = "sg13_lv_nmos"
upper_width = "1 um"
upper_length = "0.13 um"
upper_fingers = 1
lower_model = "sg13_lv_nmos"
lower_width = "1 um"
lower_length = "0.13 um"
lower_fingers = 1
cap_width = "39.37 um"
cap_length = "40.4 um"
cap_count = 1
gate_length = "0.45 um"
gate_finger = "0.42 um"
gate_fingers = 1
gate_rows = 2
load_current = "0 mA"
stack_current = "0 mA"

[[case]]
name = "straight_resistor"
class = "CascodeBias"
outcome = "refused"
names = ["CascodeBias.resistor_bends", "straight rppd"]
[case.params]
target = "1.5 V"
resistor_width = "0.52 um"
resistor_length = "0.5 um"
resistor_bends = 0
peaking_width = "0.52 um"
peaking_length = "0.5 um"
peaking_bends = 1
upper_model = "sg13_lv_nmos"
upper_width = "1 um"
upper_length = "0.13 um"
upper_fingers = 1
lower_model = "sg13_lv_nmos"
lower_width = "1 um"
lower_length = "0.13 um"
lower_fingers = 1
cap_width = "39.37 um"
cap_length = "40.4 um"
cap_count = 1
gate_length = "0.45 um"
gate_finger = "3.08 um"
gate_fingers = 1
gate_rows = 1
load_current = "0 mA"
stack_current = "0 mA"

[[case]]
name = "peaking_head_one_step_narrow"
class = "CascodeBias"
outcome = "refused"
names = ["CascodeBias.peaking_width", "M2.d"]
[case.params]
target = "1.5 V"
resistor_width = "0.52 um"
resistor_length = "0.5 um"
resistor_bends = 1
peaking_width = "0.51 um"
peaking_length = "0.5 um"
peaking_bends = 1
upper_model = "sg13_lv_nmos"
upper_width = "1 um"
upper_length = "0.13 um"
upper_fingers = 1
lower_model = "sg13_lv_nmos"
lower_width = "1 um"
lower_length = "0.13 um"
lower_fingers = 1
cap_width = "39.37 um"
cap_length = "40.4 um"
cap_count = 1
gate_length = "0.45 um"
gate_finger = "3.08 um"
gate_fingers = 1
gate_rows = 1
load_current = "0 mA"
stack_current = "0 mA"

# the issue's even bend count with ps of 0.4 um
[[case]]
name = "even_bends_space_040"
class = "CascodeBias"
outcome = "refused"
names = ["CascodeBias", "resistor_space up to 0.36 um", "odd resistor_bends", "rppd PCell"]
[case.params]
target = "1.5 V"
resistor_width = "0.52 um"
resistor_length = "0.5 um"
resistor_bends = 2
resistor_space = "0.4 um"
peaking_width = "0.52 um"
peaking_length = "0.5 um"
peaking_bends = 1
upper_model = "sg13_lv_nmos"
upper_width = "1 um"
upper_length = "0.13 um"
upper_fingers = 1
lower_model = "sg13_lv_nmos"
lower_width = "1 um"
lower_length = "0.13 um"
lower_fingers = 1
cap_width = "39.37 um"
cap_length = "40.4 um"
cap_count = 1
gate_length = "0.45 um"
gate_finger = "3.08 um"
gate_fingers = 1
gate_rows = 1
load_current = "0 mA"
stack_current = "0 mA"

[[case]]
name = "even_bends_space_one_step_wide"
class = "CascodeBias"
outcome = "refused"
names = ["CascodeBias", "peaking_space up to 0.36 um", "pSD.b"]
[case.params]
target = "1.5 V"
resistor_width = "0.52 um"
resistor_length = "0.5 um"
resistor_bends = 1
peaking_width = "0.52 um"
peaking_length = "0.5 um"
peaking_bends = 2
peaking_space = "0.37 um"
upper_model = "sg13_lv_nmos"
upper_width = "1 um"
upper_length = "0.13 um"
upper_fingers = 1
lower_model = "sg13_lv_nmos"
lower_width = "1 um"
lower_length = "0.13 um"
lower_fingers = 1
cap_width = "39.37 um"
cap_length = "40.4 um"
cap_count = 1
gate_length = "0.45 um"
gate_finger = "3.08 um"
gate_fingers = 1
gate_rows = 1
load_current = "0 mA"
stack_current = "0 mA"

[[case]]
name = "odd_bends_space_one_step_narrow"
class = "CascodeBias"
outcome = "refused"
names = ["CascodeBias", "from 0.69 um with odd resistor_bends", "EXTB.b"]
[case.params]
target = "1.5 V"
resistor_width = "0.52 um"
resistor_length = "0.5 um"
resistor_bends = 3
resistor_space = "0.68 um"
peaking_width = "0.52 um"
peaking_length = "0.5 um"
peaking_bends = 1
upper_model = "sg13_lv_nmos"
upper_width = "1 um"
upper_length = "0.13 um"
upper_fingers = 1
lower_model = "sg13_lv_nmos"
lower_width = "1 um"
lower_length = "0.13 um"
lower_fingers = 1
cap_width = "39.37 um"
cap_length = "40.4 um"
cap_count = 1
gate_length = "0.45 um"
gate_finger = "3.08 um"
gate_fingers = 1
gate_rows = 1
load_current = "0 mA"
stack_current = "0 mA"

# 40.49 um of frame over a MIM of 10 um leaves 31.09 um of Metal5 bare
[[case]]
name = "short_mim_bare_metal5"
class = "CascodeBias"
outcome = "refused"
names = ["CascodeBias.cap_count, cap_width and cap_length", "Slt.c.M5"]
[case.params]
target = "1.5 V"
resistor_width = "0.52 um"
resistor_length = "0.5 um"
resistor_bends = 1
peaking_width = "0.52 um"
peaking_length = "0.5 um"
peaking_bends = 1
upper_model = "sg13_lv_nmos"
upper_width = "1 um"
upper_length = "0.13 um"
upper_fingers = 1
lower_model = "sg13_lv_nmos"
lower_width = "1 um"
lower_length = "0.13 um"
lower_fingers = 1
cap_width = "39.37 um"
cap_length = "10 um"
cap_count = 1
gate_length = "0.45 um"
gate_finger = "3.08 um"
gate_fingers = 1
gate_rows = 1
load_current = "0 mA"
stack_current = "0 mA"

[[case]]
name = "narrow_mim_bare_metal5"
class = "CascodeBias"
outcome = "refused"
names = ["CascodeBias.cap_count, cap_width and cap_length", "Slt.c.M5"]
[case.params]
target = "1.5 V"
resistor_width = "0.52 um"
resistor_length = "0.5 um"
resistor_bends = 1
peaking_width = "0.52 um"
peaking_length = "0.5 um"
peaking_bends = 1
upper_model = "sg13_lv_nmos"
upper_width = "1 um"
upper_length = "0.13 um"
upper_fingers = 1
lower_model = "sg13_lv_nmos"
lower_width = "1 um"
lower_length = "0.13 um"
lower_fingers = 1
cap_width = "9 um"
cap_length = "40.4 um"
cap_count = 1
gate_length = "0.45 um"
gate_finger = "3.08 um"
gate_fingers = 1
gate_rows = 1
load_current = "0 mA"
stack_current = "0 mA"

[[case]]
name = "mim_short_of_the_wall_band"
class = "CascodeBias"
outcome = "refused"
names = ["CascodeBias.cap_length", "left off VCAS"]
[case.params]
target = "1.5 V"
resistor_width = "0.52 um"
resistor_length = "0.5 um"
resistor_bends = 1
peaking_width = "0.52 um"
peaking_length = "0.5 um"
peaking_bends = 1
upper_model = "sg13_lv_nmos"
upper_width = "1 um"
upper_length = "0.13 um"
upper_fingers = 1
lower_model = "sg13_lv_nmos"
lower_width = "1 um"
lower_length = "0.13 um"
lower_fingers = 1
cap_width = "39.37 um"
cap_length = "20 um"
cap_count = 1
gate_length = "0.45 um"
gate_finger = "3.08 um"
gate_fingers = 1
gate_rows = 1
load_current = "0 mA"
stack_current = "0 mA"
