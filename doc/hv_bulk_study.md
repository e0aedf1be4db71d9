# pa_core cascode bulk study

`pa_core` switches each side of the current-mode class D output with a thin-oxide `sg13_lv_nmos` (L = 0.13 um, 800 um) under a thick-oxide `sg13_hv_nmos` cascode (L = 0.45 um, 500 um) whose gate sits at VCAS = 1.8 V. The cascode drains are OUTP and OUTN and rise to about 3 V. The PSP model cards limit the drain-to-bulk and source-to-bulk voltage of `sg13_hv_nmos` to 1.6 V (row `hv_bulk_peak_voltage`), so a cascode with its bulk at VSS fails that row by 1.4 V to 1.7 V. A forward-biased source or drain junction in an isolated p-well turns on a vertical npn that the models leave out, so the specification also holds every such junction below 0.5 V forward (row `junction_forward_voltage`).

We ran the baseline, two families of stacked switches and a fourth arrangement with a resistive, drain-coupled cascode well on the schematic at three corners. The fourth arrangement with a resistive divider in the well (deck `a4_well_divider.cir`) meets every row at tt, ss_hot and ff_cold, with an ideal VCAS and with the schematic of `pa_bias`. It is the architecture of `pa_core` from now on.

## Chosen arrangement

Per side, from VSS up:

| part | value | node |
| --- | --- | --- |
| switch | `sg13_lv_nmos`, 800 um / 0.13 um, 80 fingers, p-well at VSS | gate GP or GN, drain X1 |
| cascode | `sg13_hv_nmos`, 500 um / 0.45 um, 50 fingers, gate at VCAS | source X1, drain OUT, bulk W |
| cascode well | isolated p-well, NWell and nBuLay ring on VDDH | W |
| upper well resistor | `rppd`, 2 um by 4.06 um, 0.56 kohm at res_typ | W to X1 |
| lower well resistor | `rppd`, 2 um by 7.75 um, 1.04 kohm at res_typ | W to VSS |
| coupling capacitor | `cap_cmim`, 25.8 um square, 1.0 pF | OUT to W |

The two sides are mirror-equal. In `SwitchPair` the change is a well per side for the cascodes, with its ring on VDDH, and the two resistors and the coupling capacitor of each side beside it. The units of the two sides are interleaved (A B A B), so each cascode unit gets its own well and ring, and the wells of one side are joined to that side's resistors and capacitor. The assembly of `pa_core` draws it. The off-die tank is 14 nH in total (7 nH from VPA to each output) with no capacitor across the outputs. The deck keeps 0.01 pF there as a placeholder. The planning tank of 18 nH and 0.2 pF no longer applies, and the sizing code must start from this one.

The coupling capacitor makes the well follow the drain at 1.84 GHz, so the cascode's drain-to-bulk voltage is only part of the drain swing. The resistors set the well's DC level, at about two thirds of the mean voltage of X1 (0.37 V against 0.56 V at ss_hot). That lower level is what keeps the source junction below 0.5 V when the switch turns on, and the higher coupling then keeps the drain-to-bulk voltage below 1.6 V at the drain peak. The divider dissipates 1.29 mW for both sides at ss_hot (`study/hv_bulk/divider_power.py ss_hot`), about 4 % of the VPA power.

## Testbench

Every deck is a flat ngspice deck with the kit PSP models and an ideal drive.

- Gates are driven in antiphase by a 0 to VDD square wave at 1.84 GHz with 25 ps edges.
- The off-die tank has two inductors of L/2 from VPA to OUTP and OUTN, C across the outputs and 200 Ω across the outputs. Each L and C has a series resistor for Q = 30 at 1.84 GHz.
- VPA is ramped from 0 to 1.2 V over the first 10 cycles, 60 cycles in total, maximum step T/256.
- Output power is the fundamental of V(OUTP) − V(OUTN) into 200 Ω, from an FFT of the last 20 cycles resampled on 256 points per cycle. Drain efficiency is this power over the mean VPA power in the same window.
- Device voltages are taken at the subcircuit terminals over the whole transient. The HV bulk figure is the largest |VDB| or |VSB| of any HV device, the HV terminal figure the largest of |VGS|, |VGD|, |VGB| and |VDS|, and the LV figure the largest of all six for the switch.
- The junction figure is the largest V(bulk) − V(drain) or V(bulk) − V(source) of any NMOS, clipped at zero. The decks hold no PMOS.
- The isolation figure is the largest excess of an isolated p-well over its ring at VDDH, clipped at zero. The table also gives the least distance of a well below its ring.
- For decks with a Schottky clamp, the substrate current is the current of the clamps' substrate terminals. Its mean over the last 20 cycles is the collector current of the parasitic pnp of the kit model, and its peak is mostly displacement current of the clamp's NWell.

