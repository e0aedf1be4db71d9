# Cascode well network with the extracted switch wiring

Each side of `pa_core` has an `sg13_lv_nmos` switch under an `sg13_hv_nmos` cascode in its own isolated p-well,
whose ring is on VDDH. A `cap_cmim` from the cascode drain makes the well follow the drain at 1.84 GHz, and two
2 um wide `rppd` resistors (well to cascode source, well to VSS) hold its DC level. We retuned this network, the
off-die tank, VCAS and the two device widths with the extracted wiring of `pa_switch` in the deck, and restated the
VCAS window. The chosen point meets every design margin at tt, ss_hot and ff_cold with the two wells 5 % apart in
either direction, and gives 52.3 % drain efficiency at ss_hot.

| part, per side | chosen point | previous point |
| --- | --- | --- |
| switch | 780 um / 0.13 um, 78 fingers | 800 um |
| cascode | 510 um / 0.45 um, 51 fingers | 500 um |
| coupling `cap_cmim`, drain to well | 0.979 pF (25.6 um square) | 1.0 pF |
| `rppd` well to cascode source | 2 um by 11.42 um, 1.51 kohm at res_typ | 0.56 kohm |
| `rppd` well to VSS | 2 um by 18.97 um, 2.49 kohm at res_typ | 1.04 kohm |
| off-die tank | 12.25 nH in total, no capacitor | 14 nH |
| VCAS target | 1.738 V | 1.80 V |
| VCAS window, wells 5 % apart | 1.70 V to 1.81 V | 1.70 V to 1.95 V on the schematic |

The point is written to `src/pa_core/well_point.toml` for the sizing code. It was picked by the rule of the search
(highest ss_hot drain efficiency that holds every margin), so it sits on two of its bounds: the HV bulk voltage at
ff_cold and low VCAS, and the junction at tt and ff_cold and high VCAS. Its VCAS window is therefore exactly the
range it was judged over, and the target of `pa_bias` must move from 1.80 V to 1.738 V. With the bias held at
1.80 V (1.789 V to 1.844 V) the junction exceeds its 0.45 V budget above 1.81 V.

## Wiring in the deck

`python3 -m pa_core.measure.well` reads the netlist that `signoff extract signoff/pa_core.toml pa_switch` writes
(SHA-256 `2845b7d1…` for these runs) and lumps it per side. Every net is put in a class: the output, the switch
node (the nets of the switch drains of that side) and the gate of each side, and VCAS, VSS and VDDD. The wiring
capacitors between two classes are summed. The strap resistances come from the resistor network, with the solver
of the pa_switch extracted characterisation (output pin to the cascode drains, cascode sources to switch drains, switch sources to VSS,
gate pin to the gates). An unknown net, a capacitor without a value or a missing file stops the reader.

| lumped wiring, per side | P | N |
| --- | --- | --- |
| switch node to VSS | 210.7 fF | 210.7 fF |
| output to switch node | 95.2 fF | 94.8 fF |
| output to VCAS | 40.2 fF | 40.3 fF |
| switch node to VCAS | 13.6 fF | 13.6 fF |
| output to VSS | 10.1 fF | 10.4 fF |
| gate to switch node | 8.3 fF | 8.3 fF |
| output strap | 0.210 ohm | 0.210 ohm |
| switch node strap, both units | 0.129 ohm | 0.129 ohm |
| source strap to VSS | 0.103 ohm | 0.103 ohm |
| gate strap | 0.286 ohm | 0.286 ohm |

Between the outputs there are 17.0 fF, and the rest are below 1.2 fF each. All of them go into the deck. The
second review quoted 133 fF from the output to the switch node and 282 fF from the switch node to VSS for an
earlier extraction. We did not trace the difference to the layout changes made since then.

Note that the drawn `pa_switch` still has its cascodes in the switch's p-well at VSS, and the wells, the coupling
capacitors and the divider resistors are not drawn. Their wiring is not in these runs, and the well junction is the
kit `isolbox` of the study's estimate (16 um by 62 um). For widths other than 800 um and 500 um, the wiring of the
output is scaled with the cascode width, that of the gate with the switch width and that of the switch node with
the larger of the two ratios, which is an estimate.

## Testbench

The deck is the study deck of the divider with the lumped wiring and straps added. The gates are driven by an
ideal antiphase square with 25 ps edges, as in the study. The tank has two inductors of L/2 from VPA, Q = 30 on
every tank part and 200 ohm across the outputs. VPA ramps from 0 V to 1.2 V over 10 cycles of 60, with a maximum
step of T/256. The corners come from the corner table of the specification, with the diode models of the same
process. The figures follow the definitions of the cascode bulk study. Device and junction voltages are peaks over
the whole run at the device terminals, and power and drain efficiency come from the last 20 cycles.

