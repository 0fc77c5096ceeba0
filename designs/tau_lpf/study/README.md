# Sizing study of the Tau Cell low-pass

The filter is two Tau Cells in cascade with a PMOS mirror between them, and its passband gain must change by at most 3 dB while the input DC steps from 47 nA to 6.4 uA. Every pair of the loop mirrors its partner (M4 mirrors the diode M1, M2 mirrors the diode M3, the interstage output mirrors its diode), so any difference between the drain voltages within a pair tilts the gain over the input range. This study looked for a structure that keeps at least 0.5 dB of the limit at every corner at schematic level, because extraction and mismatch will take some of it, with every voltage made on chip.

## SKY130

### How the study was run

`explore.py` writes a flat netlist of the whole filter for a set of sizes, trims I0 at tt to a 1.00 MHz cutoff, and runs the five corners of the specification in parallel, one ngspice thread each. Each corner deck takes the cutoff at 0.5 uA input, the gain at 10 Hz and the cutoff at nine inputs from 47 nA to 6.4 uA, the cutoff at I0 = 3 nA and 2 uA (27 °C values, PTAT), and the supply at 6.4 uA and 2 uA. It uses the kit models through the same files as `signoff` and the kit's compatibility mode (`ngbehavior=hsa`). VR comes from a flipped voltage follower biased from IREF = 1 uA, the bias mirrors are real, and only the testbench sources (input, I0, IREF and the load at 0.9 V) are ideal. The supply figure of these runs also counts the input current.

```
python3 designs/tau_lpf/study/explore.py designs/tau_lpf/study/variants.json --out /tmp/tau_explore
python3 designs/tau_lpf/study/explore.py --table --out /tmp/tau_explore > designs/tau_lpf/study/explore_results.txt
```

`variants.json` holds every variant as changes to the first sizes in `explore.py`, and `explore_results.txt` holds one line a variant and corner from the runs made for this record. The cascodes there are written as `[W, L, model]`. With `cas_a` M1 and M4 get cascodes gated by A (MC1 a diode from A over M1, MC4 over M4), with `cas_b` M3 and M2 get cascodes gated by B in the same way, and with `stage_cas` the interstage pair gets a low-voltage cascode gated by its diode node. `cas_b_stack` instead stacks a diode over B, so that M2's cascode holds M2's drain at B.

### Attempts on the gain change

Worst gain change over the five corners, with the explore runs above. Every variant met the tuning range at these sizes except where noted.

| variant | change | gain change (dB), least to worst | worst corner | I0 for 1 MHz (nA) |
|---|---|---|---|---|
| `base` | no cascodes, M2 drain at VDD, interstage 25/0.5 | 2.95 to 4.82 | fast_cold | 711.9 |
| `ab_std` | nfet_01v8 cascodes 40/0.5 gated by A and by B | 1.92 to 3.24 | fast_cold | 1022.8 |
| `abis_std` | as `ab_std`, with pfet_01v8 interstage cascodes 25/0.35 | 1.69 to 2.98 | fast_cold | 1028.5 |
| `a20_bstack` | nfet_01v8_lvt 20/0.5 gated by A, a diode stacked over B | 1.34 to 21.03 | slow_cold | 723.0 |
| `ab_lvt` | nfet_01v8_lvt cascodes 40/0.5 gated by A and by B | 0.94 to 1.87 | fast_cold | 751.1 |
| `abis_lvt` | as `ab_lvt`, with pfet_01v8_lvt interstage cascodes 25/0.35 | 0.59 to 1.44 | fast_cold | 753.5 |
| `a20_b20lvt` | nfet_01v8_lvt cascodes 20/0.5 | 0.98 to 1.91 | fast_cold | 743.0 |
| `L2` | as `a20_b20lvt`, with pfet_01v8_lvt interstage cascodes 25/0.35 | 0.63 to 1.48 | fast_cold | 744.9 |
| `L3` | as `L2`, bias units 12/4 in place of 10/10 | 1.25 to 2.14 | fast_cold | 747.2 |
| `L5` | as `L2`, bias units 12/8 | 0.71 to 1.70 | fast_cold | 740.3 |

