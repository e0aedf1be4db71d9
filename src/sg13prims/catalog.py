import argparse

from .bias import CascodeBias
from .driver import Inverter, TaperedDriver
from .fixtures import LabelledStrap, LabelledViaStack, TappedInverter, TappedMos
from .mos import MosArray
from .rings import GuardRing, IsolationRing
from .switch import SwitchPair

NO_CURRENT = dict(nmos=0, pmos=0, nmos_gate=0, pmos_gate=0, output=0)
DRIVER_CURRENTS = [  # mA, the first three stages of the pa_driver sizing
    dict(nmos=0.2702, pmos=0.2576, nmos_gate=0.04571, pmos_gate=0.07615, output=0.3405),
    dict(nmos=0.7754, pmos=0.756, nmos_gate=0.1254, pmos_gate=0.2193, output=1.006),
    dict(nmos=2.428, pmos=2.304, nmos_gate=0.3633, pmos_gate=0.6575, output=3.106),
]
BIAS_STACK = dict(
    resistor_width="1 um", resistor_length="18.19 um", resistor_bends=8,
    peaking_width="1 um", peaking_length="11.75 um", peaking_bends=1,
    upper_model="sg13_hv_nmos", upper_width="80 um", upper_length="1 um", upper_fingers=4,
    lower_model="sg13_hv_nmos", lower_width="100 um", lower_length="0.45 um", lower_fingers=5,
)

