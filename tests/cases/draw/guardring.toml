# GUARD RING

[[case]]
name = "buried_ptap"
class = "GuardRing"
outcome = "refused"
names = ["buried", "only an ntap ring", "nmosi.b"]
[case.params]
kind = "ptap"
inner_width = "5 um"
inner_height = "5 um"
ring_width = "1 um"
net = "VSS"
buried = true

[[case]]
name = "unburied_ptap"
class = "GuardRing"
outcome = "builds"
catalog = "guardring_min"
[case.params]
kind = "ptap"
inner_width = "0.5 um"
inner_height = "0.5 um"
ring_width = "0.3 um"
net = "VSS"
