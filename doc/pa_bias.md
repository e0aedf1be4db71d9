# pa_bias: the cascode bias

`pa_bias` makes VCAS, the common gate of the two `sg13_hv_nmos` cascodes of `pa_switch`. It is drawn by
`CascodeBias`. An `rppd` current out of VDDH flows through a peaking resistor into a stack of three
`sg13_hv_nmos`, so VCAS follows threshold voltages and not VDDH. VCAS is decoupled to VSS by a thick-oxide gate
capacitor with three `cap_cmim` drawn over it.

## Circuit

R runs from VDDH to X1 and Rp from X1 to VCAS. M1 has its gate on X1, its drain on VCAS and its source on X2.
M2 (X2 to X3) and M3 (X3 to VSS) are diode connected. VCAS is then the sum of the three gate-source voltages
less I·Rp. A plain resistor into a diode stack moves VCAS by about 58 mV over the VDDH range, because the current
follows VDDH. Rp cancels that slope, and because R and Rp are the same material their ratio holds over the
resistor corners.

Each device sits in its own isolated p-well tied to its own source, so M1's drain is 0.53 V above its bulk rather
than 1.8 V. The p-wells of M1 (X2) and M2 (X3) have their NWell and nBuLay rings on VDDH. The ring of M3's p-well,
which is at VSS, is on VDDD. Each nest and the resistors have their own substrate ptap ring, and one more ptap
ring on VSS encloses them all.

| part | value |
| --- | --- |
| R | rppd, w = 1 um, l = 17.11 um, b = 8, about 42.5 kohm |
| Rp | rppd, w = 1 um, l = 10.43 um, b = 1, about 5.79 kohm |
| M1, M2 | sg13_hv_nmos, 100 um / 2 um, 10 fingers |
| M3 | sg13_hv_nmos, 100 um / 0.45 um, 10 fingers |
| gate capacitor | sg13_hv_nmos, gate on VCAS, drain, source and bulk on VSS, 3 rows of 44 fingers of 20 um / 2 um, 5,280 um2 of gate, 23.0 pF |
| MIM | 3 cap_cmim of 33.78 um by 115.52 um, 17.6 pF |

## Ports

| port | direction | layer | description |
| --- | --- | --- | --- |
| VCAS | output | TopMetal2, left wall | cascode gate bias, the MIM top plates and the capacitor gates |
| VDDH | supply | Metal4, left edge | bias current, and the isolation rings of the X2 and X3 p-wells |
| VDDD | supply | Metal4, left edge | isolation rings of the p-wells at VSS only |
| VSS | ground | Metal5, left edge | the MIM bottom plate, which covers the cell |

VDDD is a port beyond the VCAS, VDDH and VSS of the plan. The guard rule ties the ring of a p-well at VSS to
VDDD, and the p-wells of M3 and of the gate capacitor are at VSS, so the cell needs it. It carries no DC current. X1, X2 and X3 are labelled on
their Metal4 tracks, so benches can probe them.

## Sizing

The stack is chosen by `python3 -m pa_core.bias_design`, which writes `src/pa_core/bias_stack.toml`. The cell
reads that file, so no size is typed twice. The search simulates a fixed grid of 1,296 stacks (device type,
width and length of the upper pair and of the lower device or pair, shared or own wells, R of 40 to 45 kohm)
in one deck per corner, at tt, ss_hot and ff_cold and VDDH of 2.97, 3.3 and 3.63 V. Stacks that leave the 21 to
48 uA current window or use more than 80 % of any SOA limit are dropped. VCAS is X1 - I·Rp, and X1 and I hardly
depend on Rp, so Rp is picked for each stack as the value with the least worst error over the nine points. The
best 24 are simulated again at their own Rp, and once more with the folded resistors of the layout.

All 24 stacks kept after the first pass were all-HV with each upper device on its own source, between 10.2 and
26 mV of worst error. Note that the finger count matters: in an earlier run of the grid with single-finger
devices, the final check with the drawn fingers moved the best stacks from about 8 mV to 24 mV and more, so the
search uses the drawn fingers throughout.

