# pa_switch: extracted characterisation

`pa_switch` is the differential switching stage of the inverse class D output at 1.84 GHz. Each side is an `sg13_lv_nmos` switch (800 um, L = 0.13 um) under an `sg13_hv_nmos` cascode (500 um, L = 0.45 um), split into two units placed A B A B, with side B drawn as the mirror image of side A. We characterised the RC-extracted netlist that the sign-off flow writes with Magic (260 finger devices, 2,775 resistors, 167 capacitors) against the schematic netlist of `pa_core.views`. Every figure is at the tt corner and 27 °C. The transient figures are an indication for the design, not sign-off figures.

The figures come from `make benches`, run after `signoff run signoff/pa_core.toml` on the mirrored layout (4,483 um2). The extracted netlist had SHA-256 `7773ba75…` and the schematic `4922c050…`. A later sign-off run with a changed layout will give other numbers.

## Testbenches

Both decks include the cell as `pa_switch.spice` from their run folder, so the same deck serves the extracted and the schematic netlist. `python3 -m pa_core.measure.bench` copies the deck, the netlist and the kit `.spiceinit` into a run folder, runs ngspice 45 with one thread and prints the figures as `name = value` lines. It exits with an error when ngspice fails or a figure is missing, and with 1 when the two methods of a figure differ by more than 1 %.

- `benches/switch_cap.sp` holds the switches off (GP = GN = 0 V) with VCAS = 1.8 V, VDDD = 1.2 V and both outputs at 1.2 V. One copy of the cell has the 1 V AC source on OUTP and another has it on OUTN. The drain capacitance is Cs = Im(I)/(2π·f·V) of the off-state drain current at 1.84 GHz, as in section 3.3 of the NB-IoT thesis. As a second method the same deck applies a 10 mV sine at 1.84 GHz to OUTP in a transient and projects the current of cycles 4 to 7 onto the quadrature phase.
- `benches/switch_tran.sp` drives GP and GN with ideal antiphase squares from 0 V to 1.2 V with 25 ps edges, holds VCAS at 1.8 V and loads the outputs with the off-die tank. The tank is 9 nH from VPA into each output, 0.2 pF and 200 Ω across the outputs, with series resistors for Q = 30 at 1.84 GHz (3.47 Ω per inductor, 14.4 Ω for the capacitor). VPA ramps from 0 V to 1.2 V over the first 10 cycles. The run covers 60 cycles with a maximum step of T/256.
- Output power is the fundamental of V(OUTP) − V(OUTN) into 200 Ω from a coherent FFT of the last 20 cycles, resampled on 256 points per cycle. The drain efficiency is this power over the mean VPA power in the same window. As the second method the deck runs ngspice `fourier` on the voltage across the load resistor and on its own current (last cycle), and the output power is ½·V1·I1·cos φ of the two, with the resistor's nodes read from the deck and no load value. The second supply power is `meas avg` of the power that the VPA source reports for itself.

The strap resistance comes from `python3 -m pa_core.measure.extracted`. It reads the resistors of one net (nodes `NET` and `NET__*`), shorts the chosen device terminals together and solves the Laplacian of the network for 1 A into the pin node, the node that carries the port name. The same network is written as an ngspice deck with the terminals tied to ground and solved as a DC operating point, which must agree within 1 %. The reader stops on any line it cannot parse, on a missing pin node and on a device terminal that no resistor connects to the pin.

## Results

