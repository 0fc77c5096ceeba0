Tau Cell low-pass: datasheet
============================

``tau_lpf`` is a second-order current-mode low-pass filter for SKY130 and SG13G2. Two first-order Tau Cells,
each a translinear loop of four MOS devices with a MIM capacitor from its node X to a regulated node R, are
placed in cascade with a PMOS mirror between them, so the response is that of two equal real poles. The cutoff
is tuned by one bias current I0 over three decades, from a few kHz to above 2 MHz from about 0.4 uA of input DC,
and is set to 1 MHz by the "1 MHz setting" of I0. The input and the output are currents. Every bias voltage is
made on chip from I0 and a fixed 1 uA reference. The design, its sizes and its sign-off are described in
``designs/tau_lpf/README.md``.

.. image:: ../designs/tau_lpf/tau_lpf.png
   :width: 640
   :alt: SKY130 layout of tau_lpf

The SKY130 layout above is 164.2 by 107.3 um (17,623 um²). The SG13G2 layout
(``designs/tau_lpf/tau_lpf_sg13g2.png``) is 18,164 um².

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - pin
     - direction
     - function
   * - VDD
     - supply
     - 1.8 V on SKY130, 1.2 V on SG13G2, each ±10 %
   * - VSS
     - supply
     - ground and substrate
   * - IIN
     - input
     - input current, DC plus signal, sourced into the pin
   * - IOUT
     - output
     - output current, sunk from the load, for example the diode of a next stage's PMOS mirror
   * - IBIAS
     - input
     - tuning current I0, sourced into the pin. It should be PTAT, as in every bench here
   * - IREF
     - input
     - fixed 1 uA reference of the regulator at R, sourced into the pin

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 36 32 32

   * - condition
     - SKY130
     - SG13G2
   * - supply VDD
     - 1.62 to 1.98 V
     - 1.08 to 1.32 V
   * - temperature
     - −40 to 125 °C
     - −40 to 125 °C
   * - I0 at 27 °C, PTAT
     - 3 nA to 3.4 uA, 1 uA for 1 MHz
     - 4 nA to 3.85 uA, 871 nA for 1 MHz
   * - IREF
     - 1 uA
     - 1 uA
   * - input DC
     - 47 nA to 6.4 uA, 0.5 uA nominal
     - 47 nA to 6.4 uA, 0.5 uA nominal
   * - source at IIN
     - a current source that adds at most 30 fF
     - a current source that adds at most 4 fF
   * - load at IOUT
     - a PMOS diode of 50/0.5 um (pfet_01v8) to its own supply
     - a PMOS diode of 50/1 um (sg13_lv_pmos) to its own supply

The capacitance at IIN is the room that the budget of the input poles leaves over the extracted wiring there
(study Capacitance budget of the input poles, run r_60_60_30 on SKY130 and r_8_8_4 on SG13G2). Every bench
drives IIN from an ideal source. A source of half a picofarad takes the highest setting below 2 MHz, and a pad's
capacitance (about 2 pF with its protection) takes the 1 MHz setting below 0.7 MHz.

The five corners of each kit are those of the specification: tt (typical models, nominal supply, 27 °C),
slow_hot (ss, lowest supply, 125 °C, high MIM), fast_cold (ff, highest supply, −40 °C, low MIM), slow_cold (ss,
lowest supply, −40 °C, high MIM) and fast_hot (ff, lowest supply, 125 °C, low MIM). The passives crossed
against the transistors are covered by ``doc/crossing_study.rst``.

Electrical characteristics
--------------------------

Every figure below is simulated on the filter that Magic extracts from the layout, with ``make characterise``.
Min and max are taken over the five corners and typ is tt. The commit of each run is given in each table's
title. The rows of the specification are judged by ``signoff run`` and stand in ``designs/tau_lpf/README.md``.
At the 1 MHz setting the cutoff, the gain change over the input DC and the supply figures here are the same
benches as those rows.

.. generated characteristics sky130: written by designs/tau_lpf/characterise/datasheet.py --write from results_*.json

