# pa_core: the PA switching core

`pa_core` is the switching core of a differential, cascoded inverse class D amplifier with its tapered driver and
cascode bias, for the phase path of a polar NB-IoT transmitter at 1.84 GHz. The tank, the load and the PA supply
VPA are off the die. The output amplitude follows VPA, which the supply modulator sets from the envelope. The
switching stage `pa_switch`, the driver `pa_driver` and the cascode bias `pa_bias` are laid out as cells and pass
DRC, LVS, extraction and LEF in `signoff run` (see their own notes). Their areas add up to 27,968 um2 (9,824,
4,703 and 13,441 um2) before assembly, against the 50,000 um2 of the specification. The assembled block follows.

## Ports

| port | direction | description |
| --- | --- | --- |
| INP, INN | input | phase-path drive, CMOS levels on VDDD |
| OUTP, OUTN | inout | cascode drains, to the off-die tank and load |
| VDDD | supply | driver and isolation-ring supply, 1.2 V nominal |
| VDDH | supply | bias supply, 3.3 V nominal |
| VSS | ground | sources, p-well taps and substrate |

## Operating conditions

VPA must be at 0 V whenever the drive on INP and INN is not toggling. With the drive stopped one switch stays on,
and VPA then drives a DC current through one inductor half and that switch which is several times the RMS current
the straps are sized for. The first turn-off after a restart spikes the switch node above the 1.6 V limit of the
switch. The supply modulator must therefore ramp VPA up only after the drive runs, and ramp it down before the
drive stops. The testbench case for a stop and restart in that order is not written yet and stands in the open
items.
