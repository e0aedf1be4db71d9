# HV bulk gap between the well deck and the assembled transient

At ff_cold the assembled transient (extracted `pa_driver`, `pa_switch` and `pa_bias`, with the well network added)
read 1.663 V of cascode drain-to-bulk voltage, while the well deck of the well network search read 1.526 V for the
same coupling, divider and tank. We traced the gap to the way the well deck wrote the cascode. It was one
`sg13_hv_nmos` instance of 50 fingers per side, whereas the drawn switch extracts as 50 one-finger instances. The
kit's HV model puts its gate offset resistance on every instance whatever its finger count, so the single instance
saw about 36 ohm between VCAS and its gate instead of 1.5 ohm. The well deck was therefore wrong, and it now writes
one instance per finger. With the assembled bench as the reference, the design point misses the HV bulk row at
ff_cold and must move, and the section on the design point gives three candidates.

The 1.526 V quoted for the well deck is its case with the P well 5 % low (mismatch −0.05). The matched well deck
gave 1.484 V, so the gap between matched benches was 0.18 V and not 0.14 V.

## Gate resistance of the cascode

The HV parameter set has `rshg = 20` and `rgo = 35` at every `rfmode`, while the LV set scales both by `rfmode`, so
the LV switch has no gate resistance in these runs. We read the series resistance as Re(1/Y) at the gate, with the
device on (VG 1.2 V, VD 0.3 V, VS 0.1 V, VB 0 V) at ff_cold and 1.84 GHz, from a run folder under build/.

| device, one side | gate series resistance |
| --- | --- |
| one `sg13_hv_nmos`, 500 um, ng = 50 | 35.9 ohm |
| 50 `sg13_hv_nmos` of 10 um, ng = 1 | 1.46 ohm |
| one `sg13_lv_nmos`, 800 um, ng = 80 | 0.126 ohm |
| 80 `sg13_lv_nmos` of 10 um, ng = 1 | 0.126 ohm |

One finger alone reads 73 ohm, about 37 ohm of distributed gate (20 ohm per square, contacted at both ends) and
the 35 ohm offset, so 50 in parallel give 1.46 ohm. The ng = 50 instance reads as if it divided only the
distributed part by its fingers. The drain currents of the two forms agree at DC, and their junction currents
agree within 0.5 % up to 0.7 V of forward bias, so only the dynamics differ.

With 36 ohm in its gate the cascode gate follows the drain through Cgd at 1.84 GHz. Over cycles 40 to 60 at ff_cold,
the old well deck had its switch node higher on average (0.64 V against 0.54 V) and at its peak (1.50 V against
1.31 V), so the divider held the well 0.06 V higher (0.35 V against 0.30 V). Its drain peaked 0.12 V lower (3.21 V
against 3.34 V), and its drain efficiency was 7 points lower.

## Runs

Every run is at ff_cold with the point of the second review: switch 800 um, cascode 500 um, coupling 1.15 pF, `rppd` 2 um
by 12.08 um to the switch node and by 14.82 um to VSS, tank 12 nH with no capacitor, `isolbox` 16 um by 62 um.
The well deck has an ideal drive with 25 ps edges and an ideal VCAS of 1.834 V, the high case of the 1.76 V target.
LV peak is that of the switches, and the assembled junction figure is that of `pa_switch`. Each figure is the
largest over the whole run, both sides and every device, in both benches. In every assembled run the HV bulk
peak is a cascode VDB in the last cycle, and the junction peak falls at the end of the VPA ramp (cycles 10.3 to
10.8). The old well deck had its HV bulk peak after cycle 35 and its junction peak at cycle 6.5.