The standard-threshold cascodes (`ab_std`, `abis_std`) are the structure that the requirement's device list gives, and they were tried first. A cascode gated by A sets the diode M1 at VDS = VGS(M1) − VGS(MC1). With nfet_01v8 on both, that difference is only the weak-inversion step between W/L of 8 and 80 less the body effect of MC1, so M1 and M4 run below saturation and the I0 for 1 MHz rises by 40 %. The gain change stayed at 2.98 dB or more at fast_cold, which is not the margin this study looked for. Stacking a diode over B (`a20_bstack`) holds M2 exactly, but the PMOS I0 source then has no room at 1.62 V, and the gain changes by 13 to 21 dB at the slow corners. Low-threshold cascodes (nfet_01v8_lvt and pfet_01v8_lvt, both in sky130A) give M1 to M4 about 0.1 V of VDS under gates at A and B, and they are kept for that reason. Each pair still sees equal drain voltages by construction.

Cascodes of 20/0.5 in place of 40/0.5 cost 0.04 dB and halve the gate capacitance at A, whose pole lowers the cutoff at 47 nA (the stretch row fc_dcin). Shorter bias units (`L3`, `L5`) lose output resistance at X and raise the gain change, so the 10/10 units stay.

### The block on the benches

The chosen structure was then described as the block `tau_lpf` in `designs/tau_lpf/cells.py`, netlisted from that description (loop devices of 2/1 units, cascodes of 10/0.5 units) and run through `signoff run signoff/tau_lpf_sky130.toml` with the project's benches. Four steps were needed on the block.

| step | change | result that moved it |
|---|---|---|
| 1 | interstage 25/0.5 with 25/0.35 cascodes, sink and source units 10/10, highest I0 2.0 uA | tune_high read 1.93 MHz at slow_cold, so the highest I0 went to 2.4 uA (2.25 MHz) |
| 2 | the same at 2.4 uA, with the margin bench | the interstage headroom line missed by 24 mV at slow_cold |
| 3 | interstage 50/0.5 with 50/0.35 cascodes | interstage headroom +7 mV at slow_cold, gain change 1.45 dB at fast_cold; the sink kept only 40 mV (47 nA) and 32 mV (highest I0) over its VDSsat at fast_hot, under the 50 mV of the budget |
| 4 | sink units 20/10, the 1 MHz setting trimmed to 787 nA and the highest I0 raised to 2.6 uA | sink margins 59 and 62 mV at fast_hot, gain change 1.62 dB at fast_cold, 2.23 MHz at slow_cold for the top setting |

Step 4 is the design. Its figures are in the filter's README.

### Junction leakage at the lowest setting

Once every MOS line carried its junction area and perimeter, the tune bench printed no cutoff at slow_hot and fast_hot, because the gain of the lowest setting (3 nA, 3.98 nA at 125 °C) lay 4.4 dB below that of the 1 MHz setting. The device currents of an operating point at slow_hot give the cause. Each 2/1 um loop unit leaks about 24 pA from each of its regions, so the sources of M2 and M3 leak about 0.47 nA out of X and the drains of M3 with the sources of MC3 about 0.46 nA out of D3. That current is lost from M3 and added to M2, so I3/I2 and the gain fall. The sink's drains at X leak as well, but its diode at IBIAS leaks in the same ratio, so those cancel. An ideal 0.2 nA drawn from one node at a time, in the same deck with the junctions taken out, moved the output by −4 % at X1, −8 % at D3 or B1 and +17 % at PB, where a leak makes the PMOS diode carry more and so raises both I0 sources.

Variants A, B, C and the replica were run with `signoff sim` on copies of `cells.py` changed as the table says, the replica at all five corners. The settings of 4 and 5 nA alone were run with ngspice on the tune decks that signoff had written for slow_hot and fast_hot. Those copies and their runner are not kept, and the replica's row is the configuration's own run.

| variant | change | gain of the lowest setting, slow_hot / fast_hot (dB) | lowest cutoff at fast_hot |
|---|---|---|---|
| as built | | −4.43 / −4.33 | not printed |
| A | sink units 5/10 × 2 fingers, so that X sees one shared drain a slot | −4.35 / −4.24 | not printed |
| B | MC3 with D3 on its shared middle region | −4.45 / −4.34 | not printed |
| C | A and B | −4.37 / −4.26 | not printed |
| C, 4 nA | C with the lowest setting at 4 nA | −3.16 / −3.07 | not printed |
| 4 nA | lowest setting at 4 nA | −3.19 / −3.14 | 8.71 kHz, read without the gain window |
| 5 nA | lowest setting at 5 nA | −2.46 / −2.41 | 10.51 kHz, over the row |
| replica | 16 loop units with drain and source on PB and the gate on VSS, 3 nA | +0.58 / +0.67 | 5.89 kHz |