# PARAMETER SETS
# Each class at its smallest cell and at a typical one, as (class, parameters, fixture). A "min" set takes the
# limits of the Param declarations wherever the class draws them with every rule met, and the reason stands beside
# each value that differs.
CATALOG = {
    # Metal1 has the narrowest line, 0.16 um, and M1.d asks 0.09 um2 of it, so the strap is 0.565 um long, not 0.2 um
    "strap_min": (LabelledStrap, dict(layer="Metal1", length="0.565 um", current="0 mA"), None),
    "strap_typ": (LabelledStrap, dict(layer="Metal3", length="50 um", current="10 mA"), None),

    # 0.2 um holds no Via1 and 0.29 um breaks M1.d and M2.d, so the plate is 0.38 um square
    "viastack_min": (LabelledViaStack, dict(bottom="Metal1", top="Metal2", width="0.38 um", height="0.38 um",
                                            current="0 mA"), None),
    "viastack_typ": (LabelledViaStack, dict(bottom="Metal1", top="TopMetal2", width="10 um", height="10 um",
                                            current="20 mA"), None),

    # a 0.31 um square opening is under the 0.25 um2 of pSD.l, and 0.5 um square is the smallest ring that holds it
    "guardring_min": (GuardRing, dict(kind="ptap", inner_width="0.5 um", inner_height="0.5 um", ring_width="0.3 um",
                                      net="VSS"), None),
    "guardring_typ": (GuardRing, dict(kind="ptap", inner_width="20 um", inner_height="10 um", ring_width="0.3 um",
                                      net="VSS"), None),

    "isolationring_min": (IsolationRing, dict(inner_width="1.08 um", inner_height="1.08 um", ring_width="0.85 um",
                                              net="VDDD"), None),
    "isolationring_typ": (IsolationRing, dict(inner_width="20 um", inner_height="10 um", ring_width="0.85 um",
                                              net="VDDD"), None),

    # below 0.43 um a finger's Metal1 line is under the 0.09 um2 of M1.d
    "mosarray_min": (MosArray, dict(model="sg13_lv_nmos", finger_width="0.43 um", length="0.13 um", fingers=1,
                                    current="0 mA"), TappedMos),
    "mosarray_typ": (MosArray, dict(model="sg13_lv_nmos", finger_width="5 um", length="0.13 um", fingers=8,
                                    current="2 mA"), TappedMos),
    # the least length of the HV model (Gat.a3)
    "mosarray_hv": (MosArray, dict(model="sg13_hv_nmos", finger_width="1 um", length="0.45 um", fingers=2,
                                   current="0 mA"), TappedMos),

    # 10 um per side does not split into 10 um fingers
    "switchpair_min": (SwitchPair, dict(switch_width="10 um", switch_finger="5 um", cascode_width="10 um",
                                        cascode_finger="2.5 um", units_per_side=2, current="0.1 mA",
                                        gate_current="0.5 mA", cascode_gate_current="0 mA", line_exit="0 um"), None),
    "switchpair_typ": (SwitchPair, dict(switch_width="200 um", cascode_width="120 um", units_per_side=4,
                                        current="8 mA", gate_current="5 mA"), None),

    # fingers of 0.43 um, the least that Inverter declares (M1.d)
    "inverter_min": (Inverter, dict(fingers=1, nmos_finger="0.43 um", pmos_finger="0.43 um"), TappedInverter),
    # stage 2 of pa_driver
    "inverter_typ": (Inverter, dict(fingers=2, nmos_finger="3.21 um", pmos_finger="6.42 um", nmos_current="0.7754 mA",
                                    pmos_current="0.756 mA", nmos_gate_current="0.1254 mA",
                                    pmos_gate_current="0.2193 mA", output_current="1.006 mA", line_top="Metal4",
                                    line_exit="0.29 um"), TappedInverter),

    # The limits' own set (0.1 fF in, fanout target 3, 0.43 um first stage and fingers) draws five stages, and the
    # second splits into fingers under 0.43 um (M1.d). One stage is the smallest driver, and its supply stacks are as
    # wide as its arrays, so the NMOS has three fingers of 0.43 um to reach the 1.64 um of TopMetal1 (TM1.a).
    "tapereddriver_min": (TaperedDriver, dict(load_capacitance="0.01 pF", input_capacitance="2.5 fF",
                                              fanout_target=4, first_nmos_width="1.29 um", ratio=1, last_ratio=1,
                                              finger_max="0.43 um", current_margin=1, currents=[NO_CURRENT]), None),
    "tapereddriver_typ": (TaperedDriver, dict(load_capacitance="0.3 pF", input_capacitance="12 fF", last_ratio=1.5,
                                              finger_max="6 um", line_top="Metal4", line_exit="0.29 um",
                                              currents=DRIVER_CURRENTS), None),

    # One bend and heads of 0.52 um (M2.d), and one row of 3.08 um fingers, whose gate nest is as tall as the VCAS
    # pin (Pin.h). The MIM nearly fills its frame, since the TopVia2 strips need 4 um, a MIM of 2 um or less breaks
    # TM1.a, and Metal5 that no MIM covers breaks Slt.c.M5.
    "cascodebias_min": (CascodeBias, dict(target="1.5 V", resistor_width="0.52 um", resistor_length="0.5 um",
                                          resistor_bends=1, peaking_width="0.52 um", peaking_length="0.5 um",
                                          peaking_bends=1, upper_model="sg13_lv_nmos", upper_width="1 um",
                                          upper_length="0.13 um", upper_fingers=1, lower_model="sg13_lv_nmos",
                                          lower_width="1 um", lower_length="0.13 um", lower_fingers=1,
                                          cap_width="39.37 um", cap_length="40.4 um", cap_count=1,
                                          gate_length="0.45 um", gate_finger="3.08 um", gate_fingers=1, gate_rows=1,
                                          load_current="0 mA", stack_current="0 mA"), None),
    # the pa_bias design point
    "cascodebias_typ": (CascodeBias, dict(target="1.76 V", **BIAS_STACK, cap_width="65.77 um", cap_length="76.41 um",
                                          cap_count=4, gate_length="10 um", gate_finger="20 um", gate_fingers=26,
                                          gate_rows=1), None),
}


def build(name):
    kind, values, fixture = CATALOG[name]
    if fixture is None:
        return kind(name=name, **values)
    return fixture(name, kind(name=f"{name}_core", **values))


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the views of every catalog cell of sg13prims")
    parser.add_argument("--out", default="build/primitives")
    parser.add_argument("cells", nargs="*", default=list(CATALOG))
    args = parser.parse_args(argv)
    for name in args.cells:
        if name not in CATALOG:
            parser.error(f"unknown cell {name}")
        primitive = build(name)
        primitive.write_views(args.out)
        bounds = primitive.layout().dbbox()
        print(f"catalog: {name} ({CATALOG[name][0].__name__}) {bounds.width():.3f} x {bounds.height():.3f} um "
              f"written to {args.out}")


if __name__ == "__main__":
    main()