| bench and variant | HV bulk (V) | junction (V) | LV peak (V) | drain eff. (%) |
| --- | --- | --- | --- | --- |
| W1 well deck, single instance, P well 5 % low | 1.526 | 0.413 | 1.528 | 56.7 |
| W2 well deck, single instance | 1.484 | 0.413 | 1.530 | 56.6 |
| W3 W2 with 50 ps edges | 1.481 | 0.400 | 1.526 | 56.4 |
| W4 W2 with a linear 471 fF junction | 1.472 | 0.402 | 1.541 | 56.6 |
| W5 W2 with a step of T/128 | 1.484 | 0.412 | 1.531 | 56.6 |
| W6 W2 with a step of T/512 | 1.484 | 0.413 | 1.530 | 56.6 |
| W7 W2 without wiring (schematic) | 1.591 | 0.575 | 1.532 | 58.5 |
| W8 well deck, one instance per finger | 1.638 | 0.446 | 1.338 | 61.4 |
| W9 W8, P well 5 % low | 1.679 | 0.446 | 1.339 | 61.6 |
| W10 W8, P well 5 % high | 1.637 | 0.460 | 1.344 | 61.3 |
| W11 W8 with 50 ps edges | 1.627 | 0.438 | 1.336 | 61.4 |
| W12 W8 with a linear 471 fF junction | 1.628 | 0.473 | 1.345 | 61.6 |
| W13 W8 with a step of T/128 | 1.640 | 0.445 | 1.339 | 61.4 |
| W14 W8 without wiring (schematic) | 1.719 | 0.539 | 1.363 | 64.9 |
| A1 assembled as committed | 1.663 | 0.479 | 1.349 | 63.1 |
| A2 ideal drive, 25 ps edges | 1.684 | 0.491 | 1.363 | 64.0 |
| A3 ideal drive, 50 ps edges | 1.673 | 0.484 | 1.360 | 63.8 |
| A4 ideal VCAS 1.834 V | 1.662 | 0.479 | 1.350 | 63.0 |
| A5 ideal drive (25 ps) and VCAS (1.834 V) | 1.683 | 0.491 | 1.364 | 63.8 |
| A6 upper `rppd` on the other switch node net | 1.663 | 0.480 | 1.350 | 63.1 |
| A7 upper `rppd` split over both nets, half the conductance each | 1.666 | 0.470 | 1.343 | 63.1 |
| A8 linear 471 fF junction | 1.656 | 0.508 | 1.358 | 63.2 |
| A9 step of T/256 | 1.663 | 0.479 | 1.349 | 63.2 |
| A10 A5 with the schematic `pa_switch` (two ng = 25 cascodes per side) | 1.685 | 0.657 | 1.397 | 61.7 |
| A11 A10 with the upper `rppd` split over both switch nodes | 1.688 | 0.636 | 1.372 | 61.7 |
| A12 A5 with one ng = 50 cascode and one ng = 80 switch per side | 1.590 | 0.574 | 1.532 | 58.5 |
| A13 A5 with 50 one-finger cascodes and one ng = 80 switch per side | 1.720 | 0.539 | 1.354 | 64.9 |

The drive, the VCAS source, the tap of the upper resistor, the junction model and the time step each move the HV
bulk figure by 0.02 V or less (A2 to A9, W3 to W6). The device form moves it by 0.13 V: the assembled bench with a
schematic switch of one 50-finger cascode per side (A12) repeats the old well deck without wiring (W7) to 1 mV,
and with 50 one-finger cascodes (A13) it repeats the corrected well deck without wiring (W14) to 2 mV. Two 250 um
cascodes per side read like the drawn netlist, also with both switch nodes joined or with ng = 26 (1.686 V and
1.688 V, from run folders edited outside the bench options and not kept).

With the same ideal drive and VCAS, the corrected well deck (W8) still reads 0.045 V less HV bulk and junction than
the assembled bench (A5). The lumped wiring is the remaining difference: without wiring both benches agree (W14,
A13). The lumped deck has no VCAS wiring resistance and one strap per net, so it should be used for trends and
searches, with the final figures taken on the assembled bench.

The linear junction reads the HV bulk 0.01 V low and the junction 0.03 V high in both benches. The `isolbox`
capacitance grows as the well rises (460 fF at 0 V and 541 fF at 1.7 V of well), so it holds the well peak lower
than a fixed 471 fF does.

