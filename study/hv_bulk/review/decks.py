#!/usr/bin/env python3
import argparse
import itertools
import re
import sys
from functools import partial
from pathlib import Path

HERE = Path(__file__).resolve().parent
STUDY = HERE.parent
PERIOD = 1 / 1.84e9

# rppd 2 um wide: R = 35.1 ohm + 129.2 ohm/um * L at res_typ, heads included
LENGTH_UPPER = {0.95: "3.844u", 1.0: "4.06u", 1.05: "4.277u"}
LENGTH_LOWER = {0.95: "7.350u", 1.0: "7.75u", 1.05: "8.152u"}


# DECK EDITS
def base(bias=False):
    return (STUDY / ("a4_divider_bias.cir" if bias else "a4_well_divider.cir")).read_text()


def replace_once(text, old, new):
    count = text.count(old)
    if count != 1:
        raise ValueError("%r found %d times" % (old, count))
    return text.replace(old, new)


def set_param(text, key, value):
    pattern = re.compile(r"^(\.param\b.*?\b%s=)(\S+)" % re.escape(key), re.MULTILINE)
    text, count = pattern.subn(lambda match: match.group(1) + str(value), text)
    if count != 1:
        raise ValueError("parameter %s found %d times" % (key, count))
    return text


def replace_line(text, prefix, line):
    pattern = re.compile(r"^%s\b.*$" % re.escape(prefix), re.MULTILINE)
    text, count = pattern.subn(lambda match: line, text)
    if count != 1:
        raise ValueError("line %s found %d times" % (prefix, count))
    return text


def set_cycles(text, cycles):
    return replace_once(text, "{60*per} 0 {per/256}", "{%d*per} 0 {per/256}" % cycles)


def vpa_pwl(points):
    """VPA source from (cycle, volts) points."""
    return "VPA vpa 0 PWL(" + " ".join("%.6gp %.6g" % (cycle * PERIOD * 1e12, volts) for cycle, volts in points) + ")"


def gated_drive(text, segments):
    """Gates follow the square wave while enabled and hold a level otherwise.

    segments: list of (gate, start cycle, stop cycle, level) in which that gate is stopped, gate "p" or "n".
    Each switching of an enable takes 1 ps, so it must fall where the held level equals the square wave.
    """
    lines = [
        "VGPR gpr 0 PULSE(0 {vdd} {ton} {tr} {tr} {per/2-tr-ton} {per})",
        "VGNR gnr 0 PULSE(0 {vdd} {per/2+ton} {tr} {tr} {per/2-tr-ton} {per})",
    ]
    for gate in "pn":
        enable = ["0p 1"]
        hold = ["0p 0"]
        for name, start, stop, level in segments:
            if name != gate:
                continue
            for cycle, on in ((start, 0), (stop, 1)):
                time = cycle * PERIOD * 1e12
                enable += ["%.4fp %d" % (time, 1 - on), "%.4fp %d" % (time + 1, on)]
            time = start * PERIOD * 1e12
            hold += ["%.4fp %g" % (time - 2, 0), "%.4fp %g" % (time - 1, level)]
        lines += ["VEN%s en%s 0 PWL(%s)" % (gate.upper(), gate, " ".join(enable)),
                  "VH%s h%s 0 PWL(%s)" % (gate.upper(), gate, " ".join(hold)),
                  "BG%s g%s 0 V=v(en%s)*v(g%sr)+(1-v(en%s))*v(h%s)*{vdd}" % ((gate.upper(),) + (gate,) * 5)]
    text = replace_line(text, "VGP", "\n".join(lines))
    text = replace_line(text, "VGN", "")
    return text


def save_currents(text):
    return replace_once(text, "v(vpa) i(vpa)", "v(vpa) i(vpa) i(l1p) i(l1n)")


def phase_step(text, cycle, shift):
    """Drive phase steps by shift (in periods, -0.5 < shift < 0.5) at cycle + a point where both waves agree."""
    delay_p = shift % 1.0
    delay_n = (0.5 + shift) % 1.0
    switch = cycle + (shift + 0.05 if shift > 0 else (0.046 + 0.5 + shift) / 2)
    lines = [
        "VGP1 gp1 0 PULSE(0 {vdd} 0 {tr} {tr} {per/2-tr} {per})",
        "VGN1 gn1 0 PULSE(0 {vdd} {per/2} {tr} {tr} {per/2-tr} {per})",
        "VGP2 gp2 0 PULSE(0 {vdd} {%g*per} {tr} {tr} {per/2-tr} {per})" % delay_p,
        "VGN2 gn2 0 PULSE(0 {vdd} {%g*per} {tr} {tr} {per/2-tr} {per})" % delay_n,
        "VSEL sel 0 PWL(0 0 %.4fp 0 %.4fp 1)" % (switch * PERIOD * 1e12, switch * PERIOD * 1e12 + 1),
        "BGP gp 0 V=(1-v(sel))*v(gp1)+v(sel)*v(gp2)",
        "BGN gn 0 V=(1-v(sel))*v(gn1)+v(sel)*v(gn2)",
    ]
    text = replace_line(text, "VGP", "\n".join(lines))
    return replace_line(text, "VGN", "")


