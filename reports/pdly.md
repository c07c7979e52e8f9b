# trim-lag programmable delays: each code's delay, DNL and INL, select glitches

Written by `make` (trimlag/pdly.py) from the committed Liberty files, `lib/tl_typ_1p20V_27C.lib`, `lib/tl_slow_1p08V_125C.lib`, `lib/tl_fast_1p32V_m40C.lib`,
and from the glitch bench on the extracted netlists; `python3 -m trimlag.pdly` writes the
codes' sections again from lib/ and keeps the glitch section as it stands. CI writes it
again from the same files and compares it with this one: a time figure (unit ps or ns)
within 1 % or 0.5 ps, the larger, any other within 1 %, counts, text
and row names exactly (a row missing or extra is a difference); the LSB, DNL, INL, worst
and `% VDD` figures are held to the figures beside them instead. CI also re-simulates
each code's delays on the independent bench (trimlag/verify.py: the extracted netlist, one
ngspice thread, each code's select levels from its `when` below), each within
5 % or 2 ps.

Not in this report: the monotonic check (SPEC.md section 5, A1: at every table point of
every corner each edge strictly slower a code, the slower edge of code k faster than the
faster edge of code k+1, the unconditioned timing group equal to the slowest code's),
which `python3 -m trimlag.pdly --check LIB` runs; the hot corner; power and pin capacitance.

- Cells: every cell with `select` in its .toml, most significant input first; a code is
  their binary value, code 0 the shortest.
- when: the Liberty `when` of the code's timing group; each group is found by evaluating
  every `when` at every code's select levels (exactly one group a code).
- Point: the table point nearest 40 ps input transition and 5 fF load, as the Verilog
  specify delays take it (trimlag/verilog.py); each Liberty's in `points`.
- rise, fall: cell_rise and cell_fall (50 % in to 50 % out) of the code at that point.
- LSB, each edge: (slowest - fastest)/(codes - 1). DNL of code k: (d[k] - d[k-1])/LSB - 1,
  the step from the code below (— for code 0). INL of code k: (d[k] - d[0])/LSB - k.
  worst: the DNL or INL of the largest magnitude among the codes.
- Goal: |DNL| < 0.5 LSB at every corner (SPEC.md section 8, G10).

## points: the report point of each Liberty

| corner | Liberty | tr ps | load fF |
|---|---|---|---|
| typ | tl_typ_1p20V_27C | 40.00 | 5.000 |
| slow | tl_slow_1p08V_125C | 40.00 | 5.000 |
| fast | tl_fast_1p32V_m40C | 40.00 | 5.000 |

## typ: mos_tt, 1.20 V, 27 C

| cell code | when | rise ps | fall ps | DNL rise LSB | DNL fall LSB | INL rise LSB | INL fall LSB |
|---|---|---|---|---|---|---|---|
| tl_pdly2_1 code 0 | !S1&!S0 | 724.0 | 704.5 | — | — | 0.000 | 0.000 |
| tl_pdly2_1 code 1 | !S1&S0 | 873.6 | 861.2 | 0.003435 | 0.03547 | 0.003435 | 0.03547 |
| tl_pdly2_1 code 2 | S1&!S0 | 1026 | 1013 | 0.02077 | 0.005092 | 0.02420 | 0.04056 |
| tl_pdly2_1 code 3 | S1&S0 | 1171 | 1159 | -0.02420 | -0.04056 | 0.000 | 0.000 |
| tl_pdly3_1 code 0 | !S2&!S1&!S0 | 876.9 | 863.2 | — | — | 0.000 | 0.000 |
| tl_pdly3_1 code 1 | !S2&!S1&S0 | 1031 | 1026 | 0.01340 | 0.07660 | 0.01340 | 0.07660 |
| tl_pdly3_1 code 2 | !S2&S1&!S0 | 1178 | 1179 | -0.03550 | 0.008949 | -0.02210 | 0.08555 |
| tl_pdly3_1 code 3 | !S2&S1&S0 | 1291 | 1293 | -0.2604 | -0.2510 | -0.2825 | -0.1654 |
| tl_pdly3_1 code 4 | S2&!S1&!S0 | 1456 | 1453 | 0.08040 | 0.05594 | -0.2021 | -0.1095 |
| tl_pdly3_1 code 5 | S2&!S1&S0 | 1643 | 1634 | 0.2276 | 0.1984 | 0.02554 | 0.08890 |
| tl_pdly3_1 code 6 | S2&S1&!S0 | 1792 | 1779 | -0.02041 | -0.04201 | 0.005130 | 0.04689 |
| tl_pdly3_1 code 7 | S2&S1&S0 | 1944 | 1924 | -0.005130 | -0.04689 | 0.000 | 0.000 |

| cell | LSB rise ps | LSB fall ps | worst DNL rise | worst DNL fall | worst INL rise | worst INL fall |
|---|---|---|---|---|---|---|
| tl_pdly2_1 | 149.2 | 151.4 | -0.02420 | -0.04056 | 0.02420 | 0.04056 |
| tl_pdly3_1 | 152.5 | 151.5 | -0.2604 | -0.2510 | -0.2825 | -0.1654 |

## slow: mos_ss, 1.08 V, 125 C

| cell code | when | rise ps | fall ps | DNL rise LSB | DNL fall LSB | INL rise LSB | INL fall LSB |
|---|---|---|---|---|---|---|---|
| tl_pdly2_1 code 0 | !S1&!S0 | 1214 | 1180 | — | — | 0.000 | 0.000 |
| tl_pdly2_1 code 1 | !S1&S0 | 1488 | 1477 | -0.0009982 | 0.03108 | -0.0009982 | 0.03108 |
| tl_pdly2_1 code 2 | S1&!S0 | 1776 | 1773 | 0.05203 | 0.03091 | 0.05103 | 0.06199 |
| tl_pdly2_1 code 3 | S1&S0 | 2036 | 2042 | -0.05103 | -0.06199 | 0.000 | 0.000 |
| tl_pdly3_1 code 0 | !S2&!S1&!S0 | 1460 | 1439 | — | — | 0.000 | 0.000 |
| tl_pdly3_1 code 1 | !S2&!S1&S0 | 1733 | 1739 | 0.0001205 | 0.06533 | 0.0001205 | 0.06533 |
| tl_pdly3_1 code 2 | !S2&S1&!S0 | 2000 | 2030 | -0.01903 | 0.03674 | -0.01891 | 0.1021 |
| tl_pdly3_1 code 3 | !S2&S1&S0 | 2191 | 2235 | -0.2994 | -0.2737 | -0.3183 | -0.1716 |
| tl_pdly3_1 code 4 | S2&!S1&!S0 | 2523 | 2560 | 0.2169 | 0.1563 | -0.1015 | -0.01531 |
| tl_pdly3_1 code 5 | S2&!S1&S0 | 2843 | 2881 | 0.1754 | 0.1415 | 0.07393 | 0.1262 |
| tl_pdly3_1 code 6 | S2&S1&!S0 | 3111 | 3154 | -0.01602 | -0.02934 | 0.05791 | 0.09689 |
| tl_pdly3_1 code 7 | S2&S1&S0 | 3368 | 3408 | -0.05791 | -0.09689 | 0.000 | 0.000 |

| cell | LSB rise ps | LSB fall ps | worst DNL rise | worst DNL fall | worst INL rise | worst INL fall |
|---|---|---|---|---|---|---|
| tl_pdly2_1 | 273.8 | 287.3 | 0.05203 | -0.06199 | 0.05103 | 0.06199 |
| tl_pdly3_1 | 272.6 | 281.3 | -0.2994 | -0.2737 | -0.3183 | -0.1716 |

## fast: mos_ff, 1.32 V, -40 C

| cell code | when | rise ps | fall ps | DNL rise LSB | DNL fall LSB | INL rise LSB | INL fall LSB |
|---|---|---|---|---|---|---|---|
| tl_pdly2_1 code 0 | !S1&!S0 | 464.6 | 452.8 | — | — | 0.000 | 0.000 |
| tl_pdly2_1 code 1 | !S1&S0 | 558.0 | 546.7 | 0.01036 | 0.04653 | 0.01036 | 0.04653 |
| tl_pdly2_1 code 2 | S1&!S0 | 649.3 | 634.0 | -0.01359 | -0.02861 | -0.003234 | 0.01793 |
| tl_pdly2_1 code 3 | S1&S0 | 742.0 | 722.1 | 0.003234 | -0.01793 | 0.000 | 0.000 |
| tl_pdly3_1 code 0 | !S2&!S1&!S0 | 561.7 | 553.3 | — | — | 0.000 | 0.000 |
| tl_pdly3_1 code 1 | !S2&!S1&S0 | 663.4 | 655.8 | 0.04193 | 0.1063 | 0.04193 | 0.1063 |
| tl_pdly3_1 code 2 | !S2&S1&!S0 | 756.4 | 746.4 | -0.04723 | -0.02229 | -0.005305 | 0.08400 |
| tl_pdly3_1 code 3 | !S2&S1&S0 | 832.3 | 817.6 | -0.2235 | -0.2323 | -0.2288 | -0.1483 |
| tl_pdly3_1 code 4 | S2&!S1&!S0 | 921.3 | 902.8 | -0.08851 | -0.08008 | -0.3173 | -0.2284 |
| tl_pdly3_1 code 5 | S2&!S1&S0 | 1047 | 1021 | 0.2904 | 0.2750 | -0.02693 | 0.04663 |
| tl_pdly3_1 code 6 | S2&S1&!S0 | 1143 | 1109 | -0.01838 | -0.05207 | -0.04532 | -0.005436 |
| tl_pdly3_1 code 7 | S2&S1&S0 | 1245 | 1202 | 0.04532 | 0.005436 | 0.000 | 0.000 |

| cell | LSB rise ps | LSB fall ps | worst DNL rise | worst DNL fall | worst INL rise | worst INL fall |
|---|---|---|---|---|---|---|
| tl_pdly2_1 | 92.47 | 89.78 | -0.01359 | 0.04653 | 0.01036 | 0.04653 |
| tl_pdly3_1 | 97.64 | 92.69 | 0.2904 | 0.2750 | -0.3173 | -0.2284 |

## glitch: the select inputs switched with the data input held

The glitch bench (trimlag/pdly.py glitch()): the extracted netlist, one ngspice run a cell
and corner, one thread. The data input held low, then high; each select input switched up
and down in turn, 50 ps rail to rail, at every level of the others
(one walk through the codes, each input's every edge once), the cell's settle time after
each edge; the output loaded by 0.5 fF, the lightest table load.
excursion: the largest distance of the output from the rail its function puts it on
(X = A), over every edge; `select edges`: the select edges simulated, both data levels.
Limit: 10 % of VDD (SPEC.md section 7, S24).

| cell corner | select edges | excursion mV | limit mV | % VDD |
|---|---|---|---|---|
| tl_pdly2_1 typ | 16 | 0.003376 | 120.0 | 0.0002813 |
| tl_pdly2_1 slow | 16 | 0.004372 | 108.0 | 0.0004049 |
| tl_pdly3_1 typ | 48 | 0.003716 | 120.0 | 0.0003097 |
| tl_pdly3_1 slow | 48 | 0.004698 | 108.0 | 0.0004350 |
