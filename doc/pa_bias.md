# pa_bias: the cascode bias

`pa_bias` makes VCAS, the common gate of the two `sg13_hv_nmos` cascodes of `pa_switch`. It is drawn by
`CascodeBias`. An `rppd` current out of VDDH flows through a peaking resistor into a stack of three
`sg13_hv_nmos`, so VCAS follows threshold voltages and not VDDH. VCAS is decoupled to VSS by six `cap_cmim`
drawn over a small thick-oxide gate capacitor. The cell holds 19 MOS instances in its extracted netlist, against
162 before, because the transient time of the block grows with every finger.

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
| R | rppd, w = 1 um, l = 18.2 um, b = 7, about 40 kohm |
| Rp | rppd, w = 1 um, l = 11.05 um, b = 1, about 6.11 kohm |
| M1, M2 | sg13_hv_nmos, 80 um / 0.7 um, 4 fingers |
| M3 | sg13_hv_nmos, 100 um / 1 um, 5 fingers |
| gate capacitor | sg13_hv_nmos, gate on VCAS, drain, source and bulk on VSS, 2 rows of 3 fingers of 20 um / 10 um, 1,200 um2 of gate, 5.2 pF |
| MIM | 6 cap_cmim of 27.75 um by 183.76 um, 46.0 pF |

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
reads that file, so no size is typed twice. `--target` sets the VCAS target (1.8 V by default). The search
simulates a fixed grid of stacks (device type, width and length of the upper pair and of the lower device or
pair, shared or own wells, R of 35 to 45 kohm) in one deck per corner, at tt, ss_hot and ff_cold and VDDH of
2.97, 3.3 and 3.63 V. Stacks that leave the 21 to 48 uA current window or use more than 80 % of any SOA limit are
dropped. VCAS is X1 - I·Rp, and X1 and I hardly depend on Rp, so Rp is picked for each stack as the value with
the least worst error over the nine points. The best 24 are simulated again at their own Rp, and once more with
the folded resistors of the layout.

### Device instances

Magic extracts every finger as its own device, and one transient of the block takes about 0.37 s per device
instance at T/128. The cell is therefore held to 20 MOS fingers (`MOS_FINGERS`), of which the stack may take
13 (`STACK_FINGERS`), and the finger counts of the file come from the search.

The VCAS error follows the stack width, because only wide devices run in weak inversion at 20 to 50 uA, where
the slow-hot and fast-cold shifts cancel. With 10 um fingers, the W range of the model card (W = 0.30 to 10 um,
L = 0.45 to 10 um for `sg13_hv_nmos`), the best stack of 12 fingers left 47 mV of error, and 30 fingers were
needed for 8 mV. The stack fingers are therefore 20 um, the widest `MosArray` draws and twice the card's range.
The model follows a 20 um finger smoothly: at 30 uA and L = 0.7 um, one such finger sits within 3 mV of the same
width drawn as two 10 um fingers at all three corners (`python3 -m pytest tests/test_bias.py -k wide`). With
20 um fingers the best stacks of the grid gave:

| stack fingers | worst error (mV) | stack |
| --- | --- | --- |
| 6 | 47.2 | 40/1, 40/1, 40/1 um |
| 9 | 21.9 | 60/1, 60/1, 60/1 um |
| 13 | 11.5 | 100/1, 100/1, 60/0.45 um |
| 15 | 7.2 | 100/1, 100/1, 100/0.45 um |

This table comes from a one-off first pass over a smaller grid of own-well stacks, so it ranks finger counts
but is not the file's search. The file's search, which adds lengths of 0.7 um, found 80/0.7, 80/0.7 and
100/1 um with 13 fingers and 10.3 mV, the error of the earlier 30-finger stack.

### Decoupling

The 1.84 GHz ripple alone would need far less. The start of the drive and the VPA ramp put about 1.3 pC on the
cascode gates within the first five cycles (measured on an ideal VCAS source). The stack removes that charge
through about 6 kohm, so VCAS still sits above its DC value in the last 20 cycles, and the decoupling sets the
cell area.

The gate capacitor is `sg13_hv_nmos` in its own isolated p-well at VSS. Its gate sees 1.8 V against drain,
source and bulk, inside the 3.0 V of the HV device, and `sg13_lv_nmos` is not used because 1.8 V is above its
1.6 V limit. An AC run at tt gave 4.35 fF/um2 of gate against 1.5 fF/um2 for `cap_cmim`. With only seven
fingers left by the stack, each finger is made as large as the library and the model card allow, 20 um wide and
10 um long, so it holds about 0.87 pF. The MIM row over the cell holds the rest.

