# pa_core assembled transient: extracted driver, switch with cascode wells, and bias

This is a design check of the whole block before `pa_core` is drawn as one cell. The extracted `pa_driver` drives the extracted `pa_switch`, and the extracted `pa_bias` makes VCAS from VDDH. The drawn switch still has its cascodes in the p-well at VSS, so the run folder holds a copy of the extracted switch in which each cascode bulk is moved to an isolated well of its side, with the well network of the chosen design added in the deck. It is not the signed-off `tran` bench and gives no sign-off figure. Every figure below is taken from the extracted netlists, apart from the well network, which is a schematic addition.

## Testbench

The deck is `benches/assembled_tran.sp`, and `python3 -m pa_core.measure.assembled` writes it into a run folder at one corner, runs ngspice 45 on one thread and prints the figures as `name = value` lines.

| part | in the deck |
| --- | --- |
| drive | INP and INN, rail-to-rail antiphase squares on VDDD at 1.84 GHz with 50 ps edges |
| driver | extracted `pa_driver`, both chains, VDDD through a zero-volt source that reads its current |
| switch | extracted `pa_switch`, every `sg13_hv_nmos` bulk rewritten to WELLP or WELLN |
| bias | extracted `pa_bias` from VDDH, its VCAS tied to the switch's VCAS port |
| coupling, per side | `cap_cmim` from the output to the well, 27.69 um square (1.15 pF at 1.5 fF/um2) |
| well resistors, per side | `rppd` 2 um by 5 um from the well to the switch node (0.68 kohm at res_typ), 2 um by 14.82 um from the well to VSS (1.95 kohm) |
| well junction, per side | the kit's `isolbox`, 16 um by 62 um, from the well to its ring on VDDH |
| tank and load | 6 nH from VPA into each output with a series resistor for Q = 30, no capacitor, 200 ohm across the outputs |
| supplies | VDDD, VDDH and VPA of the corner, VPA ramped from 0 V to 1.2 V over the first 10 cycles |

The coupling, resistors, tank and well junction are read from the `[well]` and `[tank]` sections of the sizing file given by `--point` (by default `src/pa_core/sizing.toml`), and VCAS comes from `pa_bias` at its target of 2.0 V. The run covers 60 cycles with a maximum step of T/128. The corners are tt, ss_hot and ff_cold of the locked limits, with their MOS, resistor, capacitor and diode sections, temperature, VDDD and VDDH.

The side of each cascode is found from the wiring, not from node names. The wiring resistors of the extracted switch are joined into nets, and a cascode belongs to the output whose net holds exactly one of its two channel nodes. A cascode that reaches neither output, or both, stops the run. In the present layout each side has 40 cascode fingers on two switch-node nets of 20 fingers each. The upper well resistor is connected to one node of one of these nets, the one with the most cascodes and then the lowest node name, because the point has one resistor per side.

The figures are computed as follows:

- Output power is the fundamental of V(OUTP) − V(OUTN) into 200 ohm, from an FFT of the last 20 cycles resampled on 256 points per cycle. Drain efficiency divides it by the mean VPA power, and total efficiency by the mean power of VPA, VDDD and VDDH together. The drive sources on INP and INN are not counted.
- The gate crossing is the voltage of GP at each crossing of GP and GN over the last 20 cycles, in percent of VDDD away from mid-rail. The worst is the lowest crossing if one lies below mid-rail and the highest otherwise, and the least is the lowest.
- Each voltage row is the largest value over the whole transient, taken at the device's own extracted terminal nodes, for every device of the three cells. The LV row is the largest of |VGS|, |VGD|, |VGB|, |VDS|, |VDB| and |VSB|, the HV terminal row the largest of |VGS|, |VGD|, |VGB| and |VDS|, and the HV bulk row the largest of |VDB| and |VSB|. The junction row is the largest forward voltage of a source or drain over its bulk (n+ over a p-well, p+ over an NWell), and the isolation row that of each cascode well over VDDH.
- `settling_db` compares the fundamental of cycles 21 to 40 with that of cycles 41 to 60.
- The instance count flattens the deck and its included netlists. Kit devices (MOS, `rppd`, `cap_cmim`, `isolbox`) count as devices, and the R and C elements inside the cells as wiring.

## Results

`python3 -m pa_core.measure.assembled --corner <corner> --point src/pa_core/sizing.toml --run
build/benches/assembled_<corner> --driver build/extracted_final/pa_driver.spice --switch
build/extracted_final/pa_switch.spice --bias build/extracted_final/pa_bias.spice`, with the netlists of `signoff
extract signoff/pa_core.toml pa_switch pa_driver pa_bias` copied to `build/extracted_final` (SHA-256 prefixes
`b9a1323e2d75` for the bias, `03bd82421ca9` for the driver and `293aad8f21c6` for the switch), gave:

