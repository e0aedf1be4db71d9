# pa_core cascode bulk study

`pa_core` switches each side of the current-mode class D output with a thin-oxide `sg13_lv_nmos` (L = 0.13 um, 800 um) under a thick-oxide `sg13_hv_nmos` cascode (L = 0.45 um, 500 um) whose gate sits at VCAS = 1.8 V. The cascode drains are OUTP and OUTN. The drain of an ideal current-mode class D stage rises to π·VPA, which is 3.8 V at VPA = 1.2 V. The PSP model cards limit the drain-to-bulk and source-to-bulk voltage of `sg13_hv_nmos` to 1.6 V (specification row `hv_bulk_peak_voltage`), so a cascode with its bulk at VSS fails that row by a wide margin. We ran the baseline and two families of stacked switches on the schematic at three corners to decide whether a stacked switch is worth laying out.

## Testbench

Every deck is a flat ngspice deck with the kit PSP models and an ideal drive.

- Gates driven in antiphase by a 0 to VDD square wave at 1.84 GHz with 25 ps edges.
- Off-die tank of two inductors of L/2 from VPA to OUTP and OUTN, C across the outputs and 200 Ω across the outputs. Each L and C has a series resistor for Q = 30 at 1.84 GHz.
- VPA ramped from 0 to 1.2 V over the first 10 cycles, 60 cycles in total, maximum step T/256.
- Output power is the fundamental of V(OUTP) − V(OUTN) into 200 Ω, taken from an FFT of the last 20 cycles resampled on 256 points per cycle. Drain efficiency is this power over the mean VPA power in the same window.
- Device voltages are taken at the subcircuit terminals over the whole transient. The HV bulk figure is the largest |VDB| or |VSB| of any HV device, the HV terminal figure is the largest of |VGS|, |VGD|, |VGB| and |VDS|, and the LV figure is the largest of all six for the switch.
- The isolation figure is the largest excess of any isolated p-well over its ring at VDDH, clipped at zero.

Every p-well that is not at VSS is modeled with the kit `isolbox` (well to NWell ring at VDDH, ring to substrate at VSS). The box is 16 um × 62 um, a layout estimate for 50 fingers of 10 um. Its well capacitance loads the internal nodes of the stack.

| Corner | MOS | Drive VDD | Temperature | R and C | VDDH |
| --- | --- | --- | --- | --- | --- |
| tt | tt | 1.20 V | 27 °C | typ | 3.30 V |
| ss_hot | ss | 1.08 V | 85 °C | wcs | 2.97 V |
| ff_cold | ff | 1.32 V | −40 °C | bcs | 3.63 V |

VPA is 1.2 V and VCAS is 1.8 V at every corner.

## Attempts and sizes

| Deck | Per side, bottom to top | Gate bias | Tank (L total, C) |
| --- | --- | --- | --- |
| `a1_bulk_vss.cir` | LV 800 um, HV 500 um with bulk at VSS | VCAS 1.8 V | 18 nH, 0.2 pF |
| `a2_split_wells.cir` | LV 800 um, HV 500 um, HV 500 um, each HV in its own well tied to its source | VCAS 1.8 V, upper gate static at 2.8 V | 8 nH, none |
| `a3_stacked2.cir` | LV 800 um, HV 500 um, HV 500 um, wells as above | VCAS 1.8 V, upper gate 2.8 V through a 6.8 kΩ `rhigh`, 0.1 pF MIM to the drain | 10 nH, none |
| `a3_stacked3.cir` | LV 800 um, three HV 500 um, wells as above | VCAS 1.8 V, upper gates 2.4 V and 2.9 V through 6.8 kΩ, 0.1 pF and 0.2 pF MIM to the drain, 1 pF MIM to ground | 6 nH, none |

All HV devices use fingers of 10 um and the LV switch uses 80 fingers of 10 um. Coupling and shunt capacitors are the kit `cap_cmim`, so they follow the capacitor corner.

The choices came from a sweep at ss_hot, because the power and efficiency targets apply there (`tuning.csv`, made by `study/hv_bulk/run_study.py --tune`, 31 runs). We kept the value with the best efficiency that still met the HV bulk row at ss_hot where one existed.

