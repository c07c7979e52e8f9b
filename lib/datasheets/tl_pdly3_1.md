# tl_pdly3_1: programmable delay, 3-bit binary select S2 S1 S0, X = A, one step more a code

Written by `make datasheets` (trimlag/datasheet.py); the one-page PDF with the layout picture and the plot is `build/datasheets/tl_pdly3_1.pdf`. Liberty figures are the files in `lib/` at their own table points; the temperature sweep is ngspice on the extracted netlist. CI builds it again and compares.

- function: X = A
- pins: A (input), S0 (input), S1 (input), S2 (input), X (output), VDD (power), VSS (ground)
- LEF class: CORE
- kit peer: sg13g2_dlygate4sd3_1
- corners: typ mos_tt 1.20 V 27 C; slow mos_ss 1.08 V 125 C; fast mos_ff 1.32 V -40 C; hot mos_ss 1.08 V 150 C

## area: ours from lib/tl_cells.lef, the kit peer's from the kit's LEF

| cell | width um | height um | area um2 |
|---|---|---|---|
| tl_pdly3_1 | 19.20 | 3.360 | 64.51 |
| sg13g2_dlygate4sd3_1 | 4.320 | 3.780 | 16.33 |
| tl_pdly3_1/sg13g2_dlygate4sd3_1 | 4.444 | 0.8889 | 3.951 |

## pins: input capacitance (Liberty capacitance)

| pin | typ fF | slow fF | fast fF | hot fF |
|---|---|---|---|---|
| A | 1.848 | 1.719 | 1.973 | 1.725 |
| S0 | 1.299 | 1.246 | 1.356 | 1.248 |
| S1 | 1.809 | 1.756 | 1.868 | 1.758 |
| S2 | 2.418 | 2.359 | 2.480 | 2.361 |

## leakage: cell_leakage_power (cell) and each input state (Liberty)

| state | typ pW | slow pW | fast pW | hot pW |
|---|---|---|---|---|
| cell | 278.4 | 1225 | 423.6 | 3821 |
| !A&!S0&!S1&!S2&!X | 298.8 | 1336 | 476.0 | 4200 |
| !A&!S0&!S1&S2&!X | 290.3 | 1334 | 450.2 | 4197 |
| !A&!S0&S1&!S2&!X | 290.3 | 1334 | 450.2 | 4197 |
| !A&!S0&S1&S2&!X | 281.8 | 1331 | 424.4 | 4194 |
| !A&S0&!S1&!S2&!X | 290.3 | 1334 | 450.2 | 4197 |
| !A&S0&!S1&S2&!X | 281.8 | 1331 | 424.4 | 4194 |
| !A&S0&S1&!S2&!X | 281.8 | 1331 | 424.4 | 4194 |
| !A&S0&S1&S2&!X | 273.3 | 1329 | 398.6 | 4192 |
| A&!S0&!S1&!S2&X | 283.5 | 1120 | 448.5 | 3451 |
| A&!S0&!S1&S2&X | 275.0 | 1118 | 422.7 | 3448 |
| A&!S0&S1&!S2&X | 275.0 | 1118 | 422.7 | 3448 |
| A&!S0&S1&S2&X | 266.5 | 1115 | 396.9 | 3445 |
| A&S0&!S1&!S2&X | 275.0 | 1118 | 422.7 | 3448 |
| A&S0&!S1&S2&X | 266.5 | 1115 | 396.9 | 3445 |
| A&S0&S1&!S2&X | 266.5 | 1115 | 396.9 | 3445 |
| A&S0&S1&S2&X | 258.0 | 1113 | 371.1 | 3442 |

## timing A -> X when !S2&!S1&!S0: positive_unate, input transition 40 ps (20-80 %), Liberty tables

