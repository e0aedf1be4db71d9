# pa_driver: the tapered switch driver

`pa_driver` holds the two inverter chains that drive the switch gates of `pa_switch`, INP to GP and INN to GN. It
is drawn by `TaperedDriver` from `Inverter` stages, and each stage is an `sg13_lv_nmos` and an `sg13_lv_pmos`
`MosArray` (L = 0.13 um) on VDDD. Both chains have the same stages, so the two gates stay in antiphase. The stage
count is even, so GP is in phase with INP.

## Ports

| port | direction | layer | description |
| --- | --- | --- | --- |
| INP, INN | input | Metal3, top edge | phase-path drive, CMOS levels on VDDD |
| GP, GN | output | Metal3, top edge | switch gates |
| VDDD | supply | TopMetal1, top bar | PMOS sources, ntap ring and the isolation ring |
| VSS | ground | TopMetal1, bottom bar | NMOS sources, p-well and substrate taps |

The inner stage outputs GP1 to GP3 and GN1 to GN3 are labelled on their Metal3 columns, so benches can probe
them in the extracted cell.

## Sizing

The gate load is measured, not estimated. `benches/switch_gate.sp` runs `pa_switch` at tt with the off-die tank
of the switch bench and an ideal 25 ps gate drive, and integrates the current into GP over one rising and one
falling half cycle of cycle 60. The same deck measures the input charge of the first stage, loaded by four copies
of itself. `python3 -m pa_core.measure.gate` runs it, computes the taper, searches the last-stage ratio and
writes `src/pa_core/driver_sizing.toml`, which the cell builder reads. The builder refuses a file that was made
for another first stage or another stage count.

| quantity | value |
| --- | --- |
| switch gate charge at 1.2 V, tt | 1.528 pC (0.764 pC per 400 um, inside the 0.63 to 0.86 pC of the design review) |
| effective gate load | 1.274 pF |
| first stage | 2 um NMOS, 4 um PMOS, 11.96 fF effective input |
| stages | ceil(ln(1274 / 11.96) / ln 3.5) = 4 |
| fanout | (1274 / 11.96) ^ (1/4) = 3.212 |
| last-stage PMOS to NMOS ratio | 1.625 |

Every stage before the last has a PMOS to NMOS ratio of 2. Stage widths follow from the total gate width of the
first stage times the fanout to the power of the stage index, split by the ratio of that stage.

| stage | fingers | NMOS | PMOS |
| --- | --- | --- | --- |
| 1 | 1 | 2.00 um | 4.00 um |
| 2 | 4 | 6.44 um | 12.84 um |
| 3 | 12 | 20.64 um | 41.28 um |
| 4 | 49 | 75.95 um | 122.99 um |

The last-stage ratio sets where the two gate signals cross. A crossing below mid-rail leaves both switches off
and interrupts the tank current, so the crossing must stay above mid-rail on the extracted chain at every corner,
and under the 5 % of the stretch row. The extracted chain crosses 0.4 to 2.2 points lower than its schematic (see
Results), so the generator aims at +4 % on the schematic at tt, inside +3 to +5 %. It runs the driver bench at tt
for ratios from 1 to 3 in steps of 0.125 and takes the one nearest +4 % inside that band. Only 1.625 lies inside
(1.5 gives +2.9 % and 1.75 gives +5.0 %). The search runs on chains whose finger count follows from the width
alone. The drawn chain has more fingers in its upper stages, so the generator runs it once more, and it crosses at
+4.04 %.

The ratio was 1.5 before the extracted chain was run. It crossed below mid-rail at ff_cold once extracted
(-0.28 %), and 1.75 and 2 put the extracted ss_hot crossing at +5.9 % and +8.8 %:

| last-stage ratio | extracted tt | extracted ss_hot | extracted ff_cold |
| --- | --- | --- | --- |
| 1.5 | +1.52 to +1.68 % | +2.30 to +2.43 % | -0.28 % |
| 1.75 | +4.28 % | +5.90 % | +2.45 % |
| 2 | +6.49 % | +8.82 % | +4.61 % |

Each entry is the least and the greatest crossing of the last 20 cycles where they differ (one figure is the worst
crossing). The 1.75 and 2 chains kept the 50 fingers and stage currents of the 1.5 chain, so they differ from it
only in the PMOS finger width of the last stage.

