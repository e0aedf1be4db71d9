# pa_switch: extracted characterisation

`pa_switch` is the differential switching stage of the inverse class D output at 1.84 GHz. Each side is an `sg13_lv_nmos` switch (800 um, L = 0.13 um) under an `sg13_hv_nmos` cascode (500 um, L = 0.45 um), split into two units placed A B B A. We characterised the RC-extracted netlist that the sign-off flow writes with Magic (260 finger devices, 2867 resistors, 146 capacitors) against the schematic netlist of `pa_core.views`. Every figure is at the tt corner and 27 °C. The transient figures are an indication for the design, not sign-off figures.

The figures come from `make benches`, run after `signoff run signoff/pa_core.toml` on the layout with 16 um output stubs and a 6 um source strap. The extracted netlist had SHA-256 `80494f83…` and the schematic `77822f49…`. A later sign-off run with a changed layout will give other numbers.

## Testbenches

Both decks include the cell as `pa_switch.spice` from their run folder, so the same deck serves the extracted and the schematic netlist. `python3 -m pa_core.measure.bench` copies the deck, the netlist and the kit `.spiceinit` into a run folder, runs ngspice 45 with one thread and prints the figures as `name = value` lines. It exits with an error when ngspice fails or a figure is missing, and with 1 when the two methods of a figure differ by more than 1 %.

- `benches/switch_cap.sp` holds the switches off (GP = GN = 0 V) with VCAS = 1.8 V, VDDD = 1.2 V and both outputs at 1.2 V. One copy of the cell has the 1 V AC source on OUTP and another has it on OUTN. The drain capacitance is Cs = Im(I)/(2π·f·V) of the off-state drain current at 1.84 GHz, as in section 3.3 of the NB-IoT thesis. As a second method the same deck applies a 10 mV sine at 1.84 GHz to OUTP in a transient and projects the current of cycles 4 to 7 onto the quadrature phase.
- `benches/switch_tran.sp` drives GP and GN with ideal antiphase squares from 0 V to 1.2 V with 25 ps edges, holds VCAS at 1.8 V and loads the outputs with the off-die tank. The tank is 9 nH from VPA into each output, 0.2 pF and 200 Ω across the outputs, with series resistors for Q = 30 at 1.84 GHz (3.47 Ω per inductor, 14.4 Ω for the capacitor). VPA ramps from 0 V to 1.2 V over the first 10 cycles. The run covers 60 cycles with a maximum step of T/256.
- Output power is the fundamental of V(OUTP) − V(OUTN) into 200 Ω from a coherent FFT of the last 20 cycles, resampled on 256 points per cycle. The drain efficiency is this power over the mean VPA power in the same window. The deck also runs ngspice `fourier` on the differential output (last cycle) and `meas avg` on the supply power, as the second method.

The strap resistance comes from `python3 -m pa_core.measure.extracted`. It reads the resistors of one net (nodes `NET` and `NET__*`), shorts the chosen device terminals together and solves the Laplacian of the network for 1 A into the pin node, the node that carries the port name. The same network is written as an ngspice deck with the terminals tied to ground and solved as a DC operating point, which must agree within 1 %. The reader stops on any line it cannot parse, on a missing pin node and on a device terminal that no resistor connects to the pin.

## Results

| Figure | Extracted | Schematic | Second method | Command |
| --- | --- | --- | --- | --- |
| Drain capacitance, P side | 364.5 fF | 214.8 fF | 364.5 fF and 214.8 fF from the transient sine | `bench cap` |
| Drain capacitance, N side | 363.3 fF | 214.8 fF | | `bench cap` |
| Off-state conductance, P and N side | 47.4 uS and 52.0 uS | 121.9 uS | | `bench cap` |
| Strap OUTP to cascode drains (26 nodes) | 0.257 Ω | | 0.257 Ω from ngspice | `extracted --spice-check` |
| Strap OUTN to cascode drains (26 nodes) | 0.223 Ω | | | `extracted --spice-check` |
| Strap VSS to switch sources, P side (42 nodes) | 0.163 Ω | | | `extracted --spice-check` |
| Strap VSS to switch sources, N side (42 nodes) | 0.149 Ω | | | `extracted --spice-check` |
| Switch node, cascode sources to switch drains, each unit | 0.317 Ω | | | `extracted --spice-check` |
| Wall clock of one 60-cycle transient | 245 s | 4.5 s | ngspice analysis time 244.1 s and 4.3 s | `time bench tran` |
| Output power | 23.30 mW (13.7 dBm) | 22.68 mW (13.6 dBm) | 23.30 mW and 22.68 mW from `fourier` | `bench tran` |
| Mean VPA power | 38.04 mW | 36.60 mW | the same to 1e-6 from `meas avg` | `bench tran` |
| Drain efficiency | 61.3 % | 62.0 % | | `bench tran` |

