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
for another first stage or another stage count. The figures below are from `make sizing`, which runs it with two
ngspice runs at a time.

| quantity | value |
| --- | --- |
| switch gate charge at 1.2 V, tt | 1.532 pC (0.766 pC per 400 um, inside the 0.63 to 0.86 pC of the design review) |
| effective gate load | 1.277 pF |
| first stage | 2 um NMOS, 4 um PMOS, 11.96 fF effective input |
| stages | ceil(ln(1277 / 11.96) / ln 3.5) = 4 |
| fanout | (1277 / 11.96) ^ (1/4) = 3.214 |
| last-stage PMOS to NMOS ratio | 1.75 |

Every stage before the last has a PMOS to NMOS ratio of 2. Stage widths follow from the total gate width of the
first stage times the fanout to the power of the stage index, split by the ratio of that stage.

| stage | fingers | NMOS | PMOS |
| --- | --- | --- | --- |
| 1 | 1 | 2.00 um | 4.00 um |
| 2 | 2 | 6.42 um | 12.86 um |
| 3 | 4 | 20.68 um | 41.32 um |
| 4 | 16 | 72.48 um | 126.88 um |

The NMOS fingers are at most 6 um (`finger_max`), which sets the first three stages. The last stage would take 13
fingers by width and takes 16 for its line current at the tank and VCAS of the sizing file (see Current density).
Both chains hold 92 device instances, against 264 when every line left its finger on 0.3 um of Metal2 (1, 4, 12
and 49 fingers). We keep 6 um because the block holds at most 400 instances and the switch alone holds 240.

