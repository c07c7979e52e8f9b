# trim-lag delay cells after a held input: the history bench

Written by `make` (trimlag/history.py, after the views) from the Liberty files,
`lib/tl_typ_1p20V_27C.lib`, `lib/tl_slow_1p08V_125C.lib`, `lib/tl_fast_1p32V_m40C.lib`, and the history bench on the extracted netlists; `python3 -m
trimlag.history --ext build/ext` writes it again. CI simulates it again from its own
extracted netlists and compares it with this one: a time figure (unit ps) within 1 % or
0.5 ps, the larger, text and row names exactly (a row missing or extra is
a difference); the deviations, the periodic LSB, DNL and order and the goals are held to
the figures beside them instead.

The Liberty figures are measured from rest: the input has stood at its level since the DC
state before its edge. Here the input is held for a while before each edge instead.

- Cells: every delay cell of cells/ (names starting `tl_dly`, `hold_fix = true`,
  `select` in the .toml); a programmable delay once a code, its select inputs held.
- Point: the table point nearest 40 ps input transition (20-80 %, a linear ramp of
  tr/0.6) and 5 fF load, as trimlag/pdly.py reports the codes; each Liberty's in `points`.
- Liberty: cell_rise (the rise row) or cell_fall at that point; unit: the own delay, the
  larger of the two; each hold below is that many times the unit.