Every p-well that is not at VSS is modelled with the kit `isolbox` (well to NWell ring at VDDH, ring to substrate at VSS). The box is 16 um × 62 um, a layout estimate for 50 fingers of 10 um. Coupling and shunt capacitors are the kit `cap_cmim` and the well resistors the kit `rppd`, so they follow the capacitor and resistor corners.

| Corner | MOS | Diodes | Drive VDD | Temperature | R and C | VDDH |
| --- | --- | --- | --- | --- | --- | --- |
| tt | tt | dio_tt | 1.20 V | 27 °C | typ | 3.30 V |
| ss_hot | ss | dio_ss | 1.08 V | 85 °C | wcs | 2.97 V |
| ff_cold | ff | dio_ff | 1.32 V | −40 °C | bcs | 3.63 V |

VPA is 1.2 V and VCAS is 1.8 V at every corner, except in the deck with `pa_bias` and in the VCAS sweep.

## Attempts

| Deck | Per side, bottom to top | Gate bias | Tank (L total, C) |
| --- | --- | --- | --- |
| `a1_bulk_vss.cir` | LV 800 um, HV 500 um with bulk at VSS | VCAS 1.8 V | 18 nH, 0.2 pF |
| `a2_split_wells.cir` | LV 800 um, HV 500 um, HV 500 um, each HV in its own well tied to its source | VCAS 1.8 V, upper gate static at 2.8 V | 8 nH, none |
| `a3_stacked2.cir` | LV 800 um, HV 500 um, HV 500 um, wells as above | VCAS 1.8 V, upper gate 2.8 V through a 6.8 kΩ `rhigh`, 0.1 pF MIM to the drain | 10 nH, none |
| `a3_stacked3.cir` | LV 800 um, three HV 500 um, wells as above | VCAS 1.8 V, upper gates 2.4 V and 2.9 V through 6.8 kΩ, 0.1 pF and 0.2 pF MIM to the drain, 1 pF MIM to ground | 6 nH, none |
| `a4_well_coupled.cir` | LV 800 um, HV 500 um in its own well, well to X1 through 2.0 kΩ `rppd`, 0.7 pF MIM from the drain to the well | VCAS 1.8 V | 18 nH, 0.05 pF |
| `a4_schottky_clamp.cir` | as `a4_well_coupled`, 0.9 pF MIM, and a `schottky_nbl1` clamp of 30 by 10 units of 1 um by 0.3 um, anode on the well, cathode on X1 | VCAS 1.8 V | 18 nH, 0.05 pF |
| `a4_well_divider.cir` | the chosen arrangement above | VCAS 1.8 V | 14 nH, none |
| `a4_divider_bias.cir` | the chosen arrangement above | VCAS from the schematic of `pa_bias` | 14 nH, none |
| `a4_divider_mim.cir` | as `a4_well_divider`, 2 pF coupling, 0.5 pF `cap_cmim` from the well to VSS, divider of 0.81 kΩ and 0.42 kΩ | VCAS 1.8 V | 12 nH, none |

All HV devices use fingers of 10 um and the LV switch uses 80 fingers of 10 um. Attempt 4 and its Schottky clamp are the arrangements of the plan's second review. The tank and stack values of attempts 2 and 3 came from a sweep at ss_hot, because the power and efficiency targets apply there. We kept the value with the best efficiency that still met the HV bulk row at ss_hot where one existed.

