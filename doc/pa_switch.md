# pa_switch: the switching stage

`pa_switch` is the differential switch and cascode of `pa_core`, drawn by `SwitchPair`. Each side is an
`sg13_lv_nmos` switch (L = 0.13 um) under an `sg13_hv_nmos` cascode (L = 0.45 um) whose gate is on VCAS. The
cell is drawn at the planning point of the design review, 800 um of switch and 500 um of cascode per side, until
the sizing code sets the widths. The devices are the kit's `nmos` and `nmosHV` PCells, and all wiring, taps and
rings are drawn by our own primitives.

## Ports

| port | direction | layer | description |
| --- | --- | --- | --- |
| OUTP, OUTN | inout | TopMetal2, full-width rows reaching both side edges | cascode drains, to the tank and load |
| GP, GN | input | Metal3, bottom edge, either side of the axis | switch gates, from the driver |
| VCAS | input | Metal2 and Metal3, both side edges | cascode gates of both sides |
| VSS | ground | TopMetal1 | switch sources, p-well and substrate taps |
| VDDD | supply | Metal1 | NWell and nBuLay isolation ring |

The block must connect VCAS at both edges, because each edge is sized for the current of one unit's cascode
gates and not for all of them.

## Floorplan

Each side is split into two units placed A B A B (A is side P). Side B units are mirror images of side A units,
and the pattern maps every unit onto a unit of the other side under the mirror about the array axis, so the two
sides see the same layout. With four units per side the pattern is A B B A B A A B, which also gives both sides
one centroid. Other unit counts are refused, because they have no such pattern.

A unit is one switch of 40 fingers of 10 um with its cascode of 20 fingers of 12.5 um directly above it (the sizing
picks the fewest fingers the builder accepts, see pa_core: the PA switching core, section Sizing). From the
bottom up the array holds:

- the gate rows GP and GN on Metal2, under Metal1 gate sheets that run from each unit's gate bar down over
  both rows and meet the row of their side through a Via1 array,
- the source bar, from Metal2 up to a TopMetal1 strap on VSS, starting at the switch Activ edge,
- the switch, the 1 um switch node bar on Metal2, and the cascode, with the bars meeting the Activ edges,
- the cascode gate plate (Metal1, 4.85 um) from the poly bar up under the output bar,
- the output bar from Metal2 up to TopMetal1, and a TopMetal1 stub per unit that runs down over the cascode and
  meets the OUTN or OUTP row on TopMetal2 through two rows of TopVia2,
- the VCAS strap, 1.8 um of Metal2 and Metal3 over the top of the gate plate, which runs out over the rings to
  the pins at both edges.

Every source and drain line is Metal1 under 0.30 um (switch) or 0.59 um (cascode) of Metal2, with Via1 along
it. Metal1 ends at the Activ edge, so the line reaches its bar on Metal2 alone. The last 2 um of each line before
its bar is therefore widened to two pitches less Mn.e (0.78 um and 1.42 um), and the Via1 rows are packed from
that end, so the Metal1 share of the current moves up inside the wide part. The lines of the other role end
2.24 um short of that bar to leave room for the widening. A shorter exit leaves too much current on the narrow
Metal2: with 0.5 um the narrow part just above the exit carried 91 % of the line current, because every Via1 has
9 ohm in the kit's extraction and the current only moves from Metal1 to Metal2 over about 2 um. The far end of a
line, where only Metal1 is left, carries little current, so the longer stagger costs almost no resistance.

A p-well tap column sits on every unit boundary. All NMOS are in one p-well at VSS inside a ptap ring, an NWell
and nBuLay isolation ring on VDDD, and a substrate ptap ring on VSS.

A net of one side that reaches units on both halves must cross the axis, where the mirror image of the other
side's net would meet it. Gates and outputs therefore run in pairs of rows of equal height, one row per side,
and every gate sheet and output stub covers both rows of its pair. The own `symmetry` check
(`python -m sg13prims.checks symmetry GDS`) mirrors the cell about its axis, exchanges the two rows of each
labelled pair on the row layer and its cuts, and fails on any other difference.

## Current density

The currents come from the extracted cell. `make currents` extracts `pa_switch` and `pa_driver`, drives the
switch from the extracted driver with 50 ps edges at the driver inputs, loads it with the off-die feeds of the
chosen tank (7 nH into each output at Q = 30, 200 ohm across, no capacitor), holds VCAS at 1.8 V, ramps VPA to
1.2 V over 10 cycles and runs 60 cycles. A zero-volt source in series with the drain, gate and source of every
finger gives one period of each terminal current, averaged over the last 20 cycles. The own check
`current_density` then injects those currents at the contacts of the drawn layout, solves the resistive network
of every net for each of the 128 samples of the period with the kit's sheet and cut resistances, and holds the
RMS current through every cross-section and cut array against the DC limits of the SG13G2 Process Specification
(section 2.15). Because it follows the phase, the cascode gate currents of the two sides cancel on VCAS where they
really do, which is only at the carrier.

The least margin (limit over RMS current) of each path, as the check prints it, on a 0.25 um mesh:

