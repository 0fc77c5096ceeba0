# Capacitance budget of the input poles

How much wiring capacitance may the layout add to O1, A2 and IIN before tune_high falls under its 2.0 MHz at slow_cold? The poles at these three nets are set by the input DC (0.5 uA in the tune bench) and not by I0. At the highest setting of I0 they lie closest to the filter's own poles, so every femtofarad on them lowers the top cutoff. The Design review raises this as item DR16. This study gave each net a budget that keeps tune_high at 2.03 MHz or more at slow_cold on the SKY130 schematic, a small margin over the row, and then set it again on the extracted filter.

## The deck

`budget.sp` is the tune bench with three capacitors to ground added. `Cadd_o1` sits on the interstage gate `xdut.o1`, `Cadd_a2` on the input of the second Tau Cell `xdut.a2`, and `Cadd_iin` on the filter input `iin`. Their values are the parameters `c_o1`, `c_a2` and `c_iin` in fF, 0 by default, and `--at` sets them. Capacitance to a quiet supply acts the same as capacitance to ground at AC, so these capacitors stand for either.

The deck runs the 1 MHz setting, the lowest setting and the highest setting, and writes `tune_ref.txt`, `tune_low.txt` and `tune_high.txt` as the tune bench does. The lowest setting stays in because the tune post reads all three files. The deck also writes the 1 MHz curve as `ac.txt`, so that the ac post prints the reference cutoff `fc_hz` by the same method as the ac bench. The post is therefore `python3 tools/bench_post.py tune && python3 tools/bench_post.py ac`, which prints `fc_min_hz`, `fc_max_hz` (the figure of tune_high), `fc_hz` and `gain_10hz_db`.

Before the first sweep the deck prints the capacitance that ngspice holds on each added capacitor (`added_o1_ff` and the others) and the DC of O1 and A2 (`o1_dc_v`, `a2_dc_v`). Check these lines when you change a node name. ngspice connects a top-level element to an inner net written `xdut.o1`. On a two-level deck run with `ngspice -b`, a resistor from `xdut.mid` to ground pulled the divider's middle node from 0.5 V to 0.333 V. A misspelt name, however, makes a new node without any message, and that resistor then left the middle node at 0.5 V. That scratch deck is not kept.

`budget_sky130.toml` includes the SKY130 limits and lists only the cell `tau_lpf`, with its layout, and the bench `budget`. It reads the netlist and layout that `make cells` writes under `build/sky130`. Without `--schematic`, `signoff sim` runs the bench on the extracted filter. No row of the limits reads the bench `budget`, so `signoff sim` runs it as a bench without a row, and the configuration needs none of the project's other benches.

## How to run it

Run every command from the project's root after `make cells`. The runs of the first two tables were made with the settings of that time (`i0_1mhz` 823 nA, `i0_high` 2.6 uA) and with the netlists of a separate build, before the filter was laid out. Each runs the bench at slow_cold on the schematic with one ngspice thread. The run without added capacitance took 3.6 s. These are the commands of the runs below, one output folder each.