| corner, load | cell_rise ps | cell_fall ps | rise_transition ps | fall_transition ps |
|---|---|---|---|---|
| typ 5 fF | 876.9 | 863.2 | 33.74 | 32.89 |
| typ 20 fF | 912.3 | 899.4 | 75.88 | 73.15 |
| typ 50 fF | 976.6 | 963.8 | 166.2 | 157.2 |
| slow 5 fF | 1460 | 1439 | 53.18 | 53.03 |
| slow 20 fF | 1515 | 1499 | 118.2 | 121.2 |
| slow 50 fF | 1616 | 1607 | 258.0 | 263.1 |
| fast 5 fF | 561.7 | 553.3 | 22.87 | 22.17 |
| fast 20 fF | 584.8 | 577.2 | 49.55 | 49.04 |
| fast 50 fF | 625.8 | 619.6 | 106.9 | 105.6 |
| hot 5 fF | 1453 | 1434 | 53.80 | 53.76 |
| hot 20 fF | 1509 | 1494 | 118.4 | 123.1 |
| hot 50 fF | 1609 | 1604 | 257.3 | 267.9 |

## timing A -> X when !S2&!S1&S0: positive_unate, input transition 40 ps (20-80 %), Liberty tables

| corner, load | cell_rise ps | cell_fall ps | rise_transition ps | fall_transition ps |
|---|---|---|---|---|
| typ 5 fF | 1031 | 1026 | 33.92 | 32.93 |
| typ 20 fF | 1067 | 1063 | 75.93 | 73.13 |
| typ 50 fF | 1131 | 1127 | 166.2 | 157.2 |
| slow 5 fF | 1733 | 1739 | 53.34 | 53.04 |
| slow 20 fF | 1788 | 1799 | 118.3 | 121.2 |
| slow 50 fF | 1889 | 1907 | 258.0 | 263.1 |
| fast 5 fF | 663.4 | 655.8 | 22.94 | 22.17 |
| fast 20 fF | 686.6 | 679.8 | 49.60 | 48.97 |
| fast 50 fF | 727.5 | 722.1 | 107.0 | 105.5 |
| hot 5 fF | 1727 | 1733 | 54.08 | 53.77 |
| hot 20 fF | 1783 | 1794 | 118.5 | 123.1 |
| hot 50 fF | 1883 | 1904 | 257.4 | 267.9 |

## timing A -> X when !S2&S1&!S0: positive_unate, input transition 40 ps (20-80 %), Liberty tables

| corner, load | cell_rise ps | cell_fall ps | rise_transition ps | fall_transition ps |
|---|---|---|---|---|
| typ 5 fF | 1178 | 1179 | 34.01 | 32.85 |
| typ 20 fF | 1214 | 1215 | 75.95 | 73.14 |
| typ 50 fF | 1278 | 1280 | 166.2 | 157.2 |
| slow 5 fF | 2000 | 2030 | 53.71 | 53.09 |
| slow 20 fF | 2056 | 2090 | 118.4 | 121.1 |
| slow 50 fF | 2157 | 2199 | 258.0 | 263.1 |
| fast 5 fF | 756.4 | 746.4 | 23.15 | 22.15 |
| fast 20 fF | 779.6 | 770.4 | 49.65 | 49.01 |
| fast 50 fF | 820.6 | 812.8 | 107.0 | 105.5 |
| hot 5 fF | 1998 | 2025 | 54.43 | 53.83 |
| hot 20 fF | 2054 | 2086 | 118.7 | 123.1 |
| hot 50 fF | 2155 | 2196 | 257.4 | 267.9 |

## timing A -> X when !S2&S1&S0: positive_unate, input transition 40 ps (20-80 %), Liberty tables

| corner, load | cell_rise ps | cell_fall ps | rise_transition ps | fall_transition ps |
|---|---|---|---|---|
| typ 5 fF | 1291 | 1293 | 34.30 | 32.90 |
| typ 20 fF | 1327 | 1329 | 76.07 | 73.16 |
| typ 50 fF | 1391 | 1393 | 166.2 | 157.2 |
| slow 5 fF | 2191 | 2235 | 54.01 | 53.07 |
| slow 20 fF | 2247 | 2294 | 118.6 | 121.2 |
| slow 50 fF | 2348 | 2403 | 258.0 | 263.1 |
| fast 5 fF | 832.3 | 817.6 | 23.21 | 22.17 |
| fast 20 fF | 855.4 | 841.5 | 49.73 | 49.05 |
| fast 50 fF | 896.4 | 883.9 | 107.0 | 105.6 |
| hot 5 fF | 2189 | 2225 | 54.81 | 53.82 |
| hot 20 fF | 2245 | 2285 | 118.8 | 123.1 |
| hot 50 fF | 2345 | 2395 | 257.4 | 267.9 |

