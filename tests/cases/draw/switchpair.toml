# SWITCH PAIR
# Parameters the issue does not give are those of switchpair_min.

[[case]]
name = "cascode_length_070"
class = "SwitchPair"
outcome = "builds"
catalog = "switchpair_long"
miss = "miss:draw_switchpair_long_node_bars"
[case.params]
switch_width = "10 um"
switch_finger = "5 um"
cascode_width = "10 um"
cascode_finger = "2.5 um"
cascode_length = "0.7 um"
units_per_side = 2
current = "0.1 mA"
gate_current = "0.5 mA"
cascode_gate_current = "0 mA"
line_exit = "0 um"

[[case]]
name = "units_per_side_3"
class = "SwitchPair"
outcome = "refused"
names = ["SwitchPair.units_per_side", "must be one of [2, 4, 8]", "mirror patterns"]
[case.params]
switch_width = "30 um"
switch_finger = "5 um"
cascode_width = "30 um"
cascode_finger = "2.5 um"
units_per_side = 3
current = "0.1 mA"
gate_current = "0.5 mA"
cascode_gate_current = "0 mA"
line_exit = "0 um"

[[case]]
name = "units_per_side_6"
class = "SwitchPair"
outcome = "refused"
names = ["SwitchPair.units_per_side", "must be one of [2, 4, 8]", "mirror patterns"]
[case.params]
switch_width = "30 um"
switch_finger = "5 um"
cascode_width = "30 um"
cascode_finger = "2.5 um"
units_per_side = 6
current = "0.1 mA"
gate_current = "0.5 mA"
cascode_gate_current = "0 mA"
line_exit = "0 um"

[[case]]
name = "units_per_side_1"
class = "SwitchPair"
outcome = "refused"
names = ["SwitchPair.units_per_side", "must be one of [2, 4, 8]", "mirror patterns"]
[case.params]
switch_width = "10 um"
switch_finger = "5 um"
cascode_width = "10 um"
cascode_finger = "2.5 um"
units_per_side = 1
current = "0.1 mA"
gate_current = "0.5 mA"
cascode_gate_current = "0 mA"
line_exit = "0 um"

[[case]]
name = "units_per_side_16"
class = "SwitchPair"
outcome = "refused"
names = ["SwitchPair.units_per_side", "must be one of [2, 4, 8]", "mirror patterns"]
[case.params]
switch_width = "80 um"
switch_finger = "5 um"
cascode_width = "80 um"
cascode_finger = "2.5 um"
units_per_side = 16
current = "0.1 mA"
gate_current = "0.5 mA"
cascode_gate_current = "0 mA"
line_exit = "0 um"

[[case]]
name = "units_per_side_2"
class = "SwitchPair"
outcome = "builds"
catalog = "switchpair_min"
[case.params]
switch_width = "10 um"
switch_finger = "5 um"
cascode_width = "10 um"
cascode_finger = "2.5 um"
units_per_side = 2
current = "0.1 mA"
gate_current = "0.5 mA"
cascode_gate_current = "0 mA"
line_exit = "0 um"

[[case]]
name = "units_per_side_4"
class = "SwitchPair"
outcome = "builds"
catalog = "switchpair_typ"
[case.params]
switch_width = "200 um"
cascode_width = "120 um"
units_per_side = 4
current = "8 mA"
gate_current = "5 mA"

# 2 x 1.15 + 0.21 = 2.51 um, above the 2.5 um cascode finger
[[case]]
name = "facing_exits_one_step_long"
class = "SwitchPair"
outcome = "refused"
names = ["SwitchPair", "2 line_exit + M2.b", "facing exits"]
[case.params]
switch_width = "10 um"
switch_finger = "5 um"
cascode_width = "10 um"
cascode_finger = "2.5 um"
units_per_side = 2
current = "0.1 mA"
gate_current = "0.5 mA"
cascode_gate_current = "0 mA"
line_exit = "1.15 um"