.. list-table:: SKY130, extracted filter, the five corners (run of commit 0e4b5c6)
   :header-rows: 1
   :widths: 24 22 8 8 8 6 18

   * - parameter
     - condition
     - min
     - typ
     - max
     - unit
     - corners of min, max
   * - cutoff
     - 1 MHz setting, input DC 0.5 uA
     - 0.8402
     - 1.003
     - 1.158
     - MHz
     - slow_cold, fast_hot
   * - gain at 10 Hz
     - 1 MHz setting, input DC 0.5 uA
     - 0.312
     - 0.947
     - 1.72
     - dB
     - slow_cold, fast_cold
   * - cutoff
     - lowest setting, input DC 0.5 uA
     - 3.56
     - 3.97
     - 4.91
     - kHz
     - slow_cold, fast_hot
   * - gain at 10 Hz
     - lowest setting, input DC 0.5 uA
     - 0.649
     - 1.55
     - 2.23
     - dB
     - slow_cold, fast_cold
   * - cutoff
     - highest setting, input DC 0.5 uA
     - 2.19
     - 2.44
     - 2.53
     - MHz
     - slow_cold, fast_hot
   * - gain at 10 Hz
     - highest setting, input DC 0.5 uA
     - 0.0356
     - 0.63
     - 1.26
     - dB
     - slow_cold, fast_cold
   * - attenuation at 10 times the cutoff
     - lowest setting, input DC 0.5 uA
     - 40.9
     - 41.3
     - 43.2
     - dB
     - slow_hot, fast_hot
   * - attenuation at 10 times the cutoff
     - 1 MHz setting, input DC 0.5 uA
     - 18.9
     - 21.2
     - 22.9
     - dB
     - fast_hot, fast_cold
   * - attenuation at 10 times the cutoff
     - highest setting, input DC 0.5 uA
     - 22.5
     - 25.7
     - 27
     - dB
     - slow_cold, fast_hot
   * - highest gain from 3 to 100 MHz, against 10 Hz
     - 1 MHz setting, input DC 0.5 uA
     - −19.8
     - −17.3
     - −15.8
     - dB
     - slow_cold, fast_hot
   * - highest gain from 3 to 100 MHz, against 10 Hz
     - highest setting, input DC 0.5 uA
     - −5.33
     - −4.4
     - −4.19
     - dB
     - slow_cold, fast_hot
   * - gain change over the input DC
     - 47 nA to 6.4 uA, 1 MHz setting
     - 0.955
     - 1.25
     - 1.78
     - dB
     - slow_hot, fast_cold
   * - least cutoff over the input DC
     - 47 nA to 6.4 uA, 1 MHz setting
     - 0.37
     - 0.453
     - 0.479
     - MHz
     - fast_hot, fast_cold
   * - greatest cutoff over the input DC
     - 47 nA to 6.4 uA, 1 MHz setting
     - 0.866
     - 1.05
     - 1.25
     - MHz
     - slow_cold, fast_hot
   * - supply current
     - input DC 47 nA, 1 MHz setting
     - 8.52
     - 9.99
     - 12
     - uA
     - slow_cold, slow_hot
   * - supply current
     - input DC 6.4 uA, 1 MHz setting
     - 21.3
     - 23.2
     - 25
     - uA
     - slow_cold, fast_hot

.. end of generated characteristics sky130

.. generated characteristics sg13g2: written by designs/tau_lpf/characterise/datasheet.py --write from results_*.json