The variants below are runs of the attempt 4 decks with some parameters changed, and `tuning.csv` holds the sweeps they were picked from (`study/hv_bulk/run_study.py --tune`, 247 runs).

| Variant | Deck | Change |
| --- | --- | --- |
| `a4s_tank16` | `a4_schottky_clamp.cir` | tank 16 nH and no capacitor, 0.7 pF coupling |
| `a4s_clamp60` | `a4_schottky_clamp.cir` | clamp of 60 by 10 units |
| `a4_tank14` | `a4_well_coupled.cir` | no clamp, tank 14 nH and no capacitor, 0.5 pF coupling |
| `a4_late_on` | `a4_well_coupled.cir` | no clamp, each switch turns on 10 ps after the other turns off |
| `a4d_divider_4k` | `a4_well_divider.cir` | divider of 2.0 kΩ and 4.0 kΩ (1 um wide `rppd`), 0.9 pF coupling |
| `a4dm_no_box` | `a4_divider_mim.cir` | isolation box 2.2 um by 2.2 um, which leaves almost no well junction capacitance |

## Results

Made by `study/hv_bulk/run_study.py` (`results.csv`, run names in the last column). Voltages are peaks over the whole transient, and the drain peak is the largest output voltage over the last 20 cycles. Limits are 11 dBm, 45 %, 1.6 V (HV bulk and LV), 3.0 V (HV terminal), 0.1 V (isolation) and 0.5 V (junction).

