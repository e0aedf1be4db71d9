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
| well resistors, per side | `rppd` 2 um by 12.08 um from the well to the switch node (1.60 kohm at res_typ), 2 um by 14.82 um from the well to VSS (1.95 kohm) |
| well junction, per side | the kit's `isolbox`, 16 um by 62 um, from the well to its ring on VDDH |
| tank and load | 6 nH from VPA into each output with a series resistor for Q = 30, no capacitor, 200 ohm across the outputs |
| supplies | VDDD, VDDH and VPA of the corner, VPA ramped from 0 V to 1.2 V over the first 10 cycles |

The coupling, resistors, tank and well junction are read from a design point file given by `--point` (the default is `tests/cases/assembled/point.toml`, the point found at the second review). The sizing will write the final values later. The run covers 60 cycles with a maximum step of T/128. The corners are tt, ss_hot and ff_cold of the locked limits, with their MOS, resistor, capacitor and diode sections, temperature, VDDD and VDDH.

The side of each cascode is found from the wiring, not from node names. The wiring resistors of the extracted switch are joined into nets, and a cascode belongs to the output whose net holds exactly one of its two channel nodes. A cascode that reaches neither output, or both, stops the run. In the present layout each side has 50 cascode fingers on two switch-node nets of 25 fingers each. The upper well resistor is connected to one node of one of these nets, the one with the most cascodes and then the lowest node name, because the point has one resistor per side.

The figures are computed as follows:

- Output power is the fundamental of V(OUTP) − V(OUTN) into 200 ohm, from an FFT of the last 20 cycles resampled on 256 points per cycle. Drain efficiency divides it by the mean VPA power, and total efficiency by the mean power of VPA, VDDD and VDDH together. The drive sources on INP and INN are not counted.
- The gate crossing is the voltage of GP at each crossing of GP and GN over the last 20 cycles, in percent of VDDD away from mid-rail. The worst is the lowest crossing if one lies below mid-rail and the highest otherwise, and the least is the lowest.
- Each voltage row is the largest value over the whole transient, taken at the device's own extracted terminal nodes, for every device of the three cells. The LV row is the largest of |VGS|, |VGD|, |VGB|, |VDS|, |VDB| and |VSB|, the HV terminal row the largest of |VGS|, |VGD|, |VGB| and |VDS|, and the HV bulk row the largest of |VDB| and |VSB|. The junction row is the largest forward voltage of a source or drain over its bulk (n+ over a p-well, p+ over an NWell), and the isolation row that of each cascode well over VDDH.
- `settling_db` compares the fundamental of cycles 21 to 40 with that of cycles 41 to 60.
- The instance count flattens the deck and its included netlists. Kit devices (MOS, `rppd`, `cap_cmim`, `isolbox`) count as devices, and the R and C elements inside the cells as wiring.

## Results

| figure | tt | ss_hot | ff_cold | limit |
| --- | --- | --- | --- | --- |
| output power | 13.32 dBm | 12.18 dBm | 13.97 dBm | 11 dBm or more |
| drain efficiency | 58.7 % | 52.3 % | 63.1 % | 45 % or more |
| total efficiency | 43.3 % | 40.1 % | 44.8 % | 35 % or more |
| VPA power | 36.57 mW | 31.63 mW | 39.52 mW | |
| driver power (VDDD) | 12.89 mW | 9.58 mW | 15.98 mW | |
| VDDH power | 0.096 mW | 0.065 mW | 0.153 mW | |
| gate crossing, worst | +2.20 % | +3.34 % | +0.56 % | within 5 % (stretch) |
| gate crossing, least | +2.05 % | +3.23 % | +0.40 % | not below 0 |
| VCAS over the last 20 cycles | 1.817 to 1.844 V | 1.814 to 1.826 V | 1.789 to 1.833 V | |
| LV peak, switch | 1.294 V (VGD) | 1.191 V (VDS) | 1.349 V (VDS) | 1.6 V |
| LV peak, driver | 1.249 V (VGB) | 1.139 V (VGB) | 1.360 V (VGB) | 1.6 V |
| HV terminal peak, cascode | 2.319 V (VGB) | 2.249 V (VGB) | 2.317 V (VGB) | 3.0 V |
| HV terminal peak, bias | 1.846 V (VGD) | 1.827 V (VGD) | 1.835 V (VGD) | 3.0 V |
| HV bulk peak, cascode | 1.550 V (VDB) | 1.405 V (VDB) | **1.663 V** (VDB) | 1.6 V |
| HV bulk peak, bias | 0.694 V (VSB) | 0.663 V (VSB) | 0.715 V (VSB) | 1.6 V |
| junction forward, cascode | 0.431 V, cycle 10.2 | 0.372 V, cycle 10.4 | 0.479 V, cycle 10.6 | 0.5 V |
| junction forward, driver | 0.050 V | 0.060 V | 0.040 V | 0.5 V |
| isolation forward, cascode wells | 0 V | 0 V | 0 V | 0.1 V |
| settling, cycles 41 to 60 against 21 to 40 | −0.002 dB | −0.003 dB | −0.001 dB | |
| ngspice wall time, one thread | 238 s | 232 s | 241 s | |

