# tl_pdly2_1: programmable delay, 2-bit binary select S1 S0, X = A, one step more a code

Written by `make datasheets` (trimlag/datasheet.py); the one-page PDF with the layout picture and the plot is `build/datasheets/tl_pdly2_1.pdf`. Liberty figures are the files in `lib/` at their own table points; the temperature sweep is ngspice on the extracted netlist. CI builds it again and compares.

- function: X = A
- pins: A (input), S0 (input), S1 (input), X (output), VDD (power), VSS (ground)
- LEF class: CORE
- kit peer: sg13g2_dlygate4sd3_1
- corners: typ mos_tt 1.20 V 27 C; slow mos_ss 1.08 V 125 C; fast mos_ff 1.32 V -40 C; hot mos_ss 1.08 V 150 C

## area: ours from lib/tl_cells.lef, the kit peer's from the kit's LEF

| cell | width um | height um | area um2 |
|---|---|---|---|
| tl_pdly2_1 | 15.36 | 3.360 | 51.61 |
| sg13g2_dlygate4sd3_1 | 4.320 | 3.780 | 16.33 |
| tl_pdly2_1/sg13g2_dlygate4sd3_1 | 3.556 | 0.8889 | 3.160 |

## pins: input capacitance (Liberty capacitance)

| pin | typ fF | slow fF | fast fF | hot fF |
|---|---|---|---|---|
| A | 1.857 | 1.733 | 1.994 | 1.740 |
| S0 | 1.293 | 1.241 | 1.351 | 1.243 |
| S1 | 1.855 | 1.799 | 1.915 | 1.801 |

## leakage: cell_leakage_power (cell) and each input state (Liberty)

| state | typ pW | slow pW | fast pW | hot pW |
|---|---|---|---|---|
| cell | 258.6 | 1219 | 377.1 | 3817 |
| !A&!S0&!S1&!X | 274.8 | 1330 | 416.7 | 4196 |
| !A&!S0&S1&!X | 266.3 | 1328 | 390.9 | 4193 |
| !A&S0&!S1&!X | 266.3 | 1328 | 390.9 | 4193 |
| !A&S0&S1&!X | 257.8 | 1325 | 365.1 | 4190 |
| A&!S0&!S1&X | 259.5 | 1113 | 389.2 | 3443 |
| A&!S0&S1&X | 251.0 | 1111 | 363.4 | 3440 |
| A&S0&!S1&X | 251.0 | 1111 | 363.4 | 3440 |
| A&S0&S1&X | 242.5 | 1108 | 337.6 | 3437 |

## timing A -> X when !S1&!S0: positive_unate, input transition 40 ps (20-80 %), Liberty tables

| corner, load | cell_rise ps | cell_fall ps | rise_transition ps | fall_transition ps |
|---|---|---|---|---|
| typ 5 fF | 724.0 | 704.5 | 33.61 | 32.76 |
| typ 20 fF | 759.4 | 740.8 | 75.75 | 73.06 |
| typ 50 fF | 823.7 | 805.1 | 166.2 | 157.1 |
| slow 5 fF | 1214 | 1180 | 52.94 | 52.90 |
| slow 20 fF | 1270 | 1240 | 118.1 | 121.0 |
| slow 50 fF | 1371 | 1349 | 257.9 | 263.0 |
| fast 5 fF | 464.6 | 452.8 | 22.76 | 22.09 |
| fast 20 fF | 487.8 | 476.7 | 49.41 | 48.99 |
| fast 50 fF | 528.7 | 519.1 | 106.9 | 105.5 |
| hot 5 fF | 1210 | 1177 | 53.66 | 53.57 |
| hot 20 fF | 1266 | 1238 | 118.3 | 123.0 |
| hot 50 fF | 1366 | 1348 | 257.2 | 267.8 |

## timing A -> X when !S1&S0: positive_unate, input transition 40 ps (20-80 %), Liberty tables

| corner, load | cell_rise ps | cell_fall ps | rise_transition ps | fall_transition ps |
|---|---|---|---|---|
| typ 5 fF | 873.6 | 861.2 | 33.69 | 32.83 |
| typ 20 fF | 909.1 | 897.5 | 75.79 | 73.05 |
| typ 50 fF | 973.3 | 961.9 | 166.2 | 157.2 |
| slow 5 fF | 1488 | 1477 | 53.13 | 52.88 |
| slow 20 fF | 1543 | 1537 | 118.2 | 121.0 |
| slow 50 fF | 1644 | 1645 | 257.9 | 263.0 |
| fast 5 fF | 558.0 | 546.7 | 22.86 | 22.06 |
| fast 20 fF | 581.2 | 570.7 | 49.54 | 48.97 |
| fast 50 fF | 622.1 | 613.1 | 106.9 | 105.5 |
| hot 5 fF | 1485 | 1474 | 53.90 | 53.60 |
| hot 20 fF | 1541 | 1535 | 118.4 | 123.0 |
| hot 50 fF | 1641 | 1645 | 257.3 | 267.8 |