- The baseline tank was kept. Other L and C pairs changed efficiency by less than half a point.
- The stacks carry two to three times the drain capacitance of the baseline, so the tank was retuned. L was swept from 6 nH to 12 nH with the output capacitor left out.
- A static upper gate of 2.9 V left 0.01 V of VGS margin at ss_hot, because the middle node rings slightly below ground at turn-on, and did not lower the HV bulk figure. We set 2.8 V.
- Narrower HV devices (300 um) lost 1 dB to 2.4 dB of output and did not improve on the best efficiency. Wider ones (1000 um) dropped efficiency to 16 %. VCAS of 1.9 V gained 0.2 dB and no efficiency.
- In the two-HV stacked deck a 0.5 pF shunt capacitor to ground with 0.3 pF of coupling gave 31.6 % to 33.4 %, against 35.3 % with the gate coupled to the drain only.

## Results

Made by `study/hv_bulk/run_study.py` (`results.csv`, run names in the last column). Voltages are peaks over the whole transient. The drain peak is the largest output node voltage over the last 20 cycles.

| Deck | Corner | Pout (dBm) | Drain eff. (%) | Drain peak (V) | HV bulk (V) | HV terminal (V) | LV (V) | Isolation (V) | Verdict | Run |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| a1_bulk_vss | tt | 13.2 | 58.5 | 3.15 | 3.16 | 2.07 | 1.26 | 0.00 | fails hv_bulk | a1_tt |
| a1_bulk_vss | ss_hot | 12.5 | 55.1 | 2.97 | 2.98 | 2.03 | 1.19 | 0.00 | fails hv_bulk | a1_ss_hot |
| a1_bulk_vss | ff_cold | 13.7 | 60.6 | 3.30 | 3.32 | 2.16 | 1.33 | 0.00 | fails hv_bulk | a1_ff_cold |
| a2_split_wells | tt | 11.2 | 27.5 | 2.77 | 1.66 | 2.90 | 1.30 | 0.00 | fails hv_bulk, eff | a2_tt |
| a2_split_wells | ss_hot | 10.0 | 23.9 | 2.42 | 1.59 | 2.89 | 1.23 | 0.00 | fails pout, eff | a2_ss_hot |
| a2_split_wells | ff_cold | 12.1 | 30.6 | 3.09 | 1.70 | 2.92 | 1.39 | 0.00 | fails hv_bulk, eff | a2_ff_cold |
| a3_stacked2 | tt | 12.0 | 41.2 | 2.77 | 1.59 | 2.81 | 1.31 | 0.00 | fails eff | a3_tt |
| a3_stacked2 | ss_hot | 10.9 | 35.3 | 2.52 | 1.44 | 2.81 | 1.23 | 0.00 | fails pout, eff | a3_ss_hot |
| a3_stacked2 | ff_cold | 12.9 | 46.5 | 3.02 | 1.72 | 2.81 | 1.41 | 0.00 | fails hv_bulk | a3_ff_cold |
| a3_stacked3 | tt | 9.5 | 19.9 | 2.15 | 1.78 | 2.94 | 1.30 | 0.00 | fails hv_bulk, pout, eff | a3x_tt |
| a3_stacked3 | ss_hot | 8.0 | 15.7 | 1.96 | 1.67 | 2.94 | 1.23 | 0.00 | fails hv_bulk, pout, eff | a3x_ss_hot |
| a3_stacked3 | ff_cold | 10.9 | 24.5 | 2.36 | 1.84 | 2.96 | 1.38 | 0.00 | fails hv_bulk, pout, eff | a3x_ff_cold |

In every stacked run the worst HV bulk voltage is on the lowest HV device (gate at VCAS). The upper HV devices never see more than 0.76 V (column `hv_bulk_each` in `results.csv`). One 60-cycle transient takes 1.4 s (baseline), 2.9 s (two HV) and 4.4 s (three HV) of single-threaded ngspice.

## Observations