| path | where it is least | tt | ss_hot | ff_cold |
| --- | --- | --- | --- | --- |
| switch lines, VSS side | Metal2 0.30 um, just above the exit | 1.51 | 1.72 | 1.34 |
| switch lines, switch node side | Metal2 0.30 um, just above the exit | 1.59 | 1.81 | 1.46 |
| switch lines, Metal1 | far end of the switch node lines | 1.68 | 1.91 | 1.55 |
| cascode lines | Metal1 0.21 um at the far end | 1.59 | 1.83 | 1.49 |
| cascode lines | Metal2 0.59 um, just below the exit | 1.76 | 2.02 | 1.64 |
| gate path | GP and GN rows (Metal2 3.78 um) and exits (Metal3 7.56 um) before the last-stage ratio of 1.625 | 1.83 | 2.58 | 1.36 |
| cascode gates | VCAS strap, Metal2 1.8 um at the pins | 2.08 | 3.79 | 1.30 |
| drain straps | TopMetal2 output rows at the edges | 4.43 | 5.07 | 4.14 |
| drain straps | TopVia1 of an output bar | 8.61 | 9.88 | 8.05 |
| contacts and vias of the lines | Via1 of a cascode drain line | 8.10 | 9.30 | 7.57 |

At ff_cold a switch line carries at most 0.67 mA RMS, a cascode line 1.00 mA, a side's gate path 11.1 mA, and
the cascode gates of one unit 4.5 mA, and the VCAS strap 2.8 mA on Metal2 and 2.2 mA on Metal3 at a pin. The
VSS TopMetal1 strap is the VSS pin itself, so the check cannot judge it. It was sized for 60 mA (90 mA limit).
The check passes at all three corners. On a 0.5 um mesh the Metal1 margins read up to 18 % higher, because the
cells are longer than the via pitch. On a 0.125 um mesh the line figures stay within 2 % of the 0.25 um ones,
and only a local figure of the gate plate beside its poly contacts falls, from 1.99 to 1.57.

The gate rows and exits follow the output current of the driver. With the 92-instance driver at the tank and VCAS
of the sizing file they are 3.96 um of Metal2 and 7.92 um of Metal3, and `make currents` at ff_cold reads 11.25 mA
through an exit, a margin of 1.41, with every path passing. The other corners were not run again for this driver.
The current-density tables above were run with 25 cascode fingers of 10 um per unit and were not run again for
the 20 fingers of 12.5 um, which `make currents` passes at ff_cold.

The cascode gate current had been estimated at 1 mA and the VCAS bar was 0.6 um of Metal1 with three Via1 at
each pin. The first metered run put 4.2 mA RMS into each pin, because the even harmonics of the cascode gate
currents of the two sides add, so the gate plate and the strap above are now sized for 6 mA a unit.

| run | command |
| --- | --- |
| currents | `make currents CURRENT_CORNER=tt` (and `ss_hot`, `ff_cold`), wall time 240 s, 253 s and 270 s with the three running at once |
| check | `python3 -m sg13prims.checks current_density build/gds/pa_switch.gds build/currents/pa_switch_CORNER.json` (10 s) |
| mesh | the same with `--cell-size 0.5` and `--cell-size 0.125` at ff_cold |

The runs report 13.73, 12.39 and 14.37 dBm at 59.5 %, 49.3 % and 65.2 % drain efficiency (tt, ss_hot,
ff_cold). These come from the switch and driver cells alone with VCAS held by a source, and are no sign-off
figures.

The builder refuses a line whose Metal2 meets its bar at too high a current (the junction of a line with no exit
counts Metal2 alone), and a gate plate too narrow for the cascode gate current, but it keeps no margins of its
own, because the drawn layout is judged by the check.

## Sign-off

`signoff run signoff/pa_core.toml` passes DRC, LVS, extraction, LEF and the rebuilt LEF for `pa_switch`.

| item | result |
| --- | --- |
| DRC, kit KLayout deck without density | no violation |
| LVS, Magic and Netgen | 8 devices and 7 ports match |
| extraction (rc) | 240 finger devices, 2,681 resistors, 1,100 fF of wiring |
| area | 4,900 um2 (97.00 um by 50.52 um) |
| faults | `guard_ring_removed` fails `guard`; `cascode_gate_open` fails LVS; `drain_stub_narrow_one_unit`, `units_swapped` and `gate_via_removed_one_unit` fail `symmetry`; `drain_strap_narrow` fails `current_density` |

The cell grew by 207 um2 (from 45.56 um to 47.66 um of height) for the VCAS strap and its gap above the output bar.
The 12.5 um cascode fingers make it 2.5 um taller and the 20 cascode fingers 1.4 um narrower, and the gate exits of
7.92 um add the rest.
`cascode_gate_open` cuts the gate plate of the last unit at its boundary and removes the Via1 from that plate to
the VCAS strap, because the strap joins every unit, so a cut of the plate alone leaves the gates on VCAS.
`drain_strap_narrow` draws the TopMetal1 output stub of the first unit 0.5 um wide between its output bar and its
OUTP row, and the check reads 12.45 mA there against 7.5 mA with the clean ff_cold currents.

The strap resistance and drain capacitance of each side and the time of one extracted transient are in the
report on the extracted switching cell, which was run on the layout before the line exits and the VCAS strap.
Neither the HV bulk row nor the HV terminal row (cascode drain to source) can be met by this cell, whose
cascodes sit in the switch p-well at VSS, and both stay open.
