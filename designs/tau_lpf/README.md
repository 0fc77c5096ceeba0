# Tau Cell low-pass

`tau_lpf` is a second-order log-domain low-pass made of two first-order Tau Cells in cascade. Each cell is the translinear loop M1 to M4 with a MIM capacitor from X to R, so tau = C · UT / I0 (Symbolic Analysis of the Tau Cell Log-Domain Filter using Affine MOSFET Models, section II.D). A cascoded PMOS mirror carries the output of cell 1 into cell 2. Every voltage is made on chip: R is held by a flipped voltage follower biased from IREF, and every cascode gate is a node of its own cell.

The filter is described once, as a block of the library's primitives, in `cells.py`, with one table of sizes for each kit. `make` writes its netlists to `build/sky130/spice/tau_lpf.spice` and `build/sg13g2/spice/tau_lpf.spice`. Its layout is not drawn yet on either kit, so `signoff` holds the schematic to every row and the rows themselves stay open in `signoff/pending`.

## Pins

| pin | direction | function |
|---|---|---|
| VDD | supply | 1.8 V ±10 % on SKY130, 1.2 V ±10 % on SG13G2 |
| VSS | supply | ground and substrate |
| IIN | input | input current, DC plus signal, sourced into the pin (node A of cell 1) |
| IOUT | output | output current, sunk from a load held at 0.5 VDD on SKY130 and 0.85 VDD on SG13G2 |
| IBIAS | input | tuning current I0, sourced into the pin, PTAT |
| IREF | input | fixed 1 uA reference for the regulator at R, sourced into the pin |

## Schematic

In each cell M1 (diode at A) and M2 share gate A, M3 (diode at B) and M4 share gate B, M2 and M3 meet at X, and the capacitor runs from X to R. The sink takes 2·I0 from X and a PMOS source gives I0 into B. The drains are cascoded in pairs so that each device sees the drain voltage of its partner: MC1 (a diode from A) over M1 and MC4 over M4 share gate A, and MC3 (a diode from B) over M3 and MC2 over M2 share gate B. MC4 of cell 1 feeds the interstage diode (gate O1), whose low-voltage cascode mirror drives A of cell 2. MC4 of cell 2 is IOUT.

| instance | cell | what it holds |
|---|---|---|
| `cell1`, `cell2` | `tau_cell` (block) | `loop` (`tau_quad`, M1 to M4) and `cascode` (`tau_cascode`, MC1 to MC4) |
| `caps` | `tau_caps` | C1 and C2, four MIM units each in common centroid (ABBA over BAAB), with a ring of 16 dummy units on R |
| `sinks` | `nmirror` 1:2:2:1 | the diode at IBIAS, 2·I0 into X1 and X2, and I0 into the PMOS diode PB |
| `sources` | `pmirror` 1:1:1 | the diode at PB, I0 into B1 and B2 |
| `stage`, `stage_cascode` | `stage`, `stage_cascode` | the interstage pair MD, MO and, on SKY130, its cascodes MCD (diode at O1) and MCO |
| `regulator` | `regulator` (block) | IREF mirror, follower gate diode MG, follower MF and shunt MS that hold R |

On SG13G2 the same block is built from other devices. The loop, the sinks, the I0 sources and the shunt of the regulator are thick-oxide devices (sg13_hv_nmos, sg13_hv_pmos), the cascodes MC1 to MC4 stay thin-oxide (sg13_lv_nmos), and the interstage mirror has no cascode, so MD is a plain diode at O1 and MO drives A of cell 2. The reasons are given under the SG13G2 sizes below.

## Sizes

### SKY130