## timing A -> X when S1&!S0: positive_unate, input transition 40 ps (20-80 %), Liberty tables

| corner, load | cell_rise ps | cell_fall ps | rise_transition ps | fall_transition ps |
|---|---|---|---|---|
| typ 5 fF | 1026 | 1013 | 33.92 | 32.78 |
| typ 20 fF | 1061 | 1050 | 75.88 | 73.07 |
| typ 50 fF | 1126 | 1114 | 166.2 | 157.2 |
| slow 5 fF | 1776 | 1773 | 53.37 | 52.87 |
| slow 20 fF | 1831 | 1833 | 118.3 | 121.0 |
| slow 50 fF | 1932 | 1941 | 257.9 | 263.1 |
| fast 5 fF | 649.3 | 634.0 | 22.88 | 22.05 |
| fast 20 fF | 672.4 | 657.9 | 49.51 | 48.95 |
| fast 50 fF | 713.4 | 700.3 | 106.9 | 105.5 |
| hot 5 fF | 1784 | 1779 | 54.07 | 53.56 |
| hot 20 fF | 1839 | 1840 | 118.5 | 123.0 |
| hot 50 fF | 1940 | 1950 | 257.3 | 267.8 |

## timing A -> X when S1&S0: positive_unate, input transition 40 ps (20-80 %), Liberty tables

| corner, load | cell_rise ps | cell_fall ps | rise_transition ps | fall_transition ps |
|---|---|---|---|---|
| typ 5 fF | 1171 | 1159 | 34.04 | 32.78 |
| typ 20 fF | 1207 | 1195 | 75.94 | 73.07 |
| typ 50 fF | 1271 | 1259 | 166.2 | 157.2 |
| slow 5 fF | 2036 | 2042 | 53.64 | 52.88 |
| slow 20 fF | 2091 | 2102 | 118.4 | 121.0 |
| slow 50 fF | 2192 | 2211 | 257.9 | 263.1 |
| fast 5 fF | 742.0 | 722.1 | 23.03 | 22.08 |
| fast 20 fF | 765.2 | 746.1 | 49.63 | 48.98 |
| fast 50 fF | 806.2 | 788.5 | 106.9 | 105.5 |
| hot 5 fF | 2048 | 2050 | 54.33 | 53.62 |
| hot 20 fF | 2104 | 2111 | 118.6 | 123.0 |
| hot 50 fF | 2204 | 2221 | 257.3 | 267.8 |

## timing A -> X: positive_unate, input transition 40 ps (20-80 %), Liberty tables

| corner, load | cell_rise ps | cell_fall ps | rise_transition ps | fall_transition ps |
|---|---|---|---|---|
| typ 5 fF | 1171 | 1159 | 34.04 | 32.78 |
| typ 20 fF | 1207 | 1195 | 75.94 | 73.07 |
| typ 50 fF | 1271 | 1259 | 166.2 | 157.2 |
| slow 5 fF | 2036 | 2042 | 53.64 | 52.88 |
| slow 20 fF | 2091 | 2102 | 118.4 | 121.0 |
| slow 50 fF | 2192 | 2211 | 257.9 | 263.1 |
| fast 5 fF | 742.0 | 722.1 | 23.03 | 22.08 |
| fast 20 fF | 765.2 | 746.1 | 49.63 | 48.98 |
| fast 50 fF | 806.2 | 788.5 | 106.9 | 105.5 |
| hot 5 fF | 2048 | 2050 | 54.33 | 53.62 |
| hot 20 fF | 2104 | 2111 | 118.6 | 123.0 |
| hot 50 fF | 2204 | 2221 | 257.3 | 267.8 |

## history: the Liberty figures are from rest; they hold, each edge within 2 % or 2 ps, once the input has been held this long before its edge (reports/history.md, 40 ps, 5 fF; — : not after 10x the own delay)

| corner | own delay ps | hold x own | hold ns |
|---|---|---|---|
| typ code 0 | 724.0 | 1.500 | 1.086 |
| typ code 1 | 873.6 | 1.500 | 1.310 |
| typ code 2 | 1026 | 1.500 | 1.539 |
| typ code 3 | 1171 | 1.500 | 1.756 |
| slow code 0 | 1214 | 1.500 | 1.821 |
| slow code 1 | 1488 | 1.500 | 2.232 |
| slow code 2 | 1776 | 1.500 | 2.664 |
| slow code 3 | 2042 | 1.500 | 3.063 |
| fast code 0 | 464.6 | 1.500 | 0.6969 |
| fast code 1 | 558.0 | 1.500 | 0.8370 |
| fast code 2 | 649.3 | 1.500 | 0.9739 |
| fast code 3 | 742.0 | 1.500 | 1.113 |

