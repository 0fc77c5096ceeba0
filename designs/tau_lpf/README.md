# Tau Cell low-pass

`tau_lpf` is a second-order log-domain low-pass made of two first-order Tau Cells in cascade. Each cell is the translinear loop M1 to M4 with a MIM capacitor from X to R. For an ideal exponential device the pole is I0 / (C · UT) (Symbolic Analysis of the Tau Cell Log-Domain Filter using Affine MOSFET Models, section II.D). A cascoded PMOS mirror carries the output of cell 1 into cell 2. Every voltage is made on chip: R is held by a flipped voltage follower biased from IREF, and every cascode gate is a node of its own cell.

In the kits' devices the pole of a cell is gms / C_X. Here gms = gm + gmbs + gds of M2 seen at its source X, because M2's bulk is VSS and not X, and C_X is the MIM array plus the device and junction capacitance at X. Both are measured at X1 by the study deck `study/pole.sp` (below), so the pole is about 1.6 times slower than I0 / (C · UT) on both kits, and the I0 settings are trimmed on the benches rather than taken from the formula.

| at the 1 MHz setting, tt | SKY130 | SG13G2 |
|---|---|---|
| gms against I0 / UT | 0.70 | 0.88 |
| C_X against the four MIM units | 1.14 | 1.34 |
| pole of cell 1, measured | 1.56 MHz | 1.52 MHz |
| gms / (2π C_X) | 1.60 MHz (+2.2 %) | 1.63 MHz (+7.2 %) |
| I0 / (2π C UT) with the MIM alone | 2.59 MHz | 2.48 MHz |

On SKY130 gms / C_X gives the measured pole within 3.4 % at every corner. On SG13G2 it reads 4 to 25 % high (fast_hot worst), because node A has a pole of its own near 5 MHz from the gate capacitance of the 200/0.45 um thick-oxide M2 and the cascodes. The pole of v(X1) then falls below gms / C_X, most where gms is largest.

The filter is described once, as a block of the library's primitives, in `cells.py`, with one table of sizes for each kit. `make` writes its netlists to `build/sky130/spice/tau_lpf.spice` and `build/sg13g2/spice/tau_lpf.spice`, and its layouts to `build/sky130/gds/tau_lpf.gds` and `build/sg13g2/gds/tau_lpf.gds`. Every MOS line carries its drain and source area and perimeter (ad, as, pd, ps) from the geometry that the tiler draws, so the schematic has the junction capacitance and leakage that extraction finds. On both kits the whole filter is laid out and `signoff` judges every row on its extracted netlist (Layout, below).

## Pins

| pin | direction | function |
|---|---|---|
| VDD | supply | 1.8 V ±10 % on SKY130, 1.2 V ±10 % on SG13G2 |
| VSS | supply | ground and substrate |
| IIN | input | input current, DC plus signal, sourced into the pin (node A of cell 1) |
| IOUT | output | output current, sunk from the load. The benches use the diode of a next stage's mirror (four interstage units of the kit's PMOS) on a supply of its own |
| IBIAS | input | tuning current I0, sourced into the pin, PTAT |
| IREF | input | fixed 1 uA reference for the regulator at R, sourced into the pin |

## Schematic

In each cell M1 (diode at A) and M2 share gate A, M3 (diode at B) and M4 share gate B, M2 and M3 meet at X, and the capacitor runs from X to R. The sink takes 2·I0 from X and a PMOS source gives I0 into B. The drains are cascoded in pairs so that each device sees the drain voltage of its partner: MC1 (a diode from A) over M1 and MC4 over M4 share gate A, and MC3 (a diode from B) over M3 and MC2 over M2 share gate B. MC4 of cell 1 feeds the interstage diode (gate O1), whose low-voltage cascode mirror drives A of cell 2. MC4 of cell 2 is IOUT.

