# INVERTER

[[case]]
name = "nmos_finger_039"
class = "Inverter"
outcome = "refused"
names = ["Inverter.nmos_finger", "M1.d"]
[case.params]
fingers = 2
nmos_finger = "0.39 um"
pmos_finger = "1 um"

[[case]]
name = "nmos_finger_040"
class = "Inverter"
outcome = "refused"
names = ["Inverter.nmos_finger", "M1.d"]
[case.params]
fingers = 2
nmos_finger = "0.4 um"
pmos_finger = "1 um"

[[case]]
name = "nmos_finger_one_step_narrow"
class = "Inverter"
outcome = "refused"
names = ["Inverter.nmos_finger", "M1.d"]
[case.params]
fingers = 1
nmos_finger = "0.42 um"
pmos_finger = "0.43 um"

[[case]]
name = "pmos_finger_one_step_narrow"
class = "Inverter"
outcome = "refused"
names = ["Inverter.pmos_finger", "M1.d"]
[case.params]
fingers = 1
nmos_finger = "0.43 um"
pmos_finger = "0.42 um"

[[case]]
name = "fingers_at_least_width"
class = "Inverter"
outcome = "builds"
catalog = "inverter_min"
[case.params]
fingers = 1
nmos_finger = "0.43 um"
pmos_finger = "0.43 um"

# staggered lines need 0.29 um of exit, 0.24 um of Mn.e and one Via1 with its endcaps (0.29 um) in every finger
[[case]]
name = "staggered_finger_one_step_short"
class = "Inverter"
outcome = "refused"
names = ["finger width at least exit_length", "Mn.e and V1.c1"]
[case.params]
fingers = 2
nmos_finger = "0.81 um"
pmos_finger = "1 um"
line_exit = "0.29 um"

[[case]]
name = "staggered_stage_of_the_driver"
class = "Inverter"
outcome = "builds"
catalog = "inverter_typ"
[case.params]
fingers = 2
nmos_finger = "3.21 um"
pmos_finger = "6.42 um"
nmos_current = "0.7754 mA"
pmos_current = "0.756 mA"
nmos_gate_current = "0.1254 mA"
pmos_gate_current = "0.2193 mA"
output_current = "1.006 mA"
line_top = "Metal4"
line_exit = "0.29 um"
