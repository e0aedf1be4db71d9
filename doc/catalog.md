# sg13prims catalog

The catalog draws every primitive class of `sg13prims` at its smallest cell and at a typical one, and signs the
cells off on their own with `signoff/primitives.toml`. `python3 -m sg13prims.catalog --out build/primitives`
(or `make primitives`) writes the GDS, SPICE, CDL and LEF view of each cell, and the parameter sets live in one
table, `CATALOG` in `src/sg13prims/catalog.py`. A typical cell is a size the block uses or would use, and
`cascodebias_typ` is the `pa_bias` design point itself. A few more cells, each named after its class, hold a
limit that no smallest or typical cell reaches, such as `mosarray_hv` at the least length of the HV model.

## Cells

| cell | class | parameters | size (um) | area (um2) |
| --- | --- | --- | --- | --- |
| strap_min | Strap | Metal1, 0.565 um, 0 mA | 0.565 x 0.16 | 0.090 |
| strap_typ | Strap | Metal3, 50 um, 10 mA | 50 x 5 | 250 |
| viastack_min | ViaStack | Metal1 to Metal2, 0.38 x 0.38 um, 0 mA | 0.38 x 0.38 | 0.144 |
| viastack_typ | ViaStack | Metal1 to TopMetal2, 10 x 10 um, 20 mA | 10 x 10 | 100 |
| guardring_min | GuardRing | ptap, opening 0.5 x 0.5 um, ring 0.3 um | 1.22 x 1.22 | 1.49 |
| guardring_typ | GuardRing | ptap, opening 20 x 10 um, ring 0.3 um | 20.72 x 10.72 | 222 |
| isolationring_min | IsolationRing | opening 1.08 x 1.08 um, ring 0.85 um, VDDD | 2.78 x 2.78 | 7.73 |
| isolationring_typ | IsolationRing | opening 20 x 10 um, ring 0.85 um, VDDD | 21.7 x 11.7 | 254 |
| mosarray_min | MosArray | sg13_lv_nmos, 1 x 0.43 um, L 0.13 um, 0 mA | 3.53 x 5.3 | 18.7 |
| mosarray_typ | MosArray | sg13_lv_nmos, 8 x 5 um, L 0.13 um, 2 mA | 7.1 x 10.87 | 77.2 |
| mosarray_hv | MosArray | sg13_hv_nmos, 2 x 1 um, L 0.45 um, 0 mA | 5.22 x 5.87 | 30.6 |
| switchpair_min | SwitchPair | switch 10 um (5 um fingers), cascode 10 um (2.5 um fingers), 2 units, 0.1 mA, gate 0.5 mA, no line exit | 22.04 x 28.2 | 622 |
| switchpair_typ | SwitchPair | switch 200 um, cascode 120 um (10 um fingers), 4 units, 8 mA, gate 5 mA | 44.04 x 41.8 | 1841 |
| inverter_min | Inverter | 1 finger, NMOS 0.43 um, PMOS 0.43 um | 6.37 x 12.04 | 76.7 |
| inverter_typ | Inverter | stage 2 of pa_driver: 2 fingers, NMOS 3.21 um, PMOS 6.42 um, its currents, lines to Metal4 with 0.29 um exits | 6.88 x 20.81 | 143 |
| tapereddriver_min | TaperedDriver | 10 fF from 2.5 fF at fanout 4 (one stage), NMOS 3 x 0.43 um, ratio 1 | 17.66 x 16.41 | 290 |
| tapereddriver_typ | TaperedDriver | 0.3 pF from 12 fF (three stages), last ratio 1.5, NMOS fingers up to 6 um, lines to Metal4 with 0.29 um exits, the first three stage currents of pa_driver | 36.58 x 35.05 | 1282 |
| cascodebias_min | CascodeBias | rppd 0.52 x 0.5 um with one bend, four sg13_lv_nmos of 1 um, one MIM of 39.37 x 40.4 um, one gate finger of 3.08 um | 50.61 x 41.69 | 2110 |
| cascodebias_typ | CascodeBias | the pa_bias design point | 278.88 x 77.61 | 21644 |

The areas are those of the sign-off's LVS. Parameters not listed take their defaults.

## Fixtures

A cell is signed off as drawn where the class gives it taps and pins. The others are placed in small fixtures of
`src/sg13prims/fixtures.py`:

- `TappedMos` places a `MosArray` inside our own `GuardRing` (ptap for an NMOS, ntap with the NWell filled for a
  PMOS), joins the drain lines by a Metal2 bar above the fingers and the source lines by one below the gate bar,
  and puts the pins d, g, s and b on the bars, the gate bar and the ring.
- `TappedInverter` widens the gap between the output bars of an `Inverter`, as a chain does, and places a ptap
  ring round the NMOS and an ntap ring in NWell round the PMOS, with supply bars on every layer of the source
  lines over their ends.
- `LabelledStrap` and `LabelledViaStack` give the metal one port (A), because a LEF without a pin fails the
  sign-off's LEF check.

A bare `MosArray` breaks LU.b and a bare `Inverter` LU.a and LU.b, since neither has a tap, and we never waive the
latch-up rules. Both also draw no pins, so `lef()` of a bare one stops at its first port.

## Smallest sets

The limits of the Param declarations did not always give a cell that is drawn, or drawn clean. Where the cause is
a rule of one class, the class now declares it as a relation beside its parameters (`relations`), so that the set
is refused when it is built. The smallest sets of the catalog follow:

- Strap: length times width at least M1.d or Mn.d, declared. Metal1 at 0.16 um needs 0.565 um of length. A
  drawn width is at least the least width of its layer (M1.a, M2.a to M5.a, TM1.a, TM2.a) and carries the current,
  and the length is at least the least width too, which matters only on TopMetal1 (1.64 um) and TopMetal2 (2 um).
  All three are declared, and their refusals name the rule of the strap's own layer.
- ViaStack: width times height at least the least area of every metal, declared. A 0.38 um square is the
  smallest Metal1 to Metal2 stack.
- GuardRing: a ptap opening of at least pSD.l (0.25 um2), declared, so the opening is 0.5 um square. Only an
  ntap ring may be buried, declared. A ptap over nBuLay is the tap of an isolated p-well, and its nBuLay, which
  ends at the tap Activ, breaks nmosi.b.
- MosArray: the least length follows the model (0.13 um by Gat.a1 and Gat.a2, 0.45 um for sg13_hv_nmos by
  Gat.a3), declared, and `mosarray_hv` draws the HV device at 0.45 um. The finger width times the Metal1 line width
  is at least M1.d, declared, which gives 0.43 um fingers (0.57 um for the bare PCell line). A bare array's 0.3 um
  Metal2 lines also break M2.d under 0.48 um. They are left to the caller's bars, as in the fixture, and not
  declared.
- SwitchPair: 10 um does not split into the default 10 um fingers. The gate rows are now as high as their Via1 and
  Via2 need, so a small gate current draws (0.5 mA gives 0.7 um rows). Short devices once brought the output stubs
  within TM1.b of the source strap (a 10 um cascode of 2.5 um fingers), and the output rows now rise above the
  devices where they must. One cascode finger per unit is refused, because its 1.25 um output stub is under TM1.a.
  The units per side are a declared choice of 2, 4 or 8, the counts that have a mirror pattern. The exits of
  neighbouring lines face each other inside a finger, so a finger is at least twice the line exit plus M2.b,
  declared. A switch of about 0.66 um or a cascode of 0.7 um or more still breaks M2.b, because the node bars of
  neighbouring units end 0.06 um apart. The units do not widen with the line exits yet, and the set is listed as
  `miss:draw_switchpair_long_node_bars`.
- Inverter: 0.43 um fingers, as for the MosArray, now the declared least of both the NMOS and the PMOS finger.
  The smallest set keeps flush lines (no `line_exit`). Staggered lines need the exit, Mn.e and one Via1 with its
  endcaps in every finger, declared by `MosArray`, which is 0.82 um at the 0.29 um exit of `pa_driver`.
- TaperedDriver: the first stage and the NMOS finger are at least 0.43 um (M1.d), declared. The limits' own set
  still draws five stages, and the second splits into fingers under 0.43 um. A one-stage driver is smaller, and its
  supply stacks are as wide as its arrays, so the NMOS needs three fingers to reach the 1.64 um of TopMetal1. A
  driver whose supply stacks are narrower than TM1.a, or whose stages need fingers under 0.43 um or more than 200
  fingers, is refused when it is built, and the refusal names the stage and the rule.
- CascodeBias: a MIM under 4 um is refused (its TopVia2 strips) and a MIM of 2 um or less breaks TM1.a. A straight
  rppd shorts the Metal3 exits of its two heads (VCAS to VDDH), so the bends are at least 1, declared. The heads are
  0.04 um narrower than the rppd and 0.3 um tall, so their stacks meet M2.d from a width of 0.52 um, declared. With
  an odd bend count both heads lie at one end, and above the head stacks their Metal3 exits are narrowed on the
  inner side so that they stand at least 0.24 um (Mn.e) apart. The stripe space is at most 2 Rppd.b (0.36 um), or
  at least 0.69 um with an odd bend count, declared. Between the two the PCell breaks pSD.b or EXTB.b, and an even
  count from 0.4 um on draws a single head. The gate nest must be as tall as the 10 um VCAS pin on its wall (Pin.h),
  declared, which one row of fingers meets from 3.08 um, and a finger is at least 0.43 um (M1.d), declared. The MIM
  row depends on the planned frame, so it is checked when the cell is drawn. A row that leaves 30 um of the Metal5
  plate uncovered is refused (Slt.c.M5), and so is a row of MIMs too short to reach the TopMetal2 band at the VCAS
  walls, whose top plates would be open.

## Sign-off

`signoff/primitives.toml` is an analog configuration with the pa_core corners and no locked limits. Every cell
goes through drc, lvs, pex and lef. LVS refuses a cell with no device, so the eight cells of Strap, ViaStack,
GuardRing and IsolationRing stand as `tool:` rows in `signoff/pending`, and `tests/test_catalog.py` holds each of
them to one net named by its pin, with closed tap rings. The run therefore ends in `SIGNOFF OPEN`.

The analog kind needs a specification measured by a bench. `benches/primitives_dc.sp` sweeps both inverters and
biases the typical MOS array on the extracted netlists. The figures are from `signoff run signoff/primitives.toml`:

| row | bound | tt | ss_hot | ff_cold |
| --- | --- | --- | --- | --- |
| inverter_typ_threshold | 30 to 70 % of vdd | 50.5 | 50.0 | 51.0 |
| inverter_min_threshold | 30 to 70 % of vdd | 48.7 | 49.0 | 48.5 |
| mosarray_typ_on_resistance | 5 to 50 ohm | 16.2 | 22.8 | 12.9 |

The whole run takes about 30 s.