| Deck or variant | Corner | Pout (dBm) | Drain eff. (%) | Drain peak (V) | HV bulk (V) | HV terminal (V) | LV (V) | Isolation (V) | Junction (V) | Substrate, mean (uA) | Verdict | Run |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| a1 | tt | 13.2 | 58.5 | 3.15 | 3.16 | 2.07 | 1.26 | 0.00 | 0.25 | – | fails HV bulk | a1_tt |
| a1 | ss_hot | 12.5 | 55.1 | 2.97 | 2.98 | 2.03 | 1.19 | 0.00 | 0.23 | – | fails HV bulk | a1_ss_hot |
| a1 | ff_cold | 13.7 | 60.6 | 3.30 | 3.32 | 2.16 | 1.33 | 0.00 | 0.27 | – | fails HV bulk | a1_ff_cold |
| a2 | tt | 11.2 | 27.5 | 2.77 | 1.66 | 2.90 | 1.30 | 0.00 | 0.31 | – | fails HV bulk, efficiency | a2_tt |
| a2 | ss_hot | 10.0 | 23.9 | 2.42 | 1.59 | 2.89 | 1.23 | 0.00 | 0.21 | – | fails output, efficiency | a2_ss_hot |
| a2 | ff_cold | 12.1 | 30.6 | 3.09 | 1.70 | 2.92 | 1.39 | 0.00 | 0.41 | – | fails HV bulk, efficiency | a2_ff_cold |
| a3 | tt | 12.0 | 41.2 | 2.77 | 1.59 | 2.81 | 1.31 | 0.00 | 0.15 | – | fails efficiency | a3_tt |
| a3 | ss_hot | 10.9 | 35.3 | 2.52 | 1.44 | 2.81 | 1.23 | 0.00 | 0.14 | – | fails output, efficiency | a3_ss_hot |
| a3 | ff_cold | 12.9 | 46.5 | 3.02 | 1.72 | 2.81 | 1.41 | 0.00 | 0.17 | – | fails HV bulk | a3_ff_cold |
| a3x | tt | 9.5 | 19.9 | 2.15 | 1.78 | 2.94 | 1.30 | 0.00 | 0.12 | – | fails HV bulk, output, efficiency | a3x_tt |
| a3x | ss_hot | 8.0 | 15.7 | 1.96 | 1.67 | 2.94 | 1.23 | 0.00 | 0.12 | – | fails HV bulk, output, efficiency | a3x_ss_hot |
| a3x | ff_cold | 10.9 | 24.5 | 2.36 | 1.84 | 2.96 | 1.38 | 0.00 | 0.13 | – | fails HV bulk, output, efficiency | a3x_ff_cold |
| a4 | tt | 13.1 | 57.1 | 2.92 | 1.31 | 2.02 | 1.44 | 0.00 | 0.85 | – | fails junction | a4_tt |
| a4 | ss_hot | 12.4 | 54.4 | 2.75 | 1.25 | 2.00 | 1.39 | 0.00 | 0.83 | – | fails junction | a4_ss_hot |
| a4 | ff_cold | 13.5 | 58.7 | 3.07 | 1.38 | 2.04 | 1.51 | 0.00 | 0.86 | – | fails junction | a4_ff_cold |
| a4s | tt | 12.9 | 54.1 | 2.87 | 1.46 | 2.14 | 1.38 | 0.00 | 0.44 | under 0.1 | meets every row | a4s_tt |
| a4s | ss_hot | 12.3 | 51.5 | 2.69 | 1.42 | 2.15 | 1.28 | 0.00 | 0.41 | 0.08 | meets every row | a4s_ss_hot |
| a4s | ff_cold | 13.4 | 55.6 | 3.03 | 1.50 | 2.10 | 1.49 | 0.00 | 0.47 | under 0.1 | meets every row | a4s_ff_cold |
| a4s_tank16 | tt | 13.2 | 57.8 | 3.06 | 1.47 | 1.98 | 1.44 | 0.00 | 0.37 | under 0.1 | meets every row | a4s_tank16_tt |
| a4s_tank16 | ss_hot | 12.6 | 55.0 | 2.87 | 1.43 | 1.97 | 1.33 | 0.00 | 0.34 | 0.10 | meets every row | a4s_tank16_ss_hot |
| a4s_tank16 | ff_cold | 13.7 | 59.4 | 3.22 | 1.52 | 2.00 | 1.55 | 0.00 | 0.40 | under 0.1 | meets every row | a4s_tank16_ff_cold |
| a4s_clamp60 | tt | 12.9 | 51.4 | 2.88 | 1.45 | 2.07 | 1.45 | 0.00 | 0.38 | 0.22 | meets every row | a4s_clamp60_tt |
| a4s_clamp60 | ss_hot | 12.2 | 48.9 | 2.70 | 1.41 | 2.09 | 1.33 | 0.00 | 0.34 | 0.50 | meets every row | a4s_clamp60_ss_hot |
| a4s_clamp60 | ff_cold | 13.4 | 52.9 | 3.04 | 1.47 | 2.02 | 1.57 | 0.00 | 0.41 | 0.28 | meets every row | a4s_clamp60_ff_cold |
| a4_tank14 | tt | 13.5 | 59.7 | 3.38 | 1.66 | 2.05 | 1.39 | 0.00 | 0.47 | – | fails HV bulk | a4_tank14_tt |
| a4_tank14 | ss_hot | 12.9 | 56.4 | 3.17 | 1.56 | 2.01 | 1.33 | 0.00 | 0.45 | – | meets every row | a4_tank14_ss_hot |
| a4_tank14 | ff_cold | 14.0 | 61.8 | 3.57 | 1.75 | 2.17 | 1.51 | 0.00 | 0.48 | – | fails HV bulk | a4_tank14_ff_cold |
| a4_late_on | tt | 12.9 | 57.4 | 2.84 | 1.26 | 2.01 | 1.43 | 0.00 | 0.81 | – | fails junction | a4_late_on_tt |
| a4_late_on | ss_hot | 12.3 | 54.8 | 2.68 | 1.20 | 2.00 | 1.38 | 0.00 | 0.80 | – | fails junction | a4_late_on_ss_hot |
| a4_late_on | ff_cold | 13.4 | 59.1 | 2.99 | 1.32 | 2.02 | 1.49 | 0.00 | 0.82 | – | fails junction | a4_late_on_ff_cold |
| a4d_divider_4k | tt | 13.3 | 58.4 | 3.16 | 1.51 | 2.11 | 1.39 | 0.00 | 0.48 | – | meets every row | a4d_divider_4k_tt |
| a4d_divider_4k | ss_hot | 12.6 | 55.0 | 2.96 | 1.43 | 2.11 | 1.33 | 0.00 | 0.46 | – | meets every row | a4d_divider_4k_ss_hot |
| a4d_divider_4k | ff_cold | 13.8 | 60.7 | 3.34 | 1.58 | 2.10 | 1.45 | 0.00 | 0.49 | – | meets every row | a4d_divider_4k_ff_cold |
| a4d | tt | 13.1 | 55.4 | 3.06 | 1.45 | 2.17 | 1.35 | 0.00 | 0.42 | – | meets every row | a4d_tt |
| a4d | ss_hot | 12.4 | 52.2 | 2.87 | 1.38 | 2.15 | 1.29 | 0.00 | 0.42 | – | meets every row | a4d_ss_hot |
| a4d | ff_cold | 13.6 | 57.4 | 3.23 | 1.52 | 2.17 | 1.41 | 0.00 | 0.43 | – | meets every row | a4d_ff_cold |
| a4db | tt | 13.2 | 55.3 | 3.07 | 1.45 | 2.19 | 1.38 | 0.00 | 0.43 | – | meets every row | a4db_tt |
| a4db | ss_hot | 12.5 | 52.2 | 2.88 | 1.38 | 2.17 | 1.31 | 0.00 | 0.42 | – | meets every row | a4db_ss_hot |
| a4db | ff_cold | 13.7 | 57.3 | 3.23 | 1.52 | 2.18 | 1.43 | 0.00 | 0.44 | – | meets every row | a4db_ff_cold |
| a4dm | tt | 12.7 | 50.1 | 2.79 | 1.53 | 2.38 | 1.32 | 0.00 | 0.43 | – | meets every row | a4dm_tt |
| a4dm | ss_hot | 12.0 | 47.0 | 2.60 | 1.47 | 2.35 | 1.28 | 0.00 | 0.45 | – | meets every row | a4dm_ss_hot |
| a4dm | ff_cold | 13.3 | 52.4 | 2.96 | 1.60 | 2.40 | 1.37 | 0.00 | 0.42 | – | meets every row (HV bulk 1.596 V) | a4dm_ff_cold |
| a4dm_no_box | tt | 12.8 | 48.2 | 3.02 | 1.38 | 2.47 | 1.32 | 0.00 | 0.47 | – | meets every row | a4dm_no_box_tt |
| a4dm_no_box | ss_hot | 12.0 | 45.2 | 2.80 | 1.33 | 2.43 | 1.26 | 0.00 | 0.40 | – | meets every row | a4dm_no_box_ss_hot |
| a4dm_no_box | ff_cold | 13.4 | 50.1 | 3.21 | 1.42 | 2.51 | 1.44 | 0.00 | 0.51 | – | fails junction | a4dm_no_box_ff_cold |

