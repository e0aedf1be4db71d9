# pa_bias: the cascode bias

`pa_bias` makes VCAS, the common gate of the two `sg13_hv_nmos` cascodes of `pa_switch`. It is drawn by
`CascodeBias`. An `rppd` current out of VDDH flows through a peaking resistor into a stack of three
`sg13_hv_nmos`, so VCAS follows threshold voltages and not VDDH, and five `cap_cmim` decouple VCAS to VSS.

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
| decoupling | 5 cap_cmim of 73 um by 73 um, 40.0 pF |

## Ports

| port | direction | layer | description |
| --- | --- | --- | --- |
| VCAS | output | TopMetal2, left edge | cascode gate bias, the MIM top plates |
| VDDH | supply | Metal4, left edge | bias current, and the isolation rings of the X2 and X3 p-wells |
| VDDD | supply | Metal4, left edge | isolation ring of the VSS p-well only |
| VSS | ground | Metal4, left edge | M3 source, p-well and substrate taps, MIM bottom plates |

VDDD is a port beyond the VCAS, VDDH and VSS of the plan. The guard rule ties the ring of a p-well at VSS to
VDDD, and M3's p-well is at VSS, so the cell needs it. It carries no DC current. X1, X2 and X3 are labelled on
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

The decoupling is sized on the ripple bench, by the smallest number of 8 pF units that keeps the worst VCAS
excursion below 42 mV. Three units gave 58.6 mV, four 47.3 mV and five 40.0 mV.

The 1.84 GHz ripple alone would need far less. The start of the drive and the VPA ramp put about 1.3 pC on the
cascode gates within the first five cycles (measured on an ideal VCAS source). The stack removes that charge
through about 5 kohm, so with 40 pF VCAS still sits 20 to 30 mV above its DC value in the last 20 cycles. The
decoupling therefore sets the cell area.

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

The worst error is 10.2 mV on the schematic and 10.7 mV extracted. The bias power is at most 0.16 mW
(42.9 uA at 3.63 V).

Largest terminal voltages over the nine points (schematic and extracted agree within 2 mV):

| device | VGS, VGD, VGB | VDS | VDB, VSB |
| --- | --- | --- | --- |
| M1 | 0.70 V of 3.0 V | 0.53 V of 3.0 V | 0.53 V of 1.6 V |
| M2 | 0.70 V of 3.0 V | 0.70 V of 3.0 V | 0.70 V of 1.6 V |
| M3 | 0.65 V of 3.0 V | 0.65 V of 3.0 V | 0.65 V of 1.6 V |

Ripple bench (`benches/bias_ripple.sp`, `python3 -m pa_core.measure.bias ripple NETLIST --switch
PA_SWITCH_NETLIST --run FOLDER`): the `pa_switch` schematic with the ideal drive and off-die tank of the switch
transient, VPA ramped over 10 cycles, 60 cycles, VCAS from `pa_bias`. Figures are over the last 20 cycles.

| corner | VDDH (V) | peak-to-peak, schematic bias (mV) | excursion, schematic bias (mV) | peak-to-peak, extracted bias (mV) | excursion, extracted bias (mV) |
| --- | --- | --- | --- | --- | --- |
| tt | 2.97 | 17.9 | 31.7 | 54.9 | 37.1 |
| tt | 3.63 | 18.3 | 40.0 | 55.5 | 45.8 |
| ss_hot | 2.97 | 12.3 | 20.6 | 44.3 | 25.3 |
| ss_hot | 3.63 | 12.8 | 39.0 | 45.1 | 44.1 |
| ff_cold | 2.97 | 24.5 | 30.9 | 65.4 | 36.6 |
| ff_cold | 3.63 | 24.9 | 28.8 | 65.7 | 34.9 |

With the extracted bias the ripple at the VCAS pin is larger, because the pin reaches the plates through the
TopMetal2 strap and its via towers, but the excursion stays inside the 50 mV window by 4.2 mV.

## Layout

The three device nests and the resistor ring sit in a row, with one Metal4 track per net above them. Every net
leaves its nest on Metal3 across the rings. The five MIMs form a row over the circuit, their Metal5 plates merged
on VSS and their top plates joined on TopMetal2. The cell measures 384.6 um by 74.7 um (28,730 um2), almost
all of it MIM.

`signoff run signoff/pa_core.toml --only drc,lvs,pex,lef` passes for `pa_bias`: no DRC violation, 10 devices
and 4 ports match in LVS, 467 fF and 187 resistors of wiring in the rc extraction, and a LEF of 4 pins. The
`guard` check passes on the GDS.

## Open points

- The cell is 28,730 um2 against 35,000 um2 for the whole of `pa_core`. A smaller decoupling needs a lower
  output resistance of the bias or a slower start of the drive, which is a change of the plan.
- The ripple bench runs on the `pa_switch` schematic. Its wiring on the extracted block will change the ripple.
