# pa_core: the PA switching core

`pa_core` is the switching core of a differential, cascoded inverse class D amplifier with its tapered driver and
cascode bias, for the phase path of a polar NB-IoT transmitter at 1.84 GHz. The tank, the load and the PA supply
VPA are off the die. The output amplitude follows VPA, which the supply modulator sets from the envelope. The
switching stage `pa_switch`, the driver `pa_driver` and the cascode bias `pa_bias` are laid out as cells and pass
DRC, LVS, extraction and LEF in `signoff run` (see their own notes). Their areas add up to 30,987 um2 (4,688,
4,655 and 21,644 um2, the `lvs` areas of `signoff run signoff/pa_core.toml`) before assembly, against the
50,000 um2 of the specification. The assembled block follows.

## Switching stage

Each side is an `sg13_lv_nmos` switch (800 um, L = 0.13 um) under an `sg13_hv_nmos` cascode (500 um,
L = 0.45 um) with its gate at VCAS. The cascode sits in its own isolated p-well, whose NWell and nBuLay ring is
on VDDH. A 1.0 pF `cap_cmim` from the cascode drain to that well makes the well follow the drain at 1.84 GHz,
and two `rppd` resistors set its DC level, 0.56 kohm to the cascode source and 1.04 kohm to VSS. The two
sides are mirror-equal.

| part, per side | value |
| --- | --- |
| switch | `sg13_lv_nmos`, 800 um / 0.13 um, p-well at VSS |
| cascode | `sg13_hv_nmos`, 500 um / 0.45 um, isolated p-well, ring on VDDH |
| well to cascode source | `rppd`, 2 um by 4.06 um, 0.56 kohm at res_typ |
| well to VSS | `rppd`, 2 um by 7.75 um, 1.04 kohm at res_typ |
| drain to well | `cap_cmim`, 25.8 um square, 1.0 pF |

This arrangement holds the cascode's drain-to-bulk and source-to-bulk voltages below 1.6 V and every source
and drain junction below 0.5 V forward at tt, ss_hot and ff_cold on the schematic, for VCAS from 1.60 V to
2.00 V. The cascode bulk study gives the attempts, the figures and the reasons for the choice. It needs an
off-die tank of 14 nH in total and no capacitor across the outputs. The `pa_switch` cell drawn so far still
has the cascodes in the switch's p-well at VSS. The cell is redrawn with the cascode wells, the resistors and
the capacitors when the block is assembled, and it then needs a VDDH port for the well rings.

With the extracted wiring of `pa_switch` in the deck, the table above no longer holds: its junction reaches 0.46 V
to 0.54 V. The network, the tank, VCAS and the widths were retuned with that wiring (Cascode well network with the
extracted switch wiring), to a 780 um switch, a 510 um cascode, 0.979 pF of coupling, 1.51 kohm and 2.49 kohm of
`rppd` (2 um by 11.42 um and 18.97 um), a 12.25 nH tank and a VCAS target of 1.738 V. `src/pa_core/well_point.toml`
holds that point for the sizing code. It is judged with an ideal drive and without the wiring of the wells, so it
is judged again once the cell is redrawn.

## Ports

| port | direction | description |
| --- | --- | --- |
| INP, INN | input | phase-path drive, CMOS levels on VDDD |
| OUTP, OUTN | inout | cascode drains, to the off-die tank and load |
| VDDD | supply | driver and isolation-ring supply, 1.2 V nominal |
| VDDH | supply | bias supply and the rings of the cascode wells, 3.3 V nominal |
| VSS | ground | sources, p-well taps and substrate |

## Operating conditions

The block is designed for VPA from 0 V to 1.2 V and must be started and stopped in this order:

1. VDDD and VDDH up, VCAS settled inside its window (1.70 V to 1.81 V, see below).
2. The drive toggling on INP and INN.
3. VPA ramped up from 0 V, no faster than over 5 carrier cycles. The benches use 10 cycles.
4. For a stop, VPA ramped down to 0 V before the drive stops.

While VPA is above 0 V the drive must never skip or hold a cycle. With one gate held high the tank current
builds up in the switch that stays on, and at the next turn-off the cascode drain rises far beyond every device
limit (5.8 V on the cascode at ff_cold after a 20-cycle hold, 5.0 V after a single held cycle, both with VPA at
1.2 V). The phase of the drive must move by no more than about 11 degrees per carrier cycle. A step of 22 degrees
already lifts the cascode's drain-to-bulk voltage to 1.64 V at ff_cold. NB-IoT phase modulation moves far
slower, because a symbol lasts more than 10,000 carrier cycles. VPA, including the overshoot of the supply
modulator, must stay below 1.24 V. At 1.26 V the drain-to-bulk voltage reaches 1.62 V at ff_cold.

On the schematic the cascode wells of the study point held the rows for VCAS from 1.60 V to 2.00 V with the two
sides equal, and from 1.70 V to 1.95 V with their resistors and capacitors 5 % apart in the direction that hurts
(review runs of the cascode bulk study, `study/hv_bulk/review`, ideal drive). With the extracted wiring and the
retuned point the window is 1.70 V to 1.81 V with the wells 5 % apart in either direction. This is the window
`pa_bias` must hold, so its target moves from 1.80 V to 1.738 V. The stop and restart case is not in the `tran`
bench yet and stands in the open items.
