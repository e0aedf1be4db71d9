# STRAP

[[case]]
name = "topmetal1_below_least_width"
class = "Strap"
outcome = "refused"
names = ["Strap.width", "TM1.a"]
[case.params]
layer = "TopMetal1"
width = "0.04 um"
length = "10 um"
current = "0 mA"

[[case]]
name = "metal3_below_least_width"
class = "Strap"
outcome = "refused"
names = ["Strap.width", "M3.a"]
[case.params]
layer = "Metal3"
width = "0.01 um"
length = "10 um"
current = "0 mA"

[[case]]
name = "topmetal1_one_step_below_least_width"
class = "Strap"
outcome = "refused"
names = ["Strap.width", "TM1.a"]
[case.params]
layer = "TopMetal1"
width = "1.635 um"
length = "10 um"
current = "0 mA"

[[case]]
name = "topmetal1_shorter_than_its_width"
class = "Strap"
outcome = "refused"
names = ["Strap.length", "TM1.a"]
[case.params]
layer = "TopMetal1"
width = "0 um"
length = "1.375 um"
current = "0 mA"

[[case]]
name = "topmetal1_one_step_short"
class = "Strap"
outcome = "refused"
names = ["Strap.length", "TM1.a"]
[case.params]
layer = "TopMetal1"
length = "1.635 um"
current = "0 mA"

[[case]]
name = "topmetal2_one_step_short"
class = "Strap"
outcome = "refused"
names = ["Strap.length", "TM2.a"]
[case.params]
layer = "TopMetal2"
length = "1.995 um"
current = "0 mA"

# 0.3 um of Metal2 carries 0.6 mA
[[case]]
name = "metal2_too_narrow_for_its_current"
class = "Strap"
outcome = "refused"
names = ["Strap.width", "Maximum Current Densities"]
[case.params]
layer = "Metal2"
width = "0.3 um"
length = "10 um"
current = "0.61 mA"
