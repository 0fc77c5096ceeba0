# Interstage headroom on SKY130 at slow_cold

The binding node of `tau_lpf` on SKY130 is M4 of cell 1 under the interstage PMOS diode. Its budget is VSG + VR + VDSsat(M4) ≤ VDDmin − 0.1 V = 1.52 V at ss, −40 °C and an input DC of 6.4 uA. The deck `headroom_sky130.sp` measures each term on the kit models (section ss of `libs.tech/combined/sky130.lib.spice`) and adds them up with and without cascodes. You run it from a scratch folder with the kit's own ngspice init, where ROOT is your clone of the project.

```
mkdir -p /tmp/headroom_run && cd /tmp/headroom_run
cp $PDK_ROOT/sky130A/libs.tech/ngspice/spinit .spiceinit
ngspice -b $ROOT/designs/tau_lpf/study/headroom_sky130.sp > run.log 2>&1
```

The run took 7.5 s on one thread and ended with code 0. Each NMOS copy has its gate held at the VGS of a diode at the same current. The deck then reads its VDSsat in three ways. The first is the model's `vdsat`. The second (gate droop) is the VDS at which the current is 5 % below its value at VDS = VGS. The third (line droop) is the VDS at which the current is 5 % below the saturation line fitted between 0.5 V and 0.9 V.

| device | W/L (um) | current | VSG or VGS (V) | model vdsat (V) | gate droop (V) | line droop (V) |
|---|---|---|---|---|---|---|
| interstage diode | 50/1 | 6.4 uA | 1.153 | | | |
| interstage diode | 35/0.35 | 6.4 uA | 1.070 | | | |
| M4 | 2/1 | 6.4 uA | 0.789 | 0.122 | 0.378 | 0.175 |
| M4 | 4/1 | 6.4 uA | 0.737 | 0.089 | 0.338 | 0.135 |
| sink | 10/5 | 4 uA | 0.704 | 0.097 | 0.149 | 0.114 |
| sink cascode | 10/1 | 4 uA | 0.664 | 0.056 | 0.328 | 0.097 |

VR is the 50 mV margin at X plus the sink VDSsat plus the offset of X below R. The deck computes that offset as UT · ln(I0/Iin) at 125 °C for 47 nA against a PTAT I0 of 0.5 uA at 27 °C, which gives 0.091 V. VR is then 0.238 V, or 0.294 V with the sink cascoded (0.254 V and 0.351 V on line droop). A cascode on M4 is taken as a copy of M4 at the same current.

| interstage sum (V) | 50/1 over M4 2/1 | 35/0.35 over M4 4/1 |
|---|---|---|
| no cascode, model vdsat | 1.514 | 1.397 |
| M4 cascoded, model vdsat | 1.636 | 1.486 |
| sink cascoded, model vdsat | 1.569 | 1.453 |
| both cascoded, model vdsat | 1.692 | 1.542 |
| M4 held at its partner's VGS, model vdsat | 2.181 | 2.045 |
| no cascode, line droop | 1.582 | 1.459 |
| both cascoded, line droop | 1.854 | 1.690 |
| limit | 1.520 | 1.520 |
| margin with no cascode, model vdsat | 0.006 | 0.123 |
| margin with both cascoded, model vdsat | −0.172 | −0.022 |

## What the run says

The case holds as written. With M4 and the sink both cascoded, the sum exceeds the 1.52 V limit in every pairing the deck ran. The 50/1 diode over M4 at 2/1 reaches 1.692 V, which is 172 mV over the limit and 72 mV above the 1.62 V supply, close to the 1.68 V the case estimates. The 35/0.35 diode over M4 at 4/1 still misses by 22 mV on model vdsat and by 170 mV on line droop. Holding M4 at its partner's VGS gives 2.05 V to 2.18 V, so it is worse, as the case says. Left uncascoded, the 50/1 diode leaves only 6 mV rather than the 40 mV in the case, because its VSG is 1.153 V and M4 at 2/1 needs 0.122 V. On line droop, that pairing fails by 62 mV. The 35/0.35 diode over M4 at 4/1 leaves 123 mV on model vdsat and 61 mV on line droop. With that pairing, one cascode on its own still fits on model vdsat (34 mV left with M4 cascoded, 67 mV with the sink cascoded).

Two figures bear on the suggested fix, and the run did not test them further. At L = 1 um, M4 is already 5 % below its current at VDS = VGS when VDS is 0.34 V to 0.38 V. An uncascoded M4 at the drain voltages above therefore does not match its diode partner, and the deck does not show whether a longer channel can meet the gain row. The 10/5 sink needs 0.114 V on line droop even at −40 °C, which is above the 0.1 V that DR3 sets.

## What was not run

Only ss at −40 °C and 1.62 V was simulated, on single devices. No cell, filter, `margin` bench or gain row was run, and no other corner or temperature. Every NMOS source sits at VSS, so the body effect of M4 on R and of each cascode on its lower device is left out. VR uses the sink VDSsat at −40 °C, not at slow_hot where the X-node check binds. The cascode bias circuits were not built. The sink cascode size (10/1) is a choice of this deck, not of the plan.