| device | model | W/L (um) | unit of the description |
|---|---|---|---|
| M1, M4 | nfet_01v8 | 8/1 | 2/1, 4 slots |
| M2, M3 | nfet_01v8 | 20/1 | 2/1, 10 slots |
| MC1 to MC4 | nfet_01v8_lvt | 20/0.5 | 5/0.5 × 2 fingers, 2 slots |
| sink, per I0 | nfet_01v8 | 20/10 | 10/10, 2 slots |
| I0 source | pfet_01v8 | 10/10 | 5/10, 2 slots |
| MD, MO | pfet_01v8 | 50/0.5 | 6.25/0.5 × 2 fingers, 4 slots |
| MCD, MCO | pfet_01v8_lvt | 50/0.35 | 6.25/0.35 × 2 fingers, 4 slots |
| IREF mirror, n and p | nfet_01v8, pfet_01v8 | 10/5 | 5/5, 2 slots |
| MG, MF, MS | nfet_01v8 | 1/8, 10/1, 20/0.5 | 0.5/8, 5/1, 5/0.5 × 2 |
| C1, C2 | cap_mim_m3_1 | 4 × 15.5 × 15.5 | about 2 pF a cell |

The cascodes are low-threshold devices, because with nfet_01v8 the diode M1 keeps too little VDS under a cascode gated by A and the gain change stayed near 3 dB. The attempts are recorded in `study/README.md`.

### SG13G2

| device | model | W/L (um) | unit of the description |
|---|---|---|---|
| M1, M4 | sg13_hv_nmos | 80/0.45 | 10/0.45 × 2 fingers, 4 slots |
| M2, M3 | sg13_hv_nmos | 200/0.45 | 10/0.45 × 2 fingers, 10 slots |
| MC1 to MC4 | sg13_lv_nmos | 80/0.5 | 10/0.5 × 4 fingers, 2 slots |
| sink, per I0 | sg13_hv_nmos | 20/4 | 10/4, 2 slots |
| I0 source | sg13_hv_pmos | 40/1 | 10/1 × 2 fingers, 2 slots |
| MD, MO | sg13_lv_pmos | 50/1 | 6.25/1 × 2 fingers, 4 slots |
| IREF mirror, n and p | sg13_lv_nmos, sg13_lv_pmos | 10/5 | 5/5, 2 slots |
| MG, MF | sg13_lv_nmos | 1/8, 10/1 | 0.5/8, 5/1 |
| MS | sg13_hv_nmos | 80/0.5 | 10/0.5 × 8 fingers |
| C1, C2 | cap_cmim | 4 × 18.25 × 18.25 | about 2 pF a cell |

sg13_lv_nmos has a low threshold. It conducts 111 nA per square at zero gate voltage at ff and 125 °C, and sg13_hv_nmos 52 pA (`study/offstate_sg13g2.md`), against the lowest I0 of 5.3 nA at 125 °C. A thin-oxide loop, sink or shunt therefore cannot carry the lowest setting at the hot corners, and a thin-oxide diode at low current keeps too little VDS under a cascode gated by its own node. The thick-oxide loop devices have the larger VGS that the thin-oxide cascodes need: M3 keeps 167 mV or more of VDS at the lowest I0 (margin table below). A cascoded interstage output did not fit between A of cell 2 and the 1.08 V supply, so the mirror is plain. The attempts and their figures at every corner are recorded in `study/README.md`.

## Settings

`benches/sky130.sp` and `benches/sg13g2.sp` state the settings of each kit once, and each configuration includes its kit's file in every bench (`[spice] include`), so the benches themselves are the same on both kits. I0 values are at 27 °C, and each bench scales them with absolute temperature.

| setting | SKY130 | SG13G2 |
|---|---|---|
| I0 for 1 MHz (`i0_1mhz`) | 787 nA | 822 nA |
| lowest I0 (`i0_low`) | 3 nA | 4 nA |
| highest I0 (`i0_high`) | 2.6 uA | 3.29 uA |
| IREF (`iref`) | 1 uA | 1 uA |
| input DC of the cutoff and THD benches (`iin_dc`) | 0.5 uA | 0.5 uA |
| IOUT load level, a fraction of VDD (`out_level`) | 0.5 | 0.85 |
| interstage cascoded (`stage_cascoded`) | 1 | 0 |

The 1 MHz setting was trimmed at tt on each kit. The highest setting must reach 2 MHz at every corner: slow_cold is the lowest on SKY130 (2.23 MHz), while the sink still keeps 62 mV over its VDSsat at fast_hot, and slow_hot is the lowest on SG13G2 (2.21 MHz).