Note that the channel of a 10 um gate settles slowly. A DC run at VGS = 1.8 V gave 5.5 kohm per square at tt
and 7.6 kohm at ss_hot, so the channel time constant R·C'·L²/12 is about 275 ps at ss_hot, one period of 2 f0.
The PSP model of the kit has no non-quasi-static channel, so the benches do not see this. With the channel
resistance added by hand as a series resistor of 317 ohm per finger, the worst ripple point of a trial cell
(ss_hot, 3.63 V, 28 pF) moved from 54.2 to 52.4 mV of excursion, so the slow channel does not hurt the
excursion, which is set by the charge of the first nanoseconds. That trial was a one-off run and is not repeated
by any command of the project.

The search (`python3 -m pa_core.bias_design --decap-only` resizes only the decoupling of the stack in the file)
takes 1 or 2 rows, fingers of 10 or 20 um and lengths of 5 or 10 um, with as many fingers as fit beside the
stack within the 20. For each it adds bare p-well above the rows in steps of 5 um (`gate_space`) and widens
the gate nest to about a square once the cell is taller than the stack row (`nest_width`), with the fewest MIM
columns that keep each MIM under 5,625 um2. It simulates the cells on the ripple bench in order of area and
keeps the first whose worst excursion is below 42 mV. Some of the run:

| rows x fingers x width / length | space above (um) | MIM | total (pF) | cell (um2) | worst excursion (mV) | ripple (mV) |
| --- | --- | --- | --- | --- | --- | --- |
| 1 x 6 x 20 / 10 um | 0 | 1 of 68.5 x 76.41 um | 13.1 | 6,077 | 102.6 | 90.2 |
| 1 x 6 x 20 / 10 um | 35 | 3 of 33.16 x 111.41 um | 21.9 | 12,759 | 74.3 | 51.3 |
| 2 x 3 x 20 / 10 um | 50 | 4 of 33.87 x 148.76 um | 35.5 | 22,689 | 53.5 | 30.1 |
| 1 x 6 x 20 / 10 um | 105 | 6 of 27.25 x 181.41 um | 49.8 | 33,472 | 42.5 | 20.8 |
| 2 x 3 x 20 / 10 um | 85 | 6 of 27.75 x 183.76 um | 51.2 | 34,458 | 41.7 | 20.2 |

The chosen cell holds 51.2 pF in 34,458 um2, against 40.6 pF in 13,441 um2 with the 132-finger gate
capacitor. This cell needs more capacitance than the earlier one for the same excursion (35.9 pF gave 43.2 mV
there and 35.5 pF gives 53.5 mV here). The worst point has moved to ff_cold at 2.97 V, where the DC error of the
new stack is +10.3 mV and adds to the charge. The cause of the larger ripple has not been looked into.

### Target of 1.76 V

`python3 -m pa_core.bias_design --target 1.76 --out build/bias_stack_176.toml` was run for its stack only (the
decoupling search was stopped), and its file is not committed. The best stack is 80/1, 80/1 and 100/0.45 um
(13 fingers), R = 45 kohm and Rp = 6.47 kohm, with 16.2 mV of worst error and 21.0 to 41.3 uA:

| corner | VCAS at 2.97 V | VCAS at 3.3 V | VCAS at 3.63 V |
| --- | --- | --- | --- |
| tt | 1.775 V | 1.774 V | 1.766 V |
| ss_hot | 1.773 V | 1.776 V | 1.773 V |
| ff_cold | 1.763 V | 1.756 V | 1.744 V |

## Results

DC bench (`benches/bias_dc.sp`), on the schematic and on the netlist from `signoff extract
signoff/pa_core.toml pa_bias`, both run by `make bias-bench`:

| corner | VDDH (V) | VCAS schematic (V) | I schematic (uA) | VCAS extracted (V) | I extracted (uA) |
| --- | --- | --- | --- | --- | --- |
| tt | 2.97 | 1.810 | 25.3 | 1.810 | 25.3 |
| tt | 3.30 | 1.808 | 32.6 | 1.808 | 32.5 |
| tt | 3.63 | 1.799 | 40.0 | 1.800 | 39.9 |
| ss_hot | 2.97 | 1.793 | 23.1 | 1.793 | 23.1 |
| ss_hot | 3.30 | 1.795 | 29.5 | 1.796 | 29.5 |
| ss_hot | 3.63 | 1.791 | 36.1 | 1.791 | 36.0 |
| ff_cold | 2.97 | 1.810 | 28.4 | 1.811 | 28.3 |
| ff_cold | 3.30 | 1.803 | 36.6 | 1.803 | 36.6 |
| ff_cold | 3.63 | 1.790 | 45.0 | 1.790 | 44.9 |

The worst error is 10.3 mV on the schematic and 10.6 mV extracted. The bias power is at most 0.16 mW
(45.0 uA at 3.63 V).

Largest terminal voltages over the nine points (schematic and extracted agree within 1 mV):