A higher lowest setting cannot help, because the leakage also raises the lowest cutoff at fast_hot, and 5 nA already crosses 10 kHz while the gain is still 2.4 dB down. Sharing regions takes too little off the loop's perimeter. The replica, which leaks from the same kind of junction at the same temperature, holds the gain of the lowest setting within 0.5 to 0.9 dB of the 1 MHz setting's at all five corners in the configuration's run on the schematic.

### Leakage compensation on Magic's netlist

The replica did not survive extraction. Magic's "c" netlist puts the whole n-diffusion of its PB (as = 17.92 um², ps = 145.92 um) on the source of one finger, writes 0 on the other fingers' sources and keeps every drain's own 0.56 um² as well. At tt and 125 °C that replica leaks 1.40 nA against 0.74 nA as drawn, 1.88 times (`leak_tracking_sky130.md`). Three ways were tried, and the third is the design.

| attempt | what | figures | outcome |
|---|---|---|---|
| 1 | the replica on the "c" netlist, run of commit 4c383d4 | lowest setting's gain +6.64 dB (slow_hot) and +6.75 dB (fast_hot) over the 1 MHz setting's, so the tune bench withheld its cutoff there | failed |
| 2 | `parasitics = "rc"` on the filter, run of commit 1ec0b3d with `--only pex,spec` | each finger gets its own junction and tune_low reads 3.50 to 5.15 kHz, but the run was stopped after 37 minutes with its margin bench unfinished, against 45 minutes for the whole CI | not taken (time) |
| 3 | one n+ junction diode, sky130_fd_pr__diode_pw2nd_05v5, from PB to VSS | Magic writes it with its drawn area and perimeter. tune_low reads 3.56 to 4.91 kHz on the extracted filter (run of commit c555b8b), with the lowest setting's gain +0.28 to +0.60 dB over the 1 MHz setting's at all five corners | kept |

The diode was first drawn alone, 7.5 by 7.0 um in a p-tap ring, and `signoff extract` wrote `X0 VSS PB sky130_fd_pr__diode_pw2nd_05v5 perim=29 area=52.5`, exactly the drawn figures with the anode first, as the kit's subcircuit takes it. The library's `leak_diode` of 6.5 by 7.0 um then extracted as `area=45.5 perim=27`, and its drc and lvs passed.

The size came from the tune bench on the schematic at all five corners, with the replica's subcircuit in copies of the netlist changed to one diode line. The table gives the gain of the lowest setting over the 1 MHz setting's at 10 Hz, which `tools/bench_post.py tune` now prints. Those copies and their runner are not kept. At 27 °C and at the cold corners the diode moves nothing, and the offsets there are +0.60 (tt), +0.50 (fast_cold) and +0.34 dB (slow_cold) with every size.

| diode | area (um²) | perimeter (um) | slow_hot / fast_hot (dB) | lowest cutoff at fast_hot |
|---|---|---|---|---|
| none | | | −4.43 / −4.33 | not printed |
| | 35.0 | 24.0 | −0.46 / −0.40 | 6.13 kHz |
| | 42.0 | 23.2 | −0.23 / −0.17 | 6.08 kHz |
| | 42.0 | 26.0 | +0.03 / +0.10 | 6.03 kHz |
| 6.5 × 7.0 um, kept | 45.5 | 27.0 | +0.28 / +0.35 | 5.97 kHz |
| | 48.75 | 28.0 | +0.52 / +0.58 | 5.92 kHz |
| 7.5 × 7.0 um | 52.5 | 29.0 | +0.78 / +0.84 | 5.86 kHz |
| | 63.0 | 34.8 | +1.77 / +1.84 | 5.65 kHz |
| | 60.0 | 40.0 | +2.13 / +2.19 | 5.57 kHz |

The 6.5 by 7.0 um diode puts the hot corners at +0.28 and +0.35 dB, between the cold corners' offsets, so the lowest setting's gain lies within 0.32 dB of one value at every corner. At 125 °C it leaks 0.73 nA, 56 % of it through its perimeter. The diode model's area current rises 16.6 times from 85 to 125 °C and its perimeter current 37.7 times, against about 24 times for the nfet junctions of the loops, so that mix follows the loops within 2.5 % from 85 to 125 °C. `leak_tracking.py` runs `leak_tracking_sky130.sp` at tt, ss, ff, sf and fs and at 27, 85 and 125 °C and writes `leak_tracking_sky130.md`. On the schematic the replica follows the loops exactly, being the loops' own device, and the diode strays by +2.5 % at 85 °C and +52 % of some tens of femtoamperes at 27 °C. On the netlist that is signed off the replica leaks 1.88 times its drawn figure, so the diode is kept.