The commands, run from the top of the repository with `PYTHONPATH=src`, `PDK_ROOT=/opt/pdk` and `OMP_NUM_THREADS=1`
after `make views` and `signoff extract signoff/pa_core.toml pa_driver pa_switch pa_bias` (SHA-256 prefixes
`47839cb2a4f3`, `2845b7d12efa` and `c824e398c82c`). W1 to W7 ran the well deck at commit 2505e54, which has the new
options but the single cascode instance.

| run | command |
| --- | --- |
| W1 | `python3 -m pa_core.measure.well --corner ff_cold --vcas 1.834 --mismatch -0.05 --wiring build/extracted/pa_switch.spice` |
| W2, W8 | `python3 -m pa_core.measure.well --corner ff_cold --vcas 1.834 --wiring build/extracted/pa_switch.spice` |
| W3, W11 | W2 with `--edge 50` |
| W4, W12 | W2 with `--junction-pf 0.471` |
| W5, W13 | W2 with `--steps 128` |
| W6 | W2 with `--steps 512` |
| W7, W14 | W2 with `--schematic` in place of `--wiring` |
| W9, W10 | W8 with `--mismatch -0.05` and `--mismatch 0.05` |
| A1 | `python3 -m pa_core.measure.assembled --corner ff_cold` |
| A2, A3 | A1 with `--edge 25` and `--edge 50` |
| A4 | A1 with `--vcas 1.834` |
| A5 | A1 with `--edge 25 --vcas 1.834` |
| A6, A7 | A1 with `--tap other` and `--tap split` |
| A8 | A1 with `--junction-pf 0.471` |
| A9 | A1 with `--steps 256` |
| A10, A11 | A5 with `--switch build/spice/pa_switch.spice`, and `--tap split` |
| A12, A13 | A5 with `--switch` on a netlist of that form in build/ |

The 471 fF is the `isolbox` at ff_cold at 0.30 V of well DC level against 3.63 V of ring, from the junction run of
the sizing code. The assembled runs took 160 s to 240 s each, and the corrected well deck takes 22 s against 2.3 s
for the single instance.

## Changes to the benches

- The well deck writes the cascode as one `sg13_hv_nmos` per finger, each with the kit's source and drain area and
  perimeter of the whole device divided by its fingers. The LV switch stays one instance, since its gate
  resistance does not depend on the form.
- Both benches take run-folder options for the comparison. The well deck has `--junction-pf` and `--steps`, and the
  assembled bench has `--edge`, `--vcas`, `--tap`, `--junction-pf` and `--steps`. Without them both decks are
  written as before.
- A test runs the cascode lines of the well deck in an AC deck and compares their gate resistance with one kit
  finger divided by 50. The single instance reads 35.8 ohm against 1.45 ohm at tt and fails it.

## Design point

On the assembled bench the point misses the 1.6 V HV bulk row at ff_cold (1.663 V) and the 0.05 V junction margin
(0.479 V). The two trade against each other: in the steady state the well peaks with the drain, so the HV bulk and
the junction of the cascode source together come to about the drain peak less the switch node in the off half.
The coupling and the resistor to VSS move the sum little. A shorter resistor to the switch node and a higher VCAS
lower it, and VCAS lowers both figures. In the corrected well deck at ff_cold, a 1.3 pF coupling gave −0.065 V of HV bulk for
+0.04 V of junction, a 4 um upper `rppd` −0.13 V for +0.02 V, a 14 nH tank −0.05 V for no change and 3 points of
efficiency, and VCAS 1.95 V instead of 1.834 V −0.02 V and −0.055 V.

Three candidates on the assembled bench, coupling 1.15 pF and tank 12 nH kept:

