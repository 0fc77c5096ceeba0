Crossing study of the corners
=============================

The cutoff of the Tau Cell low-pass is set by I0, by the slope factor and mirrors of its transistors, and by
the MIM capacitors at X. The five corners of the specification move the transistors and the passives
together: slow transistors with high MIM and wiring (res and cap "high" on SKY130, "wcs" on SG13G2) and fast
transistors with low. The transistors and the MIM layers vary independently on the wafer, so a slow die can
carry low MIM and a fast die high MIM. The crossings are those two pairings. This page records the ``ac``
bench at the five corners and at the crossings, on the extracted filter of both kits, against the row
fc_corners (0.7 to 1.4 MHz at the 1 MHz setting of I0, input DC 0.5 uA).

The cases
---------

Two cases were asked for first, slow and cold at the lowest supply, and fast and hot at the lowest supply.
These are the corners slow_cold and fast_hot of the limits files exactly. Within the specification's ranges (ss or ff, the
lowest to the highest supply, −40 to 125 °C, passives low or high) the only further case of each is the
same corner with the other passives, which is a crossing. Slow at the lowest supply and hot is slow_hot.

The crossings run at both ends of the temperature range. The supply runs below show that the cutoff reads
0.1 to 2.3 % lower at the highest supply than at the lowest, at every crossing on both kits. Low MIM raises
the cutoff towards 1.4 MHz, so the slow crossings run at the lowest supply, where the cutoff is highest and
where the headroom budget of the filter binds (``designs/tau_lpf/README.md``). High MIM lowers the
cutoff towards 0.7 MHz, so the fast crossings run at the highest supply, where the cutoff is lowest. Those
two first cases with the other passives (slow_low_cold, and fast_high_hot at 1.62 V) are in the supply runs
too.

Neither filter contains a resistor, so the res corner bears on nothing. The kit's capacitor corner moves the
MIM devices only, 2.0 fF/um² by −11 % and +11.5 % on SKY130 (``sw_cap_mim_ca`` of
``sky130_fd_pr__cap_mim_m3_1``) and by ±10 % on SG13G2 (``cap_carea`` of ``cap_cmim``). The wiring
capacitance of the extracted netlist is Magic's figure and is the same at every corner.

.. list-table:: Corners run (the new ones are in ``designs/tau_lpf/study/crossings_<kit>.toml``)
   :header-rows: 1

   * - Corner, SKY130
     - Corner, SG13G2
     - Process
     - Supply (V), SKY130 / SG13G2
     - Temperature (°C)
     - Passives, SKY130 / SG13G2
     - From
   * - tt
     - tt
     - tt
     - 1.8 / 1.2
     - 27
     - typical
     - limits
   * - slow_hot
     - slow_hot
     - ss
     - 1.62 / 1.08
     - 125
     - high / wcs
     - limits
   * - fast_cold
     - fast_cold
     - ff
     - 1.98 / 1.32
     - −40
     - low / bcs
     - limits
   * - slow_cold
     - slow_cold
     - ss
     - 1.62 / 1.08
     - −40
     - high / wcs
     - limits
   * - fast_hot
     - fast_hot
     - ff
     - 1.62 / 1.08
     - 125
     - low / bcs
     - limits
   * - slow_low_cold
     - slow_bcs_cold
     - ss
     - 1.62 / 1.08
     - −40
     - low / bcs
     - study
   * - slow_low_hot
     - slow_bcs_hot
     - ss
     - 1.62 / 1.08
     - 125
     - low / bcs
     - study
   * - fast_high_cold
     - fast_wcs_cold
     - ff
     - 1.98 / 1.32
     - −40
     - high / wcs
     - study
   * - fast_high_hot
     - fast_wcs_hot
     - ff
     - 1.98 / 1.32
     - 125
     - high / wcs
     - study

Results
-------

Every figure below is printed by the ``ac`` bench in the runs named in the table's title. Every crossing
meets fc_corners on both kits, and every response falls from its 10 Hz point with no peaking, so no crossing
needed a mend. The tune bench was run afterwards as a check (below). The gain at 10 Hz of each crossing equals that of the locked
corner with the same transistors, supply and temperature, because the MIM takes no part at 10 Hz. The five
locked corners read the same cutoffs as the sign-off runs in ``designs/tau_lpf/README.md`` (commit c555b8b on
SKY130, d0edb0e on SG13G2), so the views under ``build/`` are the signed-off layouts.