| figure | tt | ss_hot | ff_cold | limit |
| --- | --- | --- | --- | --- |
| output power | 13.45 dBm | 12.41 dBm | 14.02 dBm | 11 dBm or more |
| drain efficiency | 57.5 % | 53.1 % | 60.5 % | 45 % or more |
| total efficiency | 42.5 % | 40.6 % | 43.0 % | 35 % or more |
| VPA power | 38.49 mW | 32.84 mW | 41.69 mW | |
| driver power (VDDD) | 13.57 mW | 10.06 mW | 16.83 mW | |
| VDDH power | 0.098 mW | 0.062 mW | 0.154 mW | |
| gate crossing, worst | +2.32 % | +2.84 % | +0.70 % | within 5 % (stretch) |
| gate crossing, least | +2.16 % | +2.73 % | +0.53 % | not below 0 |
| VCAS over the last 20 cycles | 2.012 to 2.036 V | 1.995 to 2.004 V | 1.992 to 2.032 V | |
| LV peak, switch | 1.484 V (VGD) | 1.364 V (VDS) | 1.545 V (VDS) | 1.6 V |
| LV peak, driver | 1.254 V (VGB) | 1.144 V (VGB) | 1.364 V (VGB) | 1.6 V |
| HV terminal peak, cascode | 2.361 V (VGB) | 2.274 V (VGB) | 2.364 V (VGB) | 3.0 V |
| HV terminal peak, bias | 2.033 V (VGS) | 2.003 V (VGS) | 2.027 V (VGS) | 3.0 V |
| HV bulk peak, cascode | 1.389 V (VSB) | 1.243 V (VSB) | 1.494 V (VSB) | 1.6 V |
| HV bulk peak, bias | 0.769 V (VDB) | 0.737 V (VDB) | 0.792 V (VDB) | 1.6 V |
| junction forward, cascode | 0.368 V, cycle 10.2 | 0.310 V, cycle 10.4 | 0.410 V, cycle 10.6 | 0.5 V |
| junction forward, driver | 0.055 V | 0.065 V | 0.044 V | 0.5 V |
| isolation forward, cascode wells | 0 V | 0 V | 0 V | 0.1 V |
| settling, cycles 41 to 60 against 21 to 40 | −0.0001 dB | −0.0002 dB | −0.0001 dB | |
| ngspice wall time, one thread | 107 s | 103 s | 102 s | |

Every corner has the same deck size: 385 devices (240 MOS fingers of the switch, 96 of the driver, 45 devices of
`pa_bias`, and the coupling MIMs and `rppd` of the two well networks with their `isolbox`), 4,214 wiring resistors
and 365 wiring capacitors, 4,964 instances with the 5 tank and load elements and the 6 sources.

Every voltage row holds its limit and its design bound at the three corners (0.45 V of junction, 1.58 V of LV and
HV bulk peak). The least margins are at ff_cold: 0.035 V on the switch's peak, 0.040 V on the junction and 0.086 V
on the cascode's bulk. `pa_bias` holds VCAS 0.036 V above its target at tt, inside the window of 1.89 V to 2.09 V.
The driver draws 13.57 mW at tt, over the 12 mW of the plan's budget.

The first run of this bench, at the point of the second review (0.56 kohm replaced by a 12.08 um `rppd` to the
switch node, VCAS near 1.8 V from the 1.80 V `pa_bias`, the switch with 50 cascode fingers of 10 um and the driver
of 264 instances), read 1.663 V of cascode drain-to-bulk voltage at ff_cold. That figure led to the corrected well
deck and the new point (HV bulk gap between the well deck and the assembled transient).

## Observations

- The cascode's bulk peak is now a source-to-bulk voltage late in the run (cycle 59 to 60), where before it was
  the drain-to-bulk voltage. The junction still peaks at the end of the VPA ramp (cycles 10.2 to 10.6).
- Total efficiency is 40.6 % at ss_hot, 0.6 points over the 40 % budget of the plan.
- One transient takes about 105 s for 385 devices (0.27 s per device), inside the 150 s and 400 devices of the
  budget.

## Not run

- The second power computation (ngspice `fourier` and the power integrals of every element), so no agreement rows.
- The SOA messages of the models (`SWSOA`), corner crossings, mismatch, the VPA sweep and the stop and restart case.
- A linear capacitor in place of the `isolbox`. The well junction here is the kit's `isolbox`.
- The isolated wells inside `pa_bias`. Its extracted netlist carries no well junction or ring, so no isolation row is given for it.
- Resistance inside the cascode wells, and the well network as drawn. Every cascode bulk of a side sits on one ideal node.
