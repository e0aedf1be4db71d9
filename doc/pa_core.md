# pa_core: the PA switching core

`pa_core` is the switching core of a differential, cascoded inverse class D amplifier with its tapered driver and
cascode bias, for the phase path of a polar NB-IoT transmitter at 1.84 GHz. The tank, the load and the PA supply
VPA are off the die. The output amplitude follows VPA, which the supply modulator sets from the envelope. The
switching stage `pa_switch`, the driver `pa_driver` and the cascode bias `pa_bias` are laid out as cells and pass
DRC, LVS, extraction and LEF in `signoff run` (see their own notes). Their areas add up to 41,077 um2 (4,900,
3,889 and 32,287 um2, the `lvs` areas of `signoff run signoff/pa_core.toml`) before assembly, against the
50,000 um2 of the specification. The assembled block follows.

## Switching stage

Each side is an `sg13_lv_nmos` switch (800 um, L = 0.13 um) under an `sg13_hv_nmos` cascode (500 um,
L = 0.45 um) with its gate at VCAS. The cascode sits in its own isolated p-well, whose NWell and nBuLay ring is
on VDDH. A 1.15 pF `cap_cmim` from the cascode drain to that well makes the well follow the drain at 1.84 GHz,
and two `rppd` resistors set its DC level, 0.68 kohm to the cascode source and 1.95 kohm to VSS. The off-die
tank is 12 nH in total with no capacitor, and VCAS is 2.0 V. The two sides are mirror-equal.

| part, per side | value |
| --- | --- |
| switch | `sg13_lv_nmos`, 800 um / 0.13 um, 80 fingers of 10 um, p-well at VSS |
| cascode | `sg13_hv_nmos`, 500 um / 0.45 um, 40 fingers of 12.5 um, isolated p-well, ring on VDDH |
| well to cascode source | `rppd`, 2 um by 5 um, 0.68 kohm at res_typ |
| well to VSS | `rppd`, 2 um by 14.82 um, 1.95 kohm at res_typ |
| drain to well | `cap_cmim`, 27.7 um square, 1.15 pF |

The values come from one generated file, `src/pa_core/sizing.toml` (see Sizing), which the cell builders and the
benches read. The `pa_switch` cell drawn so far still has the cascodes in the switch's p-well at VSS. The cell is
redrawn with the cascode wells, the resistors and the capacitors when the block is assembled, and it then needs a
VDDH port for the well rings.

## Sizing

`make refine` judges the well network, the tank and VCAS on a deck of the switching core with the extracted wiring
of `pa_switch` lumped per side and writes `src/pa_core/well_point.toml`. `make sizing` then runs the inverse class D
equations of the NB-IoT transmitter thesis (section 3.3) on the kit models and the extracted switch and writes
`src/pa_core/sizing.toml`. The figures below are from `make sizing` at ss_hot, the design point for power and
efficiency.

| quantity | equation | value |
| --- | --- | --- |
| switch on-resistance, 800 um at VGS = 1.08 V | eq. (9), VT 0.510 V and un·Cox·W/L 1.77 A/V2 fitted to a DC run | 0.99 ohm (DC run 1.03 ohm) |
| cascode on-resistance, 500 um at VGS = 2.0 V | eq. (9), VT 0.709 V and 0.157 A/V2 | 4.95 ohm (DC run 5.50 ohm) |
| series on-resistance per side | | 5.94 ohm (DC run 6.53 ohm) |
| drain capacitance of the extracted switch at VPA | AC run, both gates low, antiphase drive on the outputs | 0.394 pF |
| the same, mean over 0.1 V to 3.85 V of drain | | 0.766 pF (2.26 pF at 0.1 V, 0.32 pF at 3.85 V) |
| well network seen from the drain | coupling MIM in series with the `isolbox` junction and the divider | 0.385 pF |
| Cs | | 0.778 pF |
| L/2 | eq. (10) | 1.82 nH |
| C | eq. (11) | 1.67 pF |
| loaded Q, tank bound | Q_L = R/(w0·L), 1 - Q_L/Q_U | 4.76, 71.3 % |

