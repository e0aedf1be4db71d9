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
