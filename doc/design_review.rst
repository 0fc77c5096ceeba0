Design review
=============

The plan of the Tau Cell low-pass was reviewed before any design work by working concrete cases through it at
their worst corners. The table keeps each fault that was shown, the fix that the plan took, and the test or run
that covers it. Rows DR1 to DR9 come from the first review of the plan. DR10 comes from a second review and was
checked here with a probe simulation.

Only the library core and three cells (``nmirror``, ``pmirror`` and ``quad`` on SKY130) are built so far. A row
whose part is not built says so, and its item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The cutoff was taken against the gain at 10 kHz. At the lowest I0 each pole is near 15.5 kHz, so the
       gain at 10 kHz is already 3 dB down and no setting can read below 10 kHz. The row tune_low fails at every
       corner.
     - high
     - Every bench takes the cutoff against the gain at 10 Hz.
     - The cutoff extraction of ``tools/response.py`` and its tests in ``tests/test_bench_post.py``, on two equal
       poles at 5 kHz and at 15.5 kHz, where a reference at 10 kHz reads 15.5 kHz instead of 9.95 kHz. The ``tune``
       bench (spec:tune_low) is not built yet.
   * - DR2
     - A lowest I0 of about 5 nA gives 10 kHz at tt, 11.1 to 11.4 kHz at the low MIM corner, and 2 to 8 % more
       from junction leakage at X at 125 °C.
     - high
     - The lowest setting is at most 3 nA at 27 °C, about 6 kHz at tt, and the leakage at X is budgeted.
     - Not built yet. spec:tune_low at fast_cold and fast_hot, once the I0 parameter file and the ``tune`` bench
       exist.
   * - DR3
     - A strong-inversion 2·I0 sink at X leaves saturation. At SKY130 slow_hot and 47 nA, M2 carries 0.26 uA
       instead of 0.665 uA, one cell gains 4.4 dB, and the pole stalls at the top I0.
     - high
     - Sink and PMOS I0 source in moderate inversion with VDSsat of at most 0.1 V at the highest I0 and 125 °C,
       matching bought with area. Budget line VX − VDSsat ≥ 50 mV.
     - Not built yet. The ``margin`` bench at every corner, and spec:gain_dcin, tune_high and fc_corners. The
       mirror units drawn so far (48 um² a ratio unit) run in moderate inversion at tt and 27 °C in
       ``designs/tau_lpf/study/inversion_sky130.sp`` (NMOS gm/Id 22.5 to 16.3 /V from 0.5 to 4 uA). No other
       corner was run on them.
   * - DR4
     - The headroom formula tested the wrong node. The binding node is M4 of cell 1 under the interstage PMOS
       diode. At SKY130 slow_cold and 6.4 uA a 20/1 diode leaves M4 0.05 V and a 6 dB gain change.
     - high
     - Three checks at their binding corners, VR fixed for each kit, and an interstage diode of at least 50/1 um
       with a short channel.
     - Not built yet. The ``margin`` bench and spec:gain_dcin at slow_cold.
   * - DR5
     - Output conductance moves the gain on SG13G2. sg13_lv_nmos changes its current by 61 % between VDS of
       0.15 V and 0.65 V, and a one-cell probe changes its gain by 5.2 to 6.4 dB over the input DC range.
     - high
     - The drains of M2, M4 and the sink are cascoded or held at their diode partners' voltages where they fit,
       with a schematic ``dcin`` sweep at all five corners on both kits before any filter layout.
     - Not built yet. Schematic ``dcin`` on both kits and spec:gain_dcin. See DR10 for SKY130, where the
       cascodes do not fit.
   * - DR6
     - A symbolic study with gm, gds and capacitances only puts the pole at 0.850 MHz against 1.015 MHz in
       ``.ac``, because M2's source is X and its bulk is VSS.
     - medium
     - A four-terminal device model (gm, gmbs, gds and the capacitance matrix). The pole must agree within 5 %
       and the DC gain within 0.5 dB.
     - Not built yet. The study's comparison with ``.ac`` and a test on a hand-solved circuit.
   * - DR7
     - LU.b cannot catch the deleted substrate ring around the quad, because the neighbouring rings stay within
       20 um of every N+ point.
     - medium
     - The project's ring check is the catching check on both kits. The LU.b script gets its own case, an NMOS
       more than 20 um from any tie.
     - Not built yet. The ``[[fault]]`` for the substrate ring and the tests of the LU.b script. Each cell built
       so far has a unit test that its tap ring is one closed piece around every diffusion.
   * - DR8
     - The MIM budget counted 4,000 um², but an array of 24 slots takes about 7,000 um² on SKY130 and
       9,600 um² on SG13G2.
     - low
     - Budget corrected. The total stays under about 14,000 um².
     - Not built yet. spec:area.
   * - DR9
     - The wide interstage diode that DR4 needs has a large gate node. At 47 nA its pole is near 0.4 MHz for a
       50/1 pair and near 1.5 MHz for 35/0.35.
     - low
     - The budget says so. The cost falls on the stretch row fc_dcin, because the binding rows are taken at
       0.5 uA or at 10 Hz.
     - Not built yet. The stretch row fc_dcin, printed at every corner.
   * - DR10
     - The cascodes of DR5 do not fit under the interstage mirror on SKY130. At ss, −40 °C, 1.62 V and 6.4 uA a
       50/1 diode needs VSG 1.153 V. With M4 (2/1) and the sink (10/5) both cascoded the sum is 1.692 V against
       the 1.52 V limit, above the supply itself. A 35/0.35 diode over a 4/1 M4 still reaches 1.542 V. Holding M4
       at its partner's VGS gives 2.05 to 2.18 V.
     - high
     - Every cascode is counted in the headroom sums and in the ``margin`` bench. On SKY130 M4 of cell 1 and the
       sink stay uncascoded, and the gain row is met with channel length. Cascodes stay on SG13G2 where they fit.
       Note that the same probe finds an uncascoded M4 at L = 1 um already 5 % below its current at VDS = VGS
       when VDS is 0.34 to 0.38 V, so channel length is not yet shown to be enough.
     - The probe deck ``designs/tau_lpf/study/headroom_sky130.sp`` and its report, single devices at one corner.
       The Tau Cell is not built yet, so the case stands in ``signoff/pending`` as ``tau_lpf:headroom:cascodes``
       until the ``margin`` and ``dcin`` benches cover it.
