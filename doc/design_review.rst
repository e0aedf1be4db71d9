Design review
=============

The findings R1 to R9 come from the design review of the plan, held before design work began on the requirements
and the plan alone. S1 and S2 are cases raised later by reading the plan and the specification. Each row gives the
failing case, its severity, the fix, and what covers it now or which open item will. Rows that name an open item
are not covered yet.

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
     - VCAS from an ``rppd`` current into a diode stack near 1.8 V within 0.1 V, decoupled by ``cap_cmim``.
     - Open: the bias cell ``pa_bias`` and the row ``lv_peak_voltage`` (pending rows of ``pa_core:spec``).
       The cascode bulk study used a fixed 1.8 V, and its baseline kept the LV switch at or below 1.33 V.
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
     - ``pa_switch`` uses 10 um fingers, 260 devices after extraction. One extracted transient took 245 s at
       tt on one thread (report on the extracted switching cell), about 1 s per finger device, so the CI bench
       plan stays open until the device count or the bench list is cut.
   * - R8
     - The PCell draws 0.16 um Metal1 lines, which carry 0.53 mA at 21 mA in 5 um fingers, over 0.36 mA.
     - serious
     - ``MosArray`` draws Metal2 over every line with vias along the finger and refuses an overloaded line.
     - ``test_bare_five_micron_fingers_at_21_ma_are_refused``, ``test_narrow_metal1_line_at_035_ma_passes``
       and ``test_narrow_metal1_line_at_037_ma_fails``. The ``current_density`` check is open.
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
     - Open: ``miss:stop_restart_with_vpa``. Not simulated yet, because the core and its driver are not built.

Noted, not serious: AM linearity stayed within 0.5 dB in the planning runs, AM-PM came out at 7 deg to 18 deg
against the 5 deg stretch row, and a quarter-width switch lowered drain efficiency by 8 points at tt.
