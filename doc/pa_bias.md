# pa_bias: the cascode bias

`pa_bias` makes VCAS, the common gate of the two `sg13_hv_nmos` cascodes of `pa_switch`. It is drawn by
`CascodeBias`. An `rppd` current out of VDDH flows through a peaking resistor into a stack of three
`sg13_hv_nmos`, so VCAS follows threshold voltages and not VDDH. VCAS is decoupled to VSS by six `cap_cmim`
drawn over a thick-oxide gate capacitor of long fingers. The cell holds 45 device instances in its extracted
netlist (37 MOS fingers, 6 MIMs and 2 resistors), against 162 MOS fingers two steps before, because the transient
time of the block grows with every instance.

## At the 2.0 V target

The sizing moved the VCAS target from 1.76 V to 2.0 V (pa_core: the PA switching core, section Sizing), and
`python3 -m pa_core.bias_design` (target from `src/pa_core/sizing.toml`) sized the cell again. The sections after
this one describe the 1.76 V cell of the step before and were not rewritten; their method holds, their figures do
not.

| part | at 2.0 V |
| --- | --- |
| stack | `sg13_hv_nmos` 40/2, 40/2 and 40/0.7 um, 2 fingers each, own wells |
| R, Rp | 35 kohm (1 um by 18.22 um, 6 bends), 7.42 kohm (1 um by 13.59 um, 1 bend) |
| gate capacitor | 1 row of 31 fingers of 20 um by 10 um, 20 um of bare p-well above |
| MIM | 6 of 51.83 um by 96.41 um |
| decoupling | 72.0 pF |
| cell | 32,287 um2, 45 device instances |

At 2.0 V the DC error of the stack is up to 19.5 mV, and the decoupling search found no cell that held the
excursion within the 42 mV it used before: 65.2 pF gave 45.5 mV and 74.3 pF 42.2 mV. Its budget is now 43.5 mV,
the 0.05 V window less 6.5 mV for the ripple that extraction added at 1.76 V, and it took the 72.0 pF cell at
43.0 mV on the schematic.

| corner | VCAS at 2.97 V | at 3.3 V | at 3.63 V | bias current |
| --- | --- | --- | --- | --- |
| tt | 1.990 V | 2.008 V | 2.016 V | 23.2 to 38.2 uA |
| ss_hot | 1.981 V | 2.006 V | 2.020 V | 21.1 to 34.3 uA |
| ff_cold | 1.986 V | 1.998 V | 1.999 V | 26.1 to 43.3 uA |

The table is the DC bench on the extracted cell (`python3 -m pa_core.measure.bias dc` on the netlist of `signoff
extract signoff/pa_core.toml pa_bias`), which agrees with the schematic search to 0.3 mV. The ripple bench on the
extracted cell (`python3 -m pa_core.measure.bias ripple` with the schematic `pa_switch`) gave a worst excursion of
45.3 mV from 2.0 V (tt and ss_hot at 3.63 V) and 14.9 to 28.9 mV of ripple, inside the 0.05 V window. The cell
passes DRC, LVS, extraction and LEF in `signoff run signoff/pa_core.toml`. It is 2.4 times the area of the 1.76 V
cell, because the DC error takes more of the window at 2.0 V and the rest must come from capacitance.

## Circuit

R runs from VDDH to X1 and Rp from X1 to VCAS. M1 has its gate on X1, its drain on VCAS and its source on X2.
M2 (X2 to X3) and M3 (X3 to VSS) are diode connected. VCAS is then the sum of the three gate-source voltages
less I·Rp. A plain resistor into a diode stack moves VCAS by about 58 mV over the VDDH range, because the current
follows VDDH. Rp cancels that slope, and because R and Rp are the same material their ratio holds over the
resistor corners.

Each device sits in its own isolated p-well tied to its own source, so M1's drain is 0.51 V above its bulk rather
than 1.78 V. The p-wells of M1 (X2) and M2 (X3) have their NWell and nBuLay rings on VDDH. The ring of M3's p-well,
which is at VSS, is on VDDD. Each nest and the resistors have their own substrate ptap ring, and one more ptap
ring on VSS encloses them all.