```
signoff sim designs/tau_lpf/study/budget_sky130.toml budget --corner slow_cold --schematic --samples 0 -j 1 --out /tmp/budget/run_zero
signoff sim designs/tau_lpf/study/budget_sky130.toml budget --corner slow_cold --schematic --samples 0 -j 1 --at c_o1=20,40,80 --out /tmp/budget/run_o1
signoff sim designs/tau_lpf/study/budget_sky130.toml budget --corner slow_cold --schematic --samples 0 -j 1 --at c_a2=20,40,80 --out /tmp/budget/run_a2
signoff sim designs/tau_lpf/study/budget_sky130.toml budget --corner slow_cold --schematic --samples 0 -j 1 --at c_iin=20,40 --out /tmp/budget/run_iin
signoff sim designs/tau_lpf/study/budget_sky130.toml budget --corner slow_cold --schematic --samples 0 -j 1 --at c_o1=20 --at c_a2=20 --at c_iin=10 --out /tmp/budget/run_all_20_20_10
signoff sim designs/tau_lpf/study/budget_sky130.toml budget --corner slow_cold --schematic --samples 0 -j 1 --at c_o1=40 --at c_a2=40 --at c_iin=20 --out /tmp/budget/run_all_40_40_20
signoff sim designs/tau_lpf/study/budget_sky130.toml budget --corner slow_cold --schematic --samples 0 -j 1 --at c_o1=60 --at c_a2=60 --at c_iin=30 --out /tmp/budget/run_all_60_60_30
signoff sim designs/tau_lpf/study/budget_sky130.toml budget --corner slow_cold --schematic --samples 0 -j 1 --at c_o1=80 --at c_a2=80 --at c_iin=40 --out /tmp/budget/run_all_80_80_40
signoff sim designs/tau_lpf/study/budget_sky130.toml budget --corner slow_cold --schematic --samples 0 -j 1 --at c_o1=120 --at c_a2=120 --at c_iin=60 --out /tmp/budget/run_all_120_120_60
```

Commas in one `--at` make a sweep, and several `--at` options make every combination of their values, so each combination of the three nets is a run of its own. The chosen budget and the bare schematic were then run at the five corners of the specification.

```
signoff sim designs/tau_lpf/study/budget_sky130.toml budget --corner tt,slow_hot,fast_cold,slow_cold,fast_hot --schematic --samples 0 -j 1 --at c_o1=40 --at c_a2=40 --at c_iin=20 --out /tmp/budget/run_budget_corners
signoff sim designs/tau_lpf/study/budget_sky130.toml budget --corner tt,slow_hot,fast_cold,slow_cold,fast_hot --schematic --samples 0 -j 1 --out /tmp/budget/run_zero_corners
```

Each run's figures are in `spec/budget/<point>/post.log` under its output folder. The tables give them in MHz with the digits that the post printed in Hz.

## Results at slow_cold

| run | O1 (fF) | A2 (fF) | IIN (fF) | corner | tune_high (MHz) | 1 MHz setting's cutoff (MHz) |
|---|---|---|---|---|---|---|
| run_zero | 0 | 0 | 0 | slow_cold | 2.10649 | 0.824302 |
| run_o1 | 20 | 0 | 0 | slow_cold | 2.08408 | 0.822744 |
| run_o1 | 40 | 0 | 0 | slow_cold | 2.06016 | 0.821076 |
| run_o1 | 80 | 0 | 0 | slow_cold | 2.01198 | 0.817432 |
| run_a2 | 0 | 20 | 0 | slow_cold | 2.09909 | 0.823834 |
| run_a2 | 0 | 40 | 0 | slow_cold | 2.09065 | 0.823288 |
| run_a2 | 0 | 80 | 0 | slow_cold | 2.06974 | 0.821962 |
| run_iin | 0 | 0 | 20 | slow_cold | 2.0984 | 0.823765 |
| run_iin | 0 | 0 | 40 | slow_cold | 2.08918 | 0.823144 |
| run_all_20_20_10 | 20 | 20 | 10 | slow_cold | 2.07272 | 0.822025 |
| run_all_40_40_20 | 40 | 40 | 20 | slow_cold | 2.03751 | 0.819558 |
| run_all_60_60_30 | 60 | 60 | 30 | slow_cold | 2.00243 | 0.816909 |
| run_all_80_80_40 | 80 | 80 | 40 | slow_cold | 1.96592 | 0.81409 |
| run_all_120_120_60 | 120 | 120 | 60 | slow_cold | 1.89372 | 0.807983 |