- The baseline meets every row except the HV bulk row, which it misses by 1.4 V to 1.7 V. The cascode drain-to-bulk voltage equals the drain voltage.
- Stacking does not share the voltage evenly. In the two-HV decks the upper device clamps its source near its gate voltage less a threshold, so the lower HV device takes everything between the switch node (1.2 V to 1.4 V) and that clamp. With a coupled gate the gate is bootstrapped by the large Cgs and Cgd of the 500 um device (1.75 V to 4.7 V in the waveform of a3_ff_cold), the upper device never turns off, and the middle node follows the drain.
- With a static upper gate the drain is still at about 1.7 V when the switch turns on (waveform of a2_tt). The switch node falls to ground at once while the middle node is still near 1.7 V, so the lower HV device sees that voltage from drain to bulk about 25 ps into the on half-cycle.
- The stacked switches lose most of the efficiency. Their middle nodes add capacitance (devices and isolation wells) that is charged through the stack and discharged hard at turn-on, and the extra series device adds on-resistance. Taking out the well capacitance raises efficiency at ss_hot by only 3 points for the static gate and 5 points for three HV devices (runs `tune_a2_no_well_cap`, `tune_a3x_no_well_cap`). For the coupled two-HV stack it lowers efficiency, because the upper well then forward biases (`tune_a3_no_well_cap`). Without the well capacitance the static-gate stack does meet the HV bulk row at ss_hot (1.05 V), but at 27 % and 10.4 dBm.
- The HV bulk figures that pass (a2 and a3 at ss_hot, a3 at tt) pass only because the drain swing collapsed to 2.4 V to 2.8 V. At ff_cold, where the swing is larger, both fail.
- With the well capacitance taken out, the two-HV stack with a coupled gate reaches a 3.6 V drain and its upper well rises 0.8 V above the 2.97 V ring at ss_hot, because that well follows the drain.

## Conclusion

No attempt meets `hv_bulk_peak_voltage` (1.6 V) at all three corners without breaking another row. The baseline meets power, efficiency, LV, HV terminal and isolation rows at every corner and fails only the HV bulk row (2.98 V to 3.32 V). Both stacked arrangements fail the 45 % efficiency row at ss_hot by 10 to 29 points, miss 11 dBm at ss_hot, and still exceed 1.6 V on the lower HV device at ff_cold. We do not recommend laying out either stacked switch cell on this evidence. The HV bulk row needs a different remedy. A drain peak below 1.6 V at 11 dBm needs a differential load near 90 Ω and VPA near 0.5 V, which was not simulated here. The switching cell is therefore laid out as the baseline, and the HV bulk row stays open until the three attempts are repeated on the extracted block at every corner and recorded as its out-of-reach list.

## Not run

- VCAS at 1.7 V and 1.9 V at every corner (only 1.9 V at ss_hot in the sweep), and other VPA values.
- The sf and fs corners, mismatch and Monte Carlo.
- Layout parasitics, a real gate driver, bond wires and the package. The isolation box size is an estimate.
- The RF variant of the MOS models (`rfmode=1`).
- Longer transients. The gate bias network of the coupled decks has a time constant of roughly ten cycles, and we did not check that the last 20 cycles are fully settled.

## Notes on the planning assumptions

- The planning tank (9 nH per side, 0.2 pF) resonates at 1.84 GHz only with about 0.43 pF of drain capacitance per side, which fits the baseline cascode. Any stacked switch needs its own tank.
- A 2.25 V drain peak is the minimum for 11 dBm, but the drain peak is set by VPA, not by the output target. The baseline peaks at 3.0 V to 3.3 V.
- The equal-sharing estimate (about 1.3 V per device at a 3.8 V peak) does not hold. The lower HV device takes 1.4 V to 1.85 V in every stacked run even at drain peaks of only 2.0 V to 3.1 V, while the upper devices take 0.2 V to 0.8 V.
- An isolated well tied to a source that follows the drain can rise above a ring tied to VDDH at ss_hot (2.97 V). The ring is not above every well.
- The kit isolation-well diode gives a false DC operating point in ngspice 45, with milliamperes flowing out of reverse-biased wells. The stacked decks set the well nodes to 0 V with `.nodeset` to avoid it.
- The model's own SOA messages act on internal nodes behind the junction and bulk resistances, so they read up to 0.3 V lower than the terminal voltages (2.90 V against 3.16 V for the baseline at tt). The figures above use terminal voltages.