| part | value |
| --- | --- |
| R | rppd, w = 1 um, l = 18.19 um, b = 8, about 45 kohm |
| Rp | rppd, w = 1 um, l = 11.75 um, b = 1, about 6.47 kohm |
| M1, M2 | sg13_hv_nmos, 80 um / 1 um, 4 fingers |
| M3 | sg13_hv_nmos, 100 um / 0.45 um, 5 fingers |
| gate capacitor | sg13_hv_nmos, gate on VCAS, drain, source and bulk on VSS, 1 row of 26 fingers of 20 um / 10 um, 5,200 um2 of gate, 22.6 pF |
| MIM | 4 cap_cmim of 65.77 um by 76.41 um, 30.2 pF |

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
reads that file, so no size is typed twice. `--target` sets the VCAS target, 1.76 V by default, the value the
switch sizing moved it to. The sizing file of the switch does not hold a bias section yet, so the default is
typed in `bias_design` and in `BIAS_TARGET` of `pa_core.cells`, and the cell refuses a result file of another
target. The search
simulates a fixed grid of stacks (device type, width and length of the upper pair and of the lower device or
pair, shared or own wells, R of 35 to 45 kohm) in one deck per corner, at tt, ss_hot and ff_cold and VDDH of
2.97, 3.3 and 3.63 V. Stacks that leave the 21 to 48 uA current window or use more than 80 % of any SOA limit are
dropped. VCAS is X1 - I·Rp, and X1 and I hardly depend on Rp, so Rp is picked for each stack as the value with
the least worst error over the nine points. The best 24 are simulated again at their own Rp, and once more with
the folded resistors of the layout.

### Device instances

Magic extracts every finger, MIM and resistor as its own device, and one transient of the block takes about
0.37 s per device instance at T/128. The block is held to 400 instances, of which `pa_switch` has 260,
`pa_driver` 84 and the cascode well network 6, so `pa_bias` has a share of 50 (`INSTANCE_SHARE`). The search
takes 45 of them (`INSTANCES`), so the block keeps five in hand. The stack takes 13 MOS fingers
(`STACK_FINGERS`), the two resistors take two, and the MIMs and gate fingers share the rest.

The VCAS error follows the stack width, because only wide devices run in weak inversion at 20 to 50 uA, where
the slow-hot and fast-cold shifts cancel. With 10 um fingers, the W range of the model card (W = 0.30 to 10 um,
L = 0.45 to 10 um for `sg13_hv_nmos`), the best stack of 12 fingers left 47 mV of error, and 30 fingers were
needed for 8 mV. The stack fingers are therefore 20 um, the widest `MosArray` draws and twice the card's range.
The model follows a 20 um finger smoothly: at 30 uA and L = 0.7 um, one such finger sits within 3 mV of the same
width drawn as two 10 um fingers at all three corners (`python3 -m pytest tests/test_bias.py -k wide`). With
20 um fingers the best stacks of the grid gave, at the earlier target of 1.8 V:

| stack fingers | worst error (mV) | stack |
| --- | --- | --- |
| 6 | 47.2 | 40/1, 40/1, 40/1 um |
| 9 | 21.9 | 60/1, 60/1, 60/1 um |
| 13 | 11.5 | 100/1, 100/1, 60/0.45 um |
| 15 | 7.2 | 100/1, 100/1, 100/0.45 um |

This table comes from a one-off first pass over a smaller grid of own-well stacks, so it ranks finger counts
but is not the file's search. At 1.76 V the file's search found 80/1, 80/1 and 100/0.45 um with 13 fingers,
R = 45 kohm and Rp = 6.47 kohm, and 16.2 mV of worst error on its own deck. The stack was not searched again
with more fingers. Two more stack fingers would likely cut the error by a few mV, at the cost of two gate
fingers.