The 1.84 GHz ripple alone would need far less. The start of the drive and the VPA ramp put about 1.3 pC on the
cascode gates within the first five cycles (measured on an ideal VCAS source). The stack removes that charge
through about 5 kohm, so VCAS still sits 20 to 30 mV above its DC value in the last 20 cycles, and the
decoupling sets the cell area.

### Decoupling

The decoupling is a gate capacitor of `sg13_hv_nmos` in its own isolated p-well at VSS, with the MIM plates
drawn over it. Its gate sees 1.8 V against drain, source and bulk, inside the 3.0 V of the HV device, and
`sg13_lv_nmos` is not used because 1.8 V is above its 1.6 V limit. An AC run at tt gave 4.35 fF/um2 of gate
against 1.5 fF/um2 for `cap_cmim`.

We use a gate length of 2 um. The channel of an inverted gate fed from both sides has a time constant of
R·C'·L²/12, and a DC run at VGS = 1.8 V gave a channel of 5.5 kohm per square at tt and 7.6 kohm at ss_hot, so
the channel settles in about 11 ps at ss_hot (44 ps at 4 um). The gate then follows the 2 f0 ripple as well
as the first nanoseconds, while 84 % of the row is gate. The fingers are 20 um wide, the widest `MosArray`
draws. The ptap stripes between the rows keep every finger within the 20 um of LU.b from a tie.

Note that the kit's PSP model adds a fixed gate resistance of 35 ohm (RGO) to every instance, whatever its
width or finger count. With one instance per row, a first search found the gate capacitor useless at 2 f0 and
needed 49.5 pF. Magic extracts every finger as its own device, so the schematic lists the gate capacitor finger
by finger as well, and LVS merges the parallel fingers.

The search (`python3 -m pa_core.bias_design --decap-only` resizes only the decoupling of the stack in the file)
takes every cell of a grid of 1 to 5 rows and fingers of 10, 15 and 20 um, with as many fingers as fit beside
the stack and the fewest MIM columns over the cell that keep each MIM under 5,625 um2. It simulates them on the
ripple bench in order of cell area and keeps the first whose worst excursion is below 42 mV:

| rows x fingers x width | MIM | total (pF) | cell (um2) | worst excursion (mV) | ripple (mV) |
| --- | --- | --- | --- | --- | --- |
| 1 x 44 x 20 um | 2 of 51.68 x 70.82 um | 18.7 | 8,294 | 69.2 | 51.9 |
| 2 x 44 x 15 um | 2 of 51.68 x 83.17 um | 24.4 | 9,716 | 56.8 | 38.1 |
| 3 x 44 x 10 um | 2 of 51.68 x 85.52 um | 24.8 | 9,987 | 56.2 | 37.2 |
| 2 x 44 x 20 um | 2 of 51.68 x 93.17 um | 29.8 | 10,868 | 49.3 | 31.3 |
| 4 x 44 x 10 um | 2 of 51.68 x 97.87 um | 30.5 | 11,409 | 48.4 | 29.6 |
| 3 x 44 x 15 um | 2 of 51.68 x 100.52 um | 32.8 | 11,714 | 46.0 | 27.6 |
| 5 x 44 x 10 um | 3 of 33.78 x 110.22 um | 35.9 | 12,831 | 43.2 | 24.8 |
| 3 x 44 x 20 um | 3 of 33.78 x 115.52 um | 40.6 | 13,441 | 39.9 | 22.4 |

The excursion follows the total capacitance, and about 40 pF is needed as before. Cells of about 10,000 um2
hold 25 pF and leave 56 mV. The 2-row cell of 10,868 um2 stays inside the 50 mV window on the schematic by
0.7 mV, which leaves nothing for the extracted wiring. The chosen cell of 13,441 um2 is the smallest of the grid
that meets the 42 mV budget. Most of the remaining area is the stack row and its tracks (about 114 um by 47 um),
which carry only MIM above them.