.. list-table:: Figures of ``build/study/crossings/sky130`` and ``build/study/crossings/sg13g2``
   :header-rows: 1

   * - Corner
     - SKY130 fc (MHz)
     - SKY130 gain at 10 Hz (dB)
     - SKY130, 0.7 to 1.4 MHz
     - SG13G2 corner
     - SG13G2 fc (MHz)
     - SG13G2 gain at 10 Hz (dB)
     - SG13G2, 0.7 to 1.4 MHz
   * - tt
     - 1.003
     - 0.95
     - pass
     - tt
     - 1.001
     - 0.81
     - pass
   * - slow_hot
     - 0.985
     - 0.46
     - pass
     - slow_hot
     - 0.931
     - 0.12
     - pass
   * - fast_cold
     - 0.975
     - 1.72
     - pass
     - fast_cold
     - 1.040
     - 1.76
     - pass
   * - slow_cold
     - 0.840
     - 0.31
     - pass
     - slow_cold
     - 0.955
     - −0.23
     - pass
   * - fast_hot
     - 1.158
     - 0.60
     - pass
     - fast_hot
     - 1.008
     - 0.82
     - pass
   * - slow_low_cold
     - 0.989
     - 0.31
     - pass
     - slow_bcs_cold
     - 1.053
     - −0.23
     - pass
   * - slow_low_hot
     - 1.155
     - 0.46
     - pass
     - slow_bcs_hot
     - 1.009
     - 0.12
     - pass
   * - fast_high_cold
     - 0.826
     - 1.72
     - pass
     - fast_wcs_cold
     - 0.940
     - 1.76
     - pass
   * - fast_high_hot
     - 0.984
     - 1.36
     - pass
     - fast_wcs_hot
     - 0.929
     - 1.48
     - pass

On both kits the cutoff follows the MIM corner, the temperature and the supply, and the transistor corner
moves it by less than 1 % where the rest is equal (slow_low_hot against fast_hot on SKY130, 0.3 %, and
slow_bcs_hot against fast_hot on SG13G2, 0.1 %). The MIM corner moves it by 14 to 18 % on SKY130 and by 7 to
10 % on SG13G2. On SKY130 the cutoff is lowest at high MIM, −40 °C and the highest supply, which is
fast_high_cold (0.826 MHz against 0.840 MHz at slow_cold, 126 kHz over the lower bound). The highest is still
fast_hot at 1.158 MHz, 3.5 kHz over slow_low_hot and 242 kHz under the upper bound. On SG13G2 the cutoff falls
with temperature instead, and the crossings set both ends: 0.929 MHz at fast_wcs_hot and 1.053 MHz at
slow_bcs_cold, 229 kHz over the lower bound and 347 kHz under the upper. No crossing misses, so none is kept in
the project's configuration.

.. list-table:: Cutoff (MHz) against supply, from ``build/study/crossings/<kit>_supply``
   :header-rows: 1

   * - Crossing, SKY130
     - 1.62 V
     - 1.98 V
     - Crossing, SG13G2
     - 1.08 V
     - 1.32 V
   * - slow_low_cold
     - 0.989
     - 0.971
     - slow_bcs_cold
     - 1.053
     - 1.039
   * - slow_low_hot
     - 1.155
     - 1.152
     - slow_bcs_hot
     - 1.009
     - 1.007
   * - fast_high_cold
     - 0.845
     - 0.826
     - fast_wcs_cold
     - 0.954
     - 0.940
   * - fast_high_hot
     - 0.991
     - 0.984
     - fast_wcs_hot
     - 0.934
     - 0.929

The tuning rows at the crossings
--------------------------------

The ``tune`` bench was run afterwards at the four crossings of each kit, from ``/work/main`` at commit 0e4b5c6
with the same views, one run at a time with ``-j 1``. Both tuning rows hold at every crossing. The highest
setting comes closest to its bound at slow_bcs_hot on SG13G2, 2.059 MHz against 2 MHz, which is 24 kHz over the
2.035 MHz of slow_hot in the sign-off run.