The commands, run from the top of the repository with `PYTHONPATH=src` and `OMP_NUM_THREADS=1`:

| Short name | Command |
| --- | --- |
| `bench cap` | `python3 -m pa_core.measure.bench cap NETLIST --run RUN_FOLDER` |
| `extracted --spice-check` | `python3 -m pa_core.measure.extracted build/signoff/pa_core/netlists/pa_switch.spice --spice-check` |
| `time bench tran` | `time python3 -m pa_core.measure.bench tran NETLIST --run RUN_FOLDER` |

NETLIST is `build/signoff/pa_core/netlists/pa_switch.spice` for the extracted column and `build/spice/pa_switch.spice` for the schematic column.

The two methods agree far inside the 1 % limit. The quadrature current gives the AC capacitance to 4e-6 (extracted) and 3e-8 (schematic). ngspice gives the OUTP strap to 1.2e-7. `fourier` gives the output power to 2e-5, so the last cycle is settled. The times are of one run each on a machine shared with other runs. An earlier layout of the same cell took 256 s and 231 s for the extracted transient and 2.1 s to 3.1 s for the schematic one, so the times are good to about 10 % and a factor of 2.

The strap figures hold every device terminal of the group at one potential. With the devices in place the current divides by device and strap resistance together. The resistance from the pin to a single terminal, with the others left open, spans 2.69 Ω to 2.77 Ω on OUTP, 2.62 Ω to 2.71 Ω on OUTN, 4.15 Ω to 4.19 Ω on the P side of VSS and 4.12 Ω to 4.13 Ω on the N side (`rterminal_min` and `rterminal_max`). The spread within one side is below 4 %. The four switch nodes give the same value, as the units are drawn alike. The VSS pin node is where Magic placed the port label, at the middle of the TopMetal1 strap, and the figure moves with that point.

The output straps were 0.615 Ω and 0.545 Ω in the first layout, which had two TopVia2 cuts (1.1 Ω each) per unit. The 16 um stubs and 5 um buses give 16 cuts per unit. The drain and source straps together are 0.42 Ω on the P side and 0.37 Ω on the N side, against a budget of 0.3 Ω per side. The P side is higher, which fits its units sitting at the ends of the array, farther from the pins at the middle of the buses and the source strap.

## Observations

- The extracted drain capacitance is 150 fF (70 %) above the schematic. The wiring capacitance of OUTP is of the same size: 48 fF to VSS, VCAS, OUTN and VDDD, and 131 fF to the two switch nodes of the side, which in turn carry 287 fF of wiring to VSS. The coupling to the switch nodes is the largest item on the output net.
- With the extracted capacitance the tank (18 nH, 0.2 pF plus half of Cs) resonates near 1.93 GHz, against 2.14 GHz with the schematic capacitance. The pa_core cascode bulk study estimated 0.43 pF per side for resonance at 1.84 GHz with this tank.
- The ideal current-mode class D stage gives a differential fundamental of π·VPA (3.77 V, 35.5 mW into 200 Ω). The extracted run reaches 3.05 V. The efficiency of the extracted cell is within 0.7 points of the schematic, with about 0.6 Ω of strap in series with each side (0.26 Ω on the output, 0.16 Ω for the two switch nodes in parallel and 0.16 Ω on VSS). The extracted capacitance also moves the tank closer to resonance, and we did not separate the two effects.
- One extracted transient takes 50 to 100 times as long as the schematic one, about 0.95 s per finger device. The plan of about 37 extracted transients in CI would take about 75 minutes on 2 cores at this rate, before DRC, LVS and extraction, so the bench plan must change before it is fixed. Wider fingers with Metal3 on the lines would halve the device count.

## Not run

- Corners other than tt, other temperatures, VPA and VCAS values, mismatch and the RF variant of the models.
- Device voltages and the SOA messages of the models in the extracted transient.
- A real gate driver and the gate network. The strap resistance of GP, GN and VCAS is not reported.
- The sign-off flow itself. The figures come from the netlist it had written, and no check of the sign-off is repeated here.
- These benches in CI. `make benches` runs them by hand after a sign-off run.