## Results

DC bench (`benches/bias_dc.sp`, `python3 -m pa_core.measure.bias dc NETLIST --run FOLDER`), on the schematic and
on the netlist from `signoff extract signoff/pa_core.toml pa_bias`:

| corner | VDDH (V) | VCAS schematic (V) | I schematic (uA) | VCAS extracted (V) | I extracted (uA) |
| --- | --- | --- | --- | --- | --- |
| tt | 2.97 | 1.798 | 24.4 | 1.798 | 24.4 |
| tt | 3.30 | 1.806 | 31.1 | 1.806 | 31.1 |
| tt | 3.63 | 1.807 | 38.0 | 1.807 | 37.9 |
| ss_hot | 2.97 | 1.792 | 22.1 | 1.792 | 22.0 |
| ss_hot | 3.30 | 1.805 | 28.0 | 1.805 | 28.0 |
| ss_hot | 3.63 | 1.810 | 34.1 | 1.811 | 34.0 |
| ff_cold | 2.97 | 1.791 | 27.5 | 1.792 | 27.5 |
| ff_cold | 3.30 | 1.794 | 35.2 | 1.794 | 35.1 |
| ff_cold | 3.63 | 1.790 | 43.0 | 1.791 | 42.9 |

The DC figures on the schematic are those of the MIM-only cell, because the gate capacitor draws no current.
The worst error is 10.2 mV on the schematic and 10.6 mV extracted. The bias power is at most 0.16 mW
(42.9 uA at 3.63 V).

Largest terminal voltages over the nine points (schematic and extracted agree within 2 mV):

| device | VGS, VGD, VGB | VDS | VDB, VSB |
| --- | --- | --- | --- |
| M1 | 0.70 V of 3.0 V | 0.53 V of 3.0 V | 0.53 V of 1.6 V |
| M2 | 0.70 V of 3.0 V | 0.70 V of 3.0 V | 0.70 V of 1.6 V |
| M3 | 0.65 V of 3.0 V | 0.65 V of 3.0 V | 0.65 V of 1.6 V |
| gate capacitor | 1.81 V of 3.0 V | 0 V of 3.0 V | 0 V of 1.6 V |

Ripple bench (`benches/bias_ripple.sp`, `python3 -m pa_core.measure.bias ripple NETLIST --switch
PA_SWITCH_NETLIST --run FOLDER`): the `pa_switch` schematic with the ideal drive and off-die tank of the switch
transient, VPA ramped over 10 cycles, 60 cycles, VCAS from `pa_bias`. Figures are over the last 20 cycles.

| corner | VDDH (V) | peak-to-peak, schematic bias (mV) | excursion, schematic bias (mV) | peak-to-peak, extracted bias (mV) | excursion, extracted bias (mV) |
| --- | --- | --- | --- | --- | --- |
| tt | 2.97 | 17.6 | 30.5 | 22.2 | 31.2 |
| tt | 3.63 | 17.9 | 38.8 | 22.5 | 39.8 |
| ss_hot | 2.97 | 13.0 | 21.6 | 17.0 | 22.1 |
| ss_hot | 3.63 | 13.5 | 39.9 | 17.3 | 40.7 |
| ff_cold | 2.97 | 22.1 | 26.5 | 27.9 | 27.5 |
| ff_cold | 3.63 | 22.4 | 24.6 | 28.1 | 26.0 |

The worst excursion is 39.9 mV with the schematic bias and 40.7 mV with the extracted bias, 9.3 mV inside the
50 mV window. The extracted ripple is 22.5 mV peak to peak at tt against 17.9 mV on the schematic (55 mV in
the MIM-only cell). Most of the remaining difference is the 0.2 ohm of the Metal5 plate between the VSS pin and
the bottom plates.

## Layout

