# pa_core: the PA switching core

`pa_core` is the switching core of a differential, cascoded inverse class D amplifier with its tapered driver and
cascode bias, for the phase path of a polar NB-IoT transmitter at 1.84 GHz. The tank, the load and the PA supply
VPA are off the die. The output amplitude follows VPA, which the supply modulator sets from the envelope. The
switching stage `pa_switch`, the driver `pa_driver` and the cascode bias `pa_bias` are laid out as cells and pass
DRC, LVS, extraction and LEF in `signoff run` (see their own notes). Their areas add up to 22,627 um2 (4,483,
4,703 and 13,441 um2, the `lvs` areas of `signoff run signoff/pa_core.toml`) before assembly, against the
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

## Ports

| port | direction | description |
| --- | --- | --- |
| INP, INN | input | phase-path drive, CMOS levels on VDDD |
| OUTP, OUTN | inout | cascode drains, to the off-die tank and load |
| VDDD | supply | driver and isolation-ring supply, 1.2 V nominal |
| VDDH | supply | bias supply and the rings of the cascode wells, 3.3 V nominal |
| VSS | ground | sources, p-well taps and substrate |

## Operating conditions

VPA must be at 0 V whenever the drive on INP and INN is not toggling. With the drive stopped one switch stays on,
and VPA then drives a DC current through one inductor half and that switch which is several times the RMS current
the straps are sized for. The first turn-off after a restart spikes the switch node above the 1.6 V limit of the
switch. The supply modulator must therefore ramp VPA up only after the drive runs, and ramp it down before the
drive stops. The testbench case for a stop and restart in that order is not written yet and stands in the open
items.