In the chosen arrangement (a4d) the wells stay 1.39 V (ss_hot) to 1.85 V (ff_cold) below their rings. Its worst junction is the cascode's source junction during the VPA ramp, 5.5 cycles in. Over the last 20 cycles it is 0.29 V to 0.36 V. The peak substrate current of the Schottky clamps is 20 mA to 26 mA (30 by 10 units) and 37 mA to 48 mA (60 by 10), almost all of it displacement current.

## Observations

- Attempt 4 fails the junction row by 0.33 V to 0.36 V at every corner. When the switch turns on, X1 falls from about 1.2 V to ground in about 10 ps while the drain is still at 2.0 V to 2.1 V (column `drain_at_on_v` of `results.csv`), and the coupling capacitor holds the well up. Delaying the turn-on by 10 ps (`a4_late_on`) lowers the drain at turn-on by 0.17 V and the junction figure by 0.04 V only.
- The squeeze comes from both ends of the drain swing. At the drain peak the well must be within 1.6 V of the drain (HV bulk row) but no more than 0.5 V above X1, which the cascode holds near VCAS less a threshold. At turn-on the well must be no more than 0.5 V above ground. More coupling helps the first and hurts the second.
- A smaller tank inductor brings the drain down before the switch turns on (1.16 V instead of 2.07 V at tt with 14 nH and 0.5 pF of coupling), but raises the drain peak. Without a clamp and with the well's DC level at the mean of X1, the best point found (`a4_tank14`) still exceeds the HV bulk row by 0.15 V at ff_cold.
- Lowering the well's DC level with a divider frees the trade. With the tank at 14 nH, the HV bulk and junction rows then hold together at every corner. Lower divider resistance gives more junction margin (0.43 V with 0.56 kΩ and 1.04 kΩ, against 0.49 V with 2 kΩ and 4 kΩ at ff_cold), because the well's DC level settles faster during the VPA ramp, where the worst junction falls. It costs efficiency in the divider current.
- The Schottky clamp also meets every row. A larger clamp lowers the junction figure but raises the LV peak, because the clamp current charges X1 at the drain peak. The 60 by 10 clamp reached 1.57 V on the LV switch at ff_cold, and the sweep with a 14 nH tank reached 1.62 V to 1.67 V. With a 16 nH tank and 0.7 pF (`a4s_tank16`) the clamp leaves 0.10 V on the junction row and 0.05 V on the LV row.
- The mean substrate current of the clamp is under 0.6 uA at every corner in every run of `results.csv`. The clamp's own NWell to substrate capacitance carries 20 mA to 48 mA peaks at each switching edge into the substrate under it.
- The baseline and stacked attempts forward-bias no junction beyond 0.41 V. Their largest figure is the LV switch's drain dipping below ground at the first turn-off, or the upper HV device's drain junction in attempt 2.