A bare n+ diffusion on PB with no device was not tried. Magic would add its area to the lump of a node on the first device terminal there, and lvs would have no device to compare.

## SG13G2

The same block was netlisted for SG13G2 and run with the project's benches. With the first SG13G2 sizes in the SKY130 structure (variant `kit_first`: thin-oxide loop 16/4 and 40/4 um, thin-oxide cascodes, sinks and sources) the two rows that the plan marks at risk failed. The gain changed by 2.74 dB (slow_cold) to 12.9 dB (fast_hot) over the input DC, over the limit at four corners, and the cutoff at the lowest setting read 317 kHz (fast_hot) to 1.93 MHz (fast_cold). The fc rows and tune_high failed as well, because the loop was not working as a translinear loop.

### How the study was run

`attempts.py` builds the filter from `cells.py` with the sizes of one variant of `sg13g2_variants.json` and runs the project's `ac`, `dcin`, `tune` and `op` benches at the five corners through `signoff sim` on that netlist. Each variant lists only what it changes against `kit_first`, whose sizes and settings are complete. With `--trim` the 1 MHz setting is first trimmed at tt (three steps), and the highest setting is four times the 1 MHz setting. `--table` writes `sg13g2_attempts.md`, one line a variant and corner, from the runs. A tuning setting whose gain at 10 Hz moved more than 3 dB prints no cutoff, and the table then gives that gain offset from the tune bench's note.

```
python3 designs/tau_lpf/study/attempts.py VARIANT --trim
python3 designs/tau_lpf/study/attempts.py --table
```

The variant `chosen` is the design, and a test holds its sizes equal to the SG13G2 sizes of `cells.py`. The zero-gate currents quoted below are from `offstate_sg13g2.md`. The recorded runs held IOUT at the level `out_level` of each variant and had no junction geometry in the netlist. The benches now drive IOUT into a PMOS diode load instead, so a rerun of `attempts.py` writes that setting but no bench reads it, and its figures will differ from the record by the amounts that the design note gives for the design itself.

### Causes

Gain change. Every pair of the loop mirrors its partner, and the SKY130 structure keeps each pair at equal drain voltages with cascodes gated by the pair's own diode node. The diode then keeps VDS = VGS(diode) − VGS(cascode). sg13_lv_nmos has so low a threshold that its diodes sit at a small VGS at low current, and at the hot corners a small fraction of the thin-oxide cascode's VGS, so M1 and M3 were pressed out of saturation. Their VDS then differs from their partners' with the current, and the gain tilts over the input range. The sinks add to it: a thin-oxide sink output sits at X, which follows the input, while its diode sits at VGS, and I2 = 2·I0 − I3 carries that error twice into each cell. The interstage cascodes had to share the 0.17 V between A of cell 2 (0.91 V at 6.4 uA at slow_hot and slow_cold in the design's margin run) and the 1.08 V supply with the output itself.

Tuning low end. The lowest I0 is 5.3 nA at 125 °C for the 4 nA setting. sg13_lv_nmos conducts 111 nA per square (10/10 um) and 51 nA per square (10/1 um) at zero gate voltage at ff and 125 °C, sg13_lv_pmos 1.4 nA per square, and the thick-oxide devices 11 to 52 pA per square. A thin-oxide sink, shunt or loop device at the lowest setting therefore works with its gate below its source, and a diode-connected one loses its VDS, so the mirrors and the loop no longer copy I0. At fast_hot and 3 nA with the SKY130 structure and thin-oxide sizes the cutoff read 317 kHz (`kit_first`).

### Attempts

Worst figures over the five corners from `sg13g2_attempts.md`. "No cutoff" means that the tune bench printed none at the corners named, because the gain at 10 Hz moved more than 3 dB.