.. list-table:: SG13G2, extracted filter, the five corners (run of commit 0e4b5c6)
   :header-rows: 1
   :widths: 24 22 8 8 8 6 18

   * - parameter
     - condition
     - min
     - typ
     - max
     - unit
     - corners of min, max
   * - cutoff
     - 1 MHz setting, input DC 0.5 uA
     - 0.9309
     - 1.001
     - 1.04
     - MHz
     - slow_hot, fast_cold
   * - gain at 10 Hz
     - 1 MHz setting, input DC 0.5 uA
     - −0.233
     - 0.808
     - 1.76
     - dB
     - slow_cold, fast_cold
   * - cutoff
     - lowest setting, input DC 0.5 uA
     - 4.55
     - 4.8
     - 4.97
     - kHz
     - slow_cold, fast_cold
   * - gain at 10 Hz
     - lowest setting, input DC 0.5 uA
     - −0.342
     - 0.771
     - 3.37
     - dB
     - slow_cold, fast_hot
   * - cutoff
     - highest setting, input DC 0.5 uA
     - 2.04
     - 2.6
     - 3.1
     - MHz
     - slow_hot, fast_cold
   * - gain at 10 Hz
     - highest setting, input DC 0.5 uA
     - −0.237
     - 0.807
     - 1.74
     - dB
     - slow_cold, fast_cold
   * - attenuation at 10 times the cutoff
     - lowest setting, input DC 0.5 uA
     - 33.2
     - 42.9
     - 44.5
     - dB
     - fast_hot, fast_cold
   * - attenuation at 10 times the cutoff
     - 1 MHz setting, input DC 0.5 uA
     - 23.4
     - 24.5
     - 27.7
     - dB
     - slow_cold, fast_hot
   * - attenuation at 10 times the cutoff
     - highest setting, input DC 0.5 uA
     - 31.6
     - 33
     - 33.3
     - dB
     - slow_cold, fast_hot
   * - highest gain from 3 to 100 MHz, against 10 Hz
     - 1 MHz setting, input DC 0.5 uA
     - −23.6
     - −20.9
     - −17.3
     - dB
     - slow_hot, fast_cold
   * - highest gain from 3 to 100 MHz, against 10 Hz
     - highest setting, input DC 0.5 uA
     - −6.38
     - −3.98
     - −2.81
     - dB
     - slow_hot, fast_cold
   * - gain change over the input DC
     - 47 nA to 6.4 uA, 1 MHz setting
     - 0.691
     - 1.06
     - 2.17
     - dB
     - fast_hot, slow_hot
   * - least cutoff over the input DC
     - 47 nA to 6.4 uA, 1 MHz setting
     - 0.183
     - 0.262
     - 0.349
     - MHz
     - slow_hot, fast_cold
   * - greatest cutoff over the input DC
     - 47 nA to 6.4 uA, 1 MHz setting
     - 1.01
     - 1.08
     - 1.19
     - MHz
     - slow_cold, fast_hot
   * - supply current
     - input DC 47 nA, 1 MHz setting
     - 8.49
     - 10.1
     - 12
     - uA
     - slow_cold, fast_hot
   * - supply current
     - input DC 6.4 uA, 1 MHz setting
     - 20.6
     - 23.1
     - 25.1
     - uA
     - slow_cold, fast_hot

.. end of generated characteristics sg13g2

Mismatch
--------

.. generated mismatch sky130: written by designs/tau_lpf/characterise/datasheet.py --write from results_*.json

.. list-table:: SKY130, 300 mismatch samples at tt, 1 MHz setting (run of commit 0e4b5c6)
   :header-rows: 1

   * - figure
     - mean
     - sigma
     - least (sample)
     - greatest (sample)
   * - cutoff (MHz)
     - 1.003
     - 9.6 kHz (0.957 %)
     - 0.9707 (234)
     - 1.032 (278)
   * - gain at 10 Hz (dB)
     - 0.938
     - 0.733
     - −1.24 (57)
     - 2.99 (280)

.. end of generated mismatch sky130

.. generated mismatch sg13g2: written by designs/tau_lpf/characterise/datasheet.py --write from results_*.json

.. list-table:: SG13G2, 300 mismatch samples at tt, 1 MHz setting (run of commit 0e4b5c6)
   :header-rows: 1

   * - figure
     - mean
     - sigma
     - least (sample)
     - greatest (sample)
   * - cutoff (MHz)
     - 0.9985
     - 20.1 kHz (2.02 %)
     - 0.9411 (22)
     - 1.057 (42)
   * - gain at 10 Hz (dB)
     - 0.839
     - 1.1
     - −2.28 (90)
     - 3.99 (296)

.. end of generated mismatch sg13g2

The cutoff spreads by about 1 % on SKY130 and 2 % on SG13G2 (sigma over mean), and the gain at 10 Hz by about
1 dB, because a mismatch in a translinear loop scales its output current. No row of the specification holds the
gain at 10 Hz. The 30-sample run of ``signoff run`` holds the cutoff's spread alone.

.. image:: datasheet/mismatch.png
   :width: 640
   :alt: histograms of the cutoff over the mismatch samples

Response
--------