## temperature A -> X when !S1&!S0: mos_tt, 1.20 V; input 40 ps (20-80 %), load 5 fF; ngspice on the extracted netlist, one session

| temperature | cell_rise ps | cell_fall ps | rise_transition ps | fall_transition ps |
|---|---|---|---|---|
| -40 C | 690.1 | 670.4 | 31.59 | 31.37 |
| 0 C | 710.9 | 691.5 | 32.82 | 32.14 |
| 27 C | 724.0 | 704.5 | 33.61 | 32.76 |
| 85 C | 747.7 | 727.5 | 35.36 | 34.47 |
| 125 C | 760.9 | 739.6 | 36.77 | 35.92 |
| 150 C | 768.2 | 745.8 | 37.58 | 36.82 |

## spread A -> X when !S1&!S0: delay from -40 to 125 C at mos_tt, 1.20 V (the table above; % of the 27 C figure)

| delay | min ps | max ps | max - min ps | spread % |
|---|---|---|---|---|
| cell_rise | 690.1 | 760.9 | 70.80 | 9.779 |
| cell_fall | 670.4 | 739.6 | 69.20 | 9.823 |

## temperature A -> X when !S1&S0: mos_tt, 1.20 V; input 40 ps (20-80 %), load 5 fF; ngspice on the extracted netlist, one session

| temperature | cell_rise ps | cell_fall ps | rise_transition ps | fall_transition ps |
|---|---|---|---|---|
| -40 C | 819.4 | 806.8 | 31.62 | 31.42 |
| 0 C | 853.0 | 840.8 | 32.87 | 32.15 |
| 27 C | 873.6 | 861.2 | 33.69 | 32.83 |
| 85 C | 912.0 | 896.9 | 35.61 | 34.52 |
| 125 C | 934.4 | 915.5 | 37.01 | 35.93 |
| 150 C | 947.1 | 925.1 | 37.82 | 36.83 |

## spread A -> X when !S1&S0: delay from -40 to 125 C at mos_tt, 1.20 V (the table above; % of the 27 C figure)

| delay | min ps | max ps | max - min ps | spread % |
|---|---|---|---|---|
| cell_rise | 819.4 | 934.4 | 115.0 | 13.16 |
| cell_fall | 806.8 | 915.5 | 108.7 | 12.62 |

## temperature A -> X when S1&!S0: mos_tt, 1.20 V; input 40 ps (20-80 %), load 5 fF; ngspice on the extracted netlist, one session

| temperature | cell_rise ps | cell_fall ps | rise_transition ps | fall_transition ps |
|---|---|---|---|---|
| -40 C | 940.3 | 929.3 | 31.74 | 31.40 |
| 0 C | 992.9 | 981.6 | 32.97 | 32.14 |
| 27 C | 1026 | 1013 | 33.92 | 32.78 |
| 85 C | 1090 | 1071 | 35.87 | 34.57 |
| 125 C | 1129 | 1103 | 37.18 | 35.82 |
| 150 C | 1152 | 1121 | 38.05 | 36.82 |

## spread A -> X when S1&!S0: delay from -40 to 125 C at mos_tt, 1.20 V (the table above; % of the 27 C figure)

| delay | min ps | max ps | max - min ps | spread % |
|---|---|---|---|---|
| cell_rise | 940.3 | 1129 | 188.7 | 18.39 |
| cell_fall | 929.3 | 1103 | 173.7 | 17.15 |

## temperature A -> X when S1&S0: mos_tt, 1.20 V; input 40 ps (20-80 %), load 5 fF; ngspice on the extracted netlist, one session

| temperature | cell_rise ps | cell_fall ps | rise_transition ps | fall_transition ps |
|---|---|---|---|---|
| -40 C | 1063 | 1054 | 31.90 | 31.38 |
| 0 C | 1129 | 1119 | 33.11 | 32.11 |
| 27 C | 1171 | 1159 | 34.04 | 32.78 |
| 85 C | 1254 | 1230 | 36.04 | 34.57 |
| 125 C | 1306 | 1271 | 37.40 | 35.93 |
| 150 C | 1337 | 1293 | 38.24 | 36.78 |

## spread A -> X when S1&S0: delay from -40 to 125 C at mos_tt, 1.20 V (the table above; % of the 27 C figure)

| delay | min ps | max ps | max - min ps | spread % |
|---|---|---|---|---|
| cell_rise | 1063 | 1306 | 243.0 | 20.75 |
| cell_fall | 1054 | 1271 | 217.0 | 18.72 |