### Decoupling

The 1.84 GHz ripple alone would need far less. The start of the drive and the VPA ramp put about 1.3 pC on the
cascode gates within the first five cycles (measured on an ideal VCAS source). The stack removes that charge
through about 6 kohm, so VCAS still sits above its DC value in the last 20 cycles, and the decoupling sets the
cell area.

The gate capacitor is `sg13_hv_nmos` in its own isolated p-well at VSS. Its gate sees up to 1.78 V against drain,
source and bulk, inside the 3.0 V of the HV device, and `sg13_lv_nmos` is not used because 1.78 V is above its
1.6 V limit. An AC run at tt gave 4.35 fF/um2 of gate against 1.5 fF/um2 for `cap_cmim`. The instance count, not the
area, limits the gate fingers, so each finger is made as large as the library and the model card allow, 20 um
wide and 10 um long. It holds about 0.87 pF, five times a finger of the 132-finger cell, and every finger given
to the gate capacitor saves about 580 um2 of bare MIM.

Note that the channel of a 10 um gate settles slowly. A DC run at VGS = 1.8 V gave 5.5 kohm per square at tt
and 7.6 kohm at ss_hot, so the channel time constant R·C'·L²/12 is about 275 ps at ss_hot, one period of 2 f0.
The PSP model of the kit has no non-quasi-static channel, so the benches do not see this. With the channel
resistance added by hand as a series resistor of 317 ohm per finger, the worst ripple point of a trial cell
(ss_hot, 3.63 V, 28 pF) moved from 54.2 to 52.4 mV of excursion, so the slow channel does not hurt the
excursion, which is set by the charge of the first nanoseconds. That trial was a one-off run and is not repeated
by any command of the project.

The decoupling search (`python3 -m pa_core.bias_design --decap-only` resizes only the decoupling of the stack in
the file) takes fingers of 10 or 20 um by 10 um, 1 to 8 rows, and every finger count per row that keeps the
whole cell within the 45 instances, with the fewest MIMs that keep each MIM under 5,625 um2. For each it adds
bare p-well above the rows in steps of 5 um, up to a cell of 35,000 um2. Of the 3,923 cells of the grid for this
stack, 72 hold more capacitance than every smaller one. The excursion falls as the capacitance grows, so the
search bisects that front on the ripple bench and keeps the smallest cell whose worst excursion is below 42 mV.
It took seven ripple runs and 7.6 minutes in all (`python3 -m pa_core.bias_design --runs build/bias_design_new`):

