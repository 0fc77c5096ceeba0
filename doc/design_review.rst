Design review
=============

The plan of the Tau Cell low-pass was reviewed before any design work by working concrete cases through it at
their worst corners. The table keeps each fault that was shown, the fix that the plan took, and the test or run
that covers it. Rows DR1 to DR9 come from the first review of the plan. DR10 comes from a second review and was
checked here with a probe simulation. DR11 to DR13 come from the review of the changed plan, DR14 to DR17
from the review of the layout plan, and DR18 from a reading of the datasheet.

The filter is built on SKY130 and on SG13G2 from one block description, with junction area and perimeter on
every MOS line and IOUT driving a PMOS diode load in every bench. On SKY130 it is laid out whole, and the SKY130
figures below come from ``signoff run signoff/tau_lpf_sky130.toml`` on the extracted filter at commit 4c383d4,
unless a row names another run. On SG13G2 it is laid out whole too, and signed off on the extracted filter
by ``signoff run signoff/tau_lpf_sg13g2.toml`` at commit d0edb0e; figures of the SG13G2 schematic come from the
run of commit ebb450e unless a row names another. A row whose part is not built
says so, and its item stands in ``signoff/pending``.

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
     - The cutoff extraction of ``tools/response.py`` is tested on two equal poles at 5 kHz (cutoff 3.218 kHz
       from the closed form, within 0.5 %) and on an ngspice run of two buffered RC poles at 4 kHz (within 1 %), in
       ``tests/test_bench_post.py``. A test also shows that a reference at 10 kHz reads wrong. Every bench
       takes its cutoff against 10 Hz, and on SKY130 spec:tune_low reads 3.56 to 4.91 kHz over the five
       corners on the extracted filter (DR2).
   * - DR2
     - A lowest I0 of about 5 nA gives 10 kHz at tt, 11.1 to 11.4 kHz at the low MIM corner, and 2 to 8 % more
       from junction leakage at X at 125 °C.
     - high
     - The lowest setting is at most 3 nA at 27 °C, about 6 kHz at tt, and the leakage at X is budgeted.
     - spec:tune_low at every corner on the schematic with the lowest setting at 3 nA: 4.87 kHz at fast_cold and
       5.89 kHz at fast_hot. The capacitor is the kit MIM device at the corner's capacitor corner. Once the
       netlists carried junction geometry, the junctions of the loop and its cascodes leaked about 0.5 nA out of
       X and as much out of D3 of each cell at 125 °C. That moved the gain of the lowest setting 4.4 dB below the
       1 MHz setting's at slow_hot and fast_hot, so no cutoff was printed there, and a higher setting crossed
       10 kHz before the gain came back. A leak out of PB raises the I0 sources by as much. It was first a
       replica of 16 loop units, which Magic's netlist lumps at PB (1.88 times its drawn leakage at 125 °C), and
       is now one n+ junction diode of 6.5 by 7.0 um, which Magic extracts as drawn. The gain of the lowest
       setting then stays 0.28 to 0.60 dB over the 1 MHz setting's at every corner, on the schematic and on the
       extracted filter (``designs/tau_lpf/study/README.md``). On SG13G2 the lowest setting is 4 nA, because at 3 nA the gain at fast_hot
       moved 3.2 dB and no cutoff was printed (``designs/tau_lpf/study/README.md``); at 4 nA spec:tune_low reads
       4.68 to 5.25 kHz, inside the margin that the 3 nA setting was chosen for, and its gain moves 2.57 dB at
       fast_hot with no compensation. On the extracted SKY130 filter spec:tune_low reads 3.56 to 4.91 kHz (run
       of commit c555b8b).
   * - DR3
     - A strong-inversion 2·I0 sink at X leaves saturation. At SKY130 slow_hot and 47 nA, M2 carries 0.26 uA
       instead of 0.665 uA, one cell gains 4.4 dB, and the pole stalls at the top I0.
     - high
     - Sink and PMOS I0 source in moderate inversion with VDSsat of at most 0.1 V at the highest I0 and 125 °C,
       matching bought with area. Budget line VX − VDSsat ≥ 50 mV.
     - The ``margin`` bench at every corner takes the sink's VDSsat by droop. With sink units of 11.5/7 um and
       the top setting at 3.4 uA, the sink keeps 54 mV over its VDSsat at 47 nA and 59 mV at the highest I0,
       both at fast_hot, and spec:gain_dcin, tune_high and fc_corners are met on the extracted filter.
   * - DR4
     - The headroom formula tested the wrong node. The binding node is M4 of cell 1 under the interstage PMOS
       diode. At SKY130 slow_cold and 6.4 uA a 20/1 diode leaves M4 0.05 V and a 6 dB gain change.
     - high
     - Three checks at their binding corners, VR fixed for each kit, and an interstage diode of at least 50/1 um
       with a short channel.
     - The ``margin`` bench prints the three lines at every corner, with the cascodes of M4 counted. The line
       under the interstage diode keeps 7 mV at slow_cold with a 50/0.5 diode, and spec:gain_dcin reads
       1.01 dB at slow_cold on the extracted filter.
   * - DR5
     - Output conductance moves the gain on SG13G2. sg13_lv_nmos changes its current by 61 % between VDS of
       0.15 V and 0.65 V, and a one-cell probe changes its gain by 5.2 to 6.4 dB over the input DC range.
     - high
     - The drains of M2, M4 and the sink are cascoded or held at their diode partners' voltages where they fit,
       with a schematic ``dcin`` sweep at all five corners on both kits before any filter layout.
     - The ``dcin`` runs at all five corners: 0.97 to 1.78 dB on the extracted SKY130 filter and 0.67 to
       2.14 dB on the SG13G2 schematic (spec:gain_dcin, met). On SG13G2 the loop devices are thick-oxide, so
       each diode keeps its VDS under a thin-oxide cascode gated by its own node, and the sinks are thick-oxide
       10 um wide by 4 um long. The attempts are recorded in ``designs/tau_lpf/study/README.md``.
   * - DR6
     - A symbolic study with gm, gds and capacitances only puts the pole at 0.850 MHz against 1.015 MHz in
       ``.ac``, because M2's source is X and its bulk is VSS.
     - medium
     - A four-terminal device model (gm, gmbs, gds and the capacitance matrix). The pole must agree within 5 %
       and the DC gain within 0.5 dB.
     - The symbolic study (``doc/symbolic_study.rst``, ``make symbolic``) builds the nodal equations of one Tau
       Cell with four-terminal devices from ngspice operating points, the gate overlaps included. Its pole reads
       within 1.1 % of ``.ac`` and its DC gain within 0.0004 dB at 47 nA, 0.5 uA and 6.4 uA, at tt and at the
       worst gain_dcin corner, on both schematics and the extracted SKY130 cell. ``tests/test_symbolic.py``
       holds the analysis to hand-solved circuits (a diode and mirror with a capacitor, a common-source stage
       with gds, a degenerated stage with gmbs). The pole moves 0.87 % for 1 % of gm2 and 0.17 % for 1 % of
       gmbs2 on SKY130. The study deck ``designs/tau_lpf/study/pole.sp`` measures gms and C_X at X1 by
       injection, and puts the pole of the SKY130 cell within 3.4 % of gms / C_X at every corner.
   * - DR7
     - LU.b cannot catch the deleted substrate ring around the quad, because the neighbouring rings stay within
       20 um of every N+ point.
     - medium
     - The project's ring check is the catching check on both kits. The LU.b script gets its own case, an NMOS
       more than 20 um from any tie.
     - The ring check ``tools/rings.py`` runs in ``make test`` on every drawn cell of every configuration, with
       tests of a closed ring, a gap of one grid step, a ring of the wrong tap type, a diffusion outside its ring
       and two cells in both orders (``tests/test_rings.py``). The ``[[fault]]`` substrate_ring of both filter
       configurations deletes the ring of ``tau_quad`` and is caught by the ring check. On SG13G2 the ring
       check takes n+ as Activ off pSD, and ``tools/sg13g2_rules.py`` measures LU.b from every point of the N+
       area (farthest 11.045 um in the filter), with cases just inside and past 20 um
       (``tests/test_sg13g2_rules.py``).
   * - DR8
     - The MIM budget counted 4,000 um², but an array of 24 slots takes about 7,000 um² on SKY130 and
       9,600 um² on SG13G2.
     - low
     - Budget corrected. The total stays under about 14,000 um².
     - spec:area reads 17,623 um² for the bounding box of the SKY130 layout, against 20,000 um² (4 % over the
       17,000 um² aimed at). The floorplan table of ``designs/tau_lpf/README.md`` gives each row and channel,
       written by ``designs/tau_lpf/floorplan.py`` and held to it by a test. On SG13G2 spec:area reads 18,164 um²
       with 16.5 um units, under the row and 21 % over the 15,000 um² aimed at (listed).
   * - DR9
     - The wide interstage diode that DR4 needs has a large gate node. At 47 nA its pole is near 0.4 MHz for a
       50/1 pair and near 1.5 MHz for 35/0.35.
     - low
     - The budget says so. The cost falls on the stretch row fc_dcin, because the binding rows are taken at
       0.5 uA or at 10 Hz.
     - The stretch row fc_dcin is printed at every corner: 106 % at slow_cold to 238 % at fast_hot on the
       extracted SKY130 filter, missed, and listed in ``signoff/pending`` with its cause (the gate capacitance at A and at the
       interstage gate).
   * - DR10
     - The cascodes of DR5 do not fit under the interstage mirror on SKY130. At ss, −40 °C, 1.62 V and 6.4 uA a
       50/1 diode needs VSG 1.153 V. With M4 (2/1) and the sink (10/5) both cascoded the sum is 1.692 V against
       the 1.52 V limit, above the supply itself. A 35/0.35 diode over a 4/1 M4 still reaches 1.542 V. Holding M4
       at its partner's VGS gives 2.05 to 2.18 V.
     - high
     - Every cascode is counted in the headroom sums and in the ``margin`` bench. Cascodes whose gates follow
       their own cell (A for M1 and M4, B for M3 and M2, the interstage diode node for its mirror) replace the
       fixed ones, because they need no room beyond the VGS of the pair they serve. The sink stays uncascoded
       and gets its output resistance from a 10 um channel.
     - Cascodes gated by each pair's own diode node fit where fixed ones did not: low-threshold cascodes over
       M1 and M4 (gate A) and over M3 and M2 (gate B), and a low-voltage cascode on the interstage pair.
       Every cascode is counted in the ``margin`` bench, whose line under the interstage diode keeps 7 mV at
       slow_cold, and the sink keeps at least 55 mV over its VDSsat, so ``tau_lpf:headroom:cascodes`` and
       ``tau_lpf:headroom:sink_vdsat`` are closed. The attempts are in ``designs/tau_lpf/study/README.md``.
   * - DR11
     - tune_low on SG13G2 cannot be met by any sizing of thin-oxide devices. A device must carry the lowest I0
       at fast_hot and the highest I0 in saturation, a ratio of 4,240 to 6,870 between its top current and its
       zero-gate current, while sg13_lv_nmos offers 20 to 260 and sg13_lv_pmos 580 to 2,960.
     - high
     - A structural change, or three recorded attempts at fast_hot and the row listed as unmet.
     - ``designs/tau_lpf/study/offstate_sg13g2.sp`` measures the zero-gate currents in the project: at ff and
       125 °C sg13_lv_nmos conducts 111 nA per square and sg13_hv_nmos 52 pA, and the 6.9 uA to zero-gate ratio
       of a 10/10 um device is 73 for sg13_lv_nmos and 1.3·10⁵ for sg13_hv_nmos. None of the 17 variants with a
       thin-oxide loop met the row at fast_hot (317 kHz, or a gain offset of 10.7 to 32.1 dB and no cutoff, in
       ``designs/tau_lpf/study/sg13g2_attempts.md``). The design
       takes thick-oxide devices for the loop, sinks, I0 sources and the shunt at R, which the judgement above
       did not count, and a lowest setting of 4 nA. SG13G2 ``tune`` reads 5.21 kHz at fast_hot and ``margin``
       gives M3 167 mV of VDS at the lowest I0 there.
   * - DR12
     - Bias levels derived from I0 move with the tuning. An M2 cascode biased from I0 leaves M2 0.2 mV of VDS at
       fast_hot and the lowest I0, and the cutoff there reads 87 kHz.
     - high
     - No level is derived from I0. VR comes from a follower biased from IREF, and the M2 cascode is gated by B
       of its own cell.
     - The ``margin`` bench prints M2's VDS margin and VR at the lowest, 1 MHz and highest I0 at every corner
       on both kits. On SKY130 VR is 180 to 292 mV, constant within 1 mV over the tuning at each corner, M2 is
       within 1 mV of its droop VDSsat or above it, and spec:tune_low reads 5.89 kHz at fast_hot. On SG13G2 VR
       is 176 to 290 mV, constant within 1 mV over the tuning, M2 keeps 233 mV or more over its VDSsat, and
       spec:tune_low reads 5.21 kHz at fast_hot.
   * - DR13
     - SG13G2 cascodes with gates that track A do not fit at slow_cold and 6.4 uA: M4 of cell 1 had −7 mV
       before VDSsat, the interstage output −6 mV and M4 of cell 2 −72 mV under a load at VDD/2.
     - high
     - One headroom line a cascode in the margin bench at slow_cold, the lowest VR that the sink allows, an
       IOUT load level chosen for SG13G2, and ``dcin`` at every corner.
     - The SG13G2 ``margin`` bench prints a line for every cascode and device at 6.4 uA at every corner. At
       slow_cold M4 of cell 1 keeps 319 mV and its cascode 36 mV over their VDSsat, M4 of cell 2 319 mV and
       its cascode 39 mV under the PMOS diode load (50/1 um), and the interstage output, without a cascode on
       SG13G2, 78 mV. VR is 176 mV at slow_cold and the sink keeps 60 mV over its VDSsat there. At slow_hot
       the cascodes of M4 in cell 1 and cell 2 are 35 and 32 mV under their droop VDSsat and the budget lines
       over A of cell 2 and over B miss their 100 mV of room by 50 and 41 mV (listed in ``signoff/pending``),
       while spec:gain_dcin reads 2.14 dB there and 0.67 to 1.50 dB at the other corners.
   * - DR14
     - On SKY130 the MIM's bottom plate is met3 and its top plate is reached through via3 and met4, so a met3
       branch under the array shorts to the plate, and the array cannot lie over routed device rows. On SG13G2
       the MIM lies between Metal5 and TopMetal1.
     - low
     - The kit file names the channel metals and the layers that a MIM footprint blocks; on SKY130 the array
       stands beside the device rows.
     - The block tiler routes on the strap and drop metals that the kit file names (met1 and met2 on SKY130),
       and the array stands at the right of the top row of ``tau_lpf``, beside the rows. ``tau_lpf`` passes drc,
       lvs and pex with every cell in it, and a test holds that only X1, X2, R and the rails run in the channel
       beside the array (``tests/test_blocktiler.py``). On SG13G2 the array (MIM on Metal5, TopMetal1 above) stands
       beside the rows too, at the left of the top row, and its exits reach Metal2 through a via stack.
   * - DR15
     - The kit's rule capm.10 forbids capm over nwell, diff, tap, poly, li or met1, and the sign-off deck does not
       hold it, so an array over the bias cells would pass sign-off while breaking a rule of the kit. Beside the
       rows with full-size dummies the block comes to about 19,700 um².
     - high
     - The array stands beside the rows with narrow dummy strips at the capm.2a space, about 70 x 38 um, and the
       project holds capm.10 with a check of its own on every SKY130 layout.
     - ``tools/capm.py`` runs in ``make test`` on every SKY130 layout, with tests in which capm over a met1
       line and capm over a diff edge by one grid step fail and capm beside them passes (``tests/test_capm.py``).
       The array ``tau_caps`` is drawn with 2 um strips as dummies, 70.20 x 37.52 um of capm. The check passes on the
       whole filter (24 capm shapes) in ``make test``.
   * - DR16
     - The poles at O1, A2 and IIN follow the input DC, not I0. With 120 fF more on O1 and A2 and 60 fF more on
       IIN, tune_high read 1.99 MHz at SKY130 slow_cold and 1.81 MHz at SG13G2 slow_hot.
     - high
     - A capacitance budget for those nets, read from the extracted netlist, and less gate area on O1 or a
       standing current in the interstage where the budget cannot hold.
     - The first extraction found 98, 111 and 108 fF of wiring on O1, A2 and IIN, more than the schematic
       budget of 40, 40 and 20 fF, and the wiring at B, X and the loop drains lowered every cutoff by 17 %. The
       settings were raised for the loop's poles (1 MHz setting 1000 nA, top setting 3.4 uA), and the sinks went
       to 11.5/7 um units to keep 50 mV over their VDSsat at the top setting. On the extracted filter tune_high
       reads 2.19 MHz at SKY130 slow_cold, and the budget, re-set there to the extracted wiring plus the room that
       keeps 2.03 MHz, is 158, 171 and 148 fF. ``tests/test_budget.py`` reads it against a fresh extraction with
       ``tools/budget.py`` (study ``designs/tau_lpf/study/budget.md``). On the extracted SG13G2 filter tune_high reads
       2.035 MHz at slow_hot, and its budget of 111, 180 and 186 fF leaves only 8, 8 and 4 fF of room. No standing
       current was needed on either kit.
   * - DR17
     - The planted capacitor fault set C1 to 3 units, and the centroid placement then rearranged the whole
       array, so a strap plan for the intact pattern cannot draw it or changes the wiring of X2 as well.
     - medium
     - The patch turns one C1 unit into a dummy in its place, and every other slot stays.
     - ``test_faulted_array_keeps_every_other_slot_where_it_was`` in ``tests/test_mimarray.py`` tiles the
       faulted array and finds every other slot and capm shape where it was. The ``[[fault]]`` capacitor_unit
       is caught by spec:fc_typical (1.087 MHz at tt on the extracted filter).
   * - DR18
     - The datasheet named neither the input DC of its cutoff figures nor the capacitance that the source may add
       at IIN, and both lower the higher settings.
     - medium
     - The datasheet states both.
     - Its words alone, no bench.