| corner | candidate | VCAS (V) | HV bulk (V) | junction (V) | LV peak (V) | Pout (dBm) | drain eff. (%) | total eff. (%) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | P | 1.817 to 1.845 | 1.415 | 0.457 | 1.346 | 13.33 | 58.4 | 43.1 |
| ss_hot | P | 1.815 to 1.826 | 1.272 | 0.392 | 1.232 | 12.22 | 52.4 | 40.2 |
| ff_cold | P | 1.789 to 1.833 | 1.526 | **0.516** | 1.413 | 13.96 | 62.4 | 44.4 |
| tt | Q | 1.95 | 1.378 | 0.437 | 1.430 | 13.43 | 58.4 | 43.4 |
| ss_hot | Q | 1.95 | 1.227 | 0.366 | 1.343 | 12.41 | 53.3 | 41.1 |
| ff_cold | Q | 1.95 | 1.483 | 0.484 | 1.496 | 14.02 | 61.7 | 44.2 |
| tt | R | 1.95 | 1.411 | 0.410 | 1.417 | 13.41 | 58.1 | 43.1 |
| ss_hot | R | 1.95 | 1.261 | 0.339 | 1.327 | 12.39 | 52.9 | 40.8 |
| ff_cold | R | 1.95 | 1.516 | 0.457 | 1.483 | 14.01 | 61.3 | 43.9 |

- P keeps `pa_bias` and shortens the resistor to the switch node from 12.08 um to 4 um (552 ohm at res_typ). It
  meets the HV bulk row with 0.07 V to spare but takes the junction over its 0.5 V limit at ff_cold.
- Q holds VCAS at 1.95 V with an ideal source, which stands for a `pa_bias` retargeted about 0.13 V up, and uses
  5 um and 20 um of `rppd`. It meets both rows at every corner, with 0.12 V of HV bulk margin but 0.016 V of
  junction margin at ff_cold.
- R is Q with the resistor to VSS kept at 14.82 um, so the well sits lower. At ff_cold it leaves 0.084 V of HV bulk
  margin and 0.044 V of junction margin, just short of the 0.05 V the search holds, and the LV peak is 1.48 V.

The candidates ran as `python3 -m pa_core.measure.assembled --corner CORNER --point FILE`, with `--vcas 1.95` for Q
and R. Each FILE is the default design point file with `to_source_um` and `to_vss_um` changed to 4 and 14.82 (P),
5 and 20 (Q) or 5 and 14.82 (R). The well deck trends came from W8 with `--coupling 1.3`, `--upper-length 4`,
`--tank-l 14` or `--vcas 1.95`.

The total efficiency of Q and R leaves out the bias power, which `pa_bias` draws from VDDH (0.07 mW to 0.15 mW in
the committed runs).

So the point must move by more than the passive network can give. We propose raising the VCAS target by about
0.13 V to 1.95 V, which the switch's LV peak now allows, and shortening the resistor to the switch node from
12.08 um to about 5 um (681 ohm at res_typ), as in R. The point should then be searched again with the corrected
well deck over the VCAS cases and well mismatch, and confirmed on the assembled bench with `pa_bias` retargeted.
A lower VCAS target would raise both figures.

## Not run

- The first well network search was not rerun with the corrected deck. Its point (780 um and 510 um devices,
  0.979 pF) and the point of the second review were both found with the single-instance cascode, so their margins
  no longer hold. The point chosen after this study was judged on the corrected deck, with its VCAS window (pa_core:
  the PA switching core, section Sizing).
- Candidates at the low and high VCAS cases, with the wells 5 % apart, at the corner crossings, and with `pa_bias`
  retargeted rather than replaced by a source.
- The same device form is written elsewhere. The study decks have one `ng={nghv}` cascode per side, and the
  schematic view of `pa_switch` has two ng = 25 cascodes per side (about 18 ohm of gate), so RF figures of either
  carry the same error. The `pa_bias` design deck also writes HV devices with ng above 1, and we did not check
  whether its figures depend on it. The sizing code reads the extracted switch by default and was not touched.
- The VCAS wiring resistance of the drawn switch, which the lumped deck leaves out.