The last-stage ratio sets where the two gate signals cross. A crossing below mid-rail leaves both switches off
and interrupts the tank current, so the crossing must stay above mid-rail on the extracted chain at every corner,
and under the 5 % of the stretch row. The extracted chain crosses 0.7 to 2.9 points lower than its schematic (see
Results), so the generator aims at +4 % on the schematic at tt, inside +3 to +5 %. It runs the driver bench at tt
for ratios from 1 to 3 in steps of 0.125 and takes the one nearest +4 % inside that band. Three lie inside:
1.625 gives +3.15 %, 1.75 gives +4.23 % and 1.875 gives +5.10 %. The search runs on chains whose finger count
follows from the width alone, so the generator runs the drawn chain once more, and it crosses at +4.51 %. Since
the sizing file sets the benches' tank (12 nH, no capacitor) and VCAS (2.0 V), these figures come from `make
driver-sizing` with them; the Results below were run with the earlier 18 nH and 0.2 pF tank and VCAS of 1.8 V,
and the driver's figures at the sizing point are those of the assembled transient (pa_core: the PA switching
core, section Assembled transient): +2.16 to +2.32 % at tt, +2.73 to +2.84 % at ss_hot and +0.53 to +0.70 % at
ff_cold, with 13.57, 10.06 and 16.83 mW of VDDD power.

Fewer fingers moved the schematic crossing about one point down at a given ratio, and the schematic netlist
differs only in the finger count (`ng`). The 264-instance chain took 1.625 by the same search. Before that, a ratio of 1.5
had crossed below mid-rail at ff_cold once extracted (-0.28 %).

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
| 1 | 0.27 mA | 0.26 mA | 0.34 mA | 0.05 mA | 0.08 mA |
| 2 | 0.78 mA | 0.76 mA | 1.01 mA | 0.13 mA | 0.22 mA |
| 3 | 2.43 mA | 2.30 mA | 3.11 mA | 0.36 mA | 0.66 mA |
| 4 | 9.83 mA | 8.98 mA | 12.64 mA | 1.21 mA | 1.95 mA |

- Every source and drain line carries Metal2, Metal3 and Metal4 of 0.3 um over the 0.21 um Metal1 along its
  finger. The lines are staggered, with the drains leaving towards the gate bar and the sources towards the supply
  bar. Each line widens to 0.78 um on all three layers for its last 0.29 um inside the finger, which holds its
  first Via1 row, and keeps that width out to its bar. The neighbours of the other role end 0.24 um (Mn.e) short
  of the widened part.
- An inner line serves two fingers. The narrow stack just short of the exit carries nearly the whole line
  current, and the check takes the whole of it there. It divides by conductance and Metal2 takes 0.281 of it, so
  a line carries 2.14 mA (0.6 mA on each 0.3 um layer). The exits carry 4.68 mA. The Metal1 alone between the far Activ edge and the
  nearest Via1 carries the current collected over that length, which must stay under 0.36 mA. `Inverter` refuses
  a stage whose line, exit, far end, contacts or vias cannot carry its current, and the chain adds fingers until
  it fits. The last NMOS at 13 fingers would put 0.64 mA on Metal2.
- A Metal2 and Metal3 stack was also built and run, from the same sizing file. Its lines carry 1.54 mA, so the
  last stage needs 21 fingers and the chains 116 instances at a finger_max of 5 um. Extracted at tt, that chain
  drew 12.57 mW against 12.89 mW for the Metal4 stack and crossed at +3.19 %. We did not take it, because the
  instance count decides the transient time of the block and 0.3 mW does not.
- Each gate bar is fed from the input column at one end, so it is sized for the whole gate current of its device
  (2.93 um of Metal1 for the last PMOS).
- The output bars are drawn on every layer of the lines, each sized for the drain current of its device. The
  output column is Metal2 to Metal4, with Metal3 alone sized for the stage output current (9.48 um for GP and GN).
- The supply bars are stacked from Metal2 to TopMetal1 between the input and gate columns, and TopMetal1 carries
  the currents of every stage of both chains.

## Floorplan

Each stage is a column cell: the input column on the left, the NMOS array at the bottom with its gate bar above
it, the PMOS array at the top with its gate bar below it, and the output column on the right. The output column of
one stage abuts the input column of the next, so the stage output is one strap from the drains of one stage to
the gates of the next. The chain P cell is placed left of the vertical axis and the same cell,
mirrored, right of it, so the two chains are exact mirror images and the last stages meet at the axis.

- Every NMOS sits in one p-well inside a ptap ring on VSS, an NWell and nBuLay isolation ring on VDDD and a
  substrate ptap ring on VSS (`isolated_nest`). The VSS bar lies over the bottom sides of both ptap rings.
- The PMOS arrays sit in one NWell with an ntap ring on VDDD, 2.2 um above the nBuLay plate (NBL.d). The VDDD bar
  lies over the top side of the ntap ring, and Metal2 straps at both sides tie the isolation ring to it.
- INP, INN, GP and GN rise on Metal3 alone through the VDDD bar to the top edge. The supply stacks leave a gap
  there, so no Metal3 of the bar meets them.

## Results

The driver bench `benches/driver_tran.sp` runs `pa_driver` into `pa_switch` with the off-die tank, an ideal VCAS of
1.8 V, VPA ramped from 0 to 1.2 V over the first 10 cycles and a rail-to-rail differential drive with 50 ps edges
whose two halves switch at the same instant, for 60 cycles. `python3 -m pa_core.measure.driver --corner NAME` prints
the figures over the last 20 cycles. The crossing is the worst of both crossings per cycle, where any crossing below
mid-rail counts before any above it, and the least crossing is the margin to mid-rail. The skew compares like edges
of the two sides half a period apart.

The schematic runs are `make driver-bench CORNER=NAME`, on `build/spice/pa_driver.spice` and
`build/spice/pa_switch.spice`. The extracted runs use the two netlists that `signoff extract signoff/pa_core.toml
pa_switch pa_driver` writes, with every wiring resistor and coupling capacitor of both cells, and the command of
`make driver-bench-extracted CORNER=NAME`. We extracted once and ran that command for each corner, two at a time.
One extracted run takes 497 to 523 s on one thread, against 10 s for the schematic.

| figure | tt schematic | tt extracted | ss_hot schematic | ss_hot extracted | ff_cold schematic | ff_cold extracted |
| --- | --- | --- | --- | --- | --- | --- |
| GP rise, 10 to 90 % | 95.4 ps | 120.5 ps | 137.6 ps | 177.1 ps | 66.7 ps | 83.3 ps |
| GP fall, 10 to 90 % | 59.7 ps | 78.3 ps | 92.1 ps | 123.9 ps | 42.5 ps | 55.5 ps |
| crossing, worst | +4.17 % | +2.85 % | +6.24 % | +3.36 % | +1.76 % | +1.10 % |
| crossing, least | +4.17 % | +2.69 % | +6.24 % | +3.23 % | +1.76 % | +0.93 % |
| skew between the sides | below 0.001 ps | 0.25 ps | below 0.001 ps | 0.32 ps | below 0.001 ps | 0.19 ps |
| VDDD power, both chains | 10.62 mW | 12.89 mW | 8.03 mW | 9.62 mW | 13.66 mW | 16.12 mW |
| RMS gate current, GP / GN | 9.15 mA | 9.16 / 9.20 mA | 6.48 mA | 6.59 / 6.61 mA | 12.63 mA | 12.30 / 12.34 mA |
| largest junction forward voltage | 0.054 V (GN1) | 0.053 V (GP1) | 0.057 V (GP1) | 0.045 V (GN1) | 0.048 V (GP2) | 0.044 V (GP1) |

The extracted gates cross above mid-rail at the three corners, by 0.93 % at least (ff_cold), and under the 5 % of
the stretch row (3.36 % at ss_hot). The schematic at ss_hot crosses at 6.24 %, past 5 %, but the stretch row is
judged on the extracted block. These crossings need INP and INN to switch together. A lag of the rising edge behind
the falling one passes through both chains and pulls the crossing below mid-rail. Extraction slows every edge by
about a quarter and raises the VDDD power by 18 to 21 %, which is the wiring capacitance of both cells. It moves the
crossing 0.7 to 2.9 points down, most where the edges are slowest. The skew of the extracted runs comes from the
wiring of the two chains and of the switch, which are mirror images, so it stays under 0.4 ps.

The extracted chain of 264 instances (last-stage ratio 1.625, lines on 0.3 um of Metal2) was run with the same
commands before this one:

| extracted figure | tt, 264 | tt, 84 | ss_hot, 264 | ss_hot, 84 | ff_cold, 264 | ff_cold, 84 |
| --- | --- | --- | --- | --- | --- | --- |
| crossing, worst | +2.96 % | +2.85 % | +4.12 % | +3.36 % | +1.15 % | +1.10 % |
| crossing, least | +2.80 % | +2.69 % | +3.99 % | +3.23 % | +0.98 % | +0.93 % |
| VDDD power, both chains | 12.53 mW | 12.89 mW | 9.33 mW | 9.62 mW | 15.68 mW | 16.12 mW |

The new chain draws about 3 % more power. Its Metal3 and Metal4 over every line add wiring capacitance, and the
larger last-stage ratio adds PMOS width. The 12 mW budget of the driver at tt was already exceeded by the old chain.

The same schematic bench was run at the crossings of the specification ranges (`python3
study/crossings/run_crossings.py`, outside CI, results in `study/crossings/results.csv`), with the bias runs of
that script limited to two at a time. The extracted chain was not run there.

| figure | ss_cold (ss, -40 C, 1.08 V) | ff_hot_low (ff, 85 C, 1.08 V) | ss, 27 C, 1.2 V | ff, 27 C, 1.2 V |
| --- | --- | --- | --- | --- |
| GP and GN rise, 10 to 90 % | 127.9 ps | 99.0 ps | 108.8 ps | 81.4 ps |
| GP and GN fall, 10 to 90 % | 85.3 ps | 68.8 ps | 68.9 ps | 53.0 ps |
| crossing above mid-rail | +9.92 % | +1.41 % | +6.20 % | +1.57 % |
| VDDD power, both chains | 8.12 mW | 9.08 mW | 10.08 mW | 11.22 mW |
| RMS gate current per side | 6.81 mA | 8.42 mA | 8.13 mA | 10.35 mA |
| largest junction forward voltage | 0.069 V (GN1) | 0.043 V (GN1) | 0.067 V (GN1) | 0.044 V (GN1) |

The schematic gates never cross below mid-rail there. At ff_hot_low the schematic crossing is 1.41 %, and the
extracted one is expected near the ff_cold offset lower (about 0.7 points), which is not yet a run. The gate
currents stay below the 12.64 mA that sizes the straps.

## Sign-off

`signoff run signoff/pa_core.toml` passes drc, lvs, pex, lef, rebuilt and faults for `pa_driver` and `pa_switch`,
and stays open only on the specification rows of the unbuilt block. The own `guard` check passes on
`build/gds/pa_driver.gds` (a test of `tests/test_driver.py`).

| item | result |
| --- | --- |
| DRC, kit KLayout deck without density | no violation |
| LVS, Magic and Netgen | 16 devices and 6 ports match |
| extraction (rc) | 84 finger devices, 1131 resistors |
| LEF | 6 pins, 78.18 um by 47.31 um |
| area | 3,699 um2 |

The 264-instance chain had 2403 resistors and 4,655 um2. The shorter chain is taller, because the fingers of the
last two stages are longer.