## timing A -> X when S2&!S1&!S0: positive_unate, input transition 40 ps (20-80 %), Liberty tables

| corner, load | cell_rise ps | cell_fall ps | rise_transition ps | fall_transition ps |
|---|---|---|---|---|
| typ 5 fF | 1456 | 1453 | 34.33 | 32.90 |
| typ 20 fF | 1491 | 1489 | 76.08 | 73.16 |
| typ 50 fF | 1556 | 1553 | 166.3 | 157.2 |
| slow 5 fF | 2523 | 2560 | 53.96 | 53.08 |
| slow 20 fF | 2578 | 2620 | 118.6 | 121.2 |
| slow 50 fF | 2679 | 2728 | 258.0 | 263.1 |
| fast 5 fF | 921.3 | 902.8 | 23.29 | 22.18 |
| fast 20 fF | 944.5 | 926.8 | 49.69 | 49.05 |
| fast 50 fF | 985.4 | 969.2 | 107.0 | 105.6 |
| hot 5 fF | 2545 | 2573 | 54.87 | 53.77 |
| hot 20 fF | 2601 | 2634 | 118.8 | 123.1 |
| hot 50 fF | 2701 | 2744 | 257.4 | 267.9 |

## timing A -> X when S2&!S1&S0: positive_unate, input transition 40 ps (20-80 %), Liberty tables

| corner, load | cell_rise ps | cell_fall ps | rise_transition ps | fall_transition ps |
|---|---|---|---|---|
| typ 5 fF | 1643 | 1634 | 34.31 | 32.85 |
| typ 20 fF | 1679 | 1670 | 76.08 | 73.14 |
| typ 50 fF | 1743 | 1735 | 166.3 | 157.2 |
| slow 5 fF | 2843 | 2881 | 54.21 | 53.09 |
| slow 20 fF | 2899 | 2941 | 118.7 | 121.1 |
| slow 50 fF | 3000 | 3049 | 258.1 | 263.1 |
| fast 5 fF | 1047 | 1021 | 23.30 | 22.17 |
| fast 20 fF | 1070 | 1045 | 49.78 | 48.99 |
| fast 50 fF | 1111 | 1087 | 107.0 | 105.5 |
| hot 5 fF | 2876 | 2900 | 55.17 | 53.83 |
| hot 20 fF | 2932 | 2961 | 119.0 | 123.1 |
| hot 50 fF | 3032 | 3071 | 257.5 | 267.9 |

## timing A -> X when S2&S1&!S0: positive_unate, input transition 40 ps (20-80 %), Liberty tables

| corner, load | cell_rise ps | cell_fall ps | rise_transition ps | fall_transition ps |
|---|---|---|---|---|
| typ 5 fF | 1792 | 1779 | 34.53 | 32.85 |
| typ 20 fF | 1828 | 1816 | 76.19 | 73.14 |
| typ 50 fF | 1892 | 1880 | 166.3 | 157.2 |
| slow 5 fF | 3111 | 3154 | 54.62 | 53.03 |
| slow 20 fF | 3167 | 3214 | 118.9 | 121.2 |
| slow 50 fF | 3268 | 3322 | 258.2 | 263.2 |
| fast 5 fF | 1143 | 1109 | 23.40 | 22.13 |
| fast 20 fF | 1166 | 1133 | 49.83 | 49.02 |
| fast 50 fF | 1207 | 1175 | 107.0 | 105.6 |
| hot 5 fF | 3153 | 3175 | 55.44 | 53.83 |
| hot 20 fF | 3209 | 3236 | 119.1 | 123.1 |
| hot 50 fF | 3309 | 3346 | 257.6 | 268.0 |

## timing A -> X when S2&S1&S0: positive_unate, input transition 40 ps (20-80 %), Liberty tables