The response first falls as two equal real poles. A feed-through path from the input to the output, through the
gate and junction capacitance of the loops and the mirror, then sets a floor. A notch lies where the two paths
cancel, and above it the gain returns to the levels of the "highest gain from 3 to 100 MHz" rows above. At the 1
MHz setting on both kits, and at the highest setting on SKY130, the floor is reached within a decade of the
cutoff, so the attenuation at ten times the cutoff is 19 to 28 dB, against the 32.5 dB of two equal poles. At
the lowest setting the notch lies near ten times the cutoff and the attenuation there reads higher. Plan the next stage's rejection for that floor, not for
a 40 dB a decade slope.

.. image:: datasheet/bode.png
   :width: 640
   :alt: magnitude at the lowest, the 1 MHz and the highest setting

Input DC
--------

The gain and the cutoff are flat from about 0.4 uA of input DC upwards. Below that the input node A and the
interstage gate O1 carry the gate capacitance of the cascodes and of the mirror, and their poles fall near the
filter's, so the cutoff drops to the "least cutoff over the input DC" rows at 47 nA. The higher settings fall as
well, and at 47 nA no setting reaches 1 MHz, so the tuning range holds from about 0.4 uA of input DC.

.. image:: datasheet/input_dc.png
   :width: 640
   :alt: gain at 10 Hz and cutoff against the input DC at every corner

Supply current
--------------

The supply current counts VDD with IBIAS and IREF, which it feeds, but not the input or the load. It grows with
I0, which each cell's sink and source carry in several copies, and with the input DC, which the interstage mirror
and the loops carry.

.. image:: datasheet/supply.png
   :width: 640
   :alt: supply current against I0 and against the input DC

Noise and distortion
--------------------

The output noise is integrated from 10 Hz to the cutoff of the same run, and the THD is that of harmonics 2 to 9 at
100 kHz over the last five periods. The dynamic range is the output signal at 1 % THD over the integrated output
noise. ``doc/noise_hand_calculation.rst`` gives the benches and a hand calculation of the shot noise at 100 kHz.

.. generated noise: written by designs/tau_lpf/characterise/datasheet.py --write from results_*.json

.. list-table:: Noise and distortion at tt, 1 MHz setting, input DC 0.5 uA (runs of commit 0e4b5c6)
   :header-rows: 1

   * - figure
     - SKY130
     - SG13G2
   * - output noise, 10 Hz to the cutoff (nA rms)
     - 2.8
     - 2.48
   * - output noise density at 100 kHz (pA/√Hz)
     - 3.11
     - 2.55
   * - input amplitude at 1 % THD, 100 kHz (nA)
     - 182.8
     - 135
   * - output signal at 1 % THD (nA rms)
     - 143.8
     - 104.3
   * - dynamic range at 1 % THD (dB)
     - 34.2
     - 32.5

.. end of generated noise

.. image:: datasheet/noise.png
   :width: 640
   :alt: output noise density and THD against the input amplitude

Setting I0 for a cutoff
-----------------------

The cutoff follows I0 nearly in proportion over most of the range. The table gives the sweep at tt, 21 settings in
equal ratios from the lowest to the highest, beside the law through the 1 MHz setting. On SKY130 that law is 1.003
MHz per uA. The lowest settings read up to 32 % above it and the highest up to 29 % below it. The pole of a cell
is gms / C, and at the 1 MHz setting the loop devices are already in moderate inversion, with gms at 0.70 of
I0 / UT (``designs/tau_lpf/README.md``). At lower I0 they go deeper into weak inversion, where gms per unit of I0
is higher, and at higher I0 they approach strong inversion, where it is lower. On SG13G2 the law is 1.149 MHz per
uA, gms is 0.88 of I0 / UT at the 1 MHz setting, and the lowest setting reads 4.5 % above the law and the highest
41 % below it. To set a cutoff, interpolate I0 in the table on
log scales, then trim it with the ``ac`` bench on the extracted filter at tt, as the settings files were trimmed.
I0 is given at 27 °C, and IBIAS must follow it PTAT (I0 · T / 300.15 K), because the pole of each cell is
gms / C with gms proportional to I0 / UT.

.. image:: datasheet/tuning.png
   :width: 640
   :alt: cutoff and gain at 10 Hz against I0 at tt and the two extreme corners

.. generated tuning sky130: written by designs/tau_lpf/characterise/datasheet.py --write from results_*.json

