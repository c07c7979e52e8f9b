# tl_inv_2: inverter, drive 2

Written by `make datasheets` (trimlag/datasheet.py); the one-page PDF with the layout picture and the plot is `build/datasheets/tl_inv_2.pdf`. Liberty figures are the files in `lib/` at their own table points; the temperature sweep is ngspice on the extracted netlist. CI builds it again and compares.

- function: Y = !A
- pins: A (input), Y (output), VDD (power), VSS (ground)
- LEF class: CORE
- kit peer: sg13g2_inv_2
- corners: typ mos_tt 1.20 V 27 C; slow mos_ss 1.08 V 125 C; fast mos_ff 1.32 V -40 C; hot mos_ss 1.08 V 150 C

## area: ours from lib/tl_cells.lef, the kit peer's from the kit's LEF

| cell | width um | height um | area um2 |
|---|---|---|---|
| tl_inv_2 | 1.920 | 3.360 | 6.451 |
| sg13g2_inv_2 | 1.920 | 3.780 | 7.258 |
| tl_inv_2/sg13g2_inv_2 | 1.000 | 0.8889 | 0.8889 |

## pins: input capacitance (Liberty capacitance)

| pin | typ fF | slow fF | fast fF | hot fF |
|---|---|---|---|---|
| A | 6.945 | 6.398 | 7.516 | 6.418 |

## leakage: cell_leakage_power (cell) and each input state (Liberty)

| state | typ pW | slow pW | fast pW | hot pW |
|---|---|---|---|---|
| cell | 124.9 | 615.8 | 211.5 | 1906 |
| !A&Y | 81.16 | 216.6 | 159.3 | 571.4 |
| A&!Y | 168.6 | 1015 | 263.8 | 3241 |

## timing A -> Y: negative_unate, input transition 40 ps (20-80 %), Liberty tables

| corner, load | cell_rise ps | cell_fall ps | rise_transition ps | fall_transition ps |
|---|---|---|---|---|
| typ 5 fF | 31.91 | 33.50 | 19.56 | 17.39 |
| typ 20 fF | 52.07 | 53.96 | 43.93 | 41.35 |
| typ 50 fF | 91.13 | 93.68 | 99.99 | 94.45 |
| slow 5 fF | 41.39 | 44.28 | 25.12 | 24.70 |
| slow 20 fF | 72.70 | 78.55 | 67.67 | 68.57 |
| slow 50 fF | 133.8 | 144.9 | 154.3 | 156.9 |
| fast 5 fF | 23.45 | 26.00 | 17.25 | 15.75 |
| fast 20 fF | 38.35 | 40.94 | 30.12 | 29.46 |
| fast 50 fF | 63.10 | 67.39 | 64.06 | 64.48 |
| hot 5 fF | 40.74 | 44.21 | 25.26 | 25.30 |
| hot 20 fF | 71.81 | 79.04 | 67.44 | 70.04 |
| hot 50 fF | 132.4 | 146.5 | 153.7 | 160.1 |

## temperature A -> Y: mos_tt, 1.20 V; input 40 ps (20-80 %), load 5 fF; ngspice on the extracted netlist, one session

| temperature | cell_rise ps | cell_fall ps | rise_transition ps | fall_transition ps |
|---|---|---|---|---|
| -40 C | 31.95 | 34.13 | 18.27 | 16.59 |
| 0 C | 32.00 | 33.67 | 19.07 | 16.99 |
| 27 C | 31.91 | 33.50 | 19.56 | 17.39 |
| 85 C | 31.42 | 33.39 | 20.43 | 18.66 |
| 125 C | 30.88 | 33.46 | 20.89 | 19.63 |
| 150 C | 30.45 | 33.56 | 21.18 | 20.24 |

## spread A -> Y: delay from -40 to 125 C at mos_tt, 1.20 V (the table above; % of the 27 C figure)

| delay | min ps | max ps | max - min ps | spread % |
|---|---|---|---|---|
| cell_rise | 30.88 | 32.00 | 1.120 | 3.510 |
| cell_fall | 33.39 | 34.13 | 0.7400 | 2.209 |