| rows x fingers x width / length | space above (um) | MIM | total (pF) | cell (um2) | instances | worst excursion (mV) | ripple (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 2 x 13 x 20 / 10 um | 0 | 3 of 43.38 x 98.76 um | 41.9 | 14,388 | 44 | 48.0 | 27.7 |
| 2 x 13 x 20 / 10 um | 40 | 4 of 32.03 x 138.76 um | 49.3 | 20,146 | 45 | 43.3 | 22.8 |
| 2 x 13 x 20 / 10 um | 50 | 4 of 32.03 x 148.76 um | 51.3 | 21,585 | 45 | 42.3 | 21.8 |
| 1 x 26 x 20 / 10 um | 0 | 4 of 65.77 x 76.41 um | 52.8 | 21,644 | 45 | 41.5 | 21.1 |
| 1 x 26 x 20 / 10 um | 5 | 4 of 65.77 x 81.41 um | 54.8 | 23,038 | 45 | 40.7 | 20.2 |
| 1 x 25 x 20 / 10 um | 25 | 5 of 50.14 x 101.41 um | 59.9 | 27,551 | 45 | 38.5 | 18.1 |

The chosen cell holds 52.8 pF in 21,644 um2 with 45 instances, against 51.2 pF in 34,458 um2 with 27 instances
in the previous cell. The 26 long fingers hold 22.6 pF in their own nest, and the MIM row over the whole cell
holds the rest. The cell is 278.9 um wide and 77.6 um tall, because one row of 26 fingers was the smallest area.
Note that the search weighs area only. Two rows of 13 fingers with 50 um of bare p-well above make a squarer
cell of about the same area, which missed the 42 mV budget by 0.3 mV.

The worst excursion is at tt and 2.97 V, where the stack sits 15 mV above the target at DC and the start-up
charge adds to it. The cell needs about as much capacitance as the previous one, and still about 25 % more than
the 132-finger cell for the same excursion. The cause has not been looked into.

## Results

DC bench (`benches/bias_dc.sp`), on the schematic and on the netlist from `signoff extract
signoff/pa_core.toml pa_bias`, both run by `make bias-bench` against the target of 1.76 V:

| corner | VDDH (V) | VCAS schematic (V) | I schematic (uA) | VCAS extracted (V) | I extracted (uA) |
| --- | --- | --- | --- | --- | --- |
| tt | 2.97 | 1.775 | 23.4 | 1.775 | 23.3 |
| tt | 3.30 | 1.774 | 29.8 | 1.774 | 29.8 |
| tt | 3.63 | 1.766 | 36.4 | 1.767 | 36.4 |
| ss_hot | 2.97 | 1.773 | 21.0 | 1.773 | 21.0 |
| ss_hot | 3.30 | 1.776 | 26.8 | 1.776 | 26.7 |
| ss_hot | 3.63 | 1.773 | 32.6 | 1.773 | 32.6 |
| ff_cold | 2.97 | 1.763 | 26.5 | 1.763 | 26.4 |
| ff_cold | 3.30 | 1.756 | 33.8 | 1.757 | 33.8 |
| ff_cold | 3.63 | 1.744 | 41.3 | 1.745 | 41.2 |

VCAS holds 1.744 to 1.776 V over the nine points, so the worst error is 16.1 mV on the schematic and 16.4 mV
extracted. The bias power is at most 0.15 mW (41.3 uA at 3.63 V).

Largest terminal voltages over the nine points (schematic and extracted agree within 1 mV):

| device | VGS, VGD, VGB | VDS | VDB, VSB |
| --- | --- | --- | --- |
| M1 | 0.69 V of 3.0 V | 0.51 V of 3.0 V | 0.51 V of 1.6 V |
| M2 | 0.69 V of 3.0 V | 0.69 V of 3.0 V | 0.69 V of 1.6 V |
| M3 | 0.65 V of 3.0 V | 0.65 V of 3.0 V | 0.65 V of 1.6 V |
| gate capacitor | 1.78 V of 3.0 V | 0 V of 3.0 V | 0 V of 1.6 V |

Ripple bench (`benches/bias_ripple.sp`, also in `make bias-bench`): the `pa_switch` schematic with the ideal
drive and off-die tank of the switch transient, VPA ramped over 10 cycles, 60 cycles, VCAS from `pa_bias`.
Figures are over the last 20 cycles, and the excursion is the largest distance of VCAS from 1.76 V.

| corner | VDDH (V) | peak-to-peak, schematic bias (mV) | excursion, schematic bias (mV) | peak-to-peak, extracted bias (mV) | excursion, extracted bias (mV) |
| --- | --- | --- | --- | --- | --- |
| tt | 2.97 | 15.9 | 41.5 | 23.2 | 43.6 |
| tt | 3.63 | 15.9 | 31.9 | 23.3 | 34.2 |
| ss_hot | 2.97 | 11.3 | 36.2 | 18.1 | 37.6 |
| ss_hot | 3.63 | 11.4 | 36.4 | 18.2 | 38.0 |
| ff_cold | 2.97 | 21.1 | 32.1 | 29.0 | 35.0 |
| ff_cold | 3.63 | 20.9 | 12.5 | 28.8 | 15.7 |

The worst excursion is 41.5 mV with the schematic bias and 43.6 mV with the extracted bias, 6.4 mV inside the
50 mV window. VCAS then stays within 1.716 to 1.804 V. The extracted bias adds about 7 mV of peak-to-peak
ripple, more than the previous cell did (2 to 3 mV), because the one long gate row and its bus are 279 um wide.
The extracted netlist holds 39 `sg13_hv_nmos`, 4 `cap_cmim` and 2 `rppd` instances, 45 in all, beside 251
wiring resistors and 91 wiring capacitors.

## Layout

The three device nests and the resistor ring sit in a row at the bottom, with one Metal4 track per net above
them. Every net leaves its nest on Metal3 across the rings. The gate capacitor lies above the tracks in one nest:
a ptap ring and a stripe above each row on VSS, its NWell and nBuLay ring on VDDD, and a substrate ptap ring.
The nest holds one row of 26 fingers and is as wide as the row, with no bare p-well above it. Its ring on VDDD reaches the VDDD track at the left end, clear of the exits of the stack.

- Every source and drain line of the gate capacitor is stacked from Metal1 to Metal4 and has a column of Via4
  to the Metal5 plate, so VSS reaches each finger straight from the plate.
- Each row has a Metal2 to Metal4 gate bus, 1.6 um high, from one side of the nest to the other. At both sides
  a via wall 2.4 um wide runs from Metal4 to TopMetal2 over the ring band, and the left wall meets the VCAS track.
- The Metal5 plate covers the whole cell on VSS, except for 0.65 um around the walls. The four MIMs stand on it
  over the gate nest, the tracks and the stack.
- TopMetal2 runs in bands of 20 um across the cell (Slt.c), joined by the walls and by strips of TopVia2 on
  every top plate.
- The VCAS pin is on the TopMetal2 of the left wall, and the VSS pin is on the Metal5 plate at the left edge.

The cell measures 278.88 um by 77.61 um (21,644 um2), against 186.3 um by 184.96 um (34,458 um2) for the
previous cell and 115.16 um by 116.72 um (13,441 um2) with the 132-finger gate capacitor.

`signoff run signoff/pa_core.toml --only drc,lvs,pex,lef,rebuilt` passes for `pa_bias`, `pa_switch` and
`pa_driver`: no DRC violation, LVS matched, the rc extraction done, the LEF of 4 pins committed and rebuilt.
`signoff run signoff/primitives.toml` passes DRC, LVS, extraction and LEF for `cascodebias_min` and
`cascodebias_typ`. Its run stays open only on the LVS rows of the cells without a device, which are listed. The
`guard` check passes on the GDS (`tests/test_bias.py`). The resistance from the pins to the plates has not been
solved again for this cell.

## Corner crossings

The figures of this section are those of the earlier 30-finger stack and its 40.6 pF cell, and have not been
run again for the present cell.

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
moves by about two thresholds' worth, and the LV row of the switch is at risk at ss_cold. The block's own bench
has not been run at the crossings, and that stays open as `study:corner_crossings`.

## Open points

- The cell is 21,644 um2, and with `pa_switch` and `pa_driver` the cells add up to 30,987 um2 before assembly,
  inside the 35,000 um2 budget of `pa_core` with about 4,000 um2 left for rings and routing. The instance count
  still trades against area: every gate finger given back costs about 580 um2 of MIM. A faster decay of the
  start-up charge (a lower output resistance of the bias, or a slower start of the drive) would cut both.
- The cell is 3.6 times wider than tall. Its place in the block has not been planned.
- The stack was not searched with more than 13 fingers. Its DC error of 16 mV is now the largest part of the
  worst excursion.
- This cell needs about 25 % more capacitance than the 132-finger cell for the same excursion, and the reason
  has not been found.
- The stack and gate fingers are 20 um wide, twice the W range of the model card.
- The ripple bench runs on the `pa_switch` schematic. Its wiring on the extracted block will change the ripple.
- The PSP model has no non-quasi-static channel, so the 275 ps of the 10 um gate channel is a hand figure, and
  the one run with the channel resistance added by hand is not part of any bench.
