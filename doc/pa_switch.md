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
| VCAS | input | Metal2, both side edges | cascode gates of both sides |
| VSS | ground | TopMetal1 | switch sources, p-well and substrate taps |
| VDDD | supply | Metal1 | NWell and nBuLay isolation ring |

## Floorplan

Each side is split into two units placed A B A B (A is side P). Side B units are mirror images of side A units,
and the pattern maps every unit onto a unit of the other side under the mirror about the array axis, so the two
sides see the same layout. With four units per side the pattern is A B B A B A A B, which also gives both sides
one centroid. Other unit counts are refused, because they have no such pattern.

A unit is one switch of 40 fingers of 10 um with its cascode of 25 fingers of 10 um directly above it. From the
bottom up the array holds:

- the gate rows GP and GN on Metal2, under Metal1 gate sheets that run from each unit's gate bar down over
  both rows and meet the row of their side through a Via1 array,
- the source bar, from Metal2 up to a TopMetal1 strap on VSS, starting at the switch Activ edge,
- the switch, the 1 um switch node bar on Metal2, and the cascode, with the bars meeting the Activ edges,
- the VCAS bar (GatPoly and Metal1) under the output bar,
- the output bar from Metal2 up to TopMetal1, and a TopMetal1 stub per unit that runs down over the cascode and
  meets the OUTN or OUTP row on TopMetal2 through two rows of TopVia2.

The source and drain lines are staggered: a line that leaves at the bottom ends 0.24 um short of the top, and
the reverse, so the bars can start at the Activ edges without a narrow Metal2 run past the end of Metal1. A
p-well tap column sits on every unit boundary. All NMOS are in one p-well at VSS inside a ptap ring, an NWell
and nBuLay isolation ring on VDDD, and a substrate ptap ring on VSS.

A net of one side that reaches units on both halves must cross the axis, where the mirror image of the other
side's net would meet it. Gates and outputs therefore run in pairs of rows of equal height, one row per side,
and every gate sheet and output stub covers both rows of its pair. The own `symmetry` check
(`python -m sg13prims.checks symmetry GDS`) mirrors the cell about its axis, exchanges the two rows of each
labelled pair on the row layer and its cuts, and fails on any other difference.

## Current density

The straps are sized for 30 mA RMS per side and a gate current of 15.12 mA RMS per side, 1.2 times the 12.6 mA
of the driver bench at ff_cold. The DC limits of the SG13G2 Process Specification (section 2.15) are applied to
the RMS currents. `MosArray` checks each layer of the busiest line where it meets its bar, and counts the
contacts (0.3 mA each) and vias (0.4 mA each) of a line. `SwitchPair` checks every strap at the current that
segment carries, and sizes the switch node bar for the largest current between two neighbouring lines.

| item | layer and width | current | limit | margin |
| --- | --- | --- | --- | --- |
| switch line at the bar | Metal2 0.30 um beside Metal1 0.21 um | 0.48 mA of 0.75 mA | 0.60 mA | 1.25 |
| cascode line at the bar | Metal2 0.59 um beside Metal1 0.21 um | 0.93 mA of 1.20 mA | 1.18 mA | 1.26 |
| contacts of a switch line | 29 Cont | 0.75 mA | 8.7 mA | 11.6 |
| Via1 of a switch line | 24 Via1 | 0.75 mA | 9.6 mA | 12.8 |
| gate row segment | Metal2 3.78 um | 7.56 mA | 7.56 mA | 1.0 (1.2 on the bench current) |
| gate exit | Metal3 7.56 um | 15.12 mA | 15.12 mA | 1.0 (1.2 on the bench current) |
| source strap | TopMetal1 6 um | 60 mA | 90 mA | 1.5 |
| switch node bar | Metal2 1 um | 1.05 mA | 2 mA | 1.9 |
| output row | TopMetal2 4 um | 30 mA | 64 mA | 2.1 |
| gate sheet | Metal1 21.85 um | 7.56 mA | 21.85 mA | 2.9 |

The least margin is on the gate rows and exits, which are sized for the bench current with its margin of 1.2,
and then on the switch lines at their bars.

## Sign-off

`signoff run signoff/pa_core.toml` passes DRC, LVS, extraction, LEF and the rebuilt LEF for `pa_switch`.

| item | result |
| --- | --- |
| DRC, kit KLayout deck without density | no violation |
| LVS, Magic and Netgen | 8 devices and 7 ports match |
| extraction (rc) | 260 finger devices, 2,775 resistors, 1,253 fF of wiring |
| area | 4,483 um2 (98.40 um by 45.56 um), down from 9,824 um2 |
| faults | `guard_ring_removed` fails `guard`; `cascode_gate_open` fails LVS; `drain_stub_narrow_one_unit`, `units_swapped` and `gate_via_removed_one_unit` fail `symmetry` |

The area fell because the output rows now lie over the array instead of above it, the gate sheets replace the
gate stubs beside each unit, neighbouring units share one tap column, and the gate rows carry half a side each.

The strap resistance and drain capacitance of each side and the time of one extracted transient are in the
report on the extracted switching cell. The HV bulk row cannot be met by this cell, as the cascode bulk study
shows, and it stays open.