def phase_ramp(text, start, cycles, degrees, sharpness=9.5):
    """Drive from a smooth square of the carrier phase, the phase moved by degrees over cycles from start."""
    begin = start * PERIOD
    span = max(cycles, 1e-3) * PERIOD
    shift = degrees / 360.0
    phase = ("(2*pi*{f0}*time - 2*pi*%g*min(max((time-%g)/%g,0),1))" % (shift, begin, span))
    lines = [
        "BGP gp 0 V={vdd}/2*(1+tanh(%g*sin(%s)))" % (sharpness, phase),
        "BGN gn 0 V={vdd}/2*(1-tanh(%g*sin(%s)))" % (sharpness, phase),
    ]
    text = replace_line(text, "VGP", "\n".join(lines))
    return replace_line(text, "VGN", "")


def split_sides(text):
    """Separate well resistor and coupling capacitor parameters for the P and N sides."""
    text = replace_once(text, ".param wrw=2u lrw=4.06u lrg=7.75u",
                        ".param wrw=2u lrwp=4.06u lrgp=7.75u lrwn=4.06u lrgn=7.75u")
    text = replace_once(text, ".param cc=1.0p\n.param sidec={sqrt(cc/1.5e-15)*1e-6}",
                        ".param ccp=1.0p ccn=1.0p\n.param sidecp={sqrt(ccp/1.5e-15)*1e-6} sidecn={sqrt(ccn/1.5e-15)*1e-6}")
    for side in "PN":
        lower = side.lower()
        text = replace_once(text, "XRW%s w%s x1%s 0 rppd w={wrw} l={lrw}" % (side, lower, lower),
                            "XRW%s w%s x1%s 0 rppd w={wrw} l={lrw%s}" % (side, lower, lower, lower))
        text = replace_once(text, "XRG%s w%s 0 0 rppd w={wrw} l={lrg}" % (side, lower),
                            "XRG%s w%s 0 0 rppd w={wrw} l={lrg%s}" % (side, lower, lower))
        text = replace_once(text, "XCW%s out%s w%s cap_cmim w={sidec} l={sidec}" % (side, lower, lower),
                            "XCW%s out%s w%s cap_cmim w={sidec%s} l={sidec%s}" % (side, lower, lower, lower, lower))
    return text


def set_side(text, side, upper, lower, cap):
    text = set_param(text, "lrw" + side, LENGTH_UPPER[upper])
    text = set_param(text, "lrg" + side, LENGTH_LOWER[lower])
    return set_param(text, "cc" + side, "%gp" % cap)


# CASE BUILDERS
def with_currents():
    return save_currents(base())


def start_dc():
    return replace_line(with_currents(), "VPA", "VPA vpa 0 {vpa}")


def stopped(segments, cycles, vpa_points=None):
    text = gated_drive(with_currents(), segments)
    if vpa_points:
        text = replace_line(text, "VPA", vpa_pwl(vpa_points))
    return set_cycles(text, cycles)


def vpa_ramp(cycles):
    text = replace_line(with_currents(), "VPA", vpa_pwl([(0, 0), (cycles, 1.2)]))
    return set_cycles(text, cycles + 50)


def mismatch(sides, vcas=None):
    text = split_sides(base())
    for side, factors in sides.items():
        text = set_side(text, side, *factors)
    if vcas is not None:
        text = set_param(text, "vcas", "%g" % vcas)
    return text


def edited(bias=False, currents=False, **values):
    text = save_currents(base(bias)) if currents else base(bias)
    for key, value in values.items():
        text = set_param(text, key, value)
    return text


def time_step_1024():
    return replace_once(base(), ".tran {per/256} {60*per} 0 {per/256}", ".tran {per/1024} {60*per} 0 {per/1024}")


def vcas_late(cycles):
    text = replace_line(with_currents(), "VPA", "VPA vpa 0 {vpa}")
    text = replace_line(text, "VCAS", "VCAS vcas 0 PWL(0 0 %.4fp 0 %.4fp {vcas})" % (
        5 * PERIOD * 1e12, (5 + cycles) * PERIOD * 1e12))
    return set_cycles(text, cycles + 50)