The three device nests and the resistor ring sit in a row at the bottom, with one Metal4 track per net above
them. Every net leaves its nest on Metal3 across the rings. The gate capacitor lies above the tracks, as wide as
the row, in one nest: a ptap ring and a stripe between each pair of rows on VSS, its NWell and nBuLay ring on
VDDD, and a substrate ptap ring. Its ring on VDDD reaches the VDDD track at the left end, clear of the exits of
the stack.

- Every source and drain line of the gate capacitor is stacked from Metal1 to Metal4 and has a column of Via4
  to the Metal5 plate, so VSS reaches each finger straight from the plate.
- Each row has a Metal2 to Metal4 gate bus, 1.6 um high, from one side of the nest to the other. At both sides
  a via wall 2.4 um wide runs from Metal4 to TopMetal2 over the ring band, and the left wall meets the VCAS track.
- The Metal5 plate covers the whole cell on VSS, except for 0.65 um around the walls. The three MIMs stand on it
  over the gate capacitor, the tracks and the stack.
- TopMetal2 runs in bands of 20 um across the cell (Slt.c), joined by the walls and by strips of TopVia2 on
  every top plate.
- The VCAS pin is on the TopMetal2 of the left wall, and the VSS pin is on the Metal5 plate at the left edge.

The cell measures 115.16 um by 116.72 um (13,441 um2), against 384.6 um by 74.7 um (28,730 um2) with the
MIM-only decoupling.

`signoff run signoff/pa_core.toml --only drc,lvs,pex,lef` passes for `pa_bias` and `pa_switch`: no DRC
violation, LVS matched, 1,670 fF of wiring in the rc extraction of `pa_bias`, and a LEF of 4 pins. The `guard`
check passes on the GDS. In the netlist from `signoff extract signoff/pa_core.toml pa_bias`, the resistance from
the VCAS pin to the MIM top plates is 0.02 to 0.03 ohm, and from the VSS pin to the bottom plates 0.20 to
0.24 ohm (0.05 to 0.37 ohm and 1.2 to 1.56 ohm in the previous cell), from a solve of the extracted resistor
network alone.

## Corner crossings

`python3 study/crossings/run_crossings.py` runs the DC and ripple benches on the schematic at the crossings that
the ranges of the specification allow, outside CI, and writes `study/crossings/results.csv`:

| crossing | MOS | R and C | temperature | VCAS at VDDH 2.97, 3.3, 3.63 V | worst ripple excursion |
| --- | --- | --- | --- | --- | --- |
| ss_cold | ss | typ | -40 C | 2.093, 2.103, 2.105 V | 341 mV |
| ff_hot_low | ff | typ | 85 C | 1.498, 1.504, 1.505 V | 287 mV |
| ss_passives_bcs | ss | bcs | 27 C | 1.969, 1.984, 1.990 V | 225 mV |
| ff_passives_wcs | ff | wcs | 27 C | 1.620, 1.622, 1.618 V | 169 mV |

The stack stays inside its own voltage limits there (at most 0.78 V on any terminal pair of M1 to M3, and
2.11 V on the gate capacitor), but VCAS leaves the 0.05 V window by up to 0.31 V. The three HV thresholds of the
stack move together with process and temperature, and the locked corners pair slow with hot and fast with cold,
where the two shifts cancel. At a crossing they add. The switch node follows VCAS less one HV threshold, so it
moves by about two thresholds' worth, and the LV row of the switch is at risk at ss_cold. This is listed as
`miss:bias_vcas_at_crossings` until the block's own bench has been run at the crossings.

## Open points

- The cell is 13,441 um2, above the 10,000 um2 aimed at for `pa_bias`. About 40 pF is still needed, and a cell
  near 10,000 um2 holds 25 pF. The stack row and its seven tracks take about 5,400 um2 under the MIM, so a
  denser stack with shorter tracks is the next step, or a lower output resistance of the bias, or a slower
  start of the drive, which is a change of the plan.
- The ripple bench runs on the `pa_switch` schematic. Its wiring on the extracted block will change the ripple.
- The PSP model has no non-quasi-static channel, so the 11 ps of the gate channel is a hand figure and is not in
  any simulation.