| corner, load | cell_rise ps | cell_fall ps | rise_transition ps | fall_transition ps |
|---|---|---|---|---|
| typ 5 fF | 1944 | 1924 | 34.77 | 32.87 |
| typ 20 fF | 1980 | 1960 | 76.25 | 73.14 |
| typ 50 fF | 2044 | 2024 | 166.3 | 157.2 |
| slow 5 fF | 3368 | 3408 | 54.80 | 53.06 |
| slow 20 fF | 3424 | 3468 | 119.0 | 121.1 |
| slow 50 fF | 3525 | 3576 | 258.1 | 263.1 |
| fast 5 fF | 1245 | 1202 | 23.65 | 22.16 |
| fast 20 fF | 1268 | 1226 | 49.77 | 49.04 |
| fast 50 fF | 1309 | 1268 | 107.0 | 105.5 |
| hot 5 fF | 3417 | 3431 | 55.83 | 53.83 |
| hot 20 fF | 3473 | 3492 | 119.3 | 123.2 |
| hot 50 fF | 3573 | 3602 | 257.6 | 267.9 |

## timing A -> X: positive_unate, input transition 40 ps (20-80 %), Liberty tables

| corner, load | cell_rise ps | cell_fall ps | rise_transition ps | fall_transition ps |
|---|---|---|---|---|
| typ 5 fF | 1944 | 1924 | 34.77 | 32.87 |
| typ 20 fF | 1980 | 1960 | 76.25 | 73.14 |
| typ 50 fF | 2044 | 2024 | 166.3 | 157.2 |
| slow 5 fF | 3368 | 3408 | 54.80 | 53.06 |
| slow 20 fF | 3424 | 3468 | 119.0 | 121.1 |
| slow 50 fF | 3525 | 3576 | 258.1 | 263.1 |
| fast 5 fF | 1245 | 1202 | 23.65 | 22.16 |
| fast 20 fF | 1268 | 1226 | 49.77 | 49.04 |
| fast 50 fF | 1309 | 1268 | 107.0 | 105.5 |
| hot 5 fF | 3417 | 3431 | 55.83 | 53.83 |
| hot 20 fF | 3473 | 3492 | 119.3 | 123.2 |
| hot 50 fF | 3573 | 3602 | 257.6 | 267.9 |

## history: the Liberty figures are from rest; they hold, each edge within 2 % or 2 ps, once the input has been held this long before its edge (reports/history.md, 40 ps, 5 fF; — : not after 10x the own delay)

| corner | own delay ps | hold x own | hold ns |
|---|---|---|---|
| typ code 0 | 876.9 | 1.500 | 1.315 |
| typ code 1 | 1031 | 1.500 | 1.546 |
| typ code 2 | 1179 | 1.500 | 1.768 |
| typ code 3 | 1293 | 1.500 | 1.940 |
| typ code 4 | 1456 | 1.500 | 2.184 |
| typ code 5 | 1643 | 1.500 | 2.465 |
| typ code 6 | 1792 | 1.500 | 2.688 |
| typ code 7 | 1944 | 1.500 | 2.916 |
| slow code 0 | 1460 | 1.500 | 2.190 |
| slow code 1 | 1739 | 1.500 | 2.608 |
| slow code 2 | 2030 | 1.500 | 3.045 |
| slow code 3 | 2235 | 1.500 | 3.353 |
| slow code 4 | 2560 | 1.500 | 3.840 |
| slow code 5 | 2881 | 1.500 | 4.322 |
| slow code 6 | 3154 | 1.500 | 4.731 |
| slow code 7 | 3408 | 1.500 | 5.112 |
| fast code 0 | 561.7 | 1.500 | 0.8426 |
| fast code 1 | 663.4 | 1.500 | 0.9951 |
| fast code 2 | 756.4 | 1.500 | 1.135 |
| fast code 3 | 832.3 | 1.500 | 1.248 |
| fast code 4 | 921.3 | 1.500 | 1.382 |
| fast code 5 | 1047 | 1.500 | 1.571 |
| fast code 6 | 1143 | 1.500 | 1.714 |
| fast code 7 | 1245 | 1.500 | 1.867 |

## temperature A -> X when !S2&!S1&!S0: mos_tt, 1.20 V; input 40 ps (20-80 %), load 5 fF; ngspice on the extracted netlist, one session

| temperature | cell_rise ps | cell_fall ps | rise_transition ps | fall_transition ps |
|---|---|---|---|---|
| -40 C | 837.2 | 822.7 | 31.78 | 31.54 |
| 0 C | 861.9 | 848.0 | 32.92 | 32.25 |
| 27 C | 876.9 | 863.2 | 33.74 | 32.89 |
| 85 C | 903.7 | 889.5 | 35.63 | 34.67 |
| 125 C | 918.4 | 903.0 | 36.93 | 35.98 |
| 150 C | 926.4 | 909.7 | 37.70 | 36.99 |