On SG13G2 the lowest setting is 4 nA. At 3 nA the gain at 10 Hz at fast_hot moved 3.2 dB from the 1 MHz setting's, so the tune bench printed no cutoff there, while at 4 nA the cutoff reads at most 5.14 kHz at every corner. The IOUT load sits at 0.85 VDD because MC4 of cell 2 holds M4's drain at the level of M1's drain, which reaches 0.70 V at 6.4 uA at slow_hot, and a load at 0.5 VDD (0.54 V at 1.08 V) left that cascode no VDS. The settings file also gives the margin bench its replica of the interstage cascode (`stage_cascode_replica`), which the bench sweeps only where `stage_cascoded` is 1.

## Benches

| bench | prints | rows |
|---|---|---|
| `ac` | `fc_hz`, `gain_10hz_db` | fc_corners, fc_typical, fc_sigma |
| `tune` | `fc_min_hz`, `fc_max_hz`, withheld where the gain at 10 Hz is more than 3 dB from the 1 MHz setting's | tune_low, tune_high |
| `dcin` | `gain_change_db`, `fc_change_pct` over nine inputs from 47 nA to 6.4 uA | gain_dcin, fc_dcin (stretch) |
| `op` | `idd_ua`, the VDD current with IBIAS and IREF, at 6.4 uA input and the highest I0 | supply |
| `thd` | `thd_db`, harmonics 2 to 9 over the last five periods of 100 kHz at 11.5 % | thd (stretch) |
| `margin` | every headroom margin below | the project's stretch rows headroom_* |

Every cutoff is taken against the gain at 10 Hz by `tools/bench_post.py`. The margin bench takes VDSsat by a droop criterion: a replica of the device's unit, at the device's VGS and source voltage, is swept in VDS, and VDSsat is the VDS at which its current falls 5 % below its saturation line (the line through its currents at 0.4 V and 0.6 V). The model's `vdsat` is not used, because it reads low in moderate inversion.

## Results

Worst figure of each row over the five corners, on the schematic. The SKY130 column is from `signoff run signoff/tau_lpf_sky130.toml` at commit f47862b and the SG13G2 column from `signoff run signoff/tau_lpf_sg13g2.toml` at commit 2cb652b, each the design as described here. fc_sigma is the 30-sample mismatch run at tt. Every binding row is met on the schematic on both kits, and each stays open in `signoff/pending` until the filter is laid out and extracted.

| row | limit | SKY130 worst | corner | SG13G2 worst | corner |
|---|---|---|---|---|---|
| fc_corners | 0.7 to 1.4 MHz | 0.821 MHz (greatest 1.178 MHz) | slow_cold (fast_hot) | 0.929 MHz (greatest 1.055 MHz) | slow_cold (fast_hot) |
| fc_typical | 0.95 to 1.05 MHz | 0.997 MHz | tt | 0.999 MHz | tt |
| fc_sigma | at most 10 % | 1.10 % | tt | 2.19 % | tt |
| tune_low | at most 10 kHz | 5.73 kHz | fast_hot | 5.14 kHz | fast_cold |
| tune_high | at least 2 MHz | 2.23 MHz | slow_cold | 2.21 MHz | slow_hot |
| gain_dcin | at most 3 dB | 1.62 dB | fast_cold | 2.00 dB | slow_hot |
| supply | at most 50 uA | 37.5 uA | fast_hot | 44.1 uA | fast_hot |
| area | at most 20,000 um² | not measured, no layout | | not measured, no layout | |
| thd (stretch) | at most −40 dB | −53.3 dB | fast_hot | −46.0 dB | fast_hot |
| fc_dcin (stretch) | at most 10 % | 124.5 %, missed | fast_hot | 384 %, missed | slow_hot |

### SKY130 at each corner

Gain change and cutoff spread over the input DC at each corner, from the SKY130 run.