## Choice

The divider arrangement (a4d) becomes the architecture. It meets every row at the three corners with 0.07 V to spare on the junction row, 0.08 V on the HV bulk row, 0.19 V on the LV row and 7.2 points on drain efficiency at ss_hot. The Schottky arrangements meet them as well, and `a4s_tank16` is 2.8 points more efficient at ss_hot. We chose the divider for three reasons.

- It holds the LV row over a wide VCAS window (below), while the clamp puts its current into X1 and left 0.05 V on the LV row at VCAS = 1.8 V.
- It uses only a MOS, `rppd` and `cap_cmim`, so `signoff` can extract the block with Magic. A Schottky device would need the project's own extracted netlist for every cell that holds it, `pa_core` included.
- It has no parasitic pnp and no 20 mA to 48 mA of displacement current into the substrate at each edge.

The cost is 1.29 mW in the dividers and about 3 points of drain efficiency against the baseline at ss_hot (52.2 % against 55.1 %). The tank changes to 14 nH with no capacitor. The review of the change (below) found that the choice holds only for a well junction capacitance close to its estimate, which is open.

## VCAS window

The chosen arrangement was run with VCAS from 1.40 V to 2.05 V in steps of 0.05 V at each corner (`tune_a4d_vcas*` in `tuning.csv`). The window below is where every device row (LV, HV terminal, HV bulk, isolation, junction) holds. The output and efficiency rows are given beside it.

| Corner | Device rows hold | Output and efficiency hold | Row at the lower edge | Row at the upper edge |
| --- | --- | --- | --- | --- |
| tt | 1.40 V to 2.05 V | 1.40 V to 2.05 V | none within the sweep (junction 0.49 V at 1.40 V) | none within the sweep (junction 0.498 V, LV 1.53 V at 2.05 V) |
| ss_hot | 1.40 V to 2.05 V | 1.50 V to 2.05 V | efficiency 44.1 % at 1.45 V | none within the sweep |
| ff_cold | 1.60 V to 2.00 V | 1.40 V to 2.05 V | junction 0.514 V at 1.55 V | LV 1.63 V and junction 0.512 V at 2.05 V |

So every row holds at every corner for VCAS between 1.60 V and 2.00 V, at the 0.05 V resolution of the sweep, with the two sides equal. With 5 % between the wells of the two sides (W5 of the review below) the window is 1.70 V to 1.95 V, and `pa_bias` must keep VCAS, ripple and start-up included, in that narrower window at every corner.

With the schematic of `pa_bias` in place of the VCAS source (deck `a4_divider_bias.cir`, runs `a4db_*`), VCAS stayed between 1.789 V and 1.844 V over the whole transient, and between 1.811 V and 1.842 V over the last 20 cycles, at the three corners. Every row holds, with figures within 0.02 V and 0.1 point of those with an ideal VCAS. The bias misses the window at some corner crossings outside the three CI corners (1.50 V to 2.11 V, open with the bench runs at the crossings), so the window does not yet hold over the whole specification range.