Each point is judged by 19 runs: tt, ss_hot and ff_cold at three VCAS values, each with the P well raised and with
it lowered, and one run at ss_hot with equal wells for the efficiency. The P side's network is 5 % off while the N
side is as drawn. A raised well has its upper resistor 5 % lower, its lower resistor 5 % higher and its coupling
5 % higher, and a lowered well the opposite. The worse of the two directions is taken. VCAS runs at the target,
0.04 V below and 0.074 V above. That is the 1.789 V to 1.844 V that `pa_bias` held at its 1.80 V target (pa_core
cascode bulk study, section VCAS window), taken as -0.01 V and +0.044 V about the target, with 0.03 V more on each
side.

| figure | design bound | specification limit |
| --- | --- | --- |
| junction forward voltage | 0.45 V | 0.5 V |
| LV peak | 1.58 V | 1.6 V |
| HV bulk peak | 1.58 V | 1.6 V |
| HV terminal peak | 2.98 V | 3.0 V |
| isolation forward voltage | 0.1 V | 0.1 V |
| output power | 11 dBm | 11 dBm |
| drain efficiency | 45 % | 45 % |
| RMS current of either `rppd` | 2.4 mA | 1.2 mA per um of width |

The design bounds are read from the specification and moved inside by 0.05 V for the junction (its budget) and
0.02 V for the other voltages, because one linear junction capacitor reads them up to 0.02 V low at ss_hot. The
rppd limit is IMRPPD of the SG13G2 Process Specification, section 2.8 Rppd (1.2 mA/um, 11 years at 105 C).

The total efficiency in the tables is an estimate. It adds the VDDD power of the extracted driver into the
extracted switch (pa_driver: the tapered switch driver, section Results: 12.53, 9.33 and 15.68 mW at tt, ss_hot and
ff_cold), scaled with
the switch width, to the VPA power. The bias power of VDDH (below 0.16 mW) is left out.

## Search

`python3 -m pa_core.refine search --samples 8 --budget 45 --point-out build/well/search_point.toml` judged the
point of the second review first, then 8 Latin hypercube samples (seed 21) within 15 % of each range around it,
and then ran COBYLA from the best sample on drain efficiency at ss_hot, with the least normalised margin as its
constraint. It varied the coupling (0.8 to 1.6 pF), both rppd lengths (6 to 20 um and 8 to 26 um), the tank
inductance (9 to 16 nH) and capacitance (0 to 0.3 pF), the VCAS target (1.65 to 1.90 V), the switch width (640 to
960 um) and the cascode width (400 to 600 um). COBYLA stopped on its tolerance after 37 candidates (703 runs),
inside the budget of 45. Every run is a row of `doc/reports/well_refine.csv`, with the command that repeats it.

| candidate | ss_hot drain eff. | least margin: junction, HV bulk, LV (V) | note |
| --- | --- | --- | --- |
| 0, point of the second review | 51.45 % | 0.010, 0.027, 0.046 | holds with the present wiring |
| 2, best sample | 51.86 % | 0.010, 0.017, 0.061 | |
| 30, chosen | 52.33 % | 0.001, 0.000, 0.056 | |

The gain over the point of the second review is 0.9 points of drain efficiency, bought with its margins. The
chosen point has less coupling (0.98 pF against 1.15 pF) and a larger resistor to VSS, and its divider carries less
current (0.39 mA against 0.51 mA RMS at worst). More coupling raised the junction (candidate 10 against 9), and so
did tank capacitance (candidate 14 against 13).

## Margins of the chosen point

`python3 -m pa_core.refine judge --switch-width 780 --cascode-width 510 --coupling 0.9794 --upper-length 11.42
--lower-length 18.97 --tank-l 12.25 --vcas 1.738 --window 1.6 1.88 0.01 --table build/well/chosen.csv --label
chosen --point-out src/pa_core/well_point.toml` gave the table below (the same figures as candidate 30 of the
search). Each entry is the worse of the two mismatch directions.

