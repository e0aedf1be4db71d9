# Review runs of the pa_core cascode well divider

These runs exercise the divider arrangement of `doc/hv_bulk_study.md` (decks `a4_well_divider.cir` and `a4_divider_bias.cir`) under start-up, drive stops, mismatch, supply limits and layout uncertainty. Every case is one of those two study decks with the changes listed below, and the row figures use the same definitions and limits as `study/hv_bulk/run_study.py`.

`decks.py` holds the changes. No case deck is kept in the repository. A run writes its deck from `decks.py` into its own run folder when it starts.

## Running

One command generates, runs and evaluates a case at one or more corners. It is run from the top of the repository, with ngspice on the path and `PDK_ROOT` set (default `/opt/pdk`).

```
python3 study/hv_bulk/review/run_cases.py <case> ... --corners <corner> ... [options]
```

Each run gets a fresh folder `build/study/hv_bulk/review/runs/<case>_<corner>/` holding `deck.cir`, `corner.inc`, the kit's `.spiceinit`, `ng.log` and, for the bias decks, `pa_bias.spice` from `make views`. The deck can be rerun there by hand with `PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b deck.cir`. An unknown case or corner stops the command before any run.

| option | effect |
| --- | --- |
| `--brief` | one line per run with the peak of every row and its cycle, and the power and efficiency over cycles 40 to 60 |
| `--power START STOP` | output power and drain efficiency over those cycles |
| `--study` | power and efficiency of `run_study.evaluate`, with its row figures beside ours |
| `--window START STOP` | peak of every row in that window of cycles, may be repeated |
| `--cycles`, `--cycle-range FIRST STOP` | peak of every row in each cycle, from FIRST to STOP − 1 |
| `--resistors` | currents of the four well resistors and the divider power over the last 20 cycles |
| `--csv` | print rows of `results.csv` instead of the report |
| `--keep` | keep `run.raw` in the run folder |
| `--jobs N` | ngspice runs at a time, default 2 |

Only one of `--brief`, `--power` and `--study` can be given. The power over cycles 40 to 60 means nothing for a case with an event inside that window. The load is read from the deck.

`python3 study/hv_bulk/review/decks.py` lists the cases, `decks.py <case>` prints one deck, and `decks.py --out <folder>` writes every deck there.

## Results

`results.csv` holds one row per run. Its last column is the command that repeats the run and prints its figures, and the same command with `--csv` added prints the row itself. A cell is empty where that command prints no such figure, or where the report it was taken from did not print it (the three `base_divider` rows with `--study` carry no drain peak).

| column | content |
| --- | --- |
| `case`, `corner` | case of `decks.py` and corner file |
| `pout_dbm`, `drain_eff_pct`, `power_cycles` | output power and drain efficiency, and the cycles they cover (`study` for `--study`) |
| `<row>_v`, `<row>_cycle` | peak of each row over the whole run (V) and the cycle of the peak, for `lv_peak`, `hv_bulk`, `hv_terminal`, `iso_forward` and `junction` |
| `well_below_ring_v` | least margin of the two wells below VDDH |
| `vcas_min_v`, `vcas_max_v` | VCAS over the whole run |
| `i_l1p_peak_ma`, `i_l1n_peak_ma` | peak tank currents, for the cases that save them |
| `out_max_v`, `out_min_v` | highest and lowest drain voltage |
| `windows`, `window_peaks` | the `--window` cycles and the peak of each row in each of them |
| `cycles`, `cycle_peaks` | the cycles of `--cycles` and the peak of each row in each cycle |
| `upper_peak_ma`, `upper_rms_ma`, `lower_peak_ma`, `lower_rms_ma`, `divider_mw` | worse side's peak over the whole run and RMS over the last 20 cycles of the well-to-source and well-to-VSS resistor currents, and the power of both dividers |

Every row but the two `--resistors` rows was converted from the reports that the batches of the review printed. The `--resistors` rows were written with `--csv` when the flow moved to generated decks. We then reran four rows with the generated decks and compared them with the table. `base_divider` at tt and ff_cold (the `--study` rows), `box_w11` at ff_cold (`--brief`) and `ramp_5` at ss_hot gave every figure of their rows exactly. The other rows were not rerun.

## Corners

Corners are those of `study/hv_bulk/corners/`, plus the files in `corners/` here, which change only VDDH or one library section.

| corner file | change from the study corner |
| --- | --- |
| `tt_vddh297`, `ff_cold_vddh297` | VDDH 2.97 V |
| `ss_hot_vddh363` | VDDH 3.63 V |
| `tt_vddh0`, `ff_cold_vddh0` | VDDH 0 V |
| `ff_cold_capwcs`, `ff_cold_capwcs_reswcs`, `ff_cold_dioss` | ff_cold with cap_wcs, with cap_wcs and res_wcs, with dio_ss |
| `ss_hot_capbcs` | ss_hot with cap_bcs |
| `ff_hot`, `ss_cold` | ff_cold at 85 °C, ss_hot at −40 °C |

## Cases

| case | change from the study deck |
| --- | --- |
| `base_divider`, `base_divider_bias` | none (`a4_well_divider.cir`, `a4_divider_bias.cir`) |
| `start_dc` | VPA at 1.2 V from the operating point, no ramp |
| `stop_hold_p` | drive stopped at cycle 40.25 for 20 cycles with GP held high, VPA at 1.2 V |
| `stop_both_off` | drive stopped from cycle 40.5 to 60 with both gates low, VPA at 1.2 V |
| `order_documented` | VPA down over cycles 40 to 50, drive stopped at 55.25 with GP high, restarted at 70.25, VPA up over 75 to 85 |
| `order_documented_both_off` | as above with both gates low while stopped |
| `miss_hold_p_<N>` | drive stopped for N cycles at cycle 40.25 with GP high, VPA at 1.2 V |
| `ramp_1` to `ramp_40` | VPA ramp over 1, 3, 5, 20 and 40 cycles |
| `vpa_0.4` to `vpa_1.32` | VPA ramped to a level other than 1.2 V |
| `mm_p_<abc>` | P side only: well-to-source resistor, well-to-VSS resistor and coupling capacitor each 5 % down (d) or up (u) |
| `mm_split_vcas<V>` | P well high (resistors −5 %, +5 %, capacitor +5 %), N well low (the opposite), VCAS at V |
| `box_x2`, `box_half`, `box_w<W>` | isolation box 32, 8 and W um wide instead of 16 um (62 um long) |
| `step_1024` | maximum time step T/1024 |
| `tank_13.3n`, `tank_14.7n`, `tank_q20` | tank inductance ±5 %, tank Q of 20 |
| `load_160` to `load_240` | differential load 160 to 240 Ω |
| `edge_15p`, `edge_40p` | gate edges of 15 ps and 40 ps |
| `phase_step_<S>` | drive phase stepped by S periods at cycle 40 (positive is a delay) |
| `phase_ramp_<D>_in_<N>` | drive phase moved by D degrees over N cycles from cycle 40, smooth gate edges from a tanh of the carrier |
| `vcas_late_<N>` | VPA at 1.2 V from the start, VCAS ramped from 0 to 1.8 V over N cycles from cycle 5 |

The start, stop, ramp, VPA level, phase step, phase ramp and `vcas_late` cases also save the tank currents (`i(l1p)`, `i(l1n)`). The well resistor lengths for ±5 % follow from 35.1 Ω plus 129.2 Ω per um for a 2 um wide `rppd` at res_typ, heads included. The calibration deck of that fit is not kept. `--resistors` simulates the two resistors of the deck alone at the run's corner, as `study/hv_bulk/divider_power.py` does.