| device | VGS, VGD, VGB | VDS | VDB, VSB |
| --- | --- | --- | --- |
| M1 | 0.68 V of 3.0 V | 0.50 V of 3.0 V | 0.50 V of 1.6 V |
| M2 | 0.68 V of 3.0 V | 0.68 V of 3.0 V | 0.68 V of 1.6 V |
| M3 | 0.68 V of 3.0 V | 0.68 V of 3.0 V | 0.68 V of 1.6 V |
| gate capacitor | 1.81 V of 3.0 V | 0 V of 3.0 V | 0 V of 1.6 V |

Ripple bench (`benches/bias_ripple.sp`, also in `make bias-bench`): the `pa_switch` schematic with the ideal
drive and off-die tank of the switch transient, VPA ramped over 10 cycles, 60 cycles, VCAS from `pa_bias`.
Figures are over the last 20 cycles.

| corner | VDDH (V) | peak-to-peak, schematic bias (mV) | excursion, schematic bias (mV) | peak-to-peak, extracted bias (mV) | excursion, extracted bias (mV) |
| --- | --- | --- | --- | --- | --- |
| tt | 2.97 | 14.7 | 37.2 | 17.5 | 37.5 |
| tt | 3.63 | 14.8 | 25.5 | 17.6 | 26.1 |
| ss_hot | 2.97 | 10.1 | 16.0 | 13.7 | 16.2 |
| ss_hot | 3.63 | 10.2 | 13.7 | 13.8 | 14.2 |
| ff_cold | 2.97 | 20.2 | 41.7 | 22.2 | 42.0 |
| ff_cold | 3.63 | 20.1 | 20.1 | 22.1 | 20.8 |

The worst excursion is 41.7 mV with the schematic bias and 42.0 mV with the extracted bias, 8.0 mV inside the
50 mV window. The extracted netlist holds 19 `sg13_hv_nmos`, 6 `cap_cmim` and 2 `rppd` instances beside 439
wiring resistors and 91 wiring capacitors.

## Layout

The three device nests and the resistor ring sit in a row at the bottom, with one Metal4 track per net above
them. Every net leaves its nest on Metal3 across the rings. The gate capacitor lies above the tracks in one nest:
a ptap ring and a stripe above each row on VSS, its NWell and nBuLay ring on VDDD, and a substrate ptap ring.
The nest is 180 um wide and reaches 85 um of bare p-well above the rows, so that the MIM row over it is large
enough. Its ring on VDDD reaches the VDDD track at the left end, clear of the exits of the stack.

- Every source and drain line of the gate capacitor is stacked from Metal1 to Metal4 and has a column of Via4
  to the Metal5 plate, so VSS reaches each finger straight from the plate.
- Each row has a Metal2 to Metal4 gate bus, 1.6 um high, from one side of the nest to the other. At both sides
  a via wall 2.4 um wide runs from Metal4 to TopMetal2 over the ring band, and the left wall meets the VCAS track.
- The Metal5 plate covers the whole cell on VSS, except for 0.65 um around the walls. The six MIMs stand on it
  over the gate nest, the tracks and the stack.
- TopMetal2 runs in bands of 20 um across the cell (Slt.c), joined by the walls and by strips of TopVia2 on
  every top plate.
- The VCAS pin is on the TopMetal2 of the left wall, and the VSS pin is on the Metal5 plate at the left edge.

The cell measures 186.3 um by 184.96 um (34,458 um2), against 115.16 um by 116.72 um (13,441 um2) with the
132-finger gate capacitor.

`signoff run signoff/pa_core.toml --only drc,lvs,pex,lef,rebuilt` passes for `pa_bias`, `pa_switch` and
`pa_driver`: no DRC violation, LVS matched, the rc extraction done, the LEF of 4 pins committed and rebuilt. The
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
moves by about two thresholds' worth, and the LV row of the switch is at risk at ss_cold. This is listed as
`miss:bias_vcas_at_crossings` until the block's own bench has been run at the crossings.

## Open points

- The cell is 34,458 um2, and with `pa_switch` and `pa_driver` the cells add up to 43,801 um2 before assembly,
  above the 35,000 um2 budget of `pa_core` and close to the 50,000 um2 limit. The instance count now trades
  against area: every gate finger given back holds about 0.87 pF, about 580 um2 of MIM. A faster decay of the
  start-up charge (a lower output resistance of the bias, or a slower start of the drive) would cut both.
- This cell needs about 25 % more capacitance than the 132-finger cell for the same excursion, and the reason
  has not been found.
- The stack and gate fingers are 20 um wide, twice the W range of the model card.
- The ripple bench runs on the `pa_switch` schematic. Its wiring on the extracted block will change the ripple.
- The PSP model has no non-quasi-static channel, so the 275 ps of the 10 um gate channel is a hand figure, and
  the one run with the channel resistance added by hand is not part of any bench.
