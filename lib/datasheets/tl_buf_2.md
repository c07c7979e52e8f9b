# tl_buf_2: buffer, drive 2

Written by `make datasheets` (trimlag/datasheet.py); the one-page PDF with the layout picture and the plot is `build/datasheets/tl_buf_2.pdf`. Liberty figures are the files in `lib/` at their own table points; the temperature sweep is ngspice on the extracted netlist. CI builds it again and compares.

- function: X = A
- pins: A (input), X (output), VDD (power), VSS (ground)
- LEF class: CORE
- kit peer: sg13g2_buf_2
- corners: typ mos_tt 1.20 V 27 C; slow mos_ss 1.08 V 125 C; fast mos_ff 1.32 V -40 C; hot mos_ss 1.08 V 150 C

## area: ours from lib/tl_cells.lef, the kit peer's from the kit's LEF

| cell | width um | height um | area um2 |
|---|---|---|---|
| tl_buf_2 | 2.400 | 3.360 | 8.064 |
| sg13g2_buf_2 | 2.400 | 3.780 | 9.072 |
| tl_buf_2/sg13g2_buf_2 | 1.000 | 0.8889 | 0.8889 |

## pins: input capacitance (Liberty capacitance)

| pin | typ fF | slow fF | fast fF | hot fF |
|---|---|---|---|---|
| A | 3.710 | 3.431 | 4.006 | 3.440 |

## leakage: cell_leakage_power (cell) and each input state (Liberty)

| state | typ pW | slow pW | fast pW | hot pW |
|---|---|---|---|---|
| cell | 187.3 | 923.8 | 317.3 | 2860 |
| !A&!X | 209.2 | 1123 | 343.4 | 3528 |
| A&X | 165.5 | 724.1 | 291.1 | 2192 |

## timing A -> X: positive_unate, input transition 40 ps (20-80 %), Liberty tables

| corner, load | cell_rise ps | cell_fall ps | rise_transition ps | fall_transition ps |
|---|---|---|---|---|
| typ 5 fF | 74.70 | 77.87 | 22.98 | 23.41 |
| typ 20 fF | 96.89 | 101.5 | 48.83 | 48.50 |
| typ 50 fF | 136.5 | 142.3 | 103.8 | 100.2 |
| slow 5 fF | 110.9 | 113.7 | 35.54 | 37.13 |
| slow 20 fF | 145.6 | 152.2 | 75.61 | 78.97 |
| slow 50 fF | 207.5 | 219.9 | 160.6 | 165.5 |
| fast 5 fF | 54.69 | 55.45 | 16.03 | 16.10 |
| fast 20 fF | 69.29 | 71.17 | 32.22 | 32.85 |
| fast 50 fF | 94.63 | 98.33 | 67.01 | 67.98 |
| hot 5 fF | 110.7 | 112.5 | 35.99 | 37.61 |
| hot 20 fF | 145.4 | 151.7 | 75.69 | 80.27 |
| hot 50 fF | 207.0 | 220.5 | 160.1 | 168.6 |

## temperature A -> X: mos_tt, 1.20 V; input 40 ps (20-80 %), load 5 fF; ngspice on the extracted netlist, one session

| temperature | cell_rise ps | cell_fall ps | rise_transition ps | fall_transition ps |
|---|---|---|---|---|
| -40 C | 74.43 | 77.29 | 21.55 | 22.50 |
| 0 C | 74.44 | 77.68 | 22.36 | 22.98 |
| 27 C | 74.70 | 77.87 | 22.98 | 23.41 |
| 85 C | 75.54 | 78.02 | 24.29 | 24.52 |
| 125 C | 76.22 | 77.92 | 25.11 | 25.45 |
| 150 C | 76.63 | 77.79 | 25.59 | 26.12 |

## spread A -> X: delay from -40 to 125 C at mos_tt, 1.20 V (the table above; % of the 27 C figure)

| delay | min ps | max ps | max - min ps | spread % |
|---|---|---|---|---|
| cell_rise | 74.43 | 76.22 | 1.790 | 2.396 |
| cell_fall | 77.29 | 78.02 | 0.7300 | 0.9375 |
