Design review
=============

The findings R1 to R9 come from the design review of the plan, held before design work began on the requirements
and the plan alone. S1 and S2 are cases raised later by reading the plan and the specification. L1 to L6 come
from the review after the switching cell landed. F1 to F3 are the three planted faults of the review's random
draw (seed 90417) that passed every check of that time. W1 to W6 come from the review of the cascode well
arrangement chosen by the cascode bulk study (attempt 4 with a divider), run on its schematic decks with an ideal
drive (``study/hv_bulk/review``, whose ``results.csv`` gives the command of each run). M1 to M4 are measurements of the
second review on the landed cells, and V1 to V5 the findings of its reviewer. C1 was found by the first run of the
current-density check. N1 corrects the notes. Each row gives the failing case, its severity, the fix, and what
covers it now or which open item will. Rows that name an open item are not covered yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - VCAS = 0.6 VDDH is 2.18 V at ff_cold, and the switch node peaks at 1.73 V to 1.82 V against 1.6 V.
     - serious
     - VCAS from an ``rppd`` current into a diode stack, decoupled to VSS, so it follows threshold voltages and
       not VDDH. The window was narrowed to 0.05 V by L2.
     - ``pa_bias`` gives 1.790 V to 1.811 V over tt, ss_hot and ff_cold and VDDH 2.97 V to 3.63 V, on the
       schematic and extracted (bias DC bench, ``test_extracted_netlist_holds_the_window``). The row
       ``lv_peak_voltage`` is open until the ``tran`` bench exists.
   * - R2
     - 400 um devices with the eq. (10) and (11) tank give 10.0 dBm to 10.8 dBm and 38 % to 42 % at ss_hot.
     - serious
     - ss_hot is the design point, and sizing as code optimizes drain and total efficiency together.
       ``pa_switch`` is drawn at the planning point (800 um switch, 500 um cascode per side) until then.
     - Open: sizing code and the ``tran`` bench (``pa_core:spec:drain_efficiency``). The baseline of the
       cascode bulk study gave 12.5 dBm and 55.1 % at ss_hot on the schematic with ideal drive.
   * - R3
     - The tank bound leaves out the capacitor loss, 90 % instead of 84 %.
     - serious
     - 1/Q_U = 1/Q_ind + (C/(C + Cs/2))/Q_cap in the sizing code.
     - Open: the sizing code and its test against the tank-resistor power integrals of one ``tran`` run.
   * - R4
     - Both efficiency computations divide by the same supply power, so a supply-current bug cancels.
     - serious
     - The second computation sums the power integrals of every element and reads no supply current.
     - Open: ``pa_core:spec:efficiency_agreement`` and the fault ``supply_current_one_half``.
   * - R5
     - A start from the DC operating point spikes the switch node to 1.85 V at tt and 2.48 V at ff_cold.
     - serious
     - The benches ramp VPA over 10 cycles with the drive running. The DC start runs outside CI.
     - Open: the ``tran`` bench and ``study:corner_crossings``. The cascode bulk study ramps VPA this way.
   * - R6
     - An isolation ring on VDDD is forward biased by a p-well at a cascode source.
     - serious
     - A ring around a p-well not at VSS is tied to VDDH. The ``guard`` check compares ring and well nets.
     - The ``guard`` cases ``wrong_net``, ``wrong_net_vbias`` and ``good_vbias``. ``pa_switch`` has its
       p-well on VSS and its ring on VDDD. The row ``isolation_forward_voltage`` is open.
   * - R7
     - A finger-split extracted core takes 109 s to 153 s per transient, too slow for CI.
     - serious
     - Fingers as wide as the current density allows, single-threaded runs, and the first extracted cell timed.
     - ``pa_switch`` uses 10 um fingers, 260 devices after extraction. One extracted transient of the mirrored
       layout took 259 s at tt on one thread (``python3 -m pa_core.measure.bench tran``, report on the
       extracted switching cell), about 1 s per finger device, so the CI bench plan stays open until the device
       count or the bench list is cut (L4).
   * - R8
     - The PCell draws 0.16 um Metal1 lines, which carry 0.53 mA at 21 mA in 5 um fingers, over 0.36 mA.
     - serious
     - ``MosArray`` draws Metal2 over every line with vias along the finger and refuses an overloaded line.
     - ``test_bare_five_micron_fingers_at_21_ma_are_refused``, ``test_narrow_metal1_line_at_035_ma_passes``
       and ``test_narrow_metal1_line_at_037_ma_fails`` for the builder, ``test_narrow_metal1_line`` at 0.35 mA
       and 0.37 mA for the ``current_density`` check, which holds the drawn lines of ``pa_switch`` (M1).
   * - R9
     - The locked ``pa_core:*`` row hides every regression while any item of ``pa_core`` fails.
     - serious
     - The row is dropped once the first cell lands, and explicit rows stand in its place.
     - The pending list no longer holds ``pa_core:*``.
   * - S1
     - The stacked cascodes that could meet ``hv_bulk_peak_voltage`` were to be tried only after the whole
       block was built.
     - serious
     - The two stacked attempts were run on the schematic at tt, ss_hot and ff_cold before ``pa_switch`` was
       drawn. Neither meets the row at all corners without failing efficiency or output power, and the lower
       HV device still takes 1.7 V at ff_cold, so the voltage does not split evenly as the case assumed.
       The baseline cell was drawn.
     - The cascode bulk study (``study/hv_bulk/run_study.py``). The row stays open until the attempts are
       repeated on the extracted block.
   * - S2
     - The drive stops with VPA at 1.2 V, one switch stays on, and about 100 mA flows through straps sized
       for 21 mA RMS. The restart spikes the switch node.
     - serious
     - VPA must be at 0 V whenever the drive is not toggling, which the port table of ``pa_core`` will state.
       A stop and restart in that order is added to the voltage bench.
     - Open: the ``tran`` bench has no stop and restart case yet.
   * - L1
     - The top device of the diode stack has its gate and drain at VCAS and its bulk at VSS, so VDB is 1.7 V to
       1.9 V against 1.6 V for both NMOS types.
     - serious
     - Each stack device of ``pa_bias`` sits in its own isolated p-well tied to its own source. The wells at X2
       and X3 have their rings on VDDH, the well at VSS on VDDD. The largest bulk voltage of the stack is then
       0.70 V (M2), and M1's drain is 0.53 V above its bulk.
     - Bias DC bench at tt, ss_hot and ff_cold and VDDH 2.97 V, 3.3 V and 3.63 V, schematic and extracted
       (``tests/test_bias_bench.py``), and the ``guard`` check on ``pa_bias``.
   * - L2
     - With the resistive-well cascode the switch is at 1.51 V at ff_cold with VCAS at 1.8 V, and it moves one
       for one with VCAS, so a 0.1 V window breaks the LV row.
     - serious
     - VCAS within 0.05 V of its target, ripple included. A peaking resistor cancels the VDDH slope of the
       stack current, and 40.6 pF (an HV gate capacitor under three MIMs) holds the charge that the start of
       the drive puts on the cascode gates. The worst error is 10.6 mV at DC and 40.7 mV with ripple, extracted.
     - Bias ripple bench at the three corners and both VDDH ends (``test_ripple_stays_in_the_window``); the
       pa_bias note gives the figures. The LV row itself is open until the ``tran`` bench exists.
   * - L3
     - The plan still described the rejected divider bias, and two work orders called the assembly step 3.
     - minor
     - The library table lists the diode stack and a VCAS target, and each issue names the plan step it
       belongs to.
     - Reading the plan. No test can cover it.
   * - L4
     - About 40 extracted transients of 130 s to 140 s each do not fit the CI budget on 2 cores.
     - serious
     - One extracted ``pa_core`` transient must take 105 s or less, reached by fewer wiring resistors and wider
       fingers where the current density allows.
     - Open: the ``tran`` bench issue times the whole sign-off under ``taskset -c 0,1``. The mirrored
       ``pa_switch`` alone still takes 259 s (R7).
   * - L5
     - A B B A maps A onto A under the mirror, so a symmetry check fails it, and the planned fault of A B A B
       would be the repair.
     - serious
     - ``pa_switch`` is placed A B A B (A B B A B A A B with four units per side). Side B units are mirror
       images of side A units, and a unit count without such a pattern is refused. The fault is
       ``units_swapped``.
     - The ``symmetry`` check on ``pa_switch`` (``test_layout_passes_the_symmetry_check``), the pattern tests
       of ``tests/test_switch.py`` and the fault ``units_swapped`` (F2).
   * - L6
     - Under a layout fault signoff probes only nets labelled in the top cell, so a ``tran`` bench that reads
       inner nets is void on the switch-width and last-stage faults.
     - serious
     - Every net a bench probes is labelled on metal in the ``pa_core`` top cell, and one faulted copy is run by
       hand.
     - Open: ``pa_core`` is not laid out yet; the ``tran`` bench issue covers it.
   * - F1
     - One unit's TopMetal1 drain stub narrowed to a third. LVS passes, because the stub lands on the
       full-width output bar.
     - serious
     - The ``symmetry`` check mirrors side P onto side N with the P and N rows exchanged and fails on any
       difference.
     - The fault ``drain_stub_narrow_one_unit``, caught by ``symmetry`` in ``signoff run`` and in
       ``tests/test_faults.py``.
   * - F2
     - Two neighbouring units of opposite sides exchanged in the layout only. LVS passes, because the unit nodes
       carry no labels.
     - serious
     - As F1.
     - The fault ``units_swapped`` (A B A B drawn as B A A B), caught by ``symmetry``.
   * - F3
     - One unit's gate Via1 stack left out. In the first layout the other gate stub still connected the unit.
     - serious
     - As F1. In the mirrored layout each unit has one gate sheet and one Via1 stack, so LVS also sees it.
     - The fault ``gate_via_removed_one_unit``, caught by ``symmetry``.

   * - W1
     - The coupling of the cascode well to the drain is set by the 1.0 pF MIM against the well's own junction
       capacitance (0.51 pF for the 16 um by 62 um estimate). With twice that area the drain-to-bulk voltage is
       1.76 V and the junction 0.54 V at ff_cold, with half of it the junction is 0.70 V, and the rows hold only
       from about 20 % below to 25 % above the estimate. Magic extracts no capacitance for that junction (the
       isolated wells of ``pa_bias`` carry a few fF of wiring capacitance in its extracted netlist), and with
       the box's area taken out (2.2 um wide, so only its sidewall is left) the junction reaches 0.93 V to 1.05 V
       and the drain efficiency 42.1 % at ss_hot. The Schottky
       variant behaves alike (1.90 V on the LV switch without the junction, 1.90 V drain-to-bulk at twice it).
     - serious
     - Not found yet. A MIM from the well to VSS beside a larger coupling MIM, with the tank from 10 nH to 14 nH
       and the divider retuned, held the rows neither from no junction capacitance to twice the estimate
       (0.11 V short at best) nor to 1.2 times it (0.023 V short). Its best point
       (``a4_divider_mim.cir``) misses the junction row by 0.014 V with no box at ff_cold and costs 5 points of
       drain efficiency. The well must be drawn, its junction capacitance must reach the netlist that signoff
       simulates, and the coupling and divider retuned to it.
     - Open: the redraw of ``pa_switch`` with its wells and the own-netlist issue. Runs ``box_*`` of the review
       and ``tune_a4d_box*``,
       ``tune_a4s_tank16_box*`` and ``tune_a4dm_*`` of ``study/hv_bulk/tuning.csv``, ``a4dm_*`` of
       ``results.csv``.
   * - W2
     - A step in the phase of the drive overstresses the stage. At ff_cold a step of 22 degrees gives 1.64 V
       drain-to-bulk, 45 degrees gives 1.77 V and a junction of 0.57 V, and an advance of 45 degrees a junction
       of 0.90 V. A step of 11 degrees gives 1.58 V, and 90 degrees spread over 8 cycles 1.56 V.
     - moderate
     - The drive phase may move by no more than about 11 degrees per carrier cycle, stated in the operating
       conditions of ``pa_core``. NB-IoT phase modulation moves far slower.
     - Review runs ``phase_step_*`` and ``phase_ramp_*``. No ``tran`` bench case yet.
   * - W3
     - A drive that stops or skips cycles with VPA present destroys the stage. With GP held high for 20 cycles
       at ff_cold the cascode sees 5.83 V (limit 3.0 V), its drain-to-bulk 3.88 V, the switch 2.28 V and the
       junction 1.60 V. One held cycle gives 4.97 V on the cascode. The operating note spoke only of the switch
       node and of long stops.
     - serious
     - The operating conditions of ``pa_core`` forbid a skipped or held cycle while VPA is above 0 V and give
       the figures. With the documented order (VPA down, drive stopped, drive restarted, VPA up) every row
       holds. An on-die drain clamp was not tried, because it adds drain capacitance.
     - Open: the ``tran`` bench has no stop and restart case yet. Review runs ``stop_hold_p``, ``miss_hold_p_*``,
       ``stop_both_off`` and ``order_documented*``.
   * - W4
     - The order of VDDH and VCAS against VPA was not written down. VCAS rising through its window with VPA
       at 1.2 V and the drive running gives a junction of 0.53 V at ff_cold, and a VPA ramp over 3 cycles gives
       0.505 V (over 1 cycle, 0.88 V to 0.92 V).
     - moderate
     - The operating conditions of ``pa_core`` require VDDH up, VCAS settled and the drive toggling before VPA
       leaves 0 V, and a VPA ramp no faster than over 5 cycles (junction 0.468 V).
     - Review runs ``vcas_late_*``, ``ramp_*`` and ``start_dc``.
   * - W5
     - With the well resistors and the coupling capacitors of the two sides 5 % apart in the directions that
       hurt, the rows fail at VCAS = 1.60 V and 1.65 V (drain-to-bulk 1.615 V and 1.604 V at ff_cold) and at
       2.00 V (junction 0.514 V at ff_cold). The VCAS window of the study assumed equal sides.
     - moderate
     - The window for ``pa_bias`` is 1.70 V to 1.95 V, and the four well resistors are to be laid out common
       centroid. ``pa_bias`` gives 1.789 V to 1.844 V at the three corners.
     - Review runs ``mm_split_vcas*`` and ``mm_p_*``; study runs ``a4db_*``. The bias at the corner
       crossings stays open (``study:corner_crossings``).
   * - W6
     - VPA has about 4 % of headroom. At ff_cold VPA = 1.26 V gives 1.617 V drain-to-bulk and 1.32 V gives
       1.714 V.
     - moderate
     - VPA, overshoot included, must stay below 1.24 V, stated in the operating conditions of ``pa_core``.
     - Review runs ``vpa_1.26`` and ``vpa_1.32``.
   * - M1
     - The Metal1 of each switch line stops at the Activ edge and its bar is Metal2, so 0.30 um of Metal2 alone
       carries the line into the bar (0.6 mA). The builder counted Metal1 beside it and reported 0.48 mA. A
       metered extracted transient gave 0.598 mA at ff_cold, and the 30 mA design current 0.75 mA.
     - serious
     - Every line widens over its last 2 um before its bar to two pitches less Mn.e, with its Via1 packed from
       that end, and the lines of the other role end 2.24 um short. The own ``current_density`` check follows the
       simulated currents of every finger through the drawn layout, and the builder's margins are gone.
     - ``current_density`` on ``pa_switch`` with the ff_cold currents of ``make currents`` in CI (least line
       margin 1.34, pa_switch note), ``test_line_without_an_exit_meets_its_bar_on_bare_metal2``,
       ``test_drawn_line_exits_are_wide_at_the_activ_edges`` and the fault ``drain_strap_narrow``.
   * - M2
     - The extracted ``pa_driver`` into the extracted ``pa_switch`` draws 12.6 mW at tt (10.55 mW on its
       schematic), and its gates cross 0.36 % to 0.57 % below mid-rail at ff_cold.
     - serious
     - The driver is sized and judged on its extracted netlist, with a budget of 12 mW at tt.
     - Open: the repair issue of the second review and the sizing issue.
   * - M3
     - Magic extracts no device and no capacitance for the p-well to nBuLay junction, signoff refuses an
       ``isolbox``, and without the junction the divider's source junction reaches 0.93 V to 1.05 V.
     - serious
     - An own extracted netlist adds one capacitor from each isolated p-well to its ring.
     - Open: the own-netlist issue.
   * - M4
     - A fault draw (12 faults) left a missing Via4 stack on a decoupling line of ``pa_bias`` that every check
       passes, and a parameter draw (72 sets) gave 3 crashes, 3 DRC-dirty layouts and 35 refusals inside the
       declared limits.
     - serious
     - Each set becomes a test case, declared limits describe what a class accepts, and a structural test covers
       the decoupling vias.
     - Open: the repair issue of the second review.
   * - V1
     - Merging resistors below 0.05 ohm removes 5 of 2,775 in ``pa_switch``, and no two finger devices share
       all four nets, so no netlist reduction reaches the transient budget.
     - serious
     - The budget of 150 s is held by the drawing, 400 device instances or fewer.
     - Open: the sizing issue and the own-netlist issue.
   * - V2
     - With the extracted wiring of ``pa_switch`` lumped into the divider deck the junction reaches 0.48 V to
       0.49 V at VCAS 1.80 V and 0.50 V at 1.83 V at ff_cold.
     - serious
     - The sizing decks carry the extracted wiring, and coupling, divider and tank are retuned for 0.05 V of
       junction margin.
     - Open: the sizing issue.
   * - V3
     - A layout fault keeps the clean own netlist, so pex errors and the efficiency rows of the fault are never
       simulated.
     - serious
     - The own netlist is written by the views target before any damage to the GDS, and a netlist older than its
       GDS is an error.
     - Open: the own-netlist issue.
   * - V4
     - The chosen 14 nH tank raises the switch RMS current at ff_cold from 21.62 mA to 22.50 mA, and to 23.52 mA
       with the wiring, so the worst line would reach 0.62 mA to 0.65 mA on the old exit.
     - serious
     - The exits of M1 are sized for the 0.75 mA design current of a line, and the check reads ff_cold currents
       with the chosen tank and the extracted driver.
     - ``make currents`` at ff_cold in CI: 0.67 mA on the worst switch line and 1.00 mA on the worst cascode
       line, with margins of 1.34 and 1.49.
   * - V5
     - One linear junction capacitor computed at the tt bias reads the junction 0.013 V and the HV bulk voltage
       0.020 V low against the ``isolbox`` at ss_hot.
     - moderate
     - Design margins stay 0.02 V inside both limits, and the junction budget is 0.45 V.
     - The budgets of the plan. No run of the block yet.
   * - C1
     - The cascode gate current of ``pa_switch`` was taken as 1 mA, and VCAS reached its pins on 0.6 um of Metal1
       and three Via1 at each edge. The metered run put 4.5 mA RMS into the cascode gates of one unit and 4.2 mA
       into each pin at ff_cold, because the gate currents of the two sides cancel only at the carrier and their
       even harmonics add.
     - serious
     - The cascode gate bar became a 4.85 um Metal1 plate under the output bar, joined along its length to a
       1.8 um Metal2 and Metal3 strap that runs to pins on both layers at both edges, all sized for 6 mA a unit.
     - ``current_density`` on ``pa_switch`` (VCAS margin 1.30 at ff_cold) and
       ``test_vcas_strap_and_plate_for_the_cascode_gate_current``.
   * - N1
     - The drive alignment was unstated, though a lagging rising edge crosses the gates below mid-rail. The drawn
       cells miss the HV terminal and AM-PM rows.
     - moderate
     - Stated in the pa_core note and the open rows.
     - Reading the notes.

Noted, not serious: AM linearity stayed within 0.5 dB in the planning runs, AM-PM came out at 7 deg to 18 deg
against the 5 deg stretch row, and a quarter-width switch lowered drain efficiency by 8 points at tt.