## spread A -> X when !S2&!S1&!S0: delay from -40 to 125 C at mos_tt, 1.20 V (the table above; % of the 27 C figure)

| delay | min ps | max ps | max - min ps | spread % |
|---|---|---|---|---|
| cell_rise | 837.2 | 918.4 | 81.20 | 9.260 |
| cell_fall | 822.7 | 903.0 | 80.30 | 9.303 |

## temperature A -> X when !S2&!S1&S0: mos_tt, 1.20 V; input 40 ps (20-80 %), load 5 fF; ngspice on the extracted netlist, one session

| temperature | cell_rise ps | cell_fall ps | rise_transition ps | fall_transition ps |
|---|---|---|---|---|
| -40 C | 972.4 | 967.2 | 31.86 | 31.53 |
| 0 C | 1009 | 1004 | 32.99 | 32.20 |
| 27 C | 1031 | 1026 | 33.92 | 32.93 |
| 85 C | 1073 | 1064 | 35.74 | 34.62 |
| 125 C | 1096 | 1083 | 37.17 | 35.99 |
| 150 C | 1110 | 1093 | 38.03 | 36.97 |

## spread A -> X when !S2&!S1&S0: delay from -40 to 125 C at mos_tt, 1.20 V (the table above; % of the 27 C figure)

| delay | min ps | max ps | max - min ps | spread % |
|---|---|---|---|---|
| cell_rise | 972.4 | 1096 | 123.6 | 11.99 |
| cell_fall | 967.2 | 1083 | 115.8 | 11.29 |

## temperature A -> X when !S2&S1&!S0: mos_tt, 1.20 V; input 40 ps (20-80 %), load 5 fF; ngspice on the extracted netlist, one session

| temperature | cell_rise ps | cell_fall ps | rise_transition ps | fall_transition ps |
|---|---|---|---|---|
| -40 C | 1095 | 1099 | 31.90 | 31.52 |
| 0 C | 1147 | 1149 | 33.18 | 32.20 |
| 27 C | 1178 | 1179 | 34.01 | 32.85 |
| 85 C | 1239 | 1231 | 36.12 | 34.71 |
| 125 C | 1276 | 1257 | 37.51 | 35.98 |
| 150 C | 1298 | 1271 | 38.46 | 36.97 |

## spread A -> X when !S2&S1&!S0: delay from -40 to 125 C at mos_tt, 1.20 V (the table above; % of the 27 C figure)

| delay | min ps | max ps | max - min ps | spread % |
|---|---|---|---|---|
| cell_rise | 1095 | 1276 | 181.0 | 15.37 |
| cell_fall | 1099 | 1257 | 158.0 | 13.40 |

## temperature A -> X when !S2&S1&S0: mos_tt, 1.20 V; input 40 ps (20-80 %), load 5 fF; ngspice on the extracted netlist, one session

| temperature | cell_rise ps | cell_fall ps | rise_transition ps | fall_transition ps |
|---|---|---|---|---|
| -40 C | 1194 | 1203 | 31.98 | 31.53 |
| 0 C | 1254 | 1260 | 33.32 | 32.22 |
| 27 C | 1291 | 1293 | 34.30 | 32.90 |
| 85 C | 1362 | 1348 | 36.28 | 34.55 |
| 125 C | 1406 | 1377 | 37.78 | 36.01 |
| 150 C | 1432 | 1392 | 38.75 | 36.94 |

## spread A -> X when !S2&S1&S0: delay from -40 to 125 C at mos_tt, 1.20 V (the table above; % of the 27 C figure)

| delay | min ps | max ps | max - min ps | spread % |
|---|---|---|---|---|
| cell_rise | 1194 | 1406 | 212.0 | 16.42 |
| cell_fall | 1203 | 1377 | 174.0 | 13.46 |

## temperature A -> X when S2&!S1&!S0: mos_tt, 1.20 V; input 40 ps (20-80 %), load 5 fF; ngspice on the extracted netlist, one session