.. list-table:: Lowest and highest cutoff (tune_low at most 10 kHz, tune_high at least 2 MHz), from ``build/study/crossings/<kit>_tune``
   :header-rows: 1

   * - Corner, SKY130
     - tune_low (kHz)
     - tune_high (MHz)
     - Corner, SG13G2
     - tune_low (kHz)
     - tune_high (MHz)
   * - slow_low_cold
     - 4.26
     - 2.442
     - slow_bcs_cold
     - 5.04
     - 3.016
   * - slow_low_hot
     - 4.84
     - 2.580
     - slow_bcs_hot
     - 5.06
     - 2.059
   * - fast_high_cold
     - 3.40
     - 2.197
     - fast_wcs_cold
     - 4.47
     - 2.952
   * - fast_high_hot
     - 3.98
     - 2.371
     - fast_wcs_hot
     - 4.29
     - 2.074

Running the study
-----------------

The runs were made from ``/work/main`` at commit daf5063, one at a time with ``-j 2``, on the extracted
filter that ``make`` had built. The configurations, benches and ``tools/bench_post.py`` were unmodified at
that commit. The times are wall-clock times from ``/usr/bin/time`` on the shared two-core machine.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Time
   * - ``sky130``
     - ``signoff sim designs/tau_lpf/study/crossings_sky130.toml ac --corner tt,slow_hot,fast_cold,slow_cold,fast_hot,slow_low_cold,slow_low_hot,fast_high_cold,fast_high_hot --samples 0 -j 2 --out build/study/crossings/sky130``
     - 9.0 s
   * - ``sg13g2``
     - ``signoff sim designs/tau_lpf/study/crossings_sg13g2.toml ac --corner tt,slow_hot,fast_cold,slow_cold,fast_hot,slow_bcs_cold,slow_bcs_hot,fast_wcs_cold,fast_wcs_hot --samples 0 -j 2 --out build/study/crossings/sg13g2``
     - 20.3 s
   * - ``sky130_supply``
     - ``signoff sim designs/tau_lpf/study/crossings_sky130.toml ac --corner slow_low_cold,slow_low_hot,fast_high_cold,fast_high_hot --at vdd=1.62,1.98 --samples 0 -j 2 --out build/study/crossings/sky130_supply``
     - 9.7 s
   * - ``sg13g2_supply``
     - ``signoff sim designs/tau_lpf/study/crossings_sg13g2.toml ac --corner slow_bcs_cold,slow_bcs_hot,fast_wcs_cold,fast_wcs_hot --at vdd=1.08,1.32 --samples 0 -j 2 --out build/study/crossings/sg13g2_supply``
     - 18.0 s

``signoff sim`` took the corners of the study files beside the five of the limits file without complaint,
because included files add up. Every run exits with status 1 all the same. ``--corner`` takes the place of
each row's own corners, so the row fc_typical, which the specification holds at tt alone, is judged at every
corner given. The SKY130 run prints::

    row fc_typical, missed: 826149 Hz (at least 950000, at most 1050000) at fast_high_cold; 9 values from 8.2615e+05 to 1.1581e+06, 4 outside

That is not a miss of the row. At tt it reads 1.0033 MHz on SKY130 and 1.0009 MHz on SG13G2, inside 0.95 to
1.05 MHz.

Not run
-------

- The ``dcin``, ``op``, ``thd`` and ``margin`` benches at the crossings, and ``signoff run`` on the study
  configurations. The ``ac`` bench is the shortest, no crossing missed its row, and ``tune`` was run as a check.
- The mismatch samples and the schematic at the crossings.
- The skewed corners (sf, fs), which the specification does not name.
- Supplies between the two ends, and temperatures between −40 and 125 °C.
- The five locked corners at the other end of the supply range.
- Fast with low passives at the lowest supply and −40 °C, which is neither a locked corner nor a crossing.
- A corner of the wiring capacitance, which the kits' corners do not move in the extracted netlist.
- The hbt corner of SG13G2, because the filter has no bipolar device.
