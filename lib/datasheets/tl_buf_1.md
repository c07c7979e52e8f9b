# tl_buf_1: buffer, drive 1

Written by `make datasheets` (trimlag/datasheet.py); the one-page PDF with the layout picture and the plot is `build/datasheets/tl_buf_1.pdf`. Liberty figures are the files in `lib/` at their own table points; the temperature sweep is ngspice on the extracted netlist. CI builds it again and compares.

- function: X = A
- pins: A (input), X (output), VDD (power), VSS (ground)
- LEF class: CORE
- kit peer: sg13g2_buf_1
- corners: typ mos_tt 1.20 V 27 C; slow mos_ss 1.08 V 125 C; fast mos_ff 1.32 V -40 C; hot mos_ss 1.08 V 150 C

## area: ours from lib/tl_cells.lef, the kit peer's from the kit's LEF

| cell | width um | height um | area um2 |
|---|---|---|---|
| tl_buf_1 | 1.920 | 3.360 | 6.451 |
| sg13g2_buf_1 | 1.920 | 3.780 | 7.258 |
| tl_buf_1/sg13g2_buf_1 | 1.000 | 0.8889 | 0.8889 |

## pins: input capacitance (Liberty capacitance)

| pin | typ fF | slow fF | fast fF | hot fF |
|---|---|---|---|---|
| A | 3.324 | 3.065 | 3.589 | 3.074 |

## leakage: cell_leakage_power (cell) and each input state (Liberty)

| state | typ pW | slow pW | fast pW | hot pW |
|---|---|---|---|---|
| cell | 105.7 | 514.1 | 176.5 | 1590 |
| !A&!X | 105.7 | 514.1 | 176.5 | 1590 |
| A&X | 105.7 | 514.1 | 176.5 | 1590 |

## timing A -> X: positive_unate, input transition 40 ps (20-80 %), Liberty tables

| corner, load | cell_rise ps | cell_fall ps | rise_transition ps | fall_transition ps |
|---|---|---|---|---|
| typ 5 fF | 74.45 | 77.22 | 33.48 | 32.21 |
| typ 20 fF | 121.7 | 124.1 | 99.74 | 92.63 |
| typ 50 fF | 214.4 | 215.0 | 233.7 | 215.6 |
| slow 5 fF | 110.1 | 114.5 | 51.91 | 52.86 |
| slow 20 fF | 183.9 | 192.6 | 154.3 | 154.1 |
| slow 50 fF | 328.7 | 345.2 | 361.0 | 359.0 |
| fast 5 fF | 53.92 | 54.84 | 21.91 | 21.85 |
| fast 20 fF | 84.02 | 85.96 | 63.95 | 62.69 |
| fast 50 fF | 142.8 | 146.3 | 149.7 | 146.2 |
| hot 5 fF | 109.8 | 114.0 | 51.93 | 53.80 |
| hot 20 fF | 183.0 | 193.4 | 153.7 | 157.1 |
| hot 50 fF | 326.6 | 348.4 | 359.4 | 366.2 |

## temperature A -> X: mos_tt, 1.20 V; input 40 ps (20-80 %), load 5 fF; ngspice on the extracted netlist, one session

| temperature | cell_rise ps | cell_fall ps | rise_transition ps | fall_transition ps |
|---|---|---|---|---|
| -40 C | 73.64 | 76.37 | 31.42 | 31.02 |
| 0 C | 74.05 | 76.85 | 32.74 | 31.59 |
| 27 C | 74.45 | 77.22 | 33.48 | 32.21 |
| 85 C | 75.37 | 77.98 | 34.72 | 33.98 |
| 125 C | 75.99 | 78.43 | 35.36 | 35.58 |
| 150 C | 76.37 | 78.67 | 35.80 | 36.63 |

## spread A -> X: delay from -40 to 125 C at mos_tt, 1.20 V (the table above; % of the 27 C figure)

| delay | min ps | max ps | max - min ps | spread % |
|---|---|---|---|---|
| cell_rise | 73.64 | 75.99 | 2.350 | 3.156 |
| cell_fall | 76.37 | 78.43 | 2.060 | 2.668 |