| Figure | Extracted | Schematic | Second method | Command |
| --- | --- | --- | --- | --- |
| Drain capacitance, P side | 359.48 fF | 214.77 fF | 359.47 fF and 214.77 fF from the transient sine | `bench cap` |
| Drain capacitance, N side | 359.53 fF | 214.77 fF | | `bench cap` |
| Off-state conductance, P and N side | 35.2 uS and 41.5 uS | 121.9 uS | | `bench cap` |
| Strap OUTP to cascode drains (26 nodes) | 0.2183 Ω | | 0.2183 Ω from ngspice | `extracted --spice-check` |
| Strap OUTN to cascode drains (26 nodes) | 0.2184 Ω | | | `extracted --spice-check` |
| Strap VSS to switch sources, P and N side (42 nodes each) | 0.1158 Ω and 0.1158 Ω | | | `extracted --spice-check` |
| Strap GP and GN to the switch gates (2 nodes each) | 0.2853 Ω and 0.2853 Ω | | | `extracted --spice-check` |
| Switch node, cascode sources to switch drains, each unit | 0.3015 Ω | | | `extracted --spice-check` |
| Wall clock of one 60-cycle transient | 254 s | 2.7 s | ngspice analysis time 253.6 s and 2.6 s | `time bench tran` |
| Output power | 23.47 mW (13.7 dBm) | 22.68 mW (13.6 dBm) | 23.47 mW and 22.68 mW from the load's voltage and current | `bench tran` |
| Mean VPA power | 38.12 mW | 36.60 mW | the same to 2e-6 from the source's own power | `bench tran` |
| Drain efficiency | 61.6 % | 62.0 % | | `bench tran` |

The commands, run from the top of the repository with `PYTHONPATH=src` and `OMP_NUM_THREADS=1`:

| Short name | Command |
| --- | --- |
| `bench cap` | `python3 -m pa_core.measure.bench cap NETLIST --run RUN_FOLDER` |
| `extracted --spice-check` | `python3 -m pa_core.measure.extracted build/signoff/pa_core/netlists/pa_switch.spice --spice-check` |
| `time bench tran` | `time python3 -m pa_core.measure.bench tran NETLIST --run RUN_FOLDER` |

NETLIST is `build/signoff/pa_core/netlists/pa_switch.spice` for the extracted column and `build/spice/pa_switch.spice` for the schematic column.

The two methods agree far inside the 1 % limit. The quadrature current gives the AC capacitance to 3e-6 (extracted) and 3e-8 (schematic). ngspice gives the OUTP strap to 1.2e-7. The load's own voltage and current give the output power to 2e-5 (extracted) and 3.5e-5 (schematic), so the last cycle is settled.

The two sides agree closely. The drain capacitance differs by 0.015 %, the output strap by 0.026 %, the gate strap by 0.009 %, and the source strap and the four switch nodes agree to the printed digits (`side_difference_*` of `extracted`). Two earlier transients of the same netlist, run while other jobs shared the machine, took 259 s and 243 s, so the wall clock is good to about 10 %. The layout of the first review took 245 s with 2,888 resistors, so the mirrored layout is no faster, and at about 0.95 s per finger device the CI bench plan still does not close.

The strap figures hold every device terminal of the group at one potential. The resistance from the pin to a single terminal, with the others left open, spans 2.37 Ω to 2.52 Ω on each output, 2.88 Ω to 2.94 Ω on each side of VSS, and 0.41 Ω to 0.92 Ω on each gate net, where the far unit of a side is the 0.92 Ω one (`rterminal_min` and `rterminal_max`). The first layout had 0.257 Ω on OUTP against 0.223 Ω on OUTN and 0.163 Ω against 0.149 Ω on VSS, because its P units sat at the ends of the row.

## Observations

- The extracted drain capacitance is 145 fF (67 %) above the schematic. The largest part is the coupling of the output net to the two switch nodes of its side.
- The off-state conductance differs by 18 % between the sides (35.2 uS and 41.5 uS), although capacitance and DC straps agree. The first layout showed 47.4 uS and 52.0 uS. The output rows are the only part of the cell that is not a mirror image, since the TopMetal1 stubs of side P pass under the OUTN row to reach their own, but we did not trace the difference to them or to anything else. The transient bench reads only the differential output, so it cannot show a side difference.
- The ideal current-mode class D stage gives a differential fundamental of π·VPA (3.77 V, 35.5 mW into 200 Ω). The extracted run reaches 3.06 V, and its efficiency is within 0.4 points of the schematic.

## Not run

- Corners other than tt, other temperatures, VPA and VCAS values, mismatch and the RF variant of the models.
- Device voltages and the SOA messages of the models in the extracted transient.
- A real gate driver. The strap resistance of VCAS is not reported.
- The sign-off flow itself. The figures come from the netlist it had written, and no check of the sign-off is repeated here.
- These benches in CI. `make benches` runs them by hand after a sign-off run.
