# TAPERED DRIVER
# Parameters the issue does not give are those of tapereddriver_min, but for last_ratio, which is that of
# tapereddriver_typ. With last_ratio 1 the one-stage set draws three NMOS fingers and builds.

# 3.08 um of NMOS in two fingers of 1.54 um: the supply stacks are 1.32 um wide
[[case]]
name = "one_stage_supply_under_tm1"
class = "TaperedDriver"
outcome = "refused"
names = ["TaperedDriver", "supply stacks", "TM1.a"]
[case.params]
load_capacitance = "0.2395 pF"
input_capacitance = "229.5 fF"
fanout_target = 3.541
first_nmos_width = "3.85 um"
ratio = 1
last_ratio = 1.5
finger_max = "1.71 um"
current_margin = 1
currents = [{ nmos = 0, pmos = 0, nmos_gate = 0, pmos_gate = 0, output = 0 }]

[[case]]
name = "one_stage_supply_at_tm1"
class = "TaperedDriver"
outcome = "builds"
catalog = "tapereddriver_min"
[case.params]
load_capacitance = "0.01 pF"
input_capacitance = "2.5 fF"
fanout_target = 4
first_nmos_width = "1.29 um"
ratio = 1
last_ratio = 1
finger_max = "0.43 um"
current_margin = 1
currents = [{ nmos = 0, pmos = 0, nmos_gate = 0, pmos_gate = 0, output = 0 }]

[[case]]
name = "finger_max_one_step_narrow"
class = "TaperedDriver"
outcome = "refused"
names = ["TaperedDriver.finger_max", "M1.d"]
[case.params]
load_capacitance = "0.3 pF"
input_capacitance = "12 fF"
last_ratio = 1.5
finger_max = "0.42 um"

[[case]]
name = "first_stage_one_step_narrow"
class = "TaperedDriver"
outcome = "refused"
names = ["TaperedDriver.first_nmos_width", "M1.d"]
[case.params]
load_capacitance = "0.3 pF"
input_capacitance = "12 fF"
last_ratio = 1.5
first_nmos_width = "0.42 um"

# the 0.5 um first stage splits into two fingers of 0.25 um
[[case]]
name = "fingers_under_043"
class = "TaperedDriver"
outcome = "refused"
names = ["TaperedDriver", "stage 1", "Inverter.nmos_finger", "M1.d"]
[case.params]
load_capacitance = "0.3 pF"
input_capacitance = "12 fF"
last_ratio = 1.5
first_nmos_width = "0.5 um"
finger_max = "0.43 um"

# six stages at fanout 3.443, and stage 5 holds 281 um of NMOS, 563 fingers of 0.5 um
[[case]]
name = "over_200_fingers"
class = "TaperedDriver"
outcome = "refused"
names = ["TaperedDriver", "stage 5", "Inverter.fingers", "above the limit 200"]
[case.params]
load_capacitance = "20 pF"
input_capacitance = "12 fF"
last_ratio = 1.5
finger_max = "0.5 um"