Every corner has the same deck size: 699 devices (686 MOS fingers, 5 resistors and capacitors of `pa_bias`, and the 8 elements of the two well networks), 5,667 wiring resistors and 377 wiring capacitors, or 6,743 instances. The bench adds 5 tank and load elements and 6 sources.

The runs were made from the top of the repository on the branch `assembled-tran`, with `PDK_ROOT=/opt/pdk`, `OMP_NUM_THREADS=1` and `PYTHONPATH=src`, after `make views` and `signoff extract signoff/pa_core.toml pa_driver pa_switch pa_bias`. The netlists had SHA-256 prefixes `47839cb2a4f3` (driver), `2845b7d12efa` (switch) and `4cd376f527f5` (bias).

| corner | command |
| --- | --- |
| tt | `python3 -m pa_core.measure.assembled --corner tt --run build/benches/assembled_tt --keep` |
| ss_hot | `python3 -m pa_core.measure.assembled --corner ss_hot --run build/benches/assembled_ss_hot --keep` |
| ff_cold | `python3 -m pa_core.measure.assembled --corner ff_cold --run build/benches/assembled_ff_cold --keep` |

`make assembled CORNER=NAME` runs the extraction and the same command without `--keep`. The tt and ff_cold runs ran together, and ss_hot ran alone, while other jobs shared the machine. An earlier run of tt and ss_hot with the same deck, before the cycle of each peak was printed, gave every figure to the printed digits, in 255 s and 243 s.

## Observations

- The cascode's drain-to-bulk voltage is over its 1.6 V limit at ff_cold (1.663 V). It is set in the steady state, not in the ramp. From the raw file of that run, the drains peak at 3.335 V and the wells at 1.674 V over cycles 40 to 60, against 3.089 V and 1.540 V at tt (1.550 V of VDB). The two sides agree to 0.3 mV.
- The junction forward voltage of the cascodes is below 0.5 V at every corner, but at ff_cold the margin is 0.021 V, short of the 0.05 V that the retune of the design point aims for (Architecture, Device voltage limits). It peaks at the end of the VPA ramp (cycles 10.2 to 10.6), as on the schematic.
- `pa_bias` holds VCAS at 1.79 to 1.84 V under the load of the switch, above the 1.76 V of the point found on the study deck. The point was searched with an ideal drive, an ideal VCAS and the switch's wiring alone, so the real driver, the bias and the higher VCAS all differ from that search. Which of them moves the HV bulk row was not separated.
- Power and efficiency meet their rows with room at every corner. Total efficiency is 40.1 % at ss_hot, at the budget of 40 %, and the driver draws 12.9 mW at tt, over its budget of 12 mW (Architecture, Budgets).
- The gates cross above mid-rail at every corner, 0.40 % at the least (ff_cold).
- One transient takes about 240 s for 699 devices (0.34 s per device), against the 150 s and 400 devices of the budget.

## Not run

- The second power computation (ngspice `fourier` and the power integrals of every element), so no agreement rows.
- The SOA messages of the models (`SWSOA`), corner crossings, mismatch, the VPA sweep and the stop and restart case.
- A linear capacitor in place of the `isolbox`. The well junction here is the kit's `isolbox`.
- The isolated wells inside `pa_bias`. Its extracted netlist carries no well junction or ring, so no isolation row is given for it.
- Resistance inside the cascode wells, and the well network as drawn. Every cascode bulk of a side sits on one ideal node.