| figure | tt | slow_hot | fast_cold | slow_cold | fast_hot |
|---|---|---|---|---|---|
| gain_dcin (dB) | 1.14 | 0.88 | 1.62 | 0.91 | 1.01 |
| fc_dcin (%) | 68.0 | 84.9 | 61.2 | 48.8 | 124.5 |
| tune_low (kHz) | 4.82 | 4.54 | 5.06 | 4.26 | 5.73 |
| tune_high (MHz) | 2.56 | 2.50 | 2.50 | 2.23 | 2.74 |
| supply (uA) | 32.5 | 37.4 | 29.4 | 28.5 | 37.5 |

The cutoff spread over the input DC misses its stretch row at every corner (49 % at slow_cold to 125 % at fast_hot). At 47 nA the input node A of each cell and the interstage gate O1 carry the gate capacitance of the cascodes and of the 50/0.5 pair, and their poles fall near the filter's. The binding rows are taken at 0.5 uA or at 10 Hz and do not see it.

Headroom margins in mV from the SKY130 run's `margin` bench. The budget lines keep 100 mV over the VDSsat sum, so a positive figure meets them. The sink lines are VX less the sink's VDSsat, against 50 mV.

| margin | tt | slow_hot | fast_cold | slow_cold | fast_hot |
|---|---|---|---|---|---|
| under the interstage diode: VDD − 0.1 V − VSG(MD) − VR − VDSsat(M4) − VDSsat(MC4), cell 1, 6.4 uA | 298 | 195 | 423 | 7 | 267 |
| over A of cell 2: VDD − 0.1 V − VA2 − VSDsat(MO) − VSDsat(MCO), 6.4 uA | 523 | 266 | 757 | 325 | 343 |
| over B of cell 1: VDD − 0.1 V − VB1 − VSDsat(I0 source), 6.4 uA | 625 | 363 | 864 | 437 | 443 |
| sink of cell 1 at 47 nA, 1 MHz setting | 78 | 91 | 64 | 88 | 59 |
| sink of cell 1 at 0.5 uA, highest I0 | 86 | 94 | 74 | 98 | 62 |
| M4 of cell 1, VDS − VDSsat, 6.4 uA | 15 | 6 | 25 | 13 | 17 |
| MC4 of cell 1, 6.4 uA | 382 | 289 | 498 | 94 | 350 |
| MC4 of cell 2 under the load at VDD/2, 6.4 uA | 421 | 243 | 566 | 371 | 268 |
| MCO, 6.4 uA | 158 | 10 | 295 | 45 | −52 |
| M2 of cell 1 at the lowest, 1 MHz and highest I0 | 22, 19, 14 | 15, 8, −1 | 27, 28, 26 | 13, 14, 12 | 26, 18, 10 |
| VDS of M3 at the lowest I0 | 102 | 106 | 100 | 90 | 116 |
| VR at the lowest and highest input DC | 226, 227 | 291, 293 | 179, 180 | 205, 206 | 258, 260 |
| VR at the lowest, 1 MHz and highest I0 | 227, 227, 227 | 292, 292, 292 | 180, 180, 180 | 206, 206, 206 | 259, 258, 259 |

M1 to M4 sit at about 0.1 V of VDS, close to their droop VDSsat, which is the price of cascodes that fit under the interstage diode. That does not tilt the gain, because each of them shares its drain voltage with its partner. The interstage output cascode MCO leaves saturation at fast_hot and 6.4 uA (−52 mV), where the low-threshold MCD sets MO's drain too low. The gain change there is still 1.0 dB. M2 at the highest I0 at slow_hot is 1 mV short of its droop VDSsat, and M3 shares that VDS.

### SG13G2 at each corner

From the SG13G2 run.

| figure | tt | slow_hot | fast_cold | slow_cold | fast_hot |
|---|---|---|---|---|---|
| fc_corners (MHz) | 0.999 | 0.933 | 1.043 | 0.929 | 1.055 |
| gain_dcin (dB) | 0.99 | 2.00 | 0.92 | 1.46 | 0.63 |
| fc_dcin (%) | 250.8 | 384.1 | 173.9 | 161.4 | 318.5 |
| tune_low (kHz) | 4.91 | 4.68 | 5.14 | 4.58 | 5.08 |
| tune_high (MHz) | 2.72 | 2.21 | 3.16 | 2.90 | 2.34 |
| supply (uA) | 37.4 | 42.7 | 33.9 | 31.6 | 44.1 |
| thd (dB) | −49.5 | −46.6 | −51.9 | −51.1 | −46.0 |