## Review of the change

The arrangement was reviewed by running its decks under start-up, drive stops, phase steps, mismatch, supply
limits and layout uncertainty (`study/hv_bulk/review`, 74 cases on the schematic with an ideal drive, generated
from the study decks when each run starts and listed in its README). The figures of the review runs below are in its
`results.csv`, each row with the one command that repeats its run. The findings are W1 to W6 of the design review.
Four of them add operating conditions, one narrows the VCAS window, and one is open.

- The coupling depends on the well's own junction capacitance (W1). The rows hold only for a well area from about
  20 % below to 25 % above the 16 um by 62 um estimate, and Magic extracts no capacitance for that junction.
  With the box's area taken out (2.2 um wide, so only its sidewall is left) the junction reaches 0.93 V to 1.05 V (`tune_a4d_box2.2u_*`). A MIM from the well to VSS, searched
  over coupling, tank and divider (`tune_a4dm_*`, 900 runs, then 972 runs of `tune_a4dm_fine_*` around the best
  point), found no setting that holds from no junction capacitance to 1.2 times its estimate. The best
  (`a4_divider_mim.cir`) misses by 0.014 V on the junction with no box (0.514 V at ff_cold, run
  `a4dm_no_box_ff_cold`), meets every row with the estimate but with 0.004 V left on the HV bulk row, and drops
  the drain efficiency to 45.2 % to 47.0 % at ss_hot. This stays open until the assembly draws the well
  and puts its capacitance into the netlist that signoff simulates, and the coupling and divider are retuned.
- The drive must never skip or hold a cycle while VPA is up (W3), its phase may move by no more than about 11
  degrees per cycle (W2), VCAS must be settled before VPA rises (W4), and VPA must stay below 1.24 V (W6). The
  operating conditions of `pa_core` state them.
- Mismatch of 5 % between the two wells narrows the VCAS window to 1.70 V to 1.95 V (W5).

The review found no fault in the start-up with the VPA ramp, the documented stop and restart order, VDDH at 2.97 V
and 3.63 V, one-sided mismatch, the tank within 5 %, a tank Q of 20, loads of 160 Ω to 240 Ω, gate edges of 15 ps
and 40 ps, six corner crossings and a time step of T/1024. The peak current in the lower divider resistor is
1.91 mA (0.90 mA RMS) at ff_cold, against the kit rating of 2.4 mA for 2 um of `rppd`. The dividers dissipate
1.62 mW at tt and 1.98 mW at ff_cold.

## Not run

- The sf and fs corners, Monte Carlo with the kit's mismatch models, and the corner crossings other than the six of the review.
- Layout parasitics, a real gate driver, bond wires and the package. The isolation box size is an estimate, and the well resistors and the coupling capacitor are not laid out yet.
- The RF variant of the MOS models (`rfmode=1`).

## Notes on the planning assumptions

- The planning tank (9 nH per side, 0.2 pF) resonates at 1.84 GHz only with about 0.43 pF of drain capacitance per side, which fits the baseline cascode. The chosen arrangement needs 7 nH per side and no capacitor.
- The equal-sharing estimate for stacked switches (about 1.3 V per device at a 3.8 V peak) does not hold. The lower HV device takes 1.4 V to 1.85 V in every stacked run even at drain peaks of only 2.0 V to 3.1 V, while the upper devices take 0.2 V to 0.8 V.
- An isolated well tied to a source that follows the drain can rise above a ring tied to VDDH at ss_hot (2.97 V). The ring is not above every well.
- The kit isolation-well diode gives a false DC operating point in ngspice 45, with milliamperes flowing out of reverse-biased wells. The decks with isolated wells set the well nodes to 0 V with `.nodeset` to avoid it.
- The model's own SOA messages act on internal nodes behind the junction and bulk resistances, so they read up to 0.3 V lower than the terminal voltages (2.90 V against 3.16 V for the baseline at tt). The figures above use terminal voltages.
