# pa_switch: the switching stage

`pa_switch` is the differential switch and cascode of `pa_core`, drawn by `SwitchPair`. Each side is an
`sg13_lv_nmos` switch (L = 0.13 um) under an `sg13_hv_nmos` cascode (L = 0.45 um) whose gate is on VCAS. The
cell is drawn at the planning point of the design review, 800 um of switch and 500 um of cascode per side, until
the sizing code sets the widths. Both gates, the bulk and every ring are drawn by our own primitives; the devices
are the kit's `nmos` and `nmosHV` PCells.

## Ports

| port | direction | layer | description |
| --- | --- | --- | --- |
| OUTP, OUTN | inout | TopMetal2 | cascode drains, to the off-die tank and load |
| GP, GN | input | Metal3, bottom edge | switch gates, from the driver |
| VCAS | input | Metal2, left edge | cascode gates of both sides |
| VSS | ground | TopMetal1 | switch sources, p-well and substrate taps |
| VDDD | supply | Metal1 | NWell and nBuLay isolation ring |

## Floorplan

Each side is split into two units, placed A B B A (A drives OUTP), so the pattern is mirror-symmetric about the
centre. A unit is one switch of 40 fingers of 10 um with its cascode of 25 fingers of 10 um directly above it, so
the switch node is a 1 um Metal2 bar between the two devices. From the bottom up a unit holds:

- the gate buses GN and GP on Metal2, reached by Metal1 stubs at both sides of the unit,
- the source bar on Metal2, stacked up to a TopMetal1 strap that carries VSS,
- the switch gate bar (GatPoly and Metal1), crossed by the source lines on Metal2,
- the switch, the switch node bar and the cascode,
- the VCAS bar (GatPoly and Metal1), continuous over all units and crossed by the drain lines on Metal2,
- the output bar on Metal2, stacked up to a TopMetal1 stub that rises to the OUTN and OUTP buses on TopMetal2.

Every stub has the same length on both sides. A gate stub, a gate exit and an output stub each run past the bus
of the other side, so the two sides see the same strap lengths and the same crossings. Each unit has a p-well tap
column on both sides of its devices, because the ring alone would leave the middle units more than 20 um from a
tie (rule LU.b). All NMOS sit in one p-well at VSS inside a ptap ring, an NWell and nBuLay isolation ring on
VDDD, and a substrate ptap ring on VSS.

## Current density

The straps are sized for 30 mA RMS per side and a gate current of 15.12 mA RMS per side. The gate current is
1.2 times the largest RMS gate current of the driver bench, 12.6 mA at ff_cold, which the cell builder reads from
the driver sizing file (see the driver note). The DC limits of the SG13G2 Process Specification (section 2.15) are applied to
the RMS currents. Every source and drain line carries Metal2 over the PCell's Metal1, with Via1 along the finger,
and the current divides by conductance.

| line | layers | busiest line | Metal1 share | Metal2 share |
| --- | --- | --- | --- | --- |
| switch, 0.51 um pitch | Metal1 0.21 um, Metal2 0.30 um | 0.75 mA | 0.27 mA of 0.36 mA | 0.48 mA of 0.60 mA |
| cascode, 0.83 um pitch | Metal1 0.21 um, Metal2 0.59 um | 1.20 mA | 0.27 mA of 0.36 mA | 0.93 mA of 1.18 mA |

The widths of the other straps follow from their currents through `Strap`: gate bars and gate stubs of 3.78 um
Metal1, and gate buses and exits of 7.56 um Metal2 and Metal3. The source strap (6 um of TopMetal1), the output
stubs (16 um of TopMetal1) and the output buses (5 um of TopMetal2) are wider than their currents need, because
they set the strap resistance. A TopVia2 cut is 1.1 ohm, so each stub meets its bus with 16 cuts.

## Sign-off

`signoff run signoff/pa_core.toml --only drc,lvs,pex,lef,rebuilt` passes DRC, LVS, extraction and LEF for
`pa_switch`, with the figures below, after the gate straps were resized for the measured gate current.

| item | result |
| --- | --- |
| DRC, kit KLayout deck without density | no violation |
| LVS, Magic and Netgen | 8 devices and 7 ports match |
| extraction (rc) | 260 finger devices, 2888 resistors, 1339 fF of wiring |
| LEF | 7 pins, 135.32 um by 72.60 um |
| area | 9,824 um2 |
| faults | `guard_ring_removed` fails the `guard` check, `cascode_gate_open` fails LVS |

The drain capacitance, the strap resistance from pin to devices and the time of one extracted transient are in
the report on the extracted switching cell, which was made on the layout with the narrower gate straps. The HV bulk row cannot be met by this cell, as the cascode bulk study
shows, and it stays open.