| corner | VCAS (V) | junction (V) | LV (V) | HV bulk (V) | HV terminal (V) | Pout (dBm) | drain eff. (%) | total eff., estimate (%) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 1.698 (low) | 0.416 | 1.324 | 1.515 | 2.081 | 13.02 | 56.1 | 41.8 |
| tt | 1.738 (target) | 0.428 | 1.358 | 1.507 | 2.115 | 13.07 | 56.0 | 41.8 |
| tt | 1.812 (high) | 0.449 | 1.420 | 1.491 | 2.177 | 13.14 | 55.5 | 41.7 |
| ss_hot | 1.698 (low) | 0.405 | 1.222 | 1.441 | 2.076 | 12.23 | 52.0 | 40.5 |
| ss_hot | 1.738 (target) | 0.414 | 1.258 | 1.437 | 2.112 | 12.33 | 52.3 | 40.9 |
| ss_hot | 1.812 (high) | 0.436 | 1.323 | 1.425 | 2.177 | 12.48 | 52.4 | 41.3 |
| ff_cold | 1.698 (low) | 0.419 | 1.432 | 1.580 | 2.074 | 13.59 | 58.6 | 42.1 |
| ff_cold | 1.738 (target) | 0.431 | 1.464 | 1.569 | 2.107 | 13.62 | 58.2 | 42.0 |
| ff_cold | 1.812 (high) | 0.449 | 1.524 | 1.549 | 2.168 | 13.64 | 57.3 | 41.6 |

No well rises above its ring, and the HV terminal figure stays under the 2.8 V budget. The drain itself peaks at
3.26 V.

## VCAS window

The same command swept VCAS from 1.60 V to 1.88 V in 0.01 V steps at the three corners, each with the P well
raised and lowered (174 runs, `doc/reports/well_window.csv`). Every margin holds from 1.70 V to 1.81 V. At 1.69 V
the HV bulk voltage at ff_cold with the P well lowered reaches 1.582 V, and at 1.82 V the junction with the P well
raised reaches 0.452 V at tt and ff_cold.

`pa_bias` must hold VCAS inside 1.70 V to 1.81 V at every corner, ripple and start-up included. At a target of
1.738 V and its present offsets that is met with no room to spare. The corner crossings, where VCAS leaves its
0.05 V window by up to 0.31 V (pa_bias: the cascode bias, section Corner crossings), stay open as
`miss:bias_vcas_at_crossings`.

## Divider current

The longer resistor is the one to VSS (18.97 um). Its worst RMS current over the last 20 cycles is 0.392 mA
(ff_cold, VCAS 1.812 V, P well lowered), with a peak of 0.847 mA over the run, against 2.4 mA for 2 um of `rppd`.
The resistor to the cascode source carries at most 0.258 mA RMS and 0.560 mA peak.

## Runs beside the search

| run | result | command |
| --- | --- | --- |
| chosen point with 50 ps edges | every margin holds (junction 0.437 V, HV bulk 1.576 V, LV 1.520 V), 52.3 % at ss_hot | `python3 -m pa_core.refine judge --switch-width 780 --cascode-width 510 --coupling 0.9794 --upper-length 11.42 --lower-length 18.97 --tank-l 12.25 --vcas 1.738 --edge 50 --table doc/reports/well_edge50.csv --label edge50` |
| previous point (1.0 pF, 0.56 and 1.04 kohm, 14 nH, VCAS 1.80 V) | junction 0.46 V to 0.54 V, fails at every corner, 49.8 % at ss_hot | `python3 -m pa_core.refine judge --coupling 1.0 --upper-length 4.06 --lower-length 7.75 --tank-l 14 --vcas 1.8 --table doc/reports/well_previous.csv --label previous` |
| Schottky clamp (0.7 pF, 2.0 kohm of 1 um `rppd` to the source, 30 by 10 clamp units, 16 nH, VCAS 1.80 V) | junction 0.37 V to 0.445 V, LV 1.589 V at ff_cold and 1.874 V, 50.5 % at ss_hot | `python3 -m pa_core.refine judge --coupling 0.7 --upper-length 7.5 --resistor-width 1 --lower-length 0 --tank-l 16 --clamp-units 300 --vcas 1.8 --table doc/reports/well_clamp.csv --label clamp` |

The divider holds the margins with the wiring, so the clamp is not needed. It was run once for comparison at its
study point and was not tuned. It misses the LV bound by 9 mV at the top of its VCAS range and is 1.8 points less
efficient at ss_hot.

## Not run

- The extracted block, a real driver and the extracted bias. The drive is ideal, and the total efficiency uses the
  driver figures of its note scaled with width.
- The wiring of the wells, coupling capacitors and divider resistors, which are not drawn yet, and the well
  junction as drawn. The point must be judged again once `pa_switch` is redrawn with its wells.
- The corner crossings, Monte Carlo, the VPA sweep, the start, stop and phase cases of the cascode bulk review,
  and the tank and load tolerances.
- T/128 or finer steps. All runs use T/256, and the SOA messages of the models are not read.
