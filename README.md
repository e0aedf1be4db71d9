# sg13prims and pa_core

`sg13prims` is a Python library of typed layout primitives for the IHP SG13G2 open PDK. Each primitive is an object
whose parameters carry a unit and the kit limit they come from, and it writes a SPICE subcircuit, a GDS cell drawn
with `klayout.db` and the kit's `SG13_dev` PCells, and a LEF macro. `pa_core` is the block that proves it: the
switching core of a differential, cascoded inverse class D power amplifier with its tapered driver, for the phase
path of a polar NB-IoT transmitter at 1.84 GHz.

## Commands

On a fresh machine with the tools below, two commands set up and run everything:

```
make
make test
```

`make` builds the views, meters the switch and signs off, and `make test` does the same with the tests run before
the sign-off. Both first try to import the Python packages and run pip only when an import fails, and they stop if
pip fails. `make views` alone writes `build/gds/`, `build/spice/`, `build/cdl/` and `build/lef/` for the block, and
`make primitives` writes the same views of the primitive catalog under `build/primitives/`. CI runs `.ci/run`,
which calls `make test` and prints the open items of `signoff/pending`.

`make currents` extracts `pa_switch` and `pa_driver` with `signoff extract`, runs one transient of the extracted
switch driven by the extracted driver with every finger metered (`benches/switch_currents.sp`, about 4 minutes on
one thread), writes the RMS current and one period of every finger terminal to
`build/currents/pa_switch_ff_cold.json`, and runs the current-density check on the drawn switch with those
currents. `make currents CURRENT_CORNER=tt` (or `ss_hot`) runs another corner. The fault `drain_strap_narrow`
reads the ff_cold file, so the sign-off targets run `currents` first.

The sign-off runs two configurations, `signoff/pa_core.toml` for the block and `signoff/primitives.toml` for the
catalog, and a `SIGNOFF FAIL` of either fails the target.

The block is sized in two steps, both committed as generated files. `make refine` searches the cascode well
network, the tank, VCAS and the widths on a deck of the switching core with the extracted wiring and writes
`src/pa_core/well_point.toml`. `make sizing` extracts the cells, runs the thesis equations with an on-state DC run
and the AC drain capacitance of the extracted switch, and writes `src/pa_core/sizing.toml`, which the cell
builders and the benches read (the benches get the tank and VCAS from it as `sizing.inc`). The driver is sized
from a measured gate load: `make driver-sizing` runs the switch gate bench and the last-stage search and rewrites
`src/pa_core/driver_sizing.toml`. `make driver-bench CORNER=ss_hot` runs the
driver bench at one corner of the specification (tt, ss_hot or ff_cold). In the same way `make bias-design`
searches the cascode bias stack and its decoupling and rewrites `src/pa_core/bias_stack.toml`, and `make
bias-bench` runs the bias DC and ripple benches on the schematic and on the netlist of `signoff extract`. `make
assembled CORNER=ff_cold` runs the extracted driver, switch and bias together with the well network and the tank
of the sizing file (about 2 minutes on one thread). None of these targets is part of CI. The tests run the driver bench at tt, the bias DC bench on the schematic and on the
extracted netlist, and the bias ripple bench on the schematic, at every corner and both ends of VDDH.

## Using the library

A primitive is built from its parameters, each with a unit, and every view comes from the same object:

```python
from pathlib import Path
from sg13prims.rings import GuardRing

ring = GuardRing(name="vss_ring", kind="ptap", inner_width="20 um", inner_height="10 um", ring_width="0.3 um",
                 net="VSS")
ring.write_gds("vss_ring.gds")
Path("vss_ring.spice").write_text(ring.spice())
Path("vss_ring.lef").write_text(ring.lef())
```

A value outside its kit limit raises `ParamError` with the rule it comes from. The ring is drawn around an opening
at 0,0, so its LEF keeps the GDS coordinates and has `ORIGIN 0.360 0.360`, which moves the lower left corner of
the cell to the placement point.

## Primitive catalog

`python3 -m sg13prims.catalog --out build/primitives` writes every primitive class at its smallest drawable set and
at a typical one, and `signoff/primitives.toml` signs them off (DRC, LVS, extraction, LEF and a DC bench on the
extracted inverters and MOS array). The parameter sets are in `src/sg13prims/catalog.py`, and `doc/catalog.md`
lists the cells and why some smallest sets differ from the parameter limits.

A bare `MosArray` or `Inverter` has no tap, so it breaks the kit's latch-up rules (LU.a, LU.b), and it draws no
pins. Its catalog cell therefore places it inside our own `GuardRing`, a ptap ring for the NMOS and an ntap ring in
NWell for the PMOS, with bars that join its lines and carry its pins (`TappedMos` and `TappedInverter` in
`src/sg13prims/fixtures.py`). The classes with rings of their own (`SwitchPair`, `TaperedDriver`, `CascodeBias`)
are signed off as drawn.

## Tools

The project needs these tools on the machine: `signoff`, ngspice 45, Magic, Netgen, KLayout with the SG13G2 DRC
deck, OpenVAF, and the IHP SG13G2 kit under `$PDK_ROOT`. Python 3.10 or later with numpy, scipy, pint, klayout,
pytest and psutil, which the kit's PCells import (`make` installs them with pip when an import fails).

`signoff` is the sign-off of this project. It runs the kit's DRC, LVS (Magic and Netgen), extraction, the benches
on the extracted netlists at the corners of the specification, the faults and the lock. Only a run whose last
line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list,
which is not a sign-off.

KLayout's SG13G2 LVS deck is not part of the sign-off, whose LVS is Magic and Netgen, but the tests run it on
`pa_switch` and it can be run by hand while drawing. It reads the CDL view, because it takes the `X` lines of the
SPICE view for calls of empty subcircuits:

```
python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py --layout=build/gds/pa_switch.gds \
    --netlist=build/cdl/pa_switch.cdl --topcell=pa_switch --run_dir=build/lvs/pa_switch
```

The deck exits with 0 on a mismatch too, so the outcome is read from the summary at the end of its log. It does not
check VDDD, because no device of the schematic sits on it. The net is dropped from both netlists, six pins are
matched, and the match still holds with every VDDD label removed from the GDS.

## Layout

| path | contents |
| --- | --- |
| `src/sg13prims/` | quantities, primitives, LEF writer, the catalog and its fixtures, own layout checks of the guard rings (`python -m sg13prims.checks guard GDS`), of the mirror symmetry of a differential cell with its P and N rows exchanged (`python -m sg13prims.checks symmetry GDS`) and of current density with simulated finger currents (`python -m sg13prims.checks current_density GDS CURRENTS`) |
| `src/pa_core/` | the cells of the block, the view writer, the driver and bias sizing files and generators, and the bench post-processing |
| `signoff/` | sign-off configurations of the block and the catalog, the copy of the locked limits, the open items |
| `benches/` | ngspice decks of the benches, `primitives_dc.sp` for the catalog's sign-off |
| `lef/` | committed LEF views, held to their rebuilt twins |
| `doc/` | design notes, the design review table, studies and reports |
| `study/` | schematic studies outside CI |
| `tests/` | pytest; `tests/cases/` for inputs we write, `tests/faults/` for planted faults, whose patches `python3 tests/faults/regenerate.py` writes again after the source they patch has changed |