The bare schematic reads 2.10649 MHz, the 2.11 MHz given under Results in Tau Cell low-pass. O1 costs the most for each femtofarad, about three times as much as A2 or IIN. The planning probe's 120, 120 and 60 fF now read 1.89372 MHz, below the 1.99 MHz that it gave on the older sizing. The lowest setting read 4122.16 Hz in every run at slow_cold, so the added capacitance does not move tune_low there. The cutoff of the 1 MHz setting moves by less than 0.02 MHz even at the largest combination.

## Chosen budget

With all three nets at their budget, tune_high reads 2.03751 MHz at slow_cold (run_all_40_40_20), which meets the 2.03 MHz of this study. The next step of the sweep (60, 60 and 30 fF) reads 2.00243 MHz, just over the row and without margin.

| net | budget (fF) | what it buys at slow_cold |
|---|---|---|
| O1 | 40 | tune_high 2.06016 MHz with this net alone at its budget |
| A2 | 40 | tune_high 2.09065 MHz with this net alone at its budget |
| IIN | 20 | tune_high 2.0984 MHz with this net alone at its budget |
| all three | 40, 40, 20 | tune_high 2.03751 MHz, at least 2.03 MHz |

The budget is the capacitance that the layout adds to the schematic, wiring and any device that the schematic does not hold. Another split between the nets, for example more on A2 in exchange for less on O1, needs its own run with the commands above.

### The budget at every corner

| run | O1 (fF) | A2 (fF) | IIN (fF) | corner | tune_high (MHz) | 1 MHz setting's cutoff (MHz) |
|---|---|---|---|---|---|---|
| run_budget_corners | 40 | 40 | 20 | tt | 2.29644 | 0.989576 |
| run_budget_corners | 40 | 40 | 20 | slow_hot | 2.19655 | 0.94897 |
| run_budget_corners | 40 | 40 | 20 | fast_cold | 2.30015 | 0.980147 |
| run_budget_corners | 40 | 40 | 20 | slow_cold | 2.03751 | 0.819558 |
| run_budget_corners | 40 | 40 | 20 | fast_hot | 2.39068 | 1.15348 |
| run_zero_corners | 0 | 0 | 0 | tt | 2.40868 | 0.999238 |
| run_zero_corners | 0 | 0 | 0 | slow_hot | 2.32316 | 0.959913 |
| run_zero_corners | 0 | 0 | 0 | fast_cold | 2.38344 | 0.986775 |
| run_zero_corners | 0 | 0 | 0 | slow_cold | 2.10649 | 0.824302 |
| run_zero_corners | 0 | 0 | 0 | fast_hot | 2.54761 | 1.1724 |

slow_cold stays the worst corner for tune_high with the budget in place. The 1 MHz setting's cutoff stays within the rows fc_corners (0.7 to 1.4 MHz) and fc_typical (0.95 to 1.05 MHz at tt), and at tt it reads 0.989576 MHz against 0.999238 MHz without the budget. The bare schematic's reference cutoffs agree with those under SKY130 at each corner in Tau Cell low-pass.

## On the extracted filter

The first extraction of the laid-out filter (`signoff extract signoff/tau_lpf_sky130.toml tau_lpf` of commit 2f669da, summed by `tools/budget.py`) found 98.2 fF of wiring on O1, 111.2 fF on A2 and 108.1 fF on IIN, more than twice the budget above. Most of it lies inside the drawn cells: 65.9 fF of O1 is in the interstage pair and its cascodes, and 61.5 fF of IIN in the Tau Cell's loop and cascode arrays. The same extraction took the 1 MHz setting's cutoff at tt from 0.999 to 0.829 MHz, through the wiring at B, X and the loop drains, whose poles follow I0. The settings were trimmed again for that, and the sinks were made wider and shorter to keep their headroom at the higher top setting, as Settings in Tau Cell low-pass describes. The budget was then set again on the extracted filter of commit 4c383d4, with `i0_1mhz` at 1000 nA and `i0_high` at 3.4 uA.

These runs use the settings of `benches/sky130.sp` as committed. Without `--schematic` the capacitors are added to the extracted netlist, on top of its own wiring.