The limits of the parameters that are design choices rather than kit rules are these:

- the fanout target lies between 3 and 4, as the architecture note asks,
- both PMOS to NMOS ratios lie between 1 and 3, the range of the search,
- the gate load lies between 0.01 and 20 pF, and the first-stage input between 0.1 fF and 1 pF,
- the current margin lies between 1 and 4, and the cell uses 1.5.

## Current density

The generator also runs the drawn chain with a zero-volt source in series with every drain and gate, at tt and
ff_cold, and records the RMS current of each, the worse of the two corners and the two sides. Every `MosArray`,
bar, column and via array is sized for 1.5 times those currents, with the DC limits of the SG13G2 Process
Specification (section 2.15) applied to RMS current.

| stage | NMOS drain | PMOS drain | output | NMOS gate | PMOS gate |
| --- | --- | --- | --- | --- | --- |
| 1 | 0.26 mA | 0.25 mA | 0.33 mA | 0.05 mA | 0.08 mA |
| 2 | 0.75 mA | 0.74 mA | 0.98 mA | 0.12 mA | 0.21 mA |
| 3 | 2.38 mA | 2.28 mA | 3.06 mA | 0.35 mA | 0.65 mA |
| 4 | 9.74 mA | 8.93 mA | 12.56 mA | 1.24 mA | 1.87 mA |

- A source or drain line leaves its finger on Metal2 alone, 0.3 um wide at the 0.51 um pitch, which carries
  0.6 mA. An inner line serves two fingers, so `Inverter` refuses a stage whose line current at the exit is above
  that, and the chain adds fingers until it fits. This is what sets 49 fingers in the last stage.
- Each gate bar is fed from the input column at one end, so it is sized for the whole gate current of its device
  (2.81 um of Metal1 for the last PMOS).
- The output bars are Metal2 sized for the drain current of their device. The output column is Metal2 and
  Metal3, with Metal3 alone sized for the stage output current (9.42 um for GP and GN).
- The supply bars are stacked from Metal2 to TopMetal1 between the input and gate columns, and TopMetal1 carries
  the currents of every stage of both chains.

## Floorplan

Each stage is a column cell: the input column on the left, the NMOS array at the bottom with its gate bar above
it, the PMOS array at the top with its gate bar below it, and the output column on the right. The output column of
one stage abuts the input column of the next, so the stage output is one Metal2 and Metal3 strap from the drains
of one stage to the gates of the next. The chain P cell is placed left of the vertical axis and the same cell,
mirrored, right of it, so the two chains are exact mirror images and the last stages meet at the axis.

- Every NMOS sits in one p-well inside a ptap ring on VSS, an NWell and nBuLay isolation ring on VDDD and a
  substrate ptap ring on VSS (`isolated_nest`). The VSS bar lies over the bottom sides of both ptap rings.
- The PMOS arrays sit in one NWell with an ntap ring on VDDD, 2.2 um above the nBuLay plate (NBL.d). The VDDD bar
  lies over the top side of the ntap ring, and Metal2 straps at both sides tie the isolation ring to it.
- INP, INN, GP and GN rise on Metal3 alone through the VDDD bar to the top edge. The supply stacks leave a gap
  there, so no Metal3 of the bar meets them.

## Results

The driver bench `benches/driver_tran.sp` runs `pa_driver` into `pa_switch` with the off-die tank, an ideal VCAS
of 1.8 V, VPA ramped from 0 to 1.2 V over the first 10 cycles and a rail-to-rail differential drive with 50 ps
edges, for 60 cycles. `python3 -m pa_core.measure.driver --corner NAME` prints the figures over the last 20
cycles. The crossing is the worst of both crossings per cycle, where any crossing below mid-rail counts before any
above it, and the least crossing is the margin to mid-rail. The skew compares like edges of the two sides half a
period apart.

The schematic runs are `make driver-bench CORNER=NAME`, on `build/spice/pa_driver.spice` and
`build/spice/pa_switch.spice`. The extracted runs are `make driver-bench-extracted CORNER=NAME`, on the two
netlists that `signoff extract signoff/pa_core.toml pa_switch pa_driver` writes, with every wiring resistor and
coupling capacitor of both cells. One extracted run takes 540 to 560 s on one thread, against 10 s for the
schematic.