The gain change is worst at slow_hot, where A of cell 2 reaches 0.91 V at 6.4 uA and leaves the interstage output 50 mV over its VSDsat. The cutoff spread over the input DC misses its stretch row by more than on SKY130, because the 200/0.45 um thick-oxide M2 and the 80/0.5 um cascodes put more gate capacitance on A.

Headroom margins in mV from the SG13G2 run's `margin` bench, every cascode counted, at the corner's supply (1.08 V at the slow corners and at fast_hot). The interstage has no cascode, so its line counts MO alone.

| margin | tt | slow_hot | fast_cold | slow_cold | fast_hot |
|---|---|---|---|---|---|
| under the interstage diode: VDD − 0.1 V − VSG(MD) − VR − VDSsat(M4) − VDSsat(MC4), cell 1, 6.4 uA | 368 | 144 | 577 | 255 | 234 |
| over A of cell 2: VDD − 0.1 V − VA2 − VSDsat(MO), 6.4 uA | 153 | −50 | 349 | −22 | 89 |
| over B of cell 1: VDD − 0.1 V − VB1 − VSDsat(I0 source), 6.4 uA | 173 | −41 | 383 | 8 | 101 |
| sink of cell 1 at 47 nA, 1 MHz setting | 75 | 91 | 66 | 62 | 79 |
| sink of cell 1 at 0.5 uA, highest I0 | 76 | 90 | 65 | 60 | 87 |
| M4 of cell 1, VDS − VDSsat, 6.4 uA | 298 | 280 | 291 | 319 | 255 |
| MC4 of cell 1, 6.4 uA | 171 | −35 | 386 | 36 | 80 |
| M4 of cell 2, 6.4 uA | 306 | 299 | 295 | 332 | 260 |
| MC4 of cell 2 under the load at 0.85 VDD, 6.4 uA | 353 | 129 | 544 | 315 | 159 |
| MO, 6.4 uA | 253 | 50 | 449 | 78 | 189 |
| M2 of cell 1 at the lowest, 1 MHz and highest I0 | 288, 288, 287 | 262, 271, 271 | 288, 286, 284 | 315, 317, 317 | 235, 234, 233 |
| MC2 of cell 1 at the highest I0 | 586 | 371 | 777 | 516 | 406 |
| VDS of M3 at the lowest I0 | 327 | 295 | 309 | 349 | 167 |
| VR at the lowest and highest input DC | 221, 225 | 288, 296 | 177, 180 | 175, 177 | 273, 293 |
| VR at the lowest, 1 MHz and highest I0 | 222, 222, 222 | 290, 290, 290 | 178, 178, 178 | 176, 176, 176 | 284, 283, 283 |

The loop devices are well saturated on SG13G2, because their thick oxide gives them the VGS that the thin-oxide cascodes need. The room is short above them instead. At slow_hot the budget lines over A of cell 2 and over B miss their 100 mV of room by 50 and 41 mV, and MC4 of cell 1 is 35 mV under its droop VDSsat at 6.4 uA, while every binding row is still met there. These project stretch rows are listed in `signoff/pending`. VR follows the follower's VGS and rises from 176 mV at slow_cold to 290 mV at slow_hot, and it stays within 1 mV over the tuning range at each corner.

## Cells

`cells.py` describes the cells and `build.py` writes their netlists and layouts. On SKY130 every primitive of normal-threshold devices is drawn and held to DRC and LVS in `signoff/tau_lpf_sky130.toml`, and the blocks, the capacitor array and the two low-threshold cascode arrays are netlisted only. On SG13G2 the kit file has no drawing roles yet, so every cell is netlisted only and `signoff/tau_lpf_sg13g2.toml` lists the filter alone. `make` says which cells have no layout and why.

`study/inversion_sky130.sp` runs one ratio unit of the first mirror units (3/4 um, two fingers) as a diode at tt and 27 °C, and `study/headroom_sky130.md` is the first probe of the interstage headroom.
