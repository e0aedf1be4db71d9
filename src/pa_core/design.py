import tomllib
from pathlib import Path

SIZING = Path(__file__).resolve().parent / "sizing.toml"
INCLUDE = "sizing.inc"


class DesignError(ValueError):
    pass


def values(path=SIZING):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"no sizing file {path}, run python3 -m pa_core.sizing")
    try:
        found = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path} is garbled: {error}")
    for section, keys in (("switch", ("width_um", "finger_um", "length_um")),
                          ("cascode", ("width_um", "finger_um", "length_um")),
                          ("tank", ("inductance_nh", "capacitance_pf", "part_q", "load_ohm")),
                          ("well", ("coupling_pf", "source_kohm", "ground_kohm")), ("bias", ("vcas_v",))):
        for key in keys:
            value = found.get(section, {}).get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0:
                raise DesignError(f"{path}: [{section}] {key} = {value!r} is missing or no number")
    return found


def tank_include(path=SIZING):
    """The off-die tank and the cascode gate voltage of the benches, from the sizing file.

    The subcircuit holds L/2 into each output with its series resistor for the part Q and, where eq. (11) leaves
    one, the capacitor across the outputs with its own. The load stays in each deck, which measures it.
    """
    design = values(path)
    tank, bias = design["tank"], design["bias"]
    lines = [f"* written from {Path(path).name} by pa_core.design",
             f".param ltank={tank['inductance_nh']:.6g}n ctank={tank['capacitance_pf']:.6g}p "
             f"q={tank['part_q']:g} rload={tank['load_ohm']:g} vcas={bias['vcas_v']:.6g}",
             ".param wtank={2*3.141592653589793*f0}",
             ".subckt tank vpa outp outn",
             "L1P vpa l1p {ltank/2}",
             "R1P l1p outp {wtank*ltank/2/q}",
             "L1N vpa l1n {ltank/2}",
             "R1N l1n outn {wtank*ltank/2/q}"]
    if tank["capacitance_pf"] > 0:
        lines += ["CT outp ct {ctank}", "RCT ct outn {1/(wtank*ctank*q)}"]
    lines += [".ends tank", ""]
    return "\n".join(lines)


def write_include(folder, path=SIZING):
    target = Path(folder) / INCLUDE
    target.write_text(tank_include(path))
    return target
