# Tau Cell low-pass

`tau_lpf` is a second-order log-domain low-pass made of two first-order Tau Cells in cascade. Each cell is the translinear loop M1 to M4 with a MIM capacitor from X to R, so tau = C · UT / I0 (Symbolic Analysis of the Tau Cell Log-Domain Filter using Affine MOSFET Models, section II.D). A PMOS mirror carries the output of cell 1 into cell 2.

Only the primitives are built so far. The Tau Cell, the capacitor array, the interstage mirror, the filter and its benches are open items in `signoff/pending`.

## Cells

`cells.py` describes the cells and `build.py` writes their netlists and layouts. You build them with `make` from the project's root.

| cell | what it is | ports | unit (W per finger / L, fingers) |
|---|---|---|---|
| `nmirror` | NMOS mirror 1:2:2:1, the sinks and bias copies | IN OUT1 OUT2 OUT3 VSS | 3 / 4 um, 2 |
| `pmirror` | PMOS mirror 1:1:1, the I0 sources at B | IN OUT1 OUT2 VDD | 3 / 4 um, 2 |
| `quad` | translinear quad M1 to M4 of one cell | A B R X OUT VDD VSS | 1.5 / 1 um, 2 |

A ratio unit of a mirror is two slots, one in each row, so it holds 48 um² of gate. That is close to the 50 um² that the mismatch budget asks for on SKY130. Each quad device has 6 um² of gate. The filter issue sets the final sizes.

`study/inversion_sky130.sp` runs one ratio unit of each mirror as a diode at tt and 27 °C. Only that corner was run. The NMOS unit stays in moderate inversion over the planned currents, while the PMOS unit moves towards strong inversion at 4 uA.

| current | NMOS gm/Id (1/V) | NMOS VGS − VTH (mV) | PMOS gm/Id (1/V) | PMOS VSG − \|VTH\| (mV) |
|---|---|---|---|---|
| 0.5 uA | 22.5 | −7 | 16.3 | 9 |
| 1 uA | 21.2 | 24 | 14.5 | 54 |
| 2 uA | 19.2 | 58 | 12.1 | 106 |
| 4 uA | 16.3 | 97 | 9.4 | 171 |

## Headroom rule on SKY130

Every cascode counts in the headroom sums and in the `margin` bench. On SKY130, M4 of cell 1 and the 2 · I0 sink at X are not cascoded, because the interstage sum has no room for them. The probe in `study/headroom_sky130.md` (ss, −40 °C, 1.62 V, 6.4 uA) gives 1.692 V for a 50/1 diode over a cascoded 2/1 M4 and a cascoded 10/5 sink, against a limit of 1.52 V. Without the cascodes the same devices leave 6 mV, and a 35/0.35 diode over a 4/1 M4 leaves 123 mV. The gain row must then be met with channel length, which is not shown yet. Cascodes stay on SG13G2 where its headroom rows allow them.