.. list-table:: SKY130 at tt, input DC 0.5 uA (run of commit 0e4b5c6)
   :header-rows: 1

   * - I0 at 27 °C (nA)
     - cutoff (kHz)
     - proportional law (kHz)
     - gain at 10 Hz (dB)
     - supply (uA)
   * - 3
     - 3.968
     - 3.01
     - 1.55
     - 5.15
   * - 4.26
     - 5.589
     - 4.278
     - 1.56
     - 5.16
   * - 6.06
     - 7.873
     - 6.081
     - 1.56
     - 5.17
   * - 8.62
     - 11.09
     - 8.644
     - 1.55
     - 5.18
   * - 12.2
     - 15.61
     - 12.29
     - 1.54
     - 5.21
   * - 17.4
     - 21.96
     - 17.46
     - 1.52
     - 5.23
   * - 24.7
     - 30.85
     - 24.82
     - 1.5
     - 5.28
   * - 35.2
     - 43.33
     - 35.29
     - 1.47
     - 5.34
   * - 50
     - 60.77
     - 50.15
     - 1.45
     - 5.42
   * - 71.1
     - 85.11
     - 71.29
     - 1.42
     - 5.55
   * - 101
     - 119.1
     - 101.3
     - 1.38
     - 5.72
   * - 144
     - 166.4
     - 144
     - 1.34
     - 5.97
   * - 204
     - 232.2
     - 204.7
     - 1.29
     - 6.33
   * - 290
     - 323.4
     - 291
     - 1.23
     - 6.83
   * - 412
     - 449.4
     - 413.6
     - 1.16
     - 7.55
   * - 586
     - 622
     - 587.9
     - 1.08
     - 8.57
   * - 833
     - 854.5
     - 835.7
     - 0.994
     - 10
   * - 1183.93
     - 1158
     - 1188
     - 0.903
     - 12.1
   * - 1682.84
     - 1536
     - 1688
     - 0.811
     - 15
   * - 2392
     - 1972
     - 2400
     - 0.72
     - 19.2
   * - 3400
     - 2436
     - 3411
     - 0.63
     - 25.1

.. end of generated tuning sky130

.. generated tuning sg13g2: written by designs/tau_lpf/characterise/datasheet.py --write from results_*.json

.. list-table:: SG13G2 at tt, input DC 0.5 uA (run of commit 0e4b5c6)
   :header-rows: 1

   * - I0 at 27 °C (nA)
     - cutoff (kHz)
     - proportional law (kHz)
     - gain at 10 Hz (dB)
     - supply (uA)
   * - 4
     - 4.801
     - 4.596
     - 0.771
     - 5.9
   * - 5.64
     - 6.773
     - 6.48
     - 0.737
     - 5.91
   * - 7.95
     - 9.558
     - 9.136
     - 0.708
     - 5.92
   * - 11.2
     - 13.48
     - 12.88
     - 0.685
     - 5.94
   * - 15.8
     - 19.01
     - 18.16
     - 0.667
     - 5.97
   * - 22.3
     - 26.8
     - 25.6
     - 0.653
     - 6
   * - 31.4
     - 37.8
     - 36.09
     - 0.644
     - 6.06
   * - 44.3
     - 53.29
     - 50.89
     - 0.641
     - 6.14
   * - 62.4
     - 75.14
     - 71.74
     - 0.644
     - 6.24
   * - 88
     - 106
     - 101.1
     - 0.653
     - 6.4
   * - 124
     - 149.4
     - 142.6
     - 0.669
     - 6.61
   * - 175
     - 210.6
     - 201
     - 0.691
     - 6.92
   * - 247
     - 296.6
     - 283.4
     - 0.718
     - 7.35
   * - 348
     - 417.3
     - 399.6
     - 0.746
     - 7.95
   * - 490
     - 584.1
     - 563.4
     - 0.773
     - 8.79
   * - 691
     - 810.2
     - 794.3
     - 0.796
     - 9.98
   * - 974
     - 1104
     - 1120
     - 0.812
     - 11.6
   * - 1373.89
     - 1462
     - 1579
     - 0.82
     - 14
   * - 1936.96
     - 1859
     - 2226
     - 0.82
     - 17.3
   * - 2730.81
     - 2253
     - 3138
     - 0.815
     - 21.9
   * - 3850
     - 2599
     - 4424
     - 0.807
     - 28.4

.. end of generated tuning sg13g2
