# Review runs of the pa_core cascode well divider

These runs exercise the divider arrangement of `doc/hv_bulk_study.md` (decks `a4_well_divider.cir` and `a4_divider_bias.cir`) under start-up, drive stops, mismatch, supply limits and layout uncertainty. Every deck is a copy of one of those two decks with the changes listed below, and the row figures use the same definitions and limits as `study/hv_bulk/run_study.py`.

## Running

Each run folder under `runs/` holds `deck.cir`, `corner.inc` and `.spiceinit` (and `pa_bias.spice` for the bias decks). A single run is repeated with

```
cd study/hv_bulk/review/runs/<deck>_<corner> && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b deck.cir
```

and a deck is run and evaluated at one or more corners with

```
cd study/hv_bulk/review && python3 run_cases.py <deck> --corners <corner> ... --brief
```

`--brief` prints one line per run with the peak of every row over the whole transient and the cycle of that peak. Without it the script prints each row with its margin, and `--window A B` and `--cycles` add peaks per window and per cycle. The power and efficiency on a `--brief` line are taken over cycles 40 to 60, so they mean nothing for decks with an event inside that window.

Corners are those of `study/hv_bulk/corners/`, plus the files in `corners/` here, which change only VDDH or one library section.

| corner file | change from the study corner |
| --- | --- |
| `tt_vddh297`, `ff_cold_vddh297` | VDDH 2.97 V |
| `ss_hot_vddh363` | VDDH 3.63 V |
| `tt_vddh0`, `ff_cold_vddh0` | VDDH 0 V |
| `ff_cold_capwcs`, `ff_cold_capwcs_reswcs`, `ff_cold_dioss` | ff_cold with cap_wcs, with cap_wcs and res_wcs, with dio_ss |
| `ss_hot_capbcs` | ss_hot with cap_bcs |
| `ff_hot`, `ss_cold` | ff_cold at 85 °C, ss_hot at −40 °C |

## Decks

The decks in `decks/` are written by the `make_*.py` scripts from `base_divider.cir` and `base_divider_bias.cir`, which are unchanged copies of the study decks.

| deck | case | script |
| --- | --- | --- |
| `base_divider`, `base_divider_bias` | study decks as they are | copies |
| `start_dc` | VPA at 1.2 V from the operating point, no ramp | `make_sequence.py` |
| `stop_hold_p` | drive stopped at cycle 40.25 for 20 cycles with GP held high, VPA at 1.2 V | `make_sequence.py` |
| `stop_both_off` | drive stopped from cycle 40.5 to 60 with both gates low, VPA at 1.2 V | `make_sequence.py` |
| `order_documented` | VPA down over cycles 40 to 50, drive stopped at 55.25 with GP high, restarted at 70.25, VPA up over 75 to 85 | `make_sequence.py` |
| `order_documented_both_off` | as above with both gates low while stopped | `make_sequence.py` |
| `ramp_1` to `ramp_40` | VPA ramp over 1, 3, 5, 20 and 40 cycles | `make_ramp.py` |
| `vpa_0.4` to `vpa_1.32` | VPA ramped to a level other than 1.2 V | `make_ramp.py` |
| `mm_p_<abc>` | P side only: well-to-source resistor, well-to-VSS resistor and coupling capacitor each 5 % down (d) or up (u) | `make_mismatch.py` |
| `mm_split_vcas<V>` | P well high (resistors −5 %, +5 %, capacitor +5 %), N well low (the opposite), VCAS at V | `make_mismatch.py`, `make_extra.py` |
| `box_x2`, `box_half`, `box_w<W>` | isolation box 32, 8 and W um wide instead of 16 um (62 um long) | `make_other.py`, `make_extra.py` |
| `step_1024` | maximum time step T/1024 | `make_other.py` |
| `tank_13.3n`, `tank_14.7n`, `tank_q20` | tank inductance ±5 %, tank Q of 20 | `make_other.py` |
| `load_160` to `load_240` | differential load 160 to 240 Ω | `make_other.py` |
| `edge_15p`, `edge_40p` | gate edges of 15 ps and 40 ps | `make_other.py` |
| `miss_hold_p_<N>` | drive stopped for N cycles at cycle 40.25 with GP high, VPA at 1.2 V | `make_extra.py` |
| `phase_step_<S>` | drive phase stepped by S periods at cycle 40 (positive is a delay) | `make_extra.py` |
| `phase_ramp_<D>_in_<N>` | drive phase moved by D degrees over N cycles from cycle 40, smooth gate edges from a tanh of the carrier | `make_extra.py` |
| `vcas_late_<N>` | VPA at 1.2 V from the start, VCAS ramped from 0 to 1.8 V over N cycles from cycle 5 | `make_extra.py` |

The well resistor lengths for ±5 % come from `runs/rcal/r.cir`, which gives 35.1 Ω plus 129.2 Ω per um for a 2 um wide `rppd` at res_typ. `resistor_current.py` reads the resistor currents and the divider power from kept `run.raw` files of `base_divider` (run with `--keep`).

## Logs

The `logs_*.txt` files hold the printed results of each batch. `logs_base.txt` comes from `check_base.py`, which also compares the figures with `run_study.evaluate`.