# CASES
CASES = {
    "base_divider": base,
    "base_divider_bias": partial(base, bias=True),
}

# start, stop and restart with VPA present
ORDER = [(0, 0), (10, 1.2), (40, 1.2), (50, 0), (75, 0), (85, 1.2)]
CASES["start_dc"] = start_dc
CASES["stop_hold_p"] = partial(stopped, [("p", 40.25, 60.25, 1), ("n", 40.25, 60.25, 0)], 100)
CASES["stop_both_off"] = partial(stopped, [("n", 40.25, 60.25, 0), ("p", 40.6, 59.9, 0)], 100)
CASES["order_documented"] = partial(stopped, [("p", 55.25, 70.25, 1), ("n", 55.25, 70.25, 0)], 120, ORDER)
CASES["order_documented_both_off"] = partial(stopped, [("n", 55.25, 70.25, 0), ("p", 55.6, 69.9, 0)], 120, ORDER)
for count in (1, 2, 5):
    CASES["miss_hold_p_%g" % count] = partial(
        stopped, [("p", 40.25, 40.25 + count, 1), ("n", 40.25, 40.25 + count, 0)], 70)

# VPA ramp length and level
for count in (1, 3, 5, 20, 40):
    CASES["ramp_%d" % count] = partial(vpa_ramp, count)
for level in (0.4, 0.6, 0.7, 0.8, 1.0, 1.26, 1.32):
    CASES["vpa_%g" % level] = partial(edited, currents=True, vpa=level)

# well mismatch, P side alone, then both sides apart with a VCAS offset
for factors in itertools.product((0.95, 1.05), repeat=3):
    label = "".join("u" if value > 1 else "d" for value in factors)
    CASES["mm_p_" + label] = partial(mismatch, {"p": factors})
for vcas in (1.6, 1.65, 1.7, 1.75, 1.8, 1.85, 1.9, 1.95, 2.0):
    CASES["mm_split_vcas%.2f" % vcas] = partial(mismatch, {"p": (0.95, 1.05, 1.05), "n": (1.05, 0.95, 0.95)}, vcas)

# isolation box width and time step
CASES["box_x2"] = partial(edited, wbox="32u")
CASES["box_half"] = partial(edited, wbox="8u")
for width in (11, 13, 14, 18, 20, 24):
    CASES["box_w%d" % width] = partial(edited, wbox="%du" % width)
CASES["step_1024"] = time_step_1024

# off-die tank, load and gate edges
for value in ("13.3n", "14.7n"):
    CASES["tank_%s" % value] = partial(edited, ltank=value)
CASES["tank_q20"] = partial(edited, q=20)
for value in (160, 180, 220, 240):
    CASES["load_%d" % value] = partial(edited, rload=value)
for value in ("15p", "40p"):
    CASES["edge_%s" % value] = partial(edited, tr=value)

# drive phase steps and ramps
for shift in (0.03, 0.06, 0.125, 0.25, 0.4, -0.06, -0.125, -0.25, -0.4):
    CASES["phase_step_%+g" % shift] = lambda shift=shift: phase_step(with_currents(), 40, shift)
for name, (count, degrees) in {"phase_ramp_ref": (8, 0), "phase_ramp_90_in_4": (4, 90), "phase_ramp_90_in_8": (8, 90),
                               "phase_ramp_90_in_16": (16, 90), "phase_ramp_-90_in_8": (8, -90)}.items():
    CASES[name] = lambda count=count, degrees=degrees: set_cycles(phase_ramp(with_currents(), 40, count, degrees), 70)

# VCAS rising with VPA and the drive present
for count in (10, 40, 100):
    CASES["vcas_late_%d" % count] = partial(vcas_late, count)


def deck(name):
    if name not in CASES:
        raise KeyError("no review case named %s" % name)
    return CASES[name]()


def main():
    parser = argparse.ArgumentParser(description="List the review cases, print one deck or write decks to a folder.")
    parser.add_argument("names", nargs="*")
    parser.add_argument("--out", type=Path, help="write NAME.cir here, every case when no name is given")
    args = parser.parse_args()
    unknown = [name for name in args.names if name not in CASES]
    if unknown:
        parser.error("no review case named %s" % " ".join(unknown))
    if args.out:
        args.out.mkdir(parents=True, exist_ok=True)
        for name in args.names or CASES:
            (args.out / (name + ".cir")).write_text(deck(name))
    elif args.names:
        for name in args.names:
            sys.stdout.write(deck(name))
    else:
        print("\n".join(CASES))


if __name__ == "__main__":
    main()
