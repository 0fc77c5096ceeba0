Output noise and dynamic range
==============================

The Tau Cell low-pass is a class-A current-mode filter, so its noise is the shot noise of the currents in its loops
and mirrors, carried to IOUT by the gain of each device. At the 1 MHz setting, with the input DC of 0.5 uA, every
device that matters runs between 0.5 and 2 uA, and the output noise over the passband is a few nA rms against an
output signal of some hundred nA rms at 1 % THD.

Running the benches
-------------------

Two characterisation decks sit beside the sign-off benches in ``designs/tau_lpf/characterise``, and the
characterisation configuration of each kit (``sky130.toml``, ``sg13g2.toml``), which includes its sign-off
configuration, adds them. ``make characterise`` runs both. To run one bench alone, from the project's root::

   signoff sim designs/tau_lpf/characterise/sky130.toml noise --corner tt --samples 0 -j 1 --out build/characterise/noise_sky130
   signoff sim designs/tau_lpf/characterise/sky130.toml thd_sweep --corner tt --samples 0 -j 1 --out build/characterise/thd_sky130
   python3 tools/noise.py range build/characterise/noise_sky130/spec/noise/tt build/characterise/thd_sky130/spec/thd_sweep/tt

``noise.sp`` runs an ngspice ``.noise`` analysis from 10 Hz to 100 MHz with IIN as the input source. ngspice reads
the noise at a node voltage, so a 1 ohm CCVS turns the current in ``Vout`` into a voltage, and ``set sqrnoise`` makes
every density a power density. The deck writes these files into the run's folder:

=====================  =======================================================
file                   contents
=====================  =======================================================
``noise.txt``          output noise density in A²/Hz, 50 points a decade
``noise_ac.txt``       gain in dB, for the cutoff of the same run
``noise_op.txt``       operating point, with the drain current of every device
``noise_devices.txt``  share of every noise source of every device at 100 kHz
=====================  =======================================================

``thd_sweep.sp`` is the THD bench at 100 kHz with its signal amplitude stepped over 12 values, from 2 to 98 % of
the input DC. Each step is written to ``thd_sweep_N.txt``, and its amplitude to ``thd_sweep_amplitudes.txt``.

``tools/noise.py`` reads both runs. The output noise is integrated from 10 Hz to the cutoff of ``noise_ac.txt`` by
the trapezoid rule in linear frequency between the points of the log grid. The THD of each step is that of the
``thd`` bench (harmonics 2 to 9 over the last five periods). The amplitude at 1 % THD is interpolated between the
two steps around -40 dB, linearly in log amplitude against dB. The dynamic range is the rms of the output
fundamental at that amplitude over the integrated output noise.

Results
-------

These figures are from the extracted filter at tt and 27 °C, with one ngspice thread for each run.

=====================================  ===========  ===========
figure                                 SKY130       SG13G2
=====================================  ===========  ===========
cutoff                                 1.003 MHz    1.001 MHz
output noise rms, 10 Hz to the cutoff  2.80 nA      2.48 nA
output noise density at 100 kHz        3.11 pA/√Hz  2.55 pA/√Hz
THD at 11.5 % of the input DC          -50.7 dB     -47.8 dB
input amplitude at 1 % THD             182.8 nA     135.0 nA
output signal rms at 1 % THD           143.8 nA     104.3 nA
dynamic range at 1 % THD               34.2 dB      32.5 dB
run time, noise                        5 s          7 s
run time, thd_sweep                    2 min 26 s   9 min 25 s
=====================================  ===========  ===========

The THD at 11.5 % is the step that repeats the ``thd`` bench, and it reads as that bench does on both kits.

Shot noise at 100 kHz
---------------------

A hand calculation checks the simulated density at 100 kHz, a decade below the cutoff, where the gain of the filter is
within 0.02 dB of its value at 1 kHz and channel noise is most of the output noise. The figures below are from the
schematic at tt on SKY130, because the extracted netlist renumbers the devices. They were written by a
configuration that held the noise bench alone, which now stands in ``sky130.toml``::

   signoff sim designs/tau_lpf/characterise/noise_sky130.toml noise --corner tt --schematic --samples 0 -j 1 --out build/characterise/noise_probe

