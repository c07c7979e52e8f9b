# tl_hold2_1: hold-fix cell, the longer step: about 1.57 ns at fast -40 C

Written by `make datasheets` (trimlag/datasheet.py); the one-page PDF with the layout picture and the plot is `build/datasheets/tl_hold2_1.pdf`. Liberty figures are the files in `lib/` at their own table points; the temperature sweep is ngspice on the extracted netlist. CI builds it again and compares.

- function: X = A
- pins: A (input), X (output), VDD (power), VSS (ground)
- LEF class: CORE
- kit peer: sg13g2_dlygate4sd3_1
- corners: typ mos_tt 1.20 V 27 C; slow mos_ss 1.08 V 125 C; fast mos_ff 1.32 V -40 C; hot mos_ss 1.08 V 150 C

## area: ours from lib/tl_cells.lef, the kit peer's from the kit's LEF

| cell | width um | height um | area um2 |
|---|---|---|---|
| tl_hold2_1 | 7.200 | 3.360 | 24.19 |
| sg13g2_dlygate4sd3_1 | 4.320 | 3.780 | 16.33 |
| tl_hold2_1/sg13g2_dlygate4sd3_1 | 1.667 | 0.8889 | 1.481 |

## pins: input capacitance (Liberty capacitance)

| pin | typ fF | slow fF | fast fF | hot fF |
|---|---|---|---|---|
| A | 0.9503 | 0.8983 | 1.002 | 0.8995 |

## leakage: cell_leakage_power (cell) and each input state (Liberty)

| state | typ pW | slow pW | fast pW | hot pW |
|---|---|---|---|---|
| cell | 633.3 | 1372 | 1805 | 3681 |
| !A&!X | 765.5 | 1804 | 2163 | 4820 |
| A&X | 501.0 | 938.7 | 1447 | 2541 |

## timing A -> X: positive_unate, input transition 40 ps (20-80 %), Liberty tables

| corner, load | cell_rise ps | cell_fall ps | rise_transition ps | fall_transition ps |
|---|---|---|---|---|
| typ 5 fF | 2802 | 2393 | 111.2 | 103.9 |
| typ 20 fF | 2875 | 2473 | 155.2 | 162.6 |
| typ 50 fF | 2968 | 2586 | 235.2 | 267.7 |
| slow 5 fF | 4316 | 4071 | 180.0 | 177.1 |
| slow 20 fF | 4436 | 4204 | 251.4 | 272.1 |
| slow 50 fF | 4589 | 4392 | 378.6 | 444.9 |
| fast 5 fF | 1996 | 1621 | 75.77 | 69.26 |
| fast 20 fF | 2042 | 1674 | 104.5 | 110.4 |
| fast 50 fF | 2103 | 1750 | 155.3 | 183.3 |
| hot 5 fF | 4470 | 4308 | 189.4 | 187.0 |
| hot 20 fF | 4595 | 4446 | 263.8 | 285.8 |
| hot 50 fF | 4752 | 4640 | 392.0 | 463.3 |

## history: the Liberty figures are from rest; they hold, each edge within 2 % or 2 ps, once the input has been held this long before its edge (reports/history.md, 40 ps, 5 fF; — : not after 10x the own delay)

| corner | own delay ps | hold x own | hold ns |
|---|---|---|---|
| typ | 2802 | 2.000 | 5.604 |
| slow | 4316 | 2.000 | 8.632 |
| fast | 1996 | 2.000 | 3.992 |

## temperature A -> X: mos_tt, 1.20 V; input 40 ps (20-80 %), load 5 fF; ngspice on the extracted netlist, one session

| temperature | cell_rise ps | cell_fall ps | rise_transition ps | fall_transition ps |
|---|---|---|---|---|
| -40 C | 2404 | 1976 | 92.62 | 87.96 |
| 0 C | 2630 | 2213 | 103.6 | 97.06 |
| 27 C | 2802 | 2393 | 111.2 | 103.9 |
| 85 C | 3165 | 2828 | 128.1 | 120.9 |
| 125 C | 3409 | 3158 | 141.0 | 134.8 |
| 150 C | 3559 | 3373 | 150.0 | 144.6 |

## spread A -> X: delay from -40 to 125 C at mos_tt, 1.20 V (the table above; % of the 27 C figure)

| delay | min ps | max ps | max - min ps | spread % |
|---|---|---|---|---|
| cell_rise | 2404 | 3409 | 1005 | 35.87 |
| cell_fall | 1976 | 3158 | 1182 | 49.39 |