| variant | change | gain change, worst (dB) | tune low | tune high |
|---|---|---|---|---|
| `kit_first` | first SG13G2 sizes, SKY130 structure | 12.9 (fast_hot) | 317 kHz to 1.93 MHz | 0.89 MHz at fast_hot |
| `long_diodes` | loop 4/10 units, cascodes 80/1 a slot | 11.1 (fast_cold) | no cutoff at slow_hot and fast_hot | no cutoff |
| `hv_bias_l4` | thick-oxide sinks 10/10 and sources 5/10 | 6.50 (slow_hot) | no cutoff at four corners | no cutoff |
| `hvn` | thick-oxide sinks 10/2, thin-oxide sources | 5.88 (slow_cold) | no cutoff at slow_hot and fast_hot | no cutoff at slow_hot and fast_hot |
| `stage_cascode` | as `hvn`, interstage cascodes 80/0.5 | 4.47 (fast_cold) | no cutoff at slow_hot and fast_hot | no cutoff at slow_hot and fast_hot |
| `small_loop_stage1` | as `stage_cascode`, loop 2/1 units, interstage 25/1 | 4.04 (fast_cold) | no cutoff at slow_hot and fast_hot | no cutoff at fast_hot |
| `hv_loop_wide` | as `small_loop_stage1`, thick-oxide loop 20/0.45 units | 3.26 (slow_hot) | no cutoff at fast_hot (+10.2 dB) | no cutoff at fast_hot (−3.8 dB) |
| `high_out_lv_shunt` | thick-oxide sinks 10/4, IOUT held at 0.85 VDD | 3.06 (fast_hot) | no cutoff at fast_hot (+11.1 dB) | at least 2.06 MHz |
| `plain_stage` | as `high_out_lv_shunt`, interstage mirror without cascodes | 3.06 (fast_hot) | no cutoff at fast_hot (+10.8 dB) | no cutoff at fast_hot (−3.0 dB) |
| `plain_stage_shunt` | as `plain_stage`, thick-oxide shunt 80/0.5 | 4.50 (slow_hot) | no cutoff at fast_hot | at least 2.06 MHz |
| `hv_sources` | as `plain_stage`, thick-oxide sources 20/1 units | 3.01 (fast_hot) | no cutoff at fast_hot | at least 2.73 MHz |
| `hv_sources_shunt` | thick-oxide sources and shunt, plain interstage | 2.00 (slow_hot) | 3.85 kHz at most, no cutoff at fast_hot (+3.2 dB) | at least 2.21 MHz |
| `chosen` | as `hv_sources_shunt`, lowest setting 4 nA | 2.00 (slow_hot) | 5.14 kHz at most (fast_cold) | at least 2.21 MHz |

Several variants also fail the supply row at the highest setting, which is four times their 1 MHz setting, and the table gives the supply at every corner. Sizes and cascodes on thin-oxide devices (`long_diodes` to `small_loop_stage1`, and the other variants of the table) brought the gain change down to about 4 dB and no further, and the tuning low end never read at the hot corners. The thick-oxide loop (`hv_loop_wide`) is the step that gave the diodes their VDS under thin-oxide cascodes: the gain change fell to 3.26 dB and the low end read at every corner but fast_hot. Holding IOUT at 0.85 VDD gave MC4 of cell 2 its VDS. The thick-oxide shunt alone raised VR at the hot corners and cost the slow_hot gain (`plain_stage_shunt`, 4.50 dB), and thick-oxide sources alone left fast_hot at 3.01 dB (`hv_sources`). With both, the gain change is at most 2.00 dB and the I0 sources no longer leak against the lowest setting. The last 3.2 dB of gain offset at fast_hot and 3 nA went with a lowest setting of 4 nA, which reads 4.58 to 5.14 kHz and so keeps the margin that the 3 nA setting was chosen for. The plan had judged tune_low out of reach by any sizing of thin-oxide devices, and that holds in this record. The thick-oxide devices, which that judgement did not count, are what met it.

## Other decks

`headroom_sky130.sp` (with `headroom_sky130.md`) is the earlier single-device probe of the interstage sum at slow_cold, and `inversion_sky130.sp` the gm/Id of the first mirror units at tt.

`offstate_sg13g2.sp` is the single-device probe of the zero-gate current on SG13G2. `offstate.py` runs it at the corners tt, ff and ss and at three temperatures and writes `offstate_sg13g2.md` with its figures.

`budget.sp` (with `budget.md`, `budget.toml` and its configuration `budget_sky130.toml`) is the tune bench with capacitance added on O1, A2 and IIN, which set the capacitance budget of the input poles.

`symbolic_bench.py` is the bench of the symbolic study of one Tau Cell, and `symbolic_tables.py` writes its tables. `make symbolic` runs both, and the study is described in `doc/symbolic_study.rst`.
