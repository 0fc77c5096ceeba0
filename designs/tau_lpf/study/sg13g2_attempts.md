<!-- written by designs/tau_lpf/study/attempts.py --table from the runs of attempts.py -->
# SG13G2 size variants at five corners

| variant | change | I0 for 1 MHz | corner | fc, MHz | gain change, dB | tune low, kHz | tune high, MHz | supply, uA |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| kit_first | first SG13G2 sizes in the SKY130 structure | 1.658e-07 | tt | 1.5 | 8.13 | 1.54e+03 | 1.56 | 29.5 |
| kit_first | first SG13G2 sizes in the SKY130 structure | 1.658e-07 | slow_hot | 1.01 | 11.3 | 1.05e+03 | 1.09 | 27.6 |
| kit_first | first SG13G2 sizes in the SKY130 structure | 1.658e-07 | fast_cold | 1.91 | 7.98 | 1.93e+03 | 1.97 | 32.9 |
| kit_first | first SG13G2 sizes in the SKY130 structure | 1.658e-07 | slow_cold | 1.57 | 2.74 | 1.63e+03 | 1.55 | 22.3 |
| kit_first | first SG13G2 sizes in the SKY130 structure | 1.658e-07 | fast_hot | 0.52 | 12.9 | 317 | 0.888 | 32.5 |
| long_diodes | loop 4/10, cascodes 80/1 | 3.383e-06 | tt | 0.814 | 6.79 | 5.56 | none, gain -6.0 dB | 97.3 |
| long_diodes | loop 4/10, cascodes 80/1 | 3.383e-06 | slow_hot | 0.832 | 6.62 | none, gain +6.8 dB | none, gain -22.8 dB | 98.4 |
| long_diodes | loop 4/10, cascodes 80/1 | 3.383e-06 | fast_cold | 0.953 | 11.1 | 2.71 | none, gain -4.0 dB | 82.8 |
| long_diodes | loop 4/10, cascodes 80/1 | 3.383e-06 | slow_cold | 0.876 | 9.25 | 2.49 | none, gain -4.9 dB | 77.5 |
| long_diodes | loop 4/10, cascodes 80/1 | 3.383e-06 | fast_hot | 1.09 | 8.47 | none, gain +10.7 dB | none, gain -6.5 dB | 107 |
| hv_bias | loop 4/10, cascodes 80/1, thick-oxide bias mirrors | 3.126e-06 | tt | 0.799 | 5.37 | none, gain +8.1 dB | none, gain -42.1 dB | 55.6 |
| hv_bias | loop 4/10, cascodes 80/1, thick-oxide bias mirrors | 3.126e-06 | slow_hot | 2.11 | 19.5 | none, gain +37.9 dB | 0.822 | 48.9 |
| hv_bias | loop 4/10, cascodes 80/1, thick-oxide bias mirrors | 3.126e-06 | fast_cold | 0.929 | 2.26 | 2.72 | none, gain -14.3 dB | 62.3 |
| hv_bias | loop 4/10, cascodes 80/1, thick-oxide bias mirrors | 3.126e-06 | slow_cold | 0.43 | 17.6 | none, gain +25.9 dB | none, gain -38.0 dB | 36.3 |
| hv_bias | loop 4/10, cascodes 80/1, thick-oxide bias mirrors | 3.126e-06 | fast_hot | 2.23 | 17.5 | none, gain +32.1 dB | 1.22 | 54.1 |
| hv_bias_l4 | loop 4/4, cascodes 80/1, thick-oxide bias mirrors | 1.776e-06 | tt | 0.921 | 1.79 | none, gain +3.1 dB | none, gain -27.0 dB | 45.5 |
| hv_bias_l4 | loop 4/4, cascodes 80/1, thick-oxide bias mirrors | 1.776e-06 | slow_hot | 1.18 | 6.5 | none, gain +23.2 dB | none, gain -29.9 dB | 41.4 |
| hv_bias_l4 | loop 4/4, cascodes 80/1, thick-oxide bias mirrors | 1.776e-06 | fast_cold | 1.05 | 1.57 | 2.94 | none, gain -3.7 dB | 49.2 |
| hv_bias_l4 | loop 4/4, cascodes 80/1, thick-oxide bias mirrors | 1.776e-06 | slow_cold | 0.815 | 3.19 | none, gain +8.5 dB | none, gain -41.6 dB | 30 |
| hv_bias_l4 | loop 4/4, cascodes 80/1, thick-oxide bias mirrors | 1.776e-06 | fast_hot | 1.62 | 4.54 | none, gain +22.9 dB | none, gain -22.2 dB | 46 |
| hvn | loop 4/4, cascodes 80/1, thick-oxide sinks 10/2, thin-oxide sources | 1.879e-06 | tt | 0.918 | 4.09 | 2.77 | 1.33 | 62.7 |
| hvn | loop 4/4, cascodes 80/1, thick-oxide sinks 10/2, thin-oxide sources | 1.879e-06 | slow_hot | 0.777 | 2.51 | none, gain +9.9 dB | none, gain -5.4 dB | 75 |
| hvn | loop 4/4, cascodes 80/1, thick-oxide sinks 10/2, thin-oxide sources | 1.879e-06 | fast_cold | 1.06 | 4.71 | 2.77 | 1.64 | 54.2 |
| hvn | loop 4/4, cascodes 80/1, thick-oxide sinks 10/2, thin-oxide sources | 1.879e-06 | slow_cold | 0.924 | 5.88 | 2.51 | 1.43 | 51.4 |
| hvn | loop 4/4, cascodes 80/1, thick-oxide sinks 10/2, thin-oxide sources | 1.879e-06 | fast_hot | 1.15 | 2.87 | none, gain +18.1 dB | none, gain -4.9 dB | 77.1 |
| wide_cascodes | thick-oxide sinks 10/2, loop cascodes 160/0.5, interstage 25/4 with cascodes 80/0.5 | 3.442e-06 | tt | 0.715 | 3.24 | 2.69 | 0.9 | 97.6 |
| wide_cascodes | thick-oxide sinks 10/2, loop cascodes 160/0.5, interstage 25/4 with cascodes 80/0.5 | 3.442e-06 | slow_hot | 0.72 | 1.77 | none, gain +12.1 dB | none, gain -21.6 dB | 108 |
| wide_cascodes | thick-oxide sinks 10/2, loop cascodes 160/0.5, interstage 25/4 with cascodes 80/0.5 | 3.442e-06 | fast_cold | 0.853 | 4.55 | 2.61 | 0.993 | 81.1 |
| wide_cascodes | thick-oxide sinks 10/2, loop cascodes 160/0.5, interstage 25/4 with cascodes 80/0.5 | 3.442e-06 | slow_cold | 0.816 | 4.14 | 2.4 | 0.958 | 78.5 |
| wide_cascodes | thick-oxide sinks 10/2, loop cascodes 160/0.5, interstage 25/4 with cascodes 80/0.5 | 3.442e-06 | fast_hot | 1.44 | 4.54 | none, gain +21.7 dB | none, gain -11.0 dB | 115 |
| wide_sinks | as wide_cascodes, thick-oxide sinks 10/1 | 3.495e-06 | tt | 0.728 | 5.24 | 2.54 | 0.856 | 96.7 |
| wide_sinks | as wide_cascodes, thick-oxide sinks 10/1 | 3.495e-06 | slow_hot | 0.677 | 2.24 | none, gain +11.1 dB | none, gain -22.6 dB | 110 |
| wide_sinks | as wide_cascodes, thick-oxide sinks 10/1 | 3.495e-06 | fast_cold | 0.889 | 7.33 | 2.28 | 1.03 | 81 |
| wide_sinks | as wide_cascodes, thick-oxide sinks 10/1 | 3.495e-06 | slow_cold | 0.828 | 5.69 | 2.24 | 0.95 | 76.9 |
| wide_sinks | as wide_cascodes, thick-oxide sinks 10/1 | 3.495e-06 | fast_hot | 1.22 | 3.04 | none, gain +19.5 dB | none, gain -13.3 dB | 116 |
| high_r | as wide_sinks, follower gate 0.3/10 to raise R | 3.565e-06 | tt | 0.726 | 5.43 | 2.47 | 0.893 | 98.6 |
| high_r | as wide_sinks, follower gate 0.3/10 to raise R | 3.565e-06 | slow_hot | 0.681 | 2.5 | none, gain +10.8 dB | none, gain -25.6 dB | 112 |
| high_r | as wide_sinks, follower gate 0.3/10 to raise R | 3.565e-06 | fast_cold | 0.865 | 6.79 | 2.29 | 0.973 | 82.4 |
| high_r | as wide_sinks, follower gate 0.3/10 to raise R | 3.565e-06 | slow_cold | 0.82 | 4.47 | 2.33 | 0.876 | 78.2 |
| high_r | as wide_sinks, follower gate 0.3/10 to raise R | 3.565e-06 | fast_hot | 1.23 | 3.08 | none, gain +19.4 dB | none, gain -14.5 dB | 118 |
| stage_cascode | as hvn, interstage cascodes 80/0.5 | 2.049e-06 | tt | 0.886 | 3.41 | 2.78 | 1.2 | 66.2 |
| stage_cascode | as hvn, interstage cascodes 80/0.5 | 2.049e-06 | slow_hot | 0.773 | 1.3 | none, gain +10.6 dB | none, gain -6.4 dB | 79.2 |
| stage_cascode | as hvn, interstage cascodes 80/0.5 | 2.049e-06 | fast_cold | 1.03 | 4.47 | 2.77 | 1.45 | 56.5 |
| stage_cascode | as hvn, interstage cascodes 80/0.5 | 2.049e-06 | slow_cold | 0.951 | 3.68 | 2.52 | 1.39 | 54.4 |
| stage_cascode | as hvn, interstage cascodes 80/0.5 | 2.049e-06 | fast_hot | 1.21 | 3.06 | none, gain +18.8 dB | none, gain -4.7 dB | 81.8 |
| both_cascodes | as hvn, interstage cascodes 80/0.5 and loop cascodes 160/0.5 | 2.604e-06 | tt | 0.81 | 3.23 | 2.69 | 1.02 | 78.8 |
| both_cascodes | as hvn, interstage cascodes 80/0.5 and loop cascodes 160/0.5 | 2.604e-06 | slow_hot | 0.726 | 0.957 | none, gain +11.3 dB | none, gain -11.8 dB | 92.1 |
| both_cascodes | as hvn, interstage cascodes 80/0.5 and loop cascodes 160/0.5 | 2.604e-06 | fast_cold | 0.975 | 4.43 | 2.61 | 1.22 | 66.3 |
| both_cascodes | as hvn, interstage cascodes 80/0.5 and loop cascodes 160/0.5 | 2.604e-06 | slow_cold | 0.911 | 4.03 | 2.4 | 1.18 | 64.1 |
| both_cascodes | as hvn, interstage cascodes 80/0.5 and loop cascodes 160/0.5 | 2.604e-06 | fast_hot | 1.33 | 4.07 | none, gain +20.3 dB | none, gain -6.3 dB | 96.9 |
| small_loop | as stage_cascode, loop 2/1 and loop cascodes 40/0.5 | 9.292e-07 | tt | 0.978 | 3.38 | 4.19 | 1.83 | 40.9 |
| small_loop | as stage_cascode, loop 2/1 and loop cascodes 40/0.5 | 9.292e-07 | slow_hot | 0.913 | 2.52 | none, gain +8.9 dB | 2.12 | 47.3 |
| small_loop | as stage_cascode, loop 2/1 and loop cascodes 40/0.5 | 9.292e-07 | fast_cold | 1.04 | 4.08 | 4.35 | 2.04 | 37 |
| small_loop | as stage_cascode, loop 2/1 and loop cascodes 40/0.5 | 9.292e-07 | slow_cold | 0.923 | 2.98 | 3.84 | 1.85 | 34.8 |
| small_loop | as stage_cascode, loop 2/1 and loop cascodes 40/0.5 | 9.292e-07 | fast_hot | 1.22 | 1.95 | none, gain +17.8 dB | none, gain -4.6 dB | 48.8 |
| small_loop_l2 | as stage_cascode, loop 2/2 and loop cascodes 40/0.5 | 1.002e-06 | tt | 0.973 | 3.73 | 4.1 | 1.81 | 42.3 |
| small_loop_l2 | as stage_cascode, loop 2/2 and loop cascodes 40/0.5 | 1.002e-06 | slow_hot | 0.901 | 2.37 | none, gain +7.3 dB | 2.17 | 49.3 |
| small_loop_l2 | as stage_cascode, loop 2/2 and loop cascodes 40/0.5 | 1.002e-06 | fast_cold | 1.04 | 4.58 | 4.25 | 2.01 | 38 |
| small_loop_l2 | as stage_cascode, loop 2/2 and loop cascodes 40/0.5 | 1.002e-06 | slow_cold | 0.905 | 3.68 | 3.65 | 1.82 | 36 |
| small_loop_l2 | as stage_cascode, loop 2/2 and loop cascodes 40/0.5 | 1.002e-06 | fast_hot | 1.22 | 1.81 | none, gain +15.5 dB | none, gain -5.0 dB | 50.5 |
| small_loop_stage1 | as small_loop, interstage 25/1 | 8.577e-07 | tt | 0.989 | 3.36 | 4.19 | 2.19 | 39.2 |
| small_loop_stage1 | as small_loop, interstage 25/1 | 8.577e-07 | slow_hot | 0.932 | 2.56 | none, gain +8.9 dB | 2.41 | 45.2 |
| small_loop_stage1 | as small_loop, interstage 25/1 | 8.577e-07 | fast_cold | 1.04 | 4.04 | 4.35 | 2.41 | 35.8 |
| small_loop_stage1 | as small_loop, interstage 25/1 | 8.577e-07 | slow_cold | 0.915 | 2.96 | 3.84 | 2.16 | 33.5 |
| small_loop_stage1 | as small_loop, interstage 25/1 | 8.577e-07 | fast_hot | 1.21 | 2.04 | none, gain +17.6 dB | none, gain -4.5 dB | 46.7 |
| hv_shunt | as small_loop_stage1, thick-oxide shunt in the R regulator | 8.802e-07 | tt | 0.985 | 3.13 | 4.24 | 1.98 | 39.7 |
| hv_shunt | as small_loop_stage1, thick-oxide shunt in the R regulator | 8.802e-07 | slow_hot | 0.872 | 2.71 | none, gain +8.6 dB | 1.54 | 45.7 |
| hv_shunt | as small_loop_stage1, thick-oxide shunt in the R regulator | 8.802e-07 | fast_cold | 1.06 | 3.95 | 4.37 | 2.41 | 36.1 |
| hv_shunt | as small_loop_stage1, thick-oxide shunt in the R regulator | 8.802e-07 | slow_cold | 0.936 | 2.88 | 3.84 | 2.17 | 33.9 |
| hv_shunt | as small_loop_stage1, thick-oxide shunt in the R regulator | 8.802e-07 | fast_hot | 1.03 | 3.19 | none, gain +17.4 dB | 1.75 | 47 |
| narrow_loop | as hv_shunt, loop 1/2 | 9.676e-07 | tt | 0.973 | 3.1 | 4.44 | 1.82 | 41 |
| narrow_loop | as hv_shunt, loop 1/2 | 9.676e-07 | slow_hot | 0.835 | 2.48 | none, gain +3.9 dB | 1.39 | 47.6 |
| narrow_loop | as hv_shunt, loop 1/2 | 9.676e-07 | fast_cold | 1.07 | 4.26 | 4.59 | 2.23 | 36.8 |
| narrow_loop | as hv_shunt, loop 1/2 | 9.676e-07 | slow_cold | 0.932 | 2.98 | 4.01 | 1.99 | 35 |
| narrow_loop | as hv_shunt, loop 1/2 | 9.676e-07 | fast_hot | 0.964 | 2.7 | none, gain +10.9 dB | 1.52 | 48.7 |
| narrow_loop_l1 | as hv_shunt, loop 1/1 | 8.851e-07 | tt | 0.98 | 2.88 | 4.46 | 1.89 | 39.3 |
| narrow_loop_l1 | as hv_shunt, loop 1/1 | 8.851e-07 | slow_hot | 0.857 | 2.3 | none, gain +5.1 dB | 1.45 | 45.3 |
| narrow_loop_l1 | as hv_shunt, loop 1/1 | 8.851e-07 | fast_cold | 1.07 | 3.91 | 4.6 | 2.3 | 35.5 |
| narrow_loop_l1 | as hv_shunt, loop 1/1 | 8.851e-07 | slow_cold | 0.94 | 2.63 | 4.08 | 2.06 | 33.6 |
| narrow_loop_l1 | as hv_shunt, loop 1/1 | 8.851e-07 | fast_hot | 0.994 | 2.87 | none, gain +14.0 dB | 1.61 | 46.5 |
| narrow_loop_wide_cascodes | as narrow_loop, loop cascodes 80/0.5 a slot | 1.175e-06 | tt | 0.948 | 2.93 | 4.1 | 1.5 | 45.7 |
| narrow_loop_wide_cascodes | as narrow_loop, loop cascodes 80/0.5 a slot | 1.175e-06 | slow_hot | 0.793 | 2.35 | none, gain +4.1 dB | 1.12 | 53.7 |
| narrow_loop_wide_cascodes | as narrow_loop, loop cascodes 80/0.5 a slot | 1.175e-06 | fast_cold | 1.07 | 4.14 | 4.16 | 1.88 | 40.4 |
| narrow_loop_wide_cascodes | as narrow_loop, loop cascodes 80/0.5 a slot | 1.175e-06 | slow_cold | 0.953 | 2.84 | 3.78 | 1.72 | 38.6 |
| narrow_loop_wide_cascodes | as narrow_loop, loop cascodes 80/0.5 a slot | 1.175e-06 | fast_hot | 0.892 | 2.75 | none, gain +11.3 dB | 1.21 | 55 |
| hv_loop | as small_loop_stage1, thick-oxide loop 10/1 | 8.032e-07 | tt | 0.99 | 1.87 | 4.18 | 2.06 | 36.9 |
| hv_loop | as small_loop_stage1, thick-oxide loop 10/1 | 8.032e-07 | slow_hot | 0.982 | 5.59 | 3.86 | 2.29 | 39.2 |
| hv_loop | as small_loop_stage1, thick-oxide loop 10/1 | 8.032e-07 | fast_cold | 0.989 | 2.61 | 4.38 | 2.19 | 33.7 |
| hv_loop | as small_loop_stage1, thick-oxide loop 10/1 | 8.032e-07 | slow_cold | 0.915 | 2.44 | 3.89 | 2.04 | 30.4 |
| hv_loop | as small_loop_stage1, thick-oxide loop 10/1 | 8.032e-07 | fast_hot | 1.16 | 3.01 | none, gain +7.6 dB | none, gain -3.8 dB | 43.2 |
| hv_loop_wide | as small_loop_stage1, thick-oxide loop 20/0.45 | 9.053e-07 | tt | 0.992 | 1.52 | 3.59 | 2.11 | 39.5 |
| hv_loop_wide | as small_loop_stage1, thick-oxide loop 20/0.45 | 9.053e-07 | slow_hot | 1.02 | 3.26 | 3.36 | 2.42 | 43.1 |
| hv_loop_wide | as small_loop_stage1, thick-oxide loop 20/0.45 | 9.053e-07 | fast_cold | 1 | 1.75 | 3.72 | 2.32 | 36.2 |
| hv_loop_wide | as small_loop_stage1, thick-oxide loop 20/0.45 | 9.053e-07 | slow_cold | 0.918 | 1.77 | 3.34 | 2.13 | 33.1 |
| hv_loop_wide | as small_loop_stage1, thick-oxide loop 20/0.45 | 9.053e-07 | fast_hot | 1.17 | 2.94 | none, gain +10.2 dB | none, gain -3.8 dB | 46.8 |
| hv_loop_shunt | as hv_loop_wide, thick-oxide shunt in the R regulator | 9.323e-07 | tt | 0.987 | 1.35 | 3.67 | 1.87 | 40.1 |
| hv_loop_shunt | as hv_loop_wide, thick-oxide shunt in the R regulator | 9.323e-07 | slow_hot | 0.955 | 5.76 | 3.6 | none, gain -3.4 dB | 41.7 |
| hv_loop_shunt | as hv_loop_wide, thick-oxide shunt in the R regulator | 9.323e-07 | fast_cold | 1.03 | 1.7 | 3.74 | 2.31 | 36.6 |
| hv_loop_shunt | as hv_loop_wide, thick-oxide shunt in the R regulator | 9.323e-07 | slow_cold | 0.953 | 1.85 | 3.35 | 2.15 | 33.1 |
| hv_loop_shunt | as hv_loop_wide, thick-oxide shunt in the R regulator | 9.323e-07 | fast_hot | 1.02 | 0.967 | none, gain +6.8 dB | 1.46 | 46.6 |
| hv_loop_shunt_sink4 | as hv_loop_shunt, thick-oxide sinks 10/4 | 9.174e-07 | tt | 0.986 | 0.974 | 3.73 | 1.83 | 39.6 |
| hv_loop_shunt_sink4 | as hv_loop_shunt, thick-oxide sinks 10/4 | 9.174e-07 | slow_hot | 0.946 | 5.37 | 3.59 | none, gain -3.2 dB | 41.5 |
| hv_loop_shunt_sink4 | as hv_loop_shunt, thick-oxide sinks 10/4 | 9.174e-07 | fast_cold | 1.05 | 1.09 | 3.88 | 2.24 | 35.8 |
| hv_loop_shunt_sink4 | as hv_loop_shunt, thick-oxide sinks 10/4 | 9.174e-07 | slow_cold | 0.967 | 1.4 | 3.44 | 2.13 | 32.9 |
| hv_loop_shunt_sink4 | as hv_loop_shunt, thick-oxide sinks 10/4 | 9.174e-07 | fast_hot | 1.01 | 0.732 | none, gain +6.9 dB | 1.45 | 46.1 |
| high_out | as hv_loop_shunt_sink4, IOUT held at 0.85 VDD | 9.422e-07 | tt | 0.984 | 0.929 | 3.72 | 1.8 | 40.2 |
| high_out | as hv_loop_shunt_sink4, IOUT held at 0.85 VDD | 9.422e-07 | slow_hot | 0.856 | 5.3 | 3.54 | none, gain -3.3 dB | 42.2 |
| high_out | as hv_loop_shunt_sink4, IOUT held at 0.85 VDD | 9.422e-07 | fast_cold | 1.07 | 1.09 | 3.88 | 2.25 | 36.2 |
| high_out | as hv_loop_shunt_sink4, IOUT held at 0.85 VDD | 9.422e-07 | slow_cold | 0.958 | 1.34 | 3.42 | 2.06 | 33.3 |
| high_out | as hv_loop_shunt_sink4, IOUT held at 0.85 VDD | 9.422e-07 | fast_hot | 0.939 | 0.624 | none, gain +6.9 dB | 1.37 | 46.9 |
| high_out_lv_shunt | as hv_loop_wide with sinks 10/4, IOUT held at 0.85 VDD | 8.982e-07 | tt | 0.99 | 0.98 | 3.66 | 2.06 | 39.2 |
| high_out_lv_shunt | as hv_loop_wide with sinks 10/4, IOUT held at 0.85 VDD | 8.982e-07 | slow_hot | 0.939 | 2.32 | 3.32 | 2.46 | 43 |
| high_out_lv_shunt | as hv_loop_wide with sinks 10/4, IOUT held at 0.85 VDD | 8.982e-07 | fast_cold | 1.03 | 1.12 | 3.87 | 2.26 | 35.5 |
| high_out_lv_shunt | as hv_loop_wide with sinks 10/4, IOUT held at 0.85 VDD | 8.982e-07 | slow_cold | 0.92 | 1.27 | 3.41 | 2.06 | 33 |
| high_out_lv_shunt | as hv_loop_wide with sinks 10/4, IOUT held at 0.85 VDD | 8.982e-07 | fast_hot | 1.26 | 3.06 | none, gain +11.1 dB | 4.07 | 46.5 |
| high_out_wide_shunt | as high_out_lv_shunt, thick-oxide shunt 80/0.5 | 9.265e-07 | tt | 0.986 | 0.923 | 3.71 | 1.86 | 39.8 |
| high_out_wide_shunt | as high_out_lv_shunt, thick-oxide shunt 80/0.5 | 9.265e-07 | slow_hot | 0.864 | 4.59 | 3.54 | 1.27 | 42 |
| high_out_wide_shunt | as high_out_lv_shunt, thick-oxide shunt 80/0.5 | 9.265e-07 | fast_cold | 1.07 | 1.09 | 3.88 | 2.3 | 35.9 |
| high_out_wide_shunt | as high_out_lv_shunt, thick-oxide shunt 80/0.5 | 9.265e-07 | slow_cold | 0.956 | 1.31 | 3.42 | 2.12 | 33.1 |
| high_out_wide_shunt | as high_out_lv_shunt, thick-oxide shunt 80/0.5 | 9.265e-07 | fast_hot | 0.966 | 0.603 | none, gain +7.0 dB | 1.48 | 46.5 |
| high_out_wide_shunt_pb | as high_out_wide_shunt, sources 2.5/10 | 9.178e-07 | tt | 0.986 | 0.902 | 3.73 | 1.83 | 39.2 |
| high_out_wide_shunt_pb | as high_out_wide_shunt, sources 2.5/10 | 9.178e-07 | slow_hot | 0.858 | 7.04 | 3.58 | none, gain -6.8 dB | 39.7 |
| high_out_wide_shunt_pb | as high_out_wide_shunt, sources 2.5/10 | 9.178e-07 | fast_cold | 1.07 | 1.05 | 3.9 | 2.29 | 35.6 |
| high_out_wide_shunt_pb | as high_out_wide_shunt, sources 2.5/10 | 9.178e-07 | slow_cold | 0.956 | 1.62 | 3.43 | 2.03 | 31.3 |
| high_out_wide_shunt_pb | as high_out_wide_shunt, sources 2.5/10 | 9.178e-07 | fast_hot | 0.966 | 0.813 | none, gain +3.7 dB | 1.44 | 44.3 |
| plain_stage | as high_out_lv_shunt, interstage mirror without cascodes | 8.131e-07 | tt | 1 | 1.09 | 3.66 | 2.82 | 37.3 |
| plain_stage | as high_out_lv_shunt, interstage mirror without cascodes | 8.131e-07 | slow_hot | 0.968 | 2.39 | 3.32 | 2.83 | 40.6 |
| plain_stage | as high_out_lv_shunt, interstage mirror without cascodes | 8.131e-07 | fast_cold | 1.01 | 1.04 | 3.87 | 3.03 | 34.1 |
| plain_stage | as high_out_lv_shunt, interstage mirror without cascodes | 8.131e-07 | slow_cold | 0.897 | 1.71 | 3.41 | 2.74 | 31.4 |
| plain_stage | as high_out_lv_shunt, interstage mirror without cascodes | 8.131e-07 | fast_hot | 1.2 | 3.06 | none, gain +10.8 dB | none, gain -3.0 dB | 44 |
| plain_stage_shunt | as high_out_wide_shunt, interstage mirror without cascodes | 8.232e-07 | tt | 0.999 | 1.03 | 3.71 | 2.72 | 37.4 |
| plain_stage_shunt | as high_out_wide_shunt, interstage mirror without cascodes | 8.232e-07 | slow_hot | 0.936 | 4.5 | 3.54 | 2.06 | 39.1 |
| plain_stage_shunt | as high_out_wide_shunt, interstage mirror without cascodes | 8.232e-07 | fast_cold | 1.04 | 1.01 | 3.88 | 3.15 | 34.2 |
| plain_stage_shunt | as high_out_wide_shunt, interstage mirror without cascodes | 8.232e-07 | slow_cold | 0.922 | 1.76 | 3.42 | 2.88 | 31.2 |
| plain_stage_shunt | as high_out_wide_shunt, interstage mirror without cascodes | 8.232e-07 | fast_hot | 1.06 | 0.643 | none, gain +6.9 dB | 2.33 | 43.5 |
| plain_stage_shunt_pb | as high_out_wide_shunt_pb, interstage mirror without cascodes | 8.136e-07 | tt | 0.999 | 1.01 | 3.73 | 2.71 | 36.9 |
| plain_stage_shunt_pb | as high_out_wide_shunt_pb, interstage mirror without cascodes | 8.136e-07 | slow_hot | 0.933 | 6.85 | 3.58 | none, gain -5.9 dB | 36.8 |
| plain_stage_shunt_pb | as high_out_wide_shunt_pb, interstage mirror without cascodes | 8.136e-07 | fast_cold | 1.04 | 0.973 | 3.9 | 3.15 | 33.9 |
| plain_stage_shunt_pb | as high_out_wide_shunt_pb, interstage mirror without cascodes | 8.136e-07 | slow_cold | 0.921 | 1.98 | 3.44 | 2.82 | 29.6 |
| plain_stage_shunt_pb | as high_out_wide_shunt_pb, interstage mirror without cascodes | 8.136e-07 | fast_hot | 1.06 | 0.791 | none, gain +3.6 dB | 2.3 | 41.5 |
| plain_stage_p10 | as plain_stage, sources 10/10 | 8.286e-07 | tt | 1 | 1.11 | 3.61 | 2.83 | 37.8 |
| plain_stage_p10 | as plain_stage, sources 10/10 | 8.286e-07 | slow_hot | 0.968 | 1.61 | none, gain +3.1 dB | 2.81 | 42.5 |
| plain_stage_p10 | as plain_stage, sources 10/10 | 8.286e-07 | fast_cold | 1.01 | 1.07 | 3.82 | 3.03 | 34.5 |
| plain_stage_p10 | as plain_stage, sources 10/10 | 8.286e-07 | slow_cold | 0.899 | 1.69 | 3.38 | 2.76 | 32.1 |
| plain_stage_p10 | as plain_stage, sources 10/10 | 8.286e-07 | fast_hot | 1.2 | 3.06 | none, gain +18.5 dB | 4.17 | 44.7 |
| hv_sources | as plain_stage, thick-oxide sources 20/1 | 8.094e-07 | tt | 1 | 1.06 | 3.62 | 2.82 | 37.1 |
| hv_sources | as plain_stage, thick-oxide sources 20/1 | 8.094e-07 | slow_hot | 0.959 | 1.38 | 3.36 | 2.73 | 42.7 |
| hv_sources | as plain_stage, thick-oxide sources 20/1 | 8.094e-07 | fast_cold | 1.01 | 0.951 | 3.83 | 3.03 | 33.7 |
| hv_sources | as plain_stage, thick-oxide sources 20/1 | 8.094e-07 | slow_cold | 0.902 | 1.43 | 3.43 | 2.74 | 31.4 |
| hv_sources | as plain_stage, thick-oxide sources 20/1 | 8.094e-07 | fast_hot | 1.17 | 3.01 | none, gain +5.9 dB | 3.99 | 44.1 |
| hv_sources_shunt | as plain_stage_shunt, thick-oxide sources 20/1 | 8.224e-07 | tt | 0.999 | 0.987 | 3.68 | 2.72 | 37.4 |
| hv_sources_shunt | as plain_stage_shunt, thick-oxide sources 20/1 | 8.224e-07 | slow_hot | 0.934 | 2 | 3.52 | 2.21 | 42.7 |
| hv_sources_shunt | as plain_stage_shunt, thick-oxide sources 20/1 | 8.224e-07 | fast_cold | 1.04 | 0.921 | 3.85 | 3.16 | 33.9 |
| hv_sources_shunt | as plain_stage_shunt, thick-oxide sources 20/1 | 8.224e-07 | slow_cold | 0.929 | 1.46 | 3.44 | 2.9 | 31.6 |
| hv_sources_shunt | as plain_stage_shunt, thick-oxide sources 20/1 | 8.224e-07 | fast_hot | 1.05 | 0.627 | none, gain +3.2 dB | 2.34 | 44.1 |
| chosen | as hv_sources_shunt, lowest setting 4 nA | 8.224e-07 | tt | 0.999 | 0.987 | 4.91 | 2.72 | 37.4 |
| chosen | as hv_sources_shunt, lowest setting 4 nA | 8.224e-07 | slow_hot | 0.934 | 2 | 4.68 | 2.21 | 42.7 |
| chosen | as hv_sources_shunt, lowest setting 4 nA | 8.224e-07 | fast_cold | 1.04 | 0.921 | 5.14 | 3.16 | 33.9 |
| chosen | as hv_sources_shunt, lowest setting 4 nA | 8.224e-07 | slow_cold | 0.929 | 1.46 | 4.58 | 2.9 | 31.6 |
| chosen | as hv_sources_shunt, lowest setting 4 nA | 8.224e-07 | fast_hot | 1.05 | 0.627 | 5.08 | 2.34 | 44.1 |