```
signoff sim designs/tau_lpf/study/budget_sky130.toml budget --corner slow_cold --samples 0 -j 2 --at c_o1=0 --at c_a2=0 --at c_iin=0 --out /tmp/bud2/r_0_0_0
signoff sim designs/tau_lpf/study/budget_sky130.toml budget --corner slow_cold --samples 0 -j 2 --at c_o1=30 --at c_a2=30 --at c_iin=15 --out /tmp/bud2/r_30_30_15
signoff sim designs/tau_lpf/study/budget_sky130.toml budget --corner slow_cold --samples 0 -j 2 --at c_o1=60 --at c_a2=60 --at c_iin=30 --out /tmp/bud2/r_60_60_30
```

| run | added O1, A2, IIN (fF) | tune_high at slow_cold (MHz) | 1 MHz setting's cutoff (MHz) |
|---|---|---|---|
| r_0_0_0 | 0, 0, 0 | 2.1879 | 0.8394 |
| r_30_30_15 | 30, 30, 15 | 2.1176 | 0.83482 |
| r_60_60_30 | 60, 60, 30 | 2.0491 | 0.82978 |

The budget is each net's extracted wiring at commit 4c383d4 plus the room of run r_60_60_30, which keeps 2.049 MHz at slow_cold.

| net | extracted (fF) | room (fF) | budget (fF) |
|---|---|---|---|
| O1 | 98.2 | 60 | 158 |
| A2 | 111.2 | 60 | 171 |
| IIN | 118.4 | 30 | 148 |

`budget.toml` holds it, and `tests/test_budget.py` compares a fresh extraction of the filter with it through `tools/budget.py`, which sums every capacitor at each net of Magic's netlist.

## On the extracted SG13G2 filter

The SG13G2 filter was extracted by `signoff run signoff/tau_lpf_sg13g2.toml` at commit d0edb0e, with `i0_1mhz` at 871 nA and `i0_high` at 3.85 uA. `tools/budget.py` found 103.9 fF on O1, 172.6 fF on A2 and 182.4 fF on IIN. The runs below add capacitance at slow_hot, where tune_high is lowest on this kit, with `designs/tau_lpf/study/budget_sg13g2.toml`.

```
signoff sim designs/tau_lpf/study/budget_sg13g2.toml budget --corner slow_hot --samples 0 -j 1 --at c_o1=0 --at c_a2=0 --at c_iin=0 --out /tmp/bud_sg/r_0_0_0
```

| run | added O1, A2, IIN (fF) | tune_high at slow_hot (MHz) | 1 MHz setting's cutoff (MHz) |
|---|---|---|---|
| r_0_0_0 | 0, 0, 0 | 2.0351 | 0.93093 |
| r_5_5_3 | 5, 5, 3 | 2.0178 | 0.92883 |
| r_8_8_4 | 8, 8, 4 | 2.0088 | 0.92772 |
| r_15_15_8 | 15, 15, 8 | 1.9853 | 0.92482 |
| r_30_30_15 | 30, 30, 15 | 1.9378 | 0.91894 |

The room on SG13G2 is small: 15, 15 and 8 fF more already take tune_high under 2 MHz. The budget is each net's extracted wiring plus the room of run r_8_8_4, which keeps 2.009 MHz, rounded down.

| net | extracted (fF) | room (fF) | budget (fF) |
|---|---|---|---|
| O1 | 103.9 | 8 | 111 |
| A2 | 172.6 | 8 | 180 |
| IIN | 182.4 | 4 | 186 |

`budget_sg13g2_nets.toml` holds it, and the same test holds a fresh SG13G2 extraction to it.

## What was not run

- Only capacitance to ground or to a quiet supply was added. Coupling between these nets and moving nets is in the extracted runs only, and the series resistance of the wiring in none.
- No mismatch samples (`--samples 0`), and no split of the budget other than the runs in the tables.
- The dcin and thd benches were not run with added capacitance.