In weak inversion each loop follows I4 = I1 · I3 / I2 well below its poles. The circuit fixes the currents of three
of the devices: I1 is the input, I3 is the I0 source into B, and I2 is the sink at X less I3. A noise current in
parallel with one of them therefore moves the gate voltage rather than the current, and the output of the cell moves
by the same fraction of I4 as the noise is of the device's current. The gain of each source of noise to IOUT follows:

* M1 and M4 of a cell: I4 / I1 of each cell on the way, 1 for M4 of cell 2.
* M2, or the sink at X: I4 / I2. M3: I4 / I3.
* The I0 source into B changes I3 and I2 by opposite amounts: I4 (1 / I3 + 1 / I2).
* The diode and the sink at PB move both I0 sources at once, so their gain is the sum of the two sources' gains.
* Cell 1 reaches IOUT through the interstage mirror (MD, MO, 1:1) and cell 2, which adds a factor of I4 / I1 of
  cell 2. MD and MO carry that factor alone.

The output density is then the sum of 2 q I_D g² over these devices, with each I_D the sum over its units in
``noise_op.txt``. With ideal currents (0.5 uA in and out of each cell, I0 = 1 uA) the gains are 1, 0.5 and 2, and
the sum is 2 q · 15 uA. The densities in the table are at IOUT, in units of 1e-25 A²/Hz.

=========  ========  =====  =================  ==================  ==================
device     I_D (nA)  gain   2qI_D g², formula  channel, simulated  flicker, simulated
=========  ========  =====  =================  ==================  ==================
cell 1 M1  500.0     1.145  2.10               3.13                3.99
cell 1 M2  946.7     0.605  1.11               1.59                1.59
cell 1 M3  1003.8    0.570  1.05               1.50                1.58
cell 1 M4  535.3     1.070  1.96               3.01                4.06
MD         535.3     1.070  1.96               0.90                0.08
MO         536.3     1.070  1.97               0.90                0.08
cell 2 M1  536.3     1.070  1.97               3.01                4.07
cell 2 M2  947.3     0.606  1.11               1.62                1.62
cell 2 M3  1003.8    0.571  1.05               1.54                1.61
cell 2 M4  573.6     1.000  1.84               2.89                4.14
sink X1    1950.5    0.605  2.29               3.83                0.33
sink X2    1951.0    0.606  2.29               3.92                0.34
source B1  1003.8    1.175  4.44               2.04                0.03
source B2  1003.8    1.177  4.46               2.08                0.03
sink PB    1004.4    2.352  17.81              30.43               2.71
diode PB   1004.4    2.352  17.81              8.06                0.13
sum                         65.20              70.44               26.39
=========  ========  =====  =================  ==================  ==================

The rest of the filter adds 0.2 in all. It holds the IBIAS diode, whose noise moves I2 and I3 together and largely
cancels, the cascodes, the regulator and the load.

The simulated density at 100 kHz is 9.706e-24 A²/Hz, 1.49 times the hand figure of 6.520e-24 A²/Hz, so the check
misses its 25 % tolerance. ``tests/test_noise.py`` keeps it as an expected failure, with the density and the
currents of this run in ``tests/cases/noise``. Two effects are at work:

* Flicker noise is still 27 % of the total at 100 kHz, mostly from the loop devices, whose flicker falls more slowly
  than 1/f. At 200 kHz the flicker of M1 and M4 is still 0.7 to 0.8 times their channel noise.
* The kit's models use BSIM4's holistic channel noise (tnoimod = 1), which does not reduce to 2qI in weak inversion.
  Against the hand terms, the simulated channel noise reads 1.4 to 1.7 times on every NMOS group and 0.45 to 0.47
  times on every PMOS group. A lone nfet_01v8 of 2/1 um, driven at its gate between 22 and 240 nA, reads 1.7 to 1.9
  times 2qI in the same way (a probe deck that is not kept in the repository).

The channel noise alone sums to 7.04e-24 A²/Hz, within 8 % of the hand figure, but only because the NMOS excess and
the PMOS shortfall happen to offset. Note that the calculated gains are 2 to 7 % above those of a small-signal run with a
test current across each group (a probe deck that is not kept in the repository), which accounts for a few percent of each ratio above.