| temperature | cell_rise ps | cell_fall ps | rise_transition ps | fall_transition ps |
|---|---|---|---|---|
| -40 C | 1310 | 1315 | 32.04 | 31.45 |
| 0 C | 1399 | 1400 | 33.33 | 32.25 |
| 27 C | 1456 | 1453 | 34.33 | 32.90 |
| 85 C | 1569 | 1549 | 36.31 | 34.62 |
| 125 C | 1640 | 1604 | 37.80 | 36.06 |
| 150 C | 1683 | 1635 | 38.78 | 37.00 |

## spread A -> X when S2&!S1&!S0: delay from -40 to 125 C at mos_tt, 1.20 V (the table above; % of the 27 C figure)

| delay | min ps | max ps | max - min ps | spread % |
|---|---|---|---|---|
| cell_rise | 1310 | 1640 | 330.0 | 22.66 |
| cell_fall | 1315 | 1604 | 289.0 | 19.89 |

## temperature A -> X when S2&!S1&S0: mos_tt, 1.20 V; input 40 ps (20-80 %), load 5 fF; ngspice on the extracted netlist, one session

| temperature | cell_rise ps | cell_fall ps | rise_transition ps | fall_transition ps |
|---|---|---|---|---|
| -40 C | 1463 | 1468 | 32.18 | 31.54 |
| 0 C | 1573 | 1571 | 33.44 | 32.25 |
| 27 C | 1643 | 1634 | 34.31 | 32.85 |
| 85 C | 1784 | 1753 | 36.57 | 34.57 |
| 125 C | 1875 | 1822 | 38.03 | 35.99 |
| 150 C | 1930 | 1862 | 38.93 | 36.96 |

## spread A -> X when S2&!S1&S0: delay from -40 to 125 C at mos_tt, 1.20 V (the table above; % of the 27 C figure)

| delay | min ps | max ps | max - min ps | spread % |
|---|---|---|---|---|
| cell_rise | 1463 | 1875 | 412.0 | 25.08 |
| cell_fall | 1468 | 1822 | 354.0 | 21.66 |

## temperature A -> X when S2&S1&!S0: mos_tt, 1.20 V; input 40 ps (20-80 %), load 5 fF; ngspice on the extracted netlist, one session

| temperature | cell_rise ps | cell_fall ps | rise_transition ps | fall_transition ps |
|---|---|---|---|---|
| -40 C | 1583 | 1590 | 32.30 | 31.44 |
| 0 C | 1710 | 1707 | 33.70 | 32.25 |
| 27 C | 1792 | 1779 | 34.52 | 32.85 |
| 85 C | 1958 | 1915 | 36.77 | 34.69 |
| 125 C | 2066 | 1995 | 38.29 | 36.08 |
| 150 C | 2132 | 2040 | 39.38 | 37.00 |

## spread A -> X when S2&S1&!S0: delay from -40 to 125 C at mos_tt, 1.20 V (the table above; % of the 27 C figure)

| delay | min ps | max ps | max - min ps | spread % |
|---|---|---|---|---|
| cell_rise | 1583 | 2066 | 483.0 | 26.95 |
| cell_fall | 1590 | 1995 | 405.0 | 22.77 |

## temperature A -> X when S2&S1&S0: mos_tt, 1.20 V; input 40 ps (20-80 %), load 5 fF; ngspice on the extracted netlist, one session

| temperature | cell_rise ps | cell_fall ps | rise_transition ps | fall_transition ps |
|---|---|---|---|---|
| -40 C | 1708 | 1714 | 32.40 | 31.50 |
| 0 C | 1852 | 1844 | 33.79 | 32.22 |
| 27 C | 1944 | 1924 | 34.78 | 32.87 |
| 85 C | 2132 | 2074 | 36.94 | 34.66 |
| 125 C | 2255 | 2164 | 38.58 | 36.00 |
| 150 C | 2330 | 2214 | 39.57 | 36.99 |

## spread A -> X when S2&S1&S0: delay from -40 to 125 C at mos_tt, 1.20 V (the table above; % of the 27 C figure)

| delay | min ps | max ps | max - min ps | spread % |
|---|---|---|---|---|
| cell_rise | 1708 | 2255 | 547.0 | 28.14 |
| cell_fall | 1714 | 2164 | 450.0 | 23.39 |