The chosen tank departs from eq. (10) and (11), for these reasons:

- The tank is 12 nH with no capacitor, against 3.64 nH and 1.67 pF. Its loaded Q is 1.44 and its bound 95.2 %.
  The cascode is most of the series resistance (5.5 of 6.5 ohm), and at a loaded Q of 4.8 the circulating current
  it carries and the 71 % bound of the tank cost more than the output gains. On the well deck at the chosen point
  with the eq. (10) and (11) tank, drain efficiency at ss_hot is 45.6 % against 53.2 % at 12 nH, and the junction
  (0.517 V) and the cascode's bulk (1.671 V) break their limits at ff_cold (`python3 -m pa_core.refine judge
  --switch-width 800 --cascode-width 500 --coupling 1.15 --upper-length 5 --lower-length 14.82 --tank-l 3.64
  --tank-c 1.67 --vcas 2.0 --table build/well/eq2.csv --label eq2`).
- At 12 nH, eq. (11) asks for 0.23 pF with Cs at VPA and 0.05 pF with Cs averaged over the drain swing. The drain
  capacitance is two to seven times larger below 1 V of drain, where the cascode conducts into its source node,
  so the small-signal value at VPA reads low. On the first well deck a tank capacitor up to 0.3 pF raised the
  junction, and the corrected deck was not searched for one.
- The widths stay at 800 um and 500 um, the planning point. A search over widths on the first well deck moved them
  to 780 um and 510 um for less than a point, on a deck later found to misread the cascode (below), and 510 um does
  not split into whole fingers of the drawn units.
- The fingers are the fewest that the switching pair's builder accepts for these widths: a wider finger carries
  more current along its source and drain lines. The switch keeps 10 um fingers (12.5 um puts 0.601 mA on 0.30 um
  of Metal2 at the exit), and the cascode takes 12.5 um.
- VCAS rises from 1.8 V to 2.0 V. In the steady state the cascode's drain-to-bulk voltage and its source junction
  add up to about the drain peak less the switch node in the off half, and a higher VCAS lifts the switch node,
  which lowers both. The switch's own peak rises one for one with VCAS, and 2.0 V leaves it 0.016 V inside its bound
  at the top of the VCAS range at ff_cold.

The equations are checked in `tests/test_sizing.py` against the worked point of the thesis (Cs = 1.167 pF at
1.845 GHz gives L/2 = 1.205 nH and C = 2.503 pF) and against a linear tank run in ngspice. That run showed that
1 - Q_L/Q_U is the first-order form of the load's share Q_U/(Q_U + Q_L), which lies above it (84.4 % against
81.5 % at Q_L = 3.06 and Q_U = 16.6), so the plan's bound is a lower bound.

### Well network with the extracted wiring

The deck of `pa_core.measure.well` holds the two sides with the lumped wiring of the extracted `pa_switch` (output
to switch node, switch node to VSS and VCAS, and the strap resistances, read from the netlist), the well network,
an ideal drive and VCAS, and the tank. It writes each cascode finger as its own instance, because the kit's HV model
adds its 35 ohm gate offset once per instance whatever its finger count. A single 50-finger instance put 36 ohm
between VCAS and the cascode gate, against 1.5 ohm for the drawn fingers, and read the cascode's drain-to-bulk
voltage 0.15 V low and drain efficiency 7 points low (HV bulk gap between the well deck and the assembled
transient). The first search of the network ran on that form, so its point is dropped. With the corrected deck
the lumped wiring still reads the drain-to-bulk voltage and the junction about 0.045 V low against the assembled
transient, so the deck is used for trends and the assembled transient gives the figures.

A point is judged by 19 runs: tt, ss_hot and ff_cold at three VCAS values, each with one well 5 % raised and with it
lowered (its resistors and coupling 5 % apart in the direction of the name), and one matched run at ss_hot. The
VCAS values are the target and 0.074 V on either side, the 0.044 V that `pa_bias` holds around its target on its
extracted ripple bench at 1.76 V plus 0.03 V. The bounds are 0.45 V of junction and 1.58 V of LV and HV bulk peak.

`make refine` (the judge of the point, `python3 -m pa_core.refine judge --switch-width 800 --cascode-width 500
--coupling 1.15 --upper-length 5 --lower-length 14.82 --tank-l 12 --vcas 2.0 --window 1.8 2.15 0.01 ...`) gave the
table below, each entry the worse of the two well mismatches. The "total eff." column adds the extracted driver
power of its note, scaled with the switch width, to the VPA power, and is an estimate.

| corner | VCAS (V) | junction (V) | LV (V) | HV bulk (V) | HV terminal (V) | Pout (dBm) | drain eff. (%) | total eff., estimate (%) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 1.926 (low) | 0.406 | 1.388 | 1.462 | 2.317 | 13.50 | 56.8 | 43.1 |
| tt | 2.000 (target) | 0.411 | 1.448 | 1.445 | 2.376 | 13.55 | 56.2 | 42.8 |
| tt | 2.074 (high) | 0.417 | 1.507 | 1.427 | 2.435 | 13.58 | 55.4 | 42.5 |
| ss_hot | 1.926 (low) | 0.370 | 1.327 | 1.378 | 2.312 | 12.88 | 53.4 | 42.5 |
| ss_hot | 2.000 (target) | 0.369 | 1.387 | 1.364 | 2.373 | 12.97 | 53.2 | 42.5 |
| ss_hot | 2.074 (high) | 0.369 | 1.447 | 1.347 | 2.433 | 13.04 | 52.7 | 42.3 |
| ff_cold | 1.926 (low) | 0.433 | 1.445 | 1.543 | 2.313 | 13.98 | 59.4 | 43.3 |
| ff_cold | 2.000 (target) | 0.402 | 1.505 | 1.524 | 2.373 | 14.01 | 58.4 | 42.8 |
| ff_cold | 2.074 (high) | 0.398 | 1.564 | 1.505 | 2.432 | 14.02 | 57.4 | 42.3 |

Every bound holds, with 0.017 V of junction, 0.037 V of HV bulk and 0.016 V of LV peak to spare at ff_cold. The
same command swept VCAS from 1.80 V to 2.15 V in 0.01 V steps (216 runs, `doc/reports/well_window.csv`). Every bound
holds from 1.89 V to 2.09 V. Below 1.89 V the junction rises above 0.45 V, and above 2.09 V the switch's peak rises
above 1.58 V. The longer `rppd` (to VSS, 14.82 um) carries at most 0.553 mA RMS and 1.13 mA peak, and the shorter
0.489 mA RMS, against 2.4 mA for 2 um of width (IMRPPD, 1.2 mA/um, SG13G2 Process Specification, section 2.8
Rppd).

## Device budget

The signed-off `pa_core` must hold 400 device instances or fewer, because one transient takes about 0.37 s per
instance at T/128 and about 40 transients must fit the CI time. `make sizing` counts them from the netlists of
`signoff extract`.

| cell | before | now | how |
| --- | --- | --- | --- |
| `pa_switch` | 260 | 240 | cascode fingers of 12.5 um, the widest the builder accepts |
| `pa_driver` | 264 | 92 | Metal2 to Metal4 lines with staggered exits, fingers up to 6 um |
| `pa_bias` | 162 | 45 | gate capacitor as long fingers (20 um by 10 um) under MIM |
| well networks | | 6 | one coupling MIM and two `rppd` per side |
| block | 686 | 383 | limit 400 |

The counts are those of `make sizing` on the netlists of `signoff extract`, against the budget of 400. The
assembled transient (below) adds the two `isolbox` of the well junctions as devices, 385 in its own count, and runs
in about 105 s at T/128.

The fewer instances cost area. `pa_bias` grows from 13,441 um2 to 32,287 um2, because 45 instances leave 31 gate
fingers for the decoupling and the rest is MIM, and it needs 72 pF at 2.0 V (see pa_bias: the cascode bias). The
three cells take 41,077 um2 before assembly, over the 35,000 um2 budget of the plan and under the 50,000 um2 limit.

## Assembled transient

The extracted `pa_driver`, the extracted `pa_switch` with each cascode's bulk moved to its well, the well network
of the sizing file and the extracted `pa_bias` run together with the off-die tank (`python3 -m
pa_core.measure.assembled`, pa_core assembled transient). This is a design check before the block is drawn as one
cell, not the signed-off bench.

| figure | tt | ss_hot | ff_cold | limit |
| --- | --- | --- | --- | --- |
| output power | 13.45 dBm | 12.41 dBm | 14.02 dBm | 11 dBm |
| drain efficiency | 57.5 % | 53.1 % | 60.5 % | 45 % |
| total efficiency | 42.5 % | 40.6 % | 43.0 % | 35 % |
| driver power (VDDD) | 13.57 mW | 10.06 mW | 16.83 mW | |
| gate crossing, worst and least | +2.32 and +2.16 % | +2.84 and +2.73 % | +0.70 and +0.53 % | above 0, within 5 % |
| LV peak | 1.484 V | 1.364 V | 1.545 V | 1.6 V |
| HV terminal peak | 2.361 V | 2.274 V | 2.364 V | 3.0 V |
| HV bulk peak | 1.389 V | 1.243 V | 1.494 V | 1.6 V |
| junction forward voltage | 0.368 V | 0.310 V | 0.410 V | 0.5 V |
| isolation forward voltage | 0 V | 0 V | 0 V | 0.1 V |
| VCAS over the last 20 cycles | 2.012 to 2.036 V | 1.995 to 2.004 V | 1.992 to 2.032 V | 1.89 to 2.09 V |

Every row holds at the three corners, and every voltage stays inside the design bounds of the sizing. At ff_cold,
against the well deck at the 2.0 V target, the assembled bench reads the junction 0.008 V higher, the cascode's
bulk 0.030 V lower and the switch's peak 0.040 V higher. The switch's peak is the least margin, 0.035 V to its
limit.



## Ports

| port | direction | description |
| --- | --- | --- |
| INP, INN | input | the two halves of one differential square wave on VDDD, switching together |
| OUTP, OUTN | inout | cascode drains, to the off-die tank and load |
| VDDD | supply | driver and isolation-ring supply, 1.2 V nominal |
| VDDH | supply | bias supply and the rings of the cascode wells, 3.3 V nominal |
| VSS | ground | sources, p-well taps and substrate |

## Operating conditions

The block is designed for VPA from 0 V to 1.2 V and must be started and stopped in this order:

1. VDDD and VDDH up, VCAS settled inside its window (1.89 V to 2.09 V, see below).
2. The drive toggling on INP and INN.
3. VPA ramped up from 0 V, no faster than over 5 carrier cycles. The benches use 10 cycles.
4. For a stop, VPA ramped down to 0 V before the drive stops.

INP and INN must switch at the same instant. Every figure of these notes is for a rail-to-rail differential drive
with 50 ps edges and no delay between its halves, and a rising edge that lags the falling one pulls the gate
crossing below mid-rail, where both switches are off.

While VPA is above 0 V the drive must never skip or hold a cycle. With one gate held high the tank current
builds up in the switch that stays on, and at the next turn-off the cascode drain rises far beyond every device
limit (5.8 V on the cascode at ff_cold after a 20-cycle hold, 5.0 V after a single held cycle, both with VPA at
1.2 V). The phase of the drive must move by no more than about 11 degrees per carrier cycle. A step of 22 degrees
already lifts the cascode's drain-to-bulk voltage to 1.64 V at ff_cold. NB-IoT phase modulation moves far
slower, because a symbol lasts more than 10,000 carrier cycles. VPA, including the overshoot of the supply
modulator, must stay below 1.24 V. At 1.26 V the drain-to-bulk voltage reaches 1.62 V at ff_cold.

The cascode wells hold their bounds for VCAS from 1.89 V to 2.09 V with the wells 5 % apart in either direction
(see Sizing), which is the window `pa_bias` must hold, ripple and start-up included. Its target is 2.0 V. The
limits on the drive phase step and on VPA above were found on the study point with a single cascode instance per
side (see Sizing) and were not run again. The stop and restart case is not in the `tran` bench yet and stands in
the open items.