- The bench (trimlag/history.py, not the characterisation's): the extracted netlist, one
  ngspice run a cell, code and corner, one thread. rest: the input's edge from the DC
  state. 1.5x, 2x, 3x, 10x: the input rises from rest,
  is held that long, falls, is held as long, rises, and the same with each longer hold;
  the edge after the hold. Delay: the input's 50 % to the output's 50 %.
- dev Liberty: of the holds of 2x and more, the delay farthest from the
  Liberty figure, (delay - Liberty)/Liberty; dev rest: the same against rest.
- Gate (SPEC.md section 7, S30): after a hold of 2x or more, each edge within
  2 % or 2 ps of its Liberty figure, the larger.

## points: the report point of each Liberty

| corner | Liberty | tr ps | load fF |
|---|---|---|---|
| typ | tl_typ_1p20V_27C | 40.00 | 5.000 |
| slow | tl_slow_1p08V_125C | 40.00 | 5.000 |
| fast | tl_fast_1p32V_m40C | 40.00 | 5.000 |

## typ: mos_tt, 1.20 V, 27 C

| cell code edge | Liberty ps | unit ps | rest ps | 1.5x ps | 2x ps | 3x ps | 10x ps | dev Liberty % | dev rest % |
|---|---|---|---|---|---|---|---|---|---|
| tl_dly2_1 rise | 134.1 | 154.7 | 134.1 | 128.3 | 133.6 | 134.1 | 134.1 | -0.3646 | -0.3752 |
| tl_dly2_1 fall | 154.7 | 154.7 | 154.8 | 150.6 | 154.5 | 154.8 | 154.8 | -0.1540 | -0.1880 |
| tl_dly4_1 rise | 920.6 | 1056 | 920.7 | 914.1 | 920.2 | 920.7 | 920.7 | -0.04420 | -0.05682 |
| tl_dly4_1 fall | 1056 | 1056 | 1057 | 1044 | 1055 | 1057 | 1057 | -0.1256 | -0.1333 |
| tl_dly6_1 rise | 1736 | 1934 | 1735 | 1631 | 1712 | 1735 | 1735 | -1.328 | -1.327 |
| tl_dly6_1 fall | 1934 | 1934 | 1934 | 1903 | 1931 | 1934 | 1934 | -0.1295 | -0.1308 |
| tl_hold1_1 rise | 1399 | 1399 | 1399 | 1333 | 1385 | 1399 | 1399 | -1.006 | -1.011 |
| tl_hold1_1 fall | 1313 | 1399 | 1313 | 1251 | 1305 | 1312 | 1313 | -0.5728 | -0.5791 |
| tl_hold2_1 rise | 2802 | 2802 | 2802 | 2727 | 2789 | 2802 | 2802 | -0.4596 | -0.4629 |
| tl_hold2_1 fall | 2393 | 2802 | 2394 | 2326 | 2386 | 2394 | 2394 | -0.3307 | -0.3410 |
| tl_pdly2_1 code 0 rise | 724.0 | 724.0 | 723.8 | 723.8 | 723.8 | 723.8 | 723.8 | -0.02591 | 0.001014 |
| tl_pdly2_1 code 0 fall | 704.5 | 724.0 | 704.3 | 704.3 | 704.3 | 704.3 | 704.3 | -0.02597 | 0.001180 |
| tl_pdly2_1 code 1 rise | 873.6 | 873.6 | 873.5 | 873.1 | 873.4 | 873.5 | 873.5 | -0.02448 | -0.007594 |
| tl_pdly2_1 code 1 fall | 861.2 | 873.6 | 861.1 | 861.0 | 861.1 | 861.1 | 861.1 | -0.02033 | -0.001475 |
| tl_pdly2_1 code 2 rise | 1026 | 1026 | 1026 | 1025 | 1026 | 1026 | 1026 | -0.01886 | -0.006777 |
| tl_pdly2_1 code 2 fall | 1013 | 1026 | 1013 | 1013 | 1013 | 1013 | 1013 | -0.01765 | 0.0008519 |
| tl_pdly2_1 code 3 rise | 1171 | 1171 | 1171 | 1170 | 1171 | 1171 | 1171 | -0.03798 | -0.02785 |
| tl_pdly2_1 code 3 fall | 1159 | 1171 | 1158 | 1158 | 1158 | 1158 | 1158 | -0.01687 | -0.002190 |
| tl_pdly3_1 code 0 rise | 876.9 | 876.9 | 876.8 | 876.7 | 876.8 | 876.8 | 876.8 | -0.01987 | 0.0008352 |
| tl_pdly3_1 code 0 fall | 863.2 | 876.9 | 863.0 | 863.0 | 863.0 | 863.0 | 863.1 | -0.01672 | 0.0009654 |
| tl_pdly3_1 code 1 rise | 1031 | 1031 | 1031 | 1030 | 1031 | 1031 | 1031 | -0.05419 | -0.04224 |
| tl_pdly3_1 code 1 fall | 1026 | 1031 | 1026 | 1026 | 1026 | 1026 | 1026 | -0.02398 | -0.01043 |
| tl_pdly3_1 code 2 rise | 1178 | 1179 | 1178 | 1175 | 1177 | 1178 | 1178 | -0.1130 | -0.1030 |
| tl_pdly3_1 code 2 fall | 1179 | 1179 | 1179 | 1178 | 1179 | 1179 | 1179 | -0.03590 | -0.02537 |
| tl_pdly3_1 code 3 rise | 1291 | 1293 | 1291 | 1285 | 1288 | 1291 | 1291 | -0.2253 | -0.2144 |
| tl_pdly3_1 code 3 fall | 1293 | 1293 | 1293 | 1290 | 1292 | 1292 | 1293 | -0.07248 | -0.06305 |
| tl_pdly3_1 code 4 rise | 1456 | 1456 | 1456 | 1454 | 1455 | 1456 | 1456 | -0.03961 | -0.03262 |
| tl_pdly3_1 code 4 fall | 1453 | 1456 | 1452 | 1452 | 1452 | 1452 | 1452 | -0.01278 | -0.002721 |
| tl_pdly3_1 code 5 rise | 1643 | 1643 | 1643 | 1640 | 1642 | 1643 | 1643 | -0.06577 | -0.06043 |
| tl_pdly3_1 code 5 fall | 1634 | 1643 | 1634 | 1634 | 1634 | 1634 | 1634 | -0.01588 | -0.006871 |
| tl_pdly3_1 code 6 rise | 1792 | 1792 | 1792 | 1787 | 1791 | 1792 | 1792 | -0.1036 | -0.09518 |
| tl_pdly3_1 code 6 fall | 1779 | 1792 | 1779 | 1778 | 1779 | 1779 | 1779 | -0.02194 | -0.01274 |
| tl_pdly3_1 code 7 rise | 1944 | 1944 | 1944 | 1937 | 1941 | 1944 | 1944 | -0.1374 | -0.1296 |
| tl_pdly3_1 code 7 fall | 1924 | 1944 | 1924 | 1922 | 1923 | 1924 | 1924 | -0.02721 | -0.02101 |

## slow: mos_ss, 1.08 V, 125 C

| cell code edge | Liberty ps | unit ps | rest ps | 1.5x ps | 2x ps | 3x ps | 10x ps | dev Liberty % | dev rest % |
|---|---|---|---|---|---|---|---|---|---|
| tl_dly2_1 rise | 220.0 | 233.9 | 220.0 | 212.7 | 219.4 | 220.0 | 220.0 | -0.2853 | -0.2965 |
| tl_dly2_1 fall | 233.9 | 233.9 | 234.0 | 222.5 | 232.9 | 234.0 | 234.0 | -0.4548 | -0.4853 |
| tl_dly4_1 rise | 1435 | 1806 | 1436 | 1426 | 1435 | 1436 | 1436 | -0.03944 | -0.05022 |
| tl_dly4_1 fall | 1806 | 1806 | 1806 | 1798 | 1805 | 1806 | 1806 | -0.02513 | -0.03565 |
| tl_dly6_1 rise | 2694 | 3271 | 2694 | 2513 | 2653 | 2692 | 2693 | -1.492 | -1.492 |
| tl_dly6_1 fall | 3271 | 3271 | 3271 | 3252 | 3270 | 3271 | 3271 | -0.03023 | -0.03263 |
| tl_hold1_1 rise | 2180 | 2216 | 2180 | 2023 | 2142 | 2178 | 2180 | -1.723 | -1.724 |
| tl_hold1_1 fall | 2216 | 2216 | 2216 | 2141 | 2209 | 2216 | 2216 | -0.3118 | -0.3137 |
| tl_hold2_1 rise | 4316 | 4316 | 4316 | 4091 | 4268 | 4314 | 4316 | -1.106 | -1.108 |
| tl_hold2_1 fall | 4071 | 4316 | 4071 | 3979 | 4062 | 4071 | 4071 | -0.2044 | -0.2164 |
| tl_pdly2_1 code 0 rise | 1214 | 1214 | 1214 | 1214 | 1214 | 1214 | 1214 | -0.009082 | -0.001433 |
| tl_pdly2_1 code 0 fall | 1180 | 1214 | 1180 | 1180 | 1180 | 1180 | 1180 | -0.007948 | -0.001476 |
| tl_pdly2_1 code 1 rise | 1488 | 1488 | 1488 | 1487 | 1488 | 1488 | 1488 | -0.01248 | -0.006665 |
| tl_pdly2_1 code 1 fall | 1477 | 1488 | 1477 | 1477 | 1477 | 1477 | 1477 | -0.007057 | -0.0008166 |
| tl_pdly2_1 code 2 rise | 1776 | 1776 | 1776 | 1775 | 1776 | 1776 | 1776 | -0.009159 | -0.005726 |
| tl_pdly2_1 code 2 fall | 1773 | 1776 | 1773 | 1773 | 1773 | 1773 | 1773 | -0.005125 | 0.0005016 |
| tl_pdly2_1 code 3 rise | 2036 | 2042 | 2036 | 2033 | 2035 | 2036 | 2036 | -0.02634 | -0.02458 |
| tl_pdly2_1 code 3 fall | 2042 | 2042 | 2042 | 2042 | 2042 | 2042 | 2042 | -0.008902 | -0.001995 |
| tl_pdly3_1 code 0 rise | 1460 | 1460 | 1460 | 1460 | 1460 | 1460 | 1460 | -0.005255 | -0.001110 |
| tl_pdly3_1 code 0 fall | 1439 | 1460 | 1439 | 1439 | 1439 | 1439 | 1439 | -0.005610 | -0.001010 |
| tl_pdly3_1 code 1 rise | 1733 | 1739 | 1732 | 1730 | 1732 | 1732 | 1732 | -0.04452 | -0.03404 |
| tl_pdly3_1 code 1 fall | 1739 | 1739 | 1739 | 1738 | 1738 | 1739 | 1739 | -0.01420 | -0.007884 |
| tl_pdly3_1 code 2 rise | 2000 | 2030 | 2000 | 1995 | 1998 | 2000 | 2000 | -0.09123 | -0.08874 |
| tl_pdly3_1 code 2 fall | 2030 | 2030 | 2030 | 2029 | 2030 | 2030 | 2030 | -0.02080 | -0.01823 |
| tl_pdly3_1 code 3 rise | 2191 | 2235 | 2191 | 2181 | 2186 | 2190 | 2191 | -0.2025 | -0.1860 |
| tl_pdly3_1 code 3 fall | 2235 | 2235 | 2234 | 2232 | 2233 | 2234 | 2234 | -0.06136 | -0.04735 |
| tl_pdly3_1 code 4 rise | 2523 | 2560 | 2523 | 2520 | 2522 | 2523 | 2523 | -0.02851 | -0.02707 |
| tl_pdly3_1 code 4 fall | 2560 | 2560 | 2560 | 2560 | 2560 | 2560 | 2560 | -0.005253 | -0.002134 |
| tl_pdly3_1 code 5 rise | 2843 | 2881 | 2843 | 2838 | 2841 | 2843 | 2843 | -0.05734 | -0.05211 |
| tl_pdly3_1 code 5 fall | 2881 | 2881 | 2881 | 2880 | 2881 | 2881 | 2881 | -0.01526 | -0.004854 |
| tl_pdly3_1 code 6 rise | 3111 | 3154 | 3111 | 3104 | 3109 | 3111 | 3111 | -0.08265 | -0.08035 |
| tl_pdly3_1 code 6 fall | 3154 | 3154 | 3154 | 3153 | 3154 | 3154 | 3154 | -0.01436 | -0.007897 |
| tl_pdly3_1 code 7 rise | 3368 | 3408 | 3368 | 3358 | 3364 | 3367 | 3368 | -0.1239 | -0.1120 |
| tl_pdly3_1 code 7 fall | 3408 | 3408 | 3408 | 3406 | 3407 | 3408 | 3408 | -0.02813 | -0.01493 |

## fast: mos_ff, 1.32 V, -40 C

| cell code edge | Liberty ps | unit ps | rest ps | 1.5x ps | 2x ps | 3x ps | 10x ps | dev Liberty % | dev rest % |
|---|---|---|---|---|---|---|---|---|---|
| tl_dly2_1 rise | 89.75 | 105.8 | 89.74 | 85.22 | 89.34 | 89.74 | 89.74 | -0.4534 | -0.4396 |
| tl_dly2_1 fall | 105.8 | 105.8 | 105.8 | 103.0 | 105.6 | 105.8 | 105.8 | -0.1766 | -0.1975 |
| tl_dly4_1 rise | 655.7 | 742.2 | 655.7 | 651.4 | 655.4 | 655.7 | 655.7 | -0.04108 | -0.04641 |
| tl_dly4_1 fall | 742.2 | 742.2 | 742.3 | 729.5 | 740.4 | 742.2 | 742.3 | -0.2453 | -0.2484 |
| tl_dly6_1 rise | 1203 | 1310 | 1203 | 1130 | 1186 | 1202 | 1203 | -1.381 | -1.367 |
| tl_dly6_1 fall | 1310 | 1310 | 1310 | 1275 | 1306 | 1310 | 1310 | -0.2944 | -0.2898 |
| tl_hold1_1 rise | 961.9 | 961.9 | 962.0 | 920.5 | 952.8 | 961.7 | 962.0 | -0.9477 | -0.9498 |
| tl_hold1_1 fall | 889.5 | 961.9 | 889.6 | 833.9 | 881.1 | 889.3 | 889.6 | -0.9432 | -0.9459 |
| tl_hold2_1 rise | 1996 | 1996 | 1996 | 1960 | 1990 | 1996 | 1996 | -0.2740 | -0.2770 |
| tl_hold2_1 fall | 1621 | 1996 | 1622 | 1565 | 1613 | 1621 | 1622 | -0.4957 | -0.5041 |
| tl_pdly2_1 code 0 rise | 464.6 | 464.6 | 464.3 | 464.3 | 464.3 | 464.3 | 464.3 | -0.07173 | 0.001433 |
| tl_pdly2_1 code 0 fall | 452.8 | 464.6 | 452.4 | 452.4 | 452.4 | 452.4 | 452.4 | -0.08915 | -0.003527 |
| tl_pdly2_1 code 1 rise | 558.0 | 558.0 | 557.7 | 557.4 | 557.7 | 557.7 | 557.7 | -0.06544 | -0.01113 |
| tl_pdly2_1 code 1 fall | 546.7 | 558.0 | 546.4 | 546.3 | 546.3 | 546.4 | 546.4 | -0.07235 | -0.002824 |
| tl_pdly2_1 code 2 rise | 649.3 | 649.3 | 649.0 | 648.6 | 648.9 | 649.0 | 649.0 | -0.05265 | -0.009701 |
| tl_pdly2_1 code 2 fall | 634.0 | 649.3 | 633.6 | 633.6 | 633.6 | 633.6 | 633.6 | -0.06082 | -0.002002 |
| tl_pdly2_1 code 3 rise | 742.0 | 742.0 | 741.7 | 740.6 | 741.5 | 741.7 | 741.7 | -0.07666 | -0.03722 |
| tl_pdly2_1 code 3 fall | 722.1 | 742.0 | 721.7 | 721.6 | 721.7 | 721.7 | 721.7 | -0.05905 | -0.003875 |
| tl_pdly3_1 code 0 rise | 561.7 | 561.7 | 561.4 | 561.4 | 561.4 | 561.4 | 561.4 | -0.05541 | -0.002384 |
| tl_pdly3_1 code 0 fall | 553.3 | 561.7 | 552.9 | 552.9 | 552.9 | 552.9 | 552.9 | -0.05966 | 0.001428 |
| tl_pdly3_1 code 1 rise | 663.4 | 663.4 | 663.2 | 661.9 | 662.8 | 663.1 | 663.1 | -0.09195 | -0.05378 |
| tl_pdly3_1 code 1 fall | 655.8 | 663.4 | 655.5 | 655.1 | 655.4 | 655.5 | 655.5 | -0.06533 | -0.01524 |
| tl_pdly3_1 code 2 rise | 756.4 | 756.4 | 756.2 | 753.5 | 755.2 | 756.1 | 756.2 | -0.1587 | -0.1267 |
| tl_pdly3_1 code 2 fall | 746.4 | 756.4 | 746.1 | 745.3 | 745.8 | 746.0 | 746.1 | -0.08026 | -0.03512 |
| tl_pdly3_1 code 3 rise | 832.3 | 832.3 | 832.0 | 827.3 | 829.9 | 831.6 | 832.0 | -0.2811 | -0.2538 |
| tl_pdly3_1 code 3 fall | 817.6 | 832.3 | 817.2 | 815.6 | 816.6 | 817.1 | 817.2 | -0.1238 | -0.07963 |
| tl_pdly3_1 code 4 rise | 921.3 | 921.3 | 921.0 | 919.6 | 920.6 | 921.0 | 921.0 | -0.06813 | -0.04233 |
| tl_pdly3_1 code 4 fall | 902.8 | 921.3 | 902.5 | 902.3 | 902.5 | 902.5 | 902.5 | -0.04097 | -0.004280 |
| tl_pdly3_1 code 5 rise | 1047 | 1047 | 1047 | 1044 | 1046 | 1047 | 1047 | -0.09982 | -0.07693 |
| tl_pdly3_1 code 5 fall | 1021 | 1047 | 1021 | 1020 | 1021 | 1021 | 1021 | -0.04233 | -0.009925 |
| tl_pdly3_1 code 6 rise | 1143 | 1143 | 1143 | 1139 | 1142 | 1143 | 1143 | -0.1373 | -0.1131 |
| tl_pdly3_1 code 6 fall | 1109 | 1143 | 1109 | 1108 | 1108 | 1108 | 1108 | -0.04878 | -0.01689 |
| tl_pdly3_1 code 7 rise | 1245 | 1245 | 1245 | 1240 | 1243 | 1245 | 1245 | -0.1725 | -0.1512 |
| tl_pdly3_1 code 7 fall | 1202 | 1245 | 1202 | 1201 | 1201 | 1202 | 1202 | -0.05834 | -0.02541 |

## periodic: the programmable delays' codes at one period

Each code's input a square wave whose every level lasts 2 x the slowest
code's unit (the half period, one for every code of the cell at the corner), 3
periods from the DC state with the input low; rise and fall: the last rise and fall.
LSB, DNL and worst as in reports/pdly.md (trimlag/pdly.linearity): LSB each edge
(slowest - fastest)/(codes - 1), DNL of code k (d[k] - d[k-1])/LSB - 1 (— for code 0).
order: `monotonic, no overlap` when each edge is strictly slower a code and the slower edge of code k
faster than the faster edge of code k+1, else the first code where it is not. Goal
(SPEC.md section 8): |DNL| < 0.5 LSB at every corner.

## periodic typ: mos_tt, 1.20 V, 27 C

| cell code | rise ps | fall ps | DNL rise LSB | DNL fall LSB |
|---|---|---|---|---|
| tl_pdly2_1 code 0 | 723.8 | 704.3 | — | — |
| tl_pdly2_1 code 1 | 873.5 | 861.1 | 0.004178 | 0.03563 |
| tl_pdly2_1 code 2 | 1026 | 1013 | 0.02151 | 0.005026 |
| tl_pdly2_1 code 3 | 1171 | 1158 | -0.02569 | -0.04065 |
| tl_pdly3_1 code 0 | 876.8 | 863.1 | — | — |
| tl_pdly3_1 code 1 | 1031 | 1026 | 0.01608 | 0.07702 |
| tl_pdly3_1 code 2 | 1178 | 1179 | -0.03366 | 0.009317 |
| tl_pdly3_1 code 3 | 1291 | 1292 | -0.2615 | -0.2514 |
| tl_pdly3_1 code 4 | 1456 | 1452 | 0.08598 | 0.05698 |
| tl_pdly3_1 code 5 | 1643 | 1634 | 0.2284 | 0.1986 |
| tl_pdly3_1 code 6 | 1791 | 1779 | -0.02366 | -0.04251 |
| tl_pdly3_1 code 7 | 1941 | 1923 | -0.01163 | -0.04792 |

| cell | half period ps | LSB rise ps | LSB fall ps | worst DNL rise | worst DNL fall | order |
|---|---|---|---|---|---|---|
| tl_pdly2_1 | 2343 | 149.1 | 151.4 | -0.02569 | -0.04065 | monotonic, no overlap |
| tl_pdly3_1 | 3888 | 152.1 | 151.4 | -0.2615 | -0.2514 | monotonic, no overlap |

## periodic slow: mos_ss, 1.08 V, 125 C

| cell code | rise ps | fall ps | DNL rise LSB | DNL fall LSB |
|---|---|---|---|---|
| tl_pdly2_1 code 0 | 1214 | 1180 | — | — |
| tl_pdly2_1 code 1 | 1488 | 1477 | -0.0004507 | 0.03112 |
| tl_pdly2_1 code 2 | 1776 | 1773 | 0.05260 | 0.03103 |
| tl_pdly2_1 code 3 | 2035 | 2042 | -0.05215 | -0.06215 |
| tl_pdly3_1 code 0 | 1460 | 1439 | — | — |
| tl_pdly3_1 code 1 | 1732 | 1739 | 0.001830 | 0.06564 |
| tl_pdly3_1 code 2 | 2000 | 2030 | -0.01674 | 0.03735 |
| tl_pdly3_1 code 3 | 2190 | 2234 | -0.3012 | -0.2748 |
| tl_pdly3_1 code 4 | 2523 | 2560 | 0.2228 | 0.1582 |
| tl_pdly3_1 code 5 | 2842 | 2881 | 0.1757 | 0.1411 |
| tl_pdly3_1 code 6 | 3109 | 3154 | -0.01786 | -0.02904 |
| tl_pdly3_1 code 7 | 3364 | 3407 | -0.06452 | -0.09849 |

| cell | half period ps | LSB rise ps | LSB fall ps | worst DNL rise | worst DNL fall | order |
|---|---|---|---|---|---|---|
| tl_pdly2_1 | 4085 | 273.7 | 287.3 | 0.05260 | -0.06215 | monotonic, no overlap |
| tl_pdly3_1 | 6816 | 272.0 | 281.2 | -0.3012 | -0.2748 | monotonic, no overlap |

## periodic fast: mos_ff, 1.32 V, -40 C

| cell code | rise ps | fall ps | DNL rise LSB | DNL fall LSB |
|---|---|---|---|---|
| tl_pdly2_1 code 0 | 464.3 | 452.4 | — | — |
| tl_pdly2_1 code 1 | 557.7 | 546.4 | 0.01146 | 0.04676 |
| tl_pdly2_1 code 2 | 649.0 | 633.6 | -0.01267 | -0.02839 |
| tl_pdly2_1 code 3 | 741.5 | 721.7 | 0.001208 | -0.01837 |
| tl_pdly3_1 code 0 | 561.4 | 552.9 | — | — |
| tl_pdly3_1 code 1 | 663.2 | 655.5 | 0.04518 | 0.1070 |
| tl_pdly3_1 code 2 | 756.1 | 746.1 | -0.04521 | -0.02200 |
| tl_pdly3_1 code 3 | 831.6 | 817.1 | -0.2249 | -0.2332 |
| tl_pdly3_1 code 4 | 921.0 | 902.5 | -0.08236 | -0.07801 |
| tl_pdly3_1 code 5 | 1047 | 1021 | 0.2910 | 0.2754 |
| tl_pdly3_1 code 6 | 1142 | 1108 | -0.02194 | -0.05274 |
| tl_pdly3_1 code 7 | 1243 | 1201 | 0.03824 | 0.003633 |

| cell | half period ps | LSB rise ps | LSB fall ps | worst DNL rise | worst DNL fall | order |
|---|---|---|---|---|---|---|
| tl_pdly2_1 | 1484 | 92.39 | 89.77 | -0.01267 | 0.04676 | monotonic, no overlap |
| tl_pdly3_1 | 2490 | 97.38 | 92.63 | 0.2910 | 0.2754 | monotonic, no overlap |

## goals: the figures of SPEC.md section 8

`<cell> 2x from rest %`: of every code, corner and edge of a programmable delay, the
largest |2x - rest|/rest (goal: at most 2 %). `<cell> periodic DNL LSB`: the
largest |DNL| of the periodic tables, every corner and edge (goal: below 0.5).
`other delay cells worst / limit`: of every other delay cell, corner, edge and hold of 2x or more, the
largest |delay - Liberty| over the gate's limit (goal: at most 1, the gate passed).

| goal | value |
|---|---|
| tl_pdly2_1 2x from rest % | 0.03722 |
| tl_pdly3_1 2x from rest % | 0.2538 |
| tl_pdly2_1 periodic DNL LSB | 0.06215 |
| tl_pdly3_1 periodic DNL LSB | 0.3012 |
| other delay cells worst / limit | 0.8615 |
