from sg13prims.switch import SwitchPair

# PLANNING POINT
# Widths of the planning runs in the design review (R2), until the sizing code sets them.
SWITCH_WIDTH = "800 um"
CASCODE_WIDTH = "500 um"
SIDE_CURRENT = "30 mA"  # RMS per side, with margin over the 21 mA of an ideal core


def pa_switch():
    return SwitchPair(name="pa_switch", switch_width=SWITCH_WIDTH, cascode_width=CASCODE_WIDTH,
                      current=SIDE_CURRENT)


CELLS = {"pa_switch": pa_switch}
