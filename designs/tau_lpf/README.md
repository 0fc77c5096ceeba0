# Tau Cell low-pass

`tau_lpf` is a second-order log-domain low-pass made of two first-order Tau Cells in cascade. Each cell is the translinear loop M1 to M4 with a MIM capacitor from X to R, so tau = C · UT / I0 (Symbolic Analysis of the Tau Cell Log-Domain Filter using Affine MOSFET Models, section II.D). A cascoded PMOS mirror carries the output of cell 1 into cell 2. Every voltage is made on chip: R is held by a flipped voltage follower biased from IREF, and every cascode gate is a node of its own cell.

The filter is described once, as a block of the library's primitives, in `cells.py`. `make` writes its netlist to `build/sky130/spice/tau_lpf.spice`. Its layout is not drawn yet, so `signoff` holds the schematic to every row and the rows themselves stay open in `signoff/pending`.

## Pins

| pin | direction | function |
|---|---|---|
| VDD | supply | 1.8 V ±10 % |
| VSS | supply | ground and substrate |
| IIN | input | input current, DC plus signal, sourced into the pin (node A of cell 1) |
| IOUT | output | output current, sunk from a load held at VDD/2 |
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
| `stage`, `stage_cascode` | `stage`, `stage_cascode` | the interstage pair MD, MO and its cascodes MCD (diode at O1) and MCO |
| `regulator` | `regulator` (block) | IREF mirror, follower gate diode MG, follower MF and shunt MS that hold R |

## Sizes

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

## Settings

`benches/sky130.sp` states the settings once, and every bench includes it. I0 values are at 27 °C, and each bench scales them with absolute temperature.

| setting | value |
|---|---|
| I0 for 1 MHz | 787 nA |
| lowest I0 | 3 nA |
| highest I0 | 2.6 uA |
| IREF | 1 uA |
| input DC of the cutoff and THD benches | 0.5 uA |

The 1 MHz setting was trimmed at tt. The highest setting must reach 2 MHz at every corner, and slow_cold is the lowest of them (2.23 MHz), while the sink still keeps 62 mV over its VDSsat at fast_hot.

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

Worst figure of each row over the five corners, from `signoff run signoff/tau_lpf_sky130.toml` on the schematic at commit 1cba4e2 (the design as described here). fc_sigma is the 30-sample mismatch run at tt.

| row | limit | worst | corner | status |
|---|---|---|---|---|
| fc_corners | 0.7 to 1.4 MHz | 0.821 MHz (greatest 1.178 MHz at fast_hot) | slow_cold | met on the schematic |
| fc_typical | 0.95 to 1.05 MHz | 0.997 MHz | tt | met on the schematic |
| fc_sigma | at most 10 % | 1.10 % | tt | met on the schematic |
| tune_low | at most 10 kHz | 5.73 kHz | fast_hot | met on the schematic |
| tune_high | at least 2 MHz | 2.23 MHz | slow_cold | met on the schematic |
| gain_dcin | at most 3 dB | 1.62 dB | fast_cold | met on the schematic |
| supply | at most 50 uA | 37.5 uA | fast_hot | met on the schematic |
| area | at most 20,000 um² | not measured | | no layout |
| thd (stretch) | at most −40 dB | −53.3 dB | fast_hot | met on the schematic |
| fc_dcin (stretch) | at most 10 % | 124.5 % | fast_hot | missed on the schematic |

Gain change and cutoff spread over the input DC at each corner, from the same run.

| figure | tt | slow_hot | fast_cold | slow_cold | fast_hot |
|---|---|---|---|---|---|
| gain_dcin (dB) | 1.14 | 0.88 | 1.62 | 0.91 | 1.01 |
| fc_dcin (%) | 68.0 | 84.9 | 61.2 | 48.8 | 124.5 |
| tune_low (kHz) | 4.82 | 4.54 | 5.06 | 4.26 | 5.73 |
| tune_high (MHz) | 2.56 | 2.50 | 2.50 | 2.23 | 2.74 |
| supply (uA) | 32.5 | 37.4 | 29.4 | 28.5 | 37.5 |

The cutoff spread over the input DC misses its stretch row at every corner (49 % at slow_cold to 125 % at fast_hot). At 47 nA the input node A of each cell and the interstage gate O1 carry the gate capacitance of the cascodes and of the 50/0.5 pair, and their poles fall near the filter's. The binding rows are taken at 0.5 uA or at 10 Hz and do not see it.

### Margins

Headroom margins in mV from the same run's `margin` bench. The budget lines keep 100 mV over the VDSsat sum, so a positive figure meets them. The sink lines are VX less the sink's VDSsat, against 50 mV.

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

## Cells

`cells.py` describes the cells and `build.py` writes their netlists and layouts. Every primitive of normal-threshold devices is drawn and held to DRC and LVS in `signoff/tau_lpf_sky130.toml`. The blocks, the capacitor array and the two low-threshold cascode arrays are netlisted only, and `make` says so for each.

`study/inversion_sky130.sp` runs one ratio unit of the first mirror units (3/4 um, two fingers) as a diode at tt and 27 °C, and `study/headroom_sky130.md` is the first probe of the interstage headroom.
