# MOS ARRAY

[[case]]
name = "hv_nmos_at_lv_length"
class = "MosArray"
outcome = "refused"
names = ["MosArray.length", "sg13_hv_nmos allows 0.45 um", "Gat.a3"]
[case.params]
model = "sg13_hv_nmos"
finger_width = "1 um"
length = "0.14 um"
fingers = 2
current = "0 mA"

[[case]]
name = "hv_nmos_one_step_short"
class = "MosArray"
outcome = "refused"
names = ["MosArray.length", "Gat.a3"]
[case.params]
model = "sg13_hv_nmos"
finger_width = "1 um"
length = "0.44 um"
fingers = 2
current = "0 mA"

[[case]]
name = "hv_nmos_at_least_length"
class = "MosArray"
outcome = "builds"
catalog = "mosarray_hv"
[case.params]
model = "sg13_hv_nmos"
finger_width = "1 um"
length = "0.45 um"
fingers = 2
current = "0 mA"