| instance | cell | what it holds |
|---|---|---|
| `cell1`, `cell2` | `tau_cell` (block) | `loop` (`tau_quad`, M1 to M4) and `cascode` (`tau_cascode`, MC1 to MC4) |
| `caps` | `tau_caps` | C1 and C2, four MIM units each in common centroid (ABBA over BAAB), with a ring of 16 dummy units on R |
| `sinks` | `nmirror` 1:2:2:1 | the diode at IBIAS, 2·I0 into X1 and X2, and I0 into the PMOS diode PB |
| `i0_sources` | `i0_sources` (block, SKY130) | `sources` (`pmirror` 1:1:1: the diode at PB, I0 into B1 and B2) over `diode` (`leak_diode`: an n+ junction diode from PB to VSS, which leaks out of PB at 125 °C about as much as the loops' junctions leak out of X and D3). On SG13G2 `sources` stands alone |
| `interstage` | `interstage` (block, SKY130) | `stage_cascode` (the cascodes MCD, a diode at O1, and MCO) over `stage` (the pair MD, MO), with P1 and P2 inside the block. On SG13G2 `stage` stands alone and holds the plain pair |
| `regulator` | `regulator` (block) | IREF mirror, follower gate diode MG, follower MF and shunt MS that hold R |

On SG13G2 the same block is built from other devices. The loop, the sinks, the I0 sources and the shunt of the regulator are thick-oxide devices (sg13_hv_nmos, sg13_hv_pmos), the cascodes MC1 to MC4 stay thin-oxide (sg13_lv_nmos), and the interstage mirror has no cascode, so MD is a plain diode at O1 and MO drives A of cell 2. The reasons are given under the SG13G2 sizes below.

## Sizes

The tables below are written from `cells.py` by `sizes.py --write`, and a test holds them to it. W/L is the total of a device, the unit is one slot, and a slot holds the unit's fingers. Every ratio unit of a mirror or array takes one slot in each of its two rows.

### SKY130

<!-- sky130 sizes, written by designs/tau_lpf/sizes.py --write from cells.py -->
| cell | devices | model | W/L (um) | unit W/L (um) | slots |
|---|---|---|---|---|---|
| `tau_quad` | M1, M4 | nfet_01v8 | 8/1 | 2/1 | 4 |
| `tau_quad` | M2, M3 | nfet_01v8 | 20/1 | 2/1 | 10 |
| `tau_quad` | dummies | nfet_01v8 |  | 2/1 | 4 |
| `tau_cascode` | MC1, MC4, MC3, MC2 | nfet_01v8_lvt | 20/0.5 | 5/0.5 × 2 fingers | 2 |
| `tau_cascode` | dummies | nfet_01v8_lvt |  | 5/0.5 × 2 fingers | 4 |
| `tau_caps` | C1 | cap_mim_m3_1 | 4 × 15.5 × 15.5 | 15.5 × 15.5 | 4 |
| `tau_caps` | C2 | cap_mim_m3_1 | 4 × 15.5 × 15.5 | 15.5 × 15.5 | 4 |
| `tau_caps` | dummies | cap_mim_m3_1 |  | 15.5 × 15.5 | 16 |
| `nmirror` | M0, M3 | nfet_01v8 | 23/7 | 11.5/7 | 2 |
| `nmirror` | M1, M2 | nfet_01v8 | 46/7 | 11.5/7 | 4 |
| `nmirror` | dummies | nfet_01v8 |  | 11.5/7 | 4 |
| `pmirror` | M0, M1, M2 | pfet_01v8 | 10/10 | 5/10 | 2 |
| `pmirror` | dummies | pfet_01v8 |  | 5/10 | 4 |
| `leak_diode` | D | diode_pw2nd_05v5 | 1 × 6.5 × 7 | 6.5 × 7 | 1 |
| `stage` | MD, MO | pfet_01v8 | 50/0.5 | 6.25/0.5 × 2 fingers | 4 |
| `stage` | dummies | pfet_01v8 |  | 6.25/0.5 × 2 fingers | 4 |
| `stage_cascode` | MCD, MCO | pfet_01v8_lvt | 50/0.35 | 6.25/0.35 × 2 fingers | 4 |
| `stage_cascode` | dummies | pfet_01v8_lvt |  | 6.25/0.35 × 2 fingers | 4 |
| `refmirror` | M0, M1 | nfet_01v8 | 10/5 | 5/5 | 2 |
| `refmirror` | dummies | nfet_01v8 |  | 5/5 | 4 |
| `refsource` | M0, M1, M2 | pfet_01v8 | 10/5 | 5/5 | 2 |
| `refsource` | dummies | pfet_01v8 |  | 5/5 | 4 |
| `follower_gate` | MG | nfet_01v8 | 1/8 | 0.5/8 | 2 |
| `follower_gate` | dummies | nfet_01v8 |  | 0.5/8 | 4 |
| `follower` | MF | nfet_01v8 | 10/1 | 5/1 | 2 |
| `follower` | dummies | nfet_01v8 |  | 5/1 | 4 |
| `shunt` | MS | nfet_01v8 | 20/0.5 | 5/0.5 × 2 fingers | 2 |
| `shunt` | dummies | nfet_01v8 |  | 5/0.5 × 2 fingers | 4 |

In `nmirror` M0 is the diode at IBIAS, M1 and M2 sink 2·I0 from X1 and X2, and M3 sinks I0 from PB. In `pmirror` M0 is the diode at PB. The cascodes are low-threshold devices, because with nfet_01v8 the diode M1 keeps too little VDS under a cascode gated by A and the gain change stayed near 3 dB. The attempts are recorded in `study/README.md`.

`leak_diode` is one sky130_fd_pr__diode_pw2nd_05v5, an n+ diffusion of 6.5 by 7.0 um in the substrate under the kit's diode marker, with its cathode on PB and its anode on VSS through the ring. At 125 °C the junctions of each loop and its cascodes leak about 0.5 nA out of X and as much out of D3 against a lowest I0 of 4 nA there, which moved the gain at the lowest setting 4.4 dB below the 1 MHz setting's, so the tune bench printed no cutoff at slow_hot and fast_hot. A leak out of PB makes the PMOS diode there carry it as well, which raises the I0 sources into B1 and B2 by as much. The diode leaks 0.73 nA at 125 °C, 0.40 times the loops' 1.83 nA. 56 % of that comes through its perimeter, whose current rises faster with temperature than its area's, and the mix follows the loops' junctions within 2.5 % from 85 to 125 °C (`study/leak_tracking_sky130.md`). Below 60 °C its leakage is negligible. The attempts are in `study/README.md`.

### SG13G2

<!-- sg13g2 sizes, written by designs/tau_lpf/sizes.py --write from cells.py -->
| cell | devices | model | W/L (um) | unit W/L (um) | slots |
|---|---|---|---|---|---|
| `tau_quad` | M1, M4 | sg13_hv_nmos | 80/0.45 | 10/0.45 × 2 fingers | 4 |
| `tau_quad` | M2, M3 | sg13_hv_nmos | 200/0.45 | 10/0.45 × 2 fingers | 10 |
| `tau_quad` | dummies | sg13_hv_nmos |  | 10/0.45 × 2 fingers | 4 |
| `tau_cascode` | MC1, MC4, MC3, MC2 | sg13_lv_nmos | 80/0.5 | 10/0.5 × 4 fingers | 2 |
| `tau_cascode` | dummies | sg13_lv_nmos |  | 10/0.5 × 4 fingers | 4 |
| `tau_caps` | C1 | cap_cmim | 4 × 16.5 × 16.5 | 16.5 × 16.5 | 4 |
| `tau_caps` | C2 | cap_cmim | 4 × 16.5 × 16.5 | 16.5 × 16.5 | 4 |
| `tau_caps` | dummies | cap_cmim |  | 16.5 × 16.5 | 16 |
| `nmirror` | M0, M3 | sg13_hv_nmos | 20/4 | 5/4 × 2 fingers | 2 |
| `nmirror` | M1, M2 | sg13_hv_nmos | 40/4 | 5/4 × 2 fingers | 4 |
| `nmirror` | dummies | sg13_hv_nmos |  | 5/4 × 2 fingers | 4 |
| `pmirror` | M0, M1, M2 | sg13_hv_pmos | 40/1 | 5/1 × 4 fingers | 2 |
| `pmirror` | dummies | sg13_hv_pmos |  | 5/1 × 4 fingers | 4 |
| `stage` | MD, MO | sg13_lv_pmos | 50/1 | 6.25/1 × 2 fingers | 4 |
| `stage` | dummies | sg13_lv_pmos |  | 6.25/1 × 2 fingers | 4 |
| `refmirror` | M0, M1 | sg13_lv_nmos | 10/5 | 5/5 | 2 |
| `refmirror` | dummies | sg13_lv_nmos |  | 5/5 | 4 |
| `refsource` | M0, M1, M2 | sg13_lv_pmos | 10/5 | 5/5 | 2 |
| `refsource` | dummies | sg13_lv_pmos |  | 5/5 | 4 |
| `follower_gate` | MG | sg13_lv_nmos | 1/8 | 0.5/8 | 2 |
| `follower_gate` | dummies | sg13_lv_nmos |  | 0.5/8 | 4 |
| `follower` | MF | sg13_lv_nmos | 10/1 | 5/1 | 2 |
| `follower` | dummies | sg13_lv_nmos |  | 5/1 | 4 |
| `shunt` | MS | sg13_hv_nmos | 160/0.5 | 10/0.5 × 8 fingers | 2 |
| `shunt` | dummies | sg13_hv_nmos |  | 10/0.5 × 8 fingers | 4 |

sg13_lv_nmos has a low threshold. It conducts 111 nA per square at zero gate voltage at ff and 125 °C, and sg13_hv_nmos 52 pA (`study/offstate_sg13g2.md`), against the lowest I0 of 5.3 nA at 125 °C. A thin-oxide loop, sink or shunt therefore cannot carry the lowest setting at the hot corners, and a thin-oxide diode at low current keeps too little VDS under a cascode gated by its own node. The thick-oxide loop devices have the larger VGS that the thin-oxide cascodes need: M3 keeps 167 mV or more of VDS at the lowest I0 (margin table below). A cascoded interstage output did not fit between A of cell 2 and the 1.08 V supply, so the mirror is plain. SG13G2 needs no leakage compensation at PB, because its lowest setting is 4 nA at 27 °C and its gain at that setting stays within 2.6 dB of the 1 MHz setting's at fast_hot. The attempts and their figures at every corner are recorded in `study/README.md`.

## Settings

`benches/sky130.sp` and `benches/sg13g2.sp` state the settings of each kit once, and each configuration includes its kit's file in every bench (`[spice] include`), so the benches themselves are the same on both kits. I0 values are at 27 °C, and each bench scales them with absolute temperature.

| setting | SKY130 | SG13G2 |
|---|---|---|
| I0 for 1 MHz (`i0_1mhz`) | 1000 nA | 871 nA |
| lowest I0 (`i0_low`) | 3 nA | 4 nA |
| highest I0 (`i0_high`) | 3.4 uA | 3.85 uA |
| IREF (`iref`) | 1 uA | 1 uA |
| input DC of the cutoff and THD benches (`iin_dc`) | 0.5 uA | 0.5 uA |
| IOUT load, the diode of a next stage's mirror (`out_load`) | pfet_01v8 50/0.5 um | sg13_lv_pmos 50/1 um |
| interstage cascoded (`stage_cascoded`) | 1 | 0 |

The 1 MHz setting was trimmed at tt on each kit with the junctions in the netlist and the diode load on IOUT. Both moved the cutoff at tt, on SKY130 from 0.997 to 0.962 MHz at 787 nA and on SG13G2 from 0.999 to 1.012 MHz at 822 nA, so the settings became 823 nA (1.0004 MHz) and 811 nA (1.0001 MHz) on the schematic.

On SKY130 the settings were set again on the extracted filter. The wiring of the layout took the cutoff at 823 nA from 0.999 to 0.829 MHz at tt (commit 2f669da). Each group of wiring capacitors was taken out of the extracted netlist in turn, and the ac bench at tt gave back 0.074 MHz with the capacitors at B1 and B2 removed, 0.048 MHz at X1 and X2, 0.024 MHz at the loop drains D1 to D4, 0.012 MHz at R and 0.011 MHz at IIN, A2 and O1. These are the poles of the loop, which follow I0, so a higher I0 buys the cutoff back at every setting, and the highest setting rose in proportion, from 2.6 to 3.4 uA. At 3.0 and 3.2 uA it gave only 1.94 and 2.02 MHz at slow_cold. Those figures are from ngspice runs of the decks that `signoff run` wrote for the extracted filter, with the settings changed. Wider spacing of the channel tracks in every primitive (three times m1.2) gave only 0.012 MHz back at tt for 920 um² of area, so the tracks stay at the least space.

The higher top setting left the sink of cell 1 only 37 mV over its VDSsat at fast_hot (41 mV at 47 nA and the 1 MHz setting), under the 50 mV of the budget, which is what DR16 warned of. The sink units went from 10/10 to 11.5/7 um, which fits the height of their row, and the sinks now keep 54 and 59 mV there (margin table below). Their drains put less junction on X, so the 1 MHz setting was trimmed once more, to 1000 nA (1.002 MHz on the extracted filter at tt). The schematic at these settings reads 1.195 MHz at tt and 1.405 MHz at fast_hot, out of both cutoff rows, because the settings are those of the layout, whose wiring the schematic lacks.

On SG13G2 the settings were set again on the extracted filter in the same way. The first layout, with 18.25 um capacitor units, took the cutoff at 811 nA from 1.000 to 0.847 MHz at tt and the top setting to 1.90 MHz at slow_hot. 974 nA and 4.3 uA brought both back (1.0004 MHz at tt, 2.059 MHz at slow_hot), but the supply row, which is taken at the highest setting, then read 52.1 uA at fast_hot against its 50 uA. The capacitor units went to 16.5 um, so that the same cutoffs need less I0, and the bias units to 5 um fingers of the same W and L, which made the filter fit its area row (Layout, below). With 871 nA the cutoff at tt is 1.0009 MHz, and with 3.85 uA the top setting gives 2.035 MHz at slow_hot while the supply is 48.5 uA at fast_hot (run of commit d0edb0e). Both rows are met with little room, 1.7 % and 2.9 %. Those trims are `signoff sim` runs of the ac, tune and op benches on the extracted filter.

On SG13G2 the lowest setting is 4 nA. At 3 nA the gain at 10 Hz at fast_hot moved 3.2 dB from the 1 MHz setting's, so the tune bench printed no cutoff there, while at 4 nA the cutoff reads at most 5.25 kHz at every corner. On SKY130 the lowest setting stays at 3 nA with the leakage diode at PB. Without it the junctions moved the gain at that setting 4.4 dB at slow_hot and fast_hot. With it the gain of the lowest setting stays 0.28 to 0.60 dB over the 1 MHz setting's at every corner, on the extracted filter as on the schematic, because Magic writes the diode with its drawn area and perimeter.

The diode took the place of a leakage replica, 16 loop units with drain and source on PB and the gate on VSS, which tracks the loops exactly on the schematic. Magic's "c" netlist puts the whole n-diffusion of the replica's PB on the source of one finger and keeps every drain's own area as well, so the extracted replica leaked 1.88 times its drawn figure at 125 °C and the lowest setting's gain stood 6.64 dB (slow_hot) and 6.75 dB (fast_hot) over the 1 MHz setting's (run of commit 4c383d4), where the tune bench withholds its cutoff.

Every bench drives IOUT into `out_load`, four units of the interstage PMOS as a diode, the input that a next stage's mirror would present. The load has a supply of its own (`Vload`), so the supply row counts only the filter's VDD with IBIAS and IREF. The margin bench sweeps replicas of each unit from `benches/replicas_sky130.sp` and `benches/replicas_sg13g2.sp`, which `benches/margin_deck.py` writes from the unit subcircuits of the netlist, so that the bench runs on the flat extracted netlist too. It sweeps the interstage cascode's replica only where `stage_cascoded` is 1.

## Benches

| bench | prints | rows |
|---|---|---|
| `ac` | `fc_hz`, `gain_10hz_db` | fc_corners, fc_typical, fc_sigma |
| `tune` | `fc_min_hz`, `fc_max_hz`, withheld where the gain at 10 Hz is more than 3 dB from the 1 MHz setting's | tune_low, tune_high |
| `dcin` | `gain_change_db`, `fc_change_pct` over nine inputs from 47 nA to 6.4 uA | gain_dcin, fc_dcin (stretch) |
| `op` | `idd_ua`, the VDD current with IBIAS and IREF, and `idd_with_output_ua`, the same with the output current that the load draws, at 6.4 uA input and the highest I0 | supply (`idd_ua`) |
| `thd` | `thd_db`, harmonics 2 to 9 over the last five periods of 100 kHz at 11.5 % | thd (stretch) |
| `margin` | every headroom margin below | the project's stretch rows headroom_* |

Every cutoff is taken against the gain at 10 Hz by `tools/bench_post.py`. The margin bench takes VDSsat by a droop criterion: a replica of the device's unit, at the device's VGS and source voltage, is swept in VDS, and VDSsat is the VDS at which its current falls 5 % below its saturation line (the line through its currents at 0.4 V and 0.6 V). The model's `vdsat` is not used, because it reads low in moderate inversion.

The command bench `study/symbolic_bench.py` (`symbolic`, cell `tau_cell`) is the symbolic study of one Tau Cell against `.ac`, run by `make symbolic` and described in `doc/symbolic_study.rst`. Its pole reads within 1.1 % of `.ac` and its DC gain within 0.0004 dB on both kits.

The study deck `study/pole.sp` is a bench of both configurations that no row reads, so `signoff run` skips it. `signoff sim signoff/tau_lpf_sky130.toml pole --corner tt --schematic` runs it. It takes the pole of cell 1 as the −3 dB point of v(X1) against the input, then injects a current into X1 with A and R held at AC to read gms (the conductance at 10 Hz) and C_X (the susceptance at the pole), and drives four MIM units alone for their capacitance. `tools/bench_post.py pole` prints the figures of the table at the top, and a test holds it to a hand-solved RC circuit run through the same control lines.

## Results

The rows below are judged by `signoff run`. The filter's behaviour across settings, input DC and mismatch samples, its noise and distortion, and how to set I0 for another cutoff are in the datasheet, `doc/tau_lpf_datasheet.rst`, written by `make characterise`.

Worst figure of each row over the five corners. The SKY130 column is from `signoff run signoff/tau_lpf_sky130.toml` at commit c555b8b, on the extracted filter, which ends SIGNOFF PASS. The SG13G2 columns are from `signoff run signoff/tau_lpf_sg13g2.toml` at commit d0edb0e, on the extracted filter, which ends SIGNOFF PASS, and beside it from `signoff sim` of the same benches on the schematic at the same settings. The supply with the output current is the op bench's datasheet line on the same netlists. fc_sigma is the 30-sample mismatch run at tt.

| row | limit | SKY130 worst, extracted | corner | SG13G2 worst, extracted | corner | SG13G2 schematic, same settings |
|---|---|---|---|---|---|---|
| fc_corners | 0.7 to 1.4 MHz | 0.840 MHz (greatest 1.158 MHz) | slow_cold (fast_hot) | 0.931 MHz (greatest 1.040 MHz) | slow_hot (fast_cold) | 1.108 to 1.262 MHz |
| fc_typical | 0.95 to 1.05 MHz | 1.003 MHz | tt | 1.001 MHz | tt | 1.203 MHz, out of the row |
| fc_sigma | at most 10 % | 0.86 % | tt | 2.20 % | tt | 2.21 % |
| tune_low | at most 10 kHz | 4.91 kHz | fast_hot | 4.97 kHz | fast_cold | 5.97 kHz |
| tune_high | at least 2 MHz | 2.19 MHz | slow_cold | 2.035 MHz | slow_hot | 2.29 MHz |
| gain_dcin | at most 3 dB | 1.78 dB | fast_cold | 2.17 dB | slow_hot | 2.17 dB |
| supply | at most 50 uA | 43.7 uA | fast_hot | 48.5 uA | fast_hot | 48.5 uA |
| supply with the output current (datasheet) | | 50.2 uA | fast_hot | 55.2 uA | fast_hot | 55.2 uA |
| area | at most 20,000 um² | 17,623 um² | | 18,164 um² | | |
| thd (stretch) | at most −40 dB | −48.9 dB | fast_hot | −44.1 dB | fast_hot | −46.0 dB |
| fc_dcin (stretch) | at most 10 % | 239 %, missed | fast_hot | 505 %, missed | slow_hot | 520 %, missed |

The supply rose by 6 uA at the hot corners with the top setting (3.4 uA in place of 2.6 uA), and with the output current it now reaches 50.2 uA at fast_hot. That line is for the datasheet; the row counts the filter's VDD with IBIAS and IREF. On SG13G2 the supply row is the tightest, 48.5 uA at fast_hot at the 3.85 uA top setting, and the supply does not depend on the wiring, so the schematic reads the same. The schematic's cutoffs read about 20 % high at the layout's settings, which is the share of the extracted wiring at X, B and the loop drains.

### SKY130 at each corner

Extracted figures from the run of commit c555b8b, and beside them the schematic at the same settings, from `signoff sim signoff/tau_lpf_sky130.toml ac tune dcin op thd --schematic --samples 0` at that commit (the mismatch run with `--samples 30` at tt). The settings are trimmed for the layout, so the schematic's cutoffs stand about 19 % higher.

| figure | netlist | tt | slow_hot | fast_cold | slow_cold | fast_hot |
|---|---|---|---|---|---|---|
| fc_corners (MHz) | extracted | 1.003 | 0.985 | 0.975 | 0.840 | 1.158 |
| | schematic | 1.195 | 1.150 | 1.178 | 0.984 | 1.405 |
| gain_dcin (dB) | extracted | 1.25 | 0.95 | 1.78 | 1.01 | 1.08 |
| | schematic | 1.25 | 0.95 | 1.78 | 1.01 | 1.08 |
| fc_dcin (%) | extracted | 132.4 | 176.6 | 112.3 | 106.2 | 238.9 |
| | schematic | 103.6 | 135.6 | 88.3 | 78.7 | 189.6 |
| tune_low (kHz) | extracted | 3.97 | 4.04 | 4.08 | 3.56 | 4.91 |
| | schematic | 4.71 | 4.71 | 4.94 | 4.16 | 5.97 |
| gain of the lowest setting over the 1 MHz setting's at 10 Hz (dB) | extracted | +0.60 | +0.28 | +0.50 | +0.34 | +0.35 |
| tune_high (MHz) | extracted | 2.44 | 2.36 | 2.46 | 2.19 | 2.53 |
| | schematic | 2.96 | 2.84 | 2.98 | 2.62 | 3.10 |
| supply (uA) | extracted | 37.2 | 43.6 | 33.0 | 32.1 | 43.7 |
| | schematic | 37.2 | 43.6 | 33.0 | 32.1 | 43.7 |
| supply with the output current (uA) | extracted | 43.8 | 50.0 | 40.1 | 38.3 | 50.2 |
| thd (dB) | extracted | −50.7 | −49.3 | −51.4 | −51.0 | −48.9 |
| | schematic | −54.5 | −53.4 | −54.7 | −54.9 | −53.0 |

fc_sigma over 30 samples at tt is 0.86 % on the extracted filter and 1.13 % on the schematic. The cutoff spread over the input DC misses its stretch row at every corner (106 % at slow_cold to 239 % at fast_hot). At 47 nA the input node A of each cell and the interstage gate O1 carry the gate capacitance of the cascodes and of the 50/0.5 pair, and their wiring, and their poles fall near the filter's. The binding rows are taken at 0.5 uA or at 10 Hz and do not see it.

### parasitics = "rc"

The filter is signed off with Magic's capacitance alone ("c"), because one run with `parasitics = "rc"` on `tau_lpf` (24,760 resistors in the netlist) was stopped after 37 minutes on the machine's two cores with the margin bench still running, against the whole CI's 45 minutes. That run was a copy of the configuration at commit 1ec0b3d (the sinks still 10/10 um and `i0_1mhz` 1020 nA) under `--only pex,spec`. Its benches that finished gave, from tt to fast_hot:

| figure with "rc" | tt | slow_hot | fast_cold | slow_cold | fast_hot |
|---|---|---|---|---|---|
| fc_corners (MHz) | 0.996 | 0.979 | 0.966 | 0.839 | 1.136 |
| tune_low (kHz) | 3.89 | 4.25 | 3.98 | 3.50 | 5.15 |
| tune_high (MHz) | 2.31 | 2.25 | 2.30 | 2.10 | 2.38 |
| gain_dcin (dB) | 1.11 | 0.85 | 1.57 | 0.91 | 0.94 |
| supply (uA) | 37.2 | 43.6 | 33.0 | 32.1 | 43.7 |
| thd (dB) | −50.7 | −49.4 | −51.4 | −51.1 | −48.9 |

fc_sigma over 30 samples at tt was 1.03 %. At tt the cutoff read 0.996 MHz against 0.998 MHz with "c" at the same settings, so the wiring's resistance moves it by 0.2 %. That run still had the leakage replica at PB. Magic's netlist with resistance gives each replica finger its own junction there, and the tune bench then printed the lowest setting's cutoff at slow_hot and fast_hot too. The row `tau_lpf:pex:rc` in `signoff/pending` records that the filter is not signed off with "rc".

Headroom margins in mV from the extracted run's `margin` bench. The budget lines keep 100 mV over the VDSsat sum, so a positive figure meets them. The sink lines are VX less the sink's VDSsat, against 50 mV. The margin bench on the schematic at the same commit gives every figure of the table within 0.01 mV, because the bench is a DC one and Magic writes the same junction totals as the schematic.

| margin | tt | slow_hot | fast_cold | slow_cold | fast_hot |
|---|---|---|---|---|---|
| under the interstage diode: VDD − 0.1 V − VSG(MD) − VR − VDSsat(M4) − VDSsat(MC4), cell 1, 6.4 uA | 297 | 195 | 422 | 7 | 267 |
| over A of cell 2: VDD − 0.1 V − VA2 − VSDsat(MO) − VSDsat(MCO), 6.4 uA | 523 | 266 | 757 | 325 | 343 |
| over B of cell 1: VDD − 0.1 V − VB1 − VSDsat(I0 source), 6.4 uA | 613 | 347 | 853 | 426 | 428 |
| sink of cell 1 at 47 nA, 1 MHz setting | 74 | 86 | 59 | 83 | 54 |
| sink of cell 1 at 0.5 uA, highest I0 | 82 | 91 | 69 | 94 | 59 |
| M4 of cell 1, VDS − VDSsat, 6.4 uA | 15 | 6 | 24 | 13 | 17 |
| MC4 of cell 1, 6.4 uA | 382 | 289 | 498 | 94 | 350 |
| MC4 of cell 2 under the diode load, 6.4 uA | 382 | 291 | 496 | 98 | 350 |
| MCO, 6.4 uA | 158 | 10 | 295 | 45 | −52 |
| M2 of cell 1 at the lowest, 1 MHz and highest I0 | 22, 19, 12 | 14, 6, −5 | 27, 28, 26 | 13, 14, 11 | 25, 17, 6 |
| VDS of M3 at the lowest I0 | 102 | 103 | 100 | 90 | 113 |
| VR at the lowest and highest input DC | 226, 227 | 291, 293 | 179, 180 | 205, 206 | 258, 260 |
| VR at the lowest, 1 MHz and highest I0 | 227, 227, 227 | 292, 292, 292 | 180, 180, 180 | 206, 206, 206 | 259, 259, 259 |

M1 to M4 sit at about 0.1 V of VDS, close to their droop VDSsat, which is the price of cascodes that fit under the interstage diode. That does not tilt the gain, because each of them shares its drain voltage with its partner. The interstage output cascode MCO leaves saturation at fast_hot and 6.4 uA (−52 mV), where the low-threshold MCD sets MO's drain too low. The gain change there is still 1.1 dB. M2 at the highest I0 at slow_hot is 5 mV short of its droop VDSsat now that the top setting is 3.4 uA, and M3 shares that VDS.

### SG13G2 at each corner

From the SG13G2 run of commit d0edb0e, on the extracted filter.

| figure | tt | slow_hot | fast_cold | slow_cold | fast_hot |
|---|---|---|---|---|---|
| fc_corners (MHz) | 1.001 | 0.931 | 1.040 | 0.955 | 1.008 |
| gain_dcin (dB) | 1.06 | 2.17 | 0.99 | 1.53 | 0.69 |
| fc_dcin (%) | 313.8 | 504.8 | 212.4 | 209.6 | 408.6 |
| tune_low (kHz) | 4.80 | 4.59 | 4.97 | 4.55 | 4.81 |
| gain of the lowest setting against the 1 MHz setting (dB) | −0.04 | +0.32 | −0.35 | −0.11 | +2.55 |
| tune_high (MHz) | 2.60 | 2.035 | 3.10 | 2.89 | 2.04 |
| supply (uA) | 40.7 | 47.0 | 36.5 | 34.1 | 48.5 |
| supply with the output current (uA) | 47.4 | 52.8 | 44.0 | 39.9 | 55.2 |
| thd (dB) | −47.8 | −44.8 | −50.3 | −49.4 | −44.1 |

The gain change is worst at slow_hot, where A of cell 2 reaches 0.91 V at 6.4 uA and leaves the interstage output 50 mV over its VSDsat, and where MC4 of cell 2 now sits under the diode load (below). The cutoff spread over the input DC misses its stretch row by more than on SKY130, because the 200/0.45 um thick-oxide M2 and the 80/0.5 um cascodes put more gate capacitance on A.

Headroom margins in mV from the `margin` bench of the SG13G2 run of commit d0edb0e, on the extracted filter, every cascode counted, at the corner's supply (1.08 V at the slow corners and at fast_hot). The interstage has no cascode, so its line counts MO alone.

| margin | tt | slow_hot | fast_cold | slow_cold | fast_hot |
|---|---|---|---|---|---|
| under the interstage diode: VDD − 0.1 V − VSG(MD) − VR − VDSsat(M4) − VDSsat(MC4), cell 1, 6.4 uA | 368 | 144 | 577 | 255 | 234 |
| over A of cell 2: VDD − 0.1 V − VA2 − VSDsat(MO), 6.4 uA | 153 | −50 | 349 | −22 | 89 |
| over B of cell 1: VDD − 0.1 V − VB1 − VSDsat(I0 source), 6.4 uA | 173 | −41 | 383 | 8 | 101 |
| sink of cell 1 at 47 nA, 1 MHz setting | 73 | 88 | 64 | 60 | 76 |
| sink of cell 1 at 0.5 uA, highest I0 | 65 | 78 | 56 | 50 | 75 |
| M4 of cell 1, VDS − VDSsat, 6.4 uA | 298 | 280 | 291 | 319 | 255 |
| MC4 of cell 1, 6.4 uA | 170 | −35 | 386 | 36 | 80 |
| M4 of cell 2, 6.4 uA | 297 | 281 | 290 | 319 | 254 |
| MC4 of cell 2 under the diode load, 6.4 uA | 169 | −32 | 382 | 39 | 78 |
| MO, 6.4 uA | 253 | 50 | 449 | 78 | 189 |
| M2 of cell 1 at the lowest, 1 MHz and highest I0 | 288, 288, 287 | 262, 271, 271 | 288, 286, 284 | 315, 317, 316 | 235, 234, 233 |
| MC2 of cell 1 at the highest I0 | 590 | 376 | 780 | 519 | 411 |
| VDS of M3 at the lowest I0 | 327 | 295 | 309 | 349 | 167 |
| VR at the lowest and highest input DC | 221, 225 | 288, 296 | 177, 180 | 175, 177 | 273, 293 |
| VR at the lowest, 1 MHz and highest I0 | 222, 222, 222 | 290, 290, 290 | 178, 178, 178 | 176, 176, 176 | 284, 283, 283 |

The loop devices are well saturated on SG13G2, because their thick oxide gives them the VGS that the thin-oxide cascodes need. The room is short above them instead. At slow_hot the budget lines over A of cell 2 and over B miss their 100 mV of room by 50 and 41 mV, MC4 of cell 1 is 35 mV under its droop VDSsat at 6.4 uA, and MC4 of cell 2 is 32 mV under it now that IOUT sits on the diode load (129 mV over it under the level of 0.85 VDD before). The gain change there rose from 2.00 to 2.14 dB on the schematic and reads 2.17 dB on the extracted filter, and every binding row is still met. Measured again on the extracted filter, these margins are those of the schematic within a few mV, because they follow DC voltages that the wiring does not move. No mend was tried on the layout. The schematic attempts of `study/README.md` found no interstage that fits under A of cell 2 at 1.08 V with a cascode, so these project stretch rows stay listed in `signoff/pending`. The sink of cell 1 keeps 50 mV at slow_cold at the 3.85 uA top setting, at the edge of its 50 mV. VR follows the follower's VGS and rises from 176 mV at slow_cold to 290 mV at slow_hot, and it stays within 1 mV over the tuning range at each corner.

## Layout

![The filter on SKY130](tau_lpf.png)

The picture is drawn from `build/sky130/gds/tau_lpf.gds` by `tools/render.py` (`make pictures`). The block tiler places three rows from the floorplan in `cells.py`, from the top: the regulator, the interstage and the capacitor array; the two Tau Cells; the sinks and the I0 sources. The array stands at the right of the top row, beside the rows and never over them (DR14, DR15 in `doc/design_review.rst`). The cells face each other, cell 1 mirrored, so their ports meet in the middle of the block, and each cell sees its capacitor, its sink and its source at mirrored places. Nets between the rows run in the channels, met1 trunks with met2 branches. A net that reaches the channels above and below a row passes through its own cell there, on the cell's exit line, so only the six pins have spines. X1 and X2 reach the sinks through the Tau Cells in this way. The channel beside the array carries X1, X2, R and the rails only, and a test holds that no other net runs there.

The floorplan below is written by `floorplan.py --write` from the description, and a test holds it to it. A band is the block's whole width, so a row's area counts the space beside its shorter cells.

<!-- sky130 floorplan, written by designs/tau_lpf/floorplan.py --write from cells.py -->
| band | holds | height (um) | area (um²) | cells (um²) |
|---|---|---|---|---|
| row 1 | `regulator`, `interstage`, `caps` | 42.82 | 7031 | 6442 |
| channel 1 | 8 tracks | 3.96 | 650 | 0 |
| row 2 | `cell1`, `cell2` | 24.92 | 4092 | 3505 |
| channel 2 | 10 tracks | 4.88 | 801 | 0 |
| row 3 | `sinks`, `i0_sources` | 30.74 | 5048 | 3824 |
| block | 164.21 um wide, with 6 spines in a column 4.17 um wide at the left | 107.32 | 17623 | 13770 |

The block is 17,623 um², under the 20,000 um² of the area row and 4 % over the 17,000 um² aimed at. Two steps brought it there from 19,761 um² with the Tau Cell's cascodes over its loop: the cascodes now stand beside the loop in one row (1,752 in place of 1,972 um² a cell), and the interstage pair with its cascodes and the I0 sources with the leakage diode are blocks of their own, each a stack that fills the height of its row. The regulator, at 61.9 by 38.6 um with 1,546 um² of cells, is where most of the remaining space lies.

### SG13G2

![The filter on SG13G2](tau_lpf_sg13g2.png)

The picture is drawn from `build/sg13g2/gds/tau_lpf.gds` in the same way. The array of cap_cmim units (MIM on Metal5, reached from TopMetal1 through TopVia1) stands at the left of the top row and the regulator at its right, the two cells face each other below them, and the sinks, the I0 sources and the interstage mirror fill the bottom row. The array's exits go down to Metal2 through a stack of Via4, Via3 and Via2 at its side lines and in its middle spaces. Nothing else lies under the plates, so no Metal4 or channel runs there. The array stands beside the rows rather than over them, because the block tiler places every cell in a row of its own.

The floorplan came from a search over every way of putting the five other instances into rows above and below the cells, each tiled, which found this one smallest. The sinks and the I0 sources are drawn as 5 um fingers, so that the bottom row is no taller than the interstage. Cells side by side keep TGO.e (0.86 um) apart, and NW.b1 (1.8 um) where both hold an n-well.

<!-- sg13g2 floorplan, written by designs/tau_lpf/floorplan.py --write from cells.py -->
| band | holds | height (um) | area (um²) | cells (um²) |
|---|---|---|---|---|
| row 1 | `caps`, `regulator` | 49.40 | 7801 | 7096 |
| channel 1 | 6 tracks | 3.42 | 540 | 0 |
| row 2 | `cell1`, `cell2` | 36.04 | 5691 | 5472 |
| channel 2 | 12 tracks | 6.42 | 1014 | 0 |
| row 3 | `sinks`, `sources`, `stage` | 19.74 | 3117 | 2505 |
| block | 157.92 um wide, with 6 spines in a column 5.01 um wide at the left | 115.02 | 18164 | 15073 |

The block is 18,164 um², under the 20,000 um² of the area row but 21 % over the 15,000 um² aimed at, which stays listed in `signoff/pending`. Most of the difference is the array (3,683 um²), which a floorplan over the rows would save. The rest lies in the channels (1,554 um²), the spine column and the space beside the shorter cells of each row.

Extracted, X1 and X2 each see 1,685.3 and 1,679.0 fF to R with every other net grounded, 0.38 % apart, against 1,644.1 fF for four units of the kit's typical model (`tests/test_mimarray.py`). Of that, 41.3 fF (X1) and 34.9 fF (X2) are wiring between the nets, from the side lines and the exits, which differ in length at the two sides of the array.

### Wiring

Every capacitor of Magic's netlist at each net, summed with the reader of `tools/budget.py`, from `signoff extract signoff/tau_lpf_sky130.toml tau_lpf` of commit 4c383d4. The loop nets are those of cell 1, and cell 2's are within 0.1 fF of them.

| net | wiring (fF) | what it sets |
|---|---|---|
| X1, X2 | 144.9, 139.9 | adds to the 1963 fF of the MIM units, so the cutoff at a given I0 |
| R | 185.7 | the held node, no pole of the filter |
| B1, B2 | 128.2, 132.4 | the pole at B of each cell, which follows I0 |
| D1 to D4 | 57.3, 57.7, 55.6, 45.4 | the loop drains under the cascodes |
| IIN, A2, O1 | 118.4, 111.2, 98.2 | the poles that follow the input DC (budget below) |
| IOUT | 71.8 | the output, into the load |

X1 carries 5.0 fF more than X2, 0.25 % of its capacitance, mostly because X2's trunk under the array is longer. Its share of the cutoff is within the 0.64 % sigma of mismatch.

The capacitance from X1 to R and from X2 to R is 1982.45 and 1982.49 fF, 19.60 and 19.64 fF of it wiring, from an ngspice AC run of the extracted filter's capacitors with X1 or X2 driven and every other net at ground (`tests/test_mimarray.py`). The test holds the two within 1 % of each other.

### The input poles

The poles at IIN, A2 and O1 are set by the input DC, not by I0, so their capacitance lowers the cutoff at the highest setting (DR16). The study `study/budget.md` first gave each net a budget on the schematic at the first settings, 40, 40 and 20 fF for O1, A2 and IIN, for 2.04 MHz at slow_cold. The first extraction found 98, 111 and 108 fF, most of it inside the drawn cells (66 fF of O1 is in the interstage pair and its cascodes, and 61 fF of IIN in the Tau Cell's loop and cascodes), so that budget could not hold. With the settings raised for the loop's own wiring (Settings, above), the extracted filter reads 2.19 MHz at slow_cold, and 60, 60 and 30 fF more on O1, A2 and IIN leave 2.05 MHz. The budget is therefore the extracted wiring plus that room.

| net | extracted (fF) | budget (fF) |
|---|---|---|
| O1 | 98.2 | 158 |
| A2 | 111.2 | 171 |
| IIN | 118.4 | 148 |

`study/budget.toml` holds the budget, and `tests/test_budget.py` reads it against a fresh extraction of the filter with `tools/budget.py`.

## Cells

`cells.py` describes the cells and `build.py` writes their netlists and layouts. On SKY130 every primitive, the two low-threshold cascode arrays, the capacitor array, the blocks `tau_cell`, `regulator`, `interstage` and `i0_sources`, and the filter `tau_lpf` itself are drawn and held to drc, lvs and pex in `signoff/tau_lpf_sky130.toml`. On SG13G2 every cell, the MIM array, the blocks `tau_cell` and `regulator` and the filter are drawn and held to drc (the kit's KLayout deck), lvs and pex in `signoff/tau_lpf_sg13g2.toml`.

The SG13G2 cells below are from `signoff run signoff/tau_lpf_sg13g2.toml` at commit d0edb0e, which passed drc, lvs and pex on all fourteen, caught the three planted faults and ended SIGNOFF PASS. The thick-oxide arrays carry one ThickGateOx rectangle each.

| cell on SG13G2 | what it is | area (um²) | wiring capacitance (fF) |
|---|---|---|---|
| `tau_quad` | loop M1 to M4, sg13_hv_nmos, M1 and M4 80/0.45 um, M2 and M3 200/0.45 um | 1271.7 | 324.3 |
| `tau_cascode` | cascodes MC1 to MC4, sg13_lv_nmos, 80/0.5 um each | 812.0 | 191.5 |
| `tau_caps` | C1 and C2, four 16.5 um cap_cmim units each, 2 um dummy strips | 3683.0 | 88.9 |
| `nmirror` | sg13_hv_nmos 1:2:2:1 of 20/4 um, the sinks | 1418.0 | 220.3 |
| `pmirror` | sg13_hv_pmos 1:1:1 of 40/1 um, the I0 sources | 639.0 | 84.5 |
| `stage` | interstage PMOS mirror, 50/1 um each | 447.7 | 53.0 |
| `refmirror` | NMOS 1:1 of 10/5 um at IREF | 445.8 | 45.5 |
| `refsource` | PMOS 1:1:1 of 10/5 um from IREF | 586.9 | 80.1 |
| `follower_gate` | follower gate diode, 1/8 um | 221.2 | 17.5 |
| `follower` | follower, 10/1 um | 161.0 | 20.8 |
| `shunt` | shunt, sg13_hv_nmos 160/0.5 um | 684.7 | 54.7 |
| `tau_cell` | block: `tau_quad` and `tau_cascode` in one row | 2736.2 | 603.5 |
| `regulator` | block: the five cells above it | 3413.0 | 268.7 |
| `tau_lpf` | the filter | 18164.0 | 2148.3 |

### Capacitor array

`tau_caps` holds C1 from X1 to R and C2 from X2 to R, four 15.5 um units each, as ABBA over BAAB. The ring of 16 dummies is drawn as 2 um strips at the capm.2a space, so every unit sees the same capm edge on each side. All slots sit on one met3 plate on R.

| figure | value |
|---|---|
| capm extent | 70.20 x 37.52 um |
| cell, with lanes and exits | 73.64 x 42.32 um, 3,116 um² |
| the same ring of full-size dummies, from the layout probe | 97.48 x 64.80 um, 6,317 um² |
| X1 to ground, extracted, at tt | 1990.25 fF |
| X2 to ground, extracted, at tt | 1990.25 fF |
| four units from the kit's model, plus Magic's wiring at X1 | 1962.84 + 27.40 fF |
| X1 to X2, in that wiring | 7.31 fF |

Each top net leaves on met2 at both edges of the cell, on the line under its side lane at the left (X1) or the right (X2), and R leaves at both edges from a via2 in the middle space between the unit rows and the dummy rows. The exit lines add 3.6 fF to each top net against the side exits of the first drawing.

The capacitances come from `tests/test_mimarray.py`, which runs `signoff extract` on the array and an ngspice AC run at 1 MHz with one top plate driven and the other nets at ground. The model's unit is camimc · W · L + cpmimc · 2 (W + L), with W and L reduced by m3_dw, which gives 490.71 fF. Most of the 7.3 fF from X1 to X2 is the side of one unit's top plate facing a unit of the other capacitor across the 0.84 um space. It is the price of the common centroid.

### Planted faults

Each fault of the specification is a patch in `tests/faults/` whose first lines say that it is a deliberate test bug. The faults check of `signoff run signoff/tau_lpf_sky130.toml` applies it to a copy of the project, rebuilds with `make cells`, and expects the check to fail.

| fault | patch | caught by | seen in the run of commit 4c383d4 |
|---|---|---|---|
| capacitor_unit | the first C1 unit of the lower row becomes a dummy in its place, in both views | spec:fc_typical | 1.087 MHz at tt on the extracted filter, against 0.95 to 1.05 MHz |
| nwell_ring | `stage` keeps its n-well but loses its n-well tie ring | lvs | first at `interstage`, which holds `stage`: the well is a net of its own and VDD lacks the two PMOS bodies, and the VDD track, whose label sat on the ring, is left unlabelled |
| substrate_ring | `tau_quad` loses its substrate tie ring | `tools/rings.py`, printing `rings: tau_quad: NMOS diffusion` | no tap ring around the first NMOS diffusion |

`signoff/tau_lpf_sg13g2.toml` plants the same three patches on SG13G2, where `stage` is the plain interstage mirror. In the run of commit d0edb0e, capacitor_unit read 1.061 MHz at tt on the extracted filter, nwell_ring failed lvs at `stage`, whose VDD labels were no longer connected and whose PMOS devices no longer merged as in the schematic (6 against 2), and the ring check printed `rings: tau_quad: NMOS diffusion`. The ring check lists `tau_lpf` after its cells on both kits, so that it names `tau_quad` first.

spec:fc_typical is judged on the extracted filter, whose layout and netlist both lose the unit. A unit test tiles the faulted array and finds every other slot and every capm shape where it was.

`study/inversion_sky130.sp` runs one ratio unit of the first mirror units (3/4 um, two fingers) as a diode at tt and 27 °C, and `study/headroom_sky130.md` is the first probe of the interstage headroom.