| figure | tt schematic | tt extracted | ss_hot schematic | ss_hot extracted | ff_cold schematic | ff_cold extracted |
| --- | --- | --- | --- | --- | --- | --- |
| GP rise, 10 to 90 % | 96.4 ps | 119.1 ps | 139.0 ps | 175.3 ps | 67.3 ps | 82.3 ps |
| GP fall, 10 to 90 % | 62.3 ps | 79.7 ps | 97.8 ps | 127.6 ps | 43.7 ps | 55.6 ps |
| crossing, worst | +4.04 % | +2.96 % | +6.33 % | +4.12 % | +1.57 % | +1.15 % |
| crossing, least | +4.04 % | +2.80 % | +6.33 % | +3.99 % | +1.57 % | +0.98 % |
| skew between the sides | below 0.001 ps | 0.24 ps | below 0.001 ps | 0.31 ps | below 0.001 ps | 0.18 ps |
| VDDD power, both chains | 10.55 mW | 12.53 mW | 7.96 mW | 9.33 mW | 13.57 mW | 15.68 mW |
| RMS gate current, GP / GN | 9.06 mA | 9.16 / 9.20 mA | 6.40 mA | 6.58 / 6.60 mA | 12.54 mA | 12.32 / 12.36 mA |
| largest junction forward voltage | 0.055 V (GP1) | 0.048 V (GP1) | 0.060 V (GN1) | 0.045 V (GN1) | 0.048 V (GP2) | 0.040 V (GP1) |

The extracted gates cross above mid-rail at the three corners, by 0.98 % at least (ff_cold), and under the 5 % of
the stretch row (4.12 % at ss_hot). The schematic at ss_hot crosses at 6.33 %, past 5 %, but the stretch row is
judged on the extracted block. Extraction slows every edge by about a quarter and raises the VDDD power by about
18 %, which is the wiring capacitance of both cells. It moves the crossing 0.4 to 2.2 points down, most where the
edges are slowest. The skew of the extracted runs comes from the wiring of the two chains and of the switch, which
are mirror images, so it stays under 0.4 ps.

The same schematic bench was run at the crossings of the specification ranges (`python3
study/crossings/run_crossings.py`, outside CI, results in `study/crossings/results.csv`). The extracted chain was
not run there.

| figure | ss_cold (ss, -40 C, 1.08 V) | ff_hot_low (ff, 85 C, 1.08 V) | ss, 27 C, 1.2 V | ff, 27 C, 1.2 V |
| --- | --- | --- | --- | --- |
| GP and GN rise, 10 to 90 % | 130.3 ps | 100.0 ps | 109.9 ps | 82.1 ps |
| GP and GN fall, 10 to 90 % | 92.8 ps | 71.5 ps | 72.4 ps | 54.7 ps |
| crossing above mid-rail | +9.91 % | +1.35 % | +6.15 % | +1.43 % |
| VDDD power, both chains | 8.05 mW | 9.01 mW | 10.01 mW | 11.15 mW |
| RMS gate current per side | 6.68 mA | 8.35 mA | 8.05 mA | 10.27 mA |
| largest junction forward voltage | 0.072 V (GN1) | 0.044 V (GN1) | 0.069 V (GN1) | 0.045 V (GP1) |

The schematic gates never cross below mid-rail there. At ff_hot_low the schematic crossing is 1.35 %, and the
extracted one is expected near the ff_cold offset lower (about 0.4 points), which is not yet a run. The gate
currents stay below the 12.56 mA that sizes the straps.

## Sign-off

`signoff run signoff/pa_core.toml --only drc,lvs,pex,lef` passes for `pa_driver`, and the own `guard` check
passes on `build/gds/pa_driver.gds`.

| item | result |
| --- | --- |
| DRC, kit KLayout deck without density | no violation |
| LVS, Magic and Netgen | 16 devices and 6 ports match |
| extraction (rc) | 264 finger devices, 2403 resistors |
| LEF | 6 pins, 123.82 um by 37.595 um |
| area | 4,655 um2 |

The extracted cell has 264 finger devices, which adds to the transient time of an extracted `pa_core`. Metal3 over
the line exits would halve the finger count of the last stage, and this is not done yet.
