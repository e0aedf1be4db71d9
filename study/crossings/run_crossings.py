import argparse
import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from pa_core.cells import pa_bias, pa_driver, pa_switch  # noqa: E402
from pa_core.measure import bias, driver  # noqa: E402

# CROSSINGS OF THE SPECIFICATION RANGES
# slow and cold, fast and hot at low supply, and passives against transistors
CROSSINGS = {
    "ss_cold": dict(process="ss", res="typ", cap="typ", temp=-40, vdd=1.08),
    "ff_hot_low": dict(process="ff", res="typ", cap="typ", temp=85, vdd=1.08, vddh=2.97),
    "ss_passives_bcs": dict(process="ss", res="bcs", cap="bcs", temp=27, vdd=1.2),
    "ff_passives_wcs": dict(process="ff", res="wcs", cap="wcs", temp=27, vdd=1.2),
}
TARGET = 1.8


def bias_corner(spec):
    return dict(mos=f"mos_{spec['process']}", res=f"res_{spec['res']}", cap=f"cap_{spec['cap']}",
                temp=spec["temp"], vdd=spec["vdd"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 study/crossings/run_crossings.py")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "crossings")
    parser.add_argument("--out", type=Path, default=Path(__file__).resolve().parent / "results.csv")
    args = parser.parse_args(argv)
    args.runs.mkdir(parents=True, exist_ok=True)

    netlists = {}
    for name, builder in (("pa_bias", pa_bias), ("pa_driver", pa_driver), ("pa_switch", pa_switch)):
        netlists[name] = args.runs / f"{name}.spice"
        netlists[name].write_text(builder().spice())

    rows = []

    # BIAS, DC AND RIPPLE
    # The bias module runs every corner of its table at both VDDH ends, so the table is swapped for the crossings.
    bias.CORNERS.clear()
    bias.CORNERS.update({name: bias_corner(spec) for name, spec in CROSSINGS.items()})
    dc = bias.dc(args.runs / "bias_dc", netlists["pa_bias"])
    _, summary, over = bias.dc_report(dc, TARGET)
    for (corner, vddh), (vcas, current, _) in dc.items():
        rows.append(dict(cell="pa_bias", bench="dc", corner=corner, vddh=vddh, figure="vcas_v", value=f"{vcas:.4f}"))
        rows.append(dict(cell="pa_bias", bench="dc", corner=corner, vddh=vddh, figure="ibias_ua",
                         value=f"{current * 1e6:.2f}"))
    for name, value in summary:
        rows.append(dict(cell="pa_bias", bench="dc", corner="all", vddh="all", figure=name, value=f"{value:.4f}"))
    rows.append(dict(cell="pa_bias", bench="dc", corner="all", vddh="all", figure="devices_over_limit",
                     value=str(len(over))))
    ripple = bias.ripple(args.runs / "bias_ripple", netlists["pa_bias"], netlists["pa_switch"], TARGET)
    for (corner, vddh), (peak, excursion) in ripple.items():
        rows.append(dict(cell="pa_bias", bench="ripple", corner=corner, vddh=vddh, figure="ripple_pp_v",
                         value=f"{peak:.4f}"))
        rows.append(dict(cell="pa_bias", bench="ripple", corner=corner, vddh=vddh, figure="excursion_v",
                         value=f"{excursion:.4f}"))

    # DRIVER
    for corner, spec in CROSSINGS.items():
        folder = args.runs / f"driver_{corner}"
        deck = driver.prepare(folder, dict(process=spec["process"], vdd=spec["vdd"], temp=spec["temp"]),
                              {"pa_driver.spice": netlists["pa_driver"], "pa_switch.spice": netlists["pa_switch"]})
        driver.ngspice(folder, deck.name)
        figures, node = driver.figures(driver.read_raw(folder / "driver.raw"), spec["vdd"],
                                       driver.stage_nets_of(netlists["pa_driver"].read_text()))
        for name, value in figures:
            rows.append(dict(cell="pa_driver", bench="tran", corner=corner, vddh="", figure=name, value=f"{value:.5g}"))
        rows.append(dict(cell="pa_driver", bench="tran", corner=corner, vddh="", figure="junction_node", value=node))

    with args.out.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["cell", "bench", "corner", "vddh", "figure", "value"])
        writer.writeheader()
        writer.writerows(rows)
    for row in rows:
        print(",".join(str(row[key]) for key in ("cell", "bench", "corner", "vddh", "figure", "value")))
    return 0


if __name__ == "__main__":
    sys.exit(main())
