#!/usr/bin/env python3
import re
from pathlib import Path

HERE = Path(__file__).resolve().parent
PERIOD = 1 / 1.84e9


def base(bias=False):
    return (HERE / ("base_divider_bias.cir" if bias else "base_divider.cir")).read_text()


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
    return text.replace("{60*per} 0 {per/256}", "{%d*per} 0 {per/256}" % cycles)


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
    return text.replace("v(vpa) i(vpa)", "v(vpa) i(vpa) i(l1p) i(l1n)")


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
