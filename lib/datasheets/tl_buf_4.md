# tl_buf_4: buffer, drive 4

Written by `make datasheets` (trimlag/datasheet.py); the one-page PDF with the layout picture and the plot is `build/datasheets/tl_buf_4.pdf`. Liberty figures are the files in `lib/` at their own table points; the temperature sweep is ngspice on the extracted netlist. CI builds it again and compares.

- function: X = A
- pins: A (input), X (output), VDD (power), VSS (ground)
- LEF class: CORE
- kit peer: sg13g2_buf_4
- corners: typ mos_tt 1.20 V 27 C; slow mos_ss 1.08 V 125 C; fast mos_ff 1.32 V -40 C; hot mos_ss 1.08 V 150 C

## area: ours from lib/tl_cells.lef, the kit peer's from the kit's LEF

| cell | width um | height um | area um2 |
|---|---|---|---|
| tl_buf_4 | 3.840 | 3.360 | 12.90 |
| sg13g2_buf_4 | 3.840 | 3.780 | 14.52 |
| tl_buf_4/sg13g2_buf_4 | 1.000 | 0.8889 | 0.8889 |

## pins: input capacitance (Liberty capacitance)

| pin | typ fF | slow fF | fast fF | hot fF |
|---|---|---|---|---|
| A | 3.938 | 3.649 | 4.255 | 3.659 |

## leakage: cell_leakage_power (cell) and each input state (Liberty)

| state | typ pW | slow pW | fast pW | hot pW |
|---|---|---|---|---|
| cell | 294.8 | 1428 | 506.4 | 4406 |
| !A&!X | 348.2 | 1809 | 610.9 | 5695 |
| A&X | 241.5 | 1046 | 402.0 | 3117 |

## timing A -> X: positive_unate, input transition 40 ps (20-80 %), Liberty tables

| corner, load | cell_rise ps | cell_fall ps | rise_transition ps | fall_transition ps |
|---|---|---|---|---|
| typ 5 fF | 92.08 | 82.39 | 26.48 | 22.78 |
| typ 20 fF | 108.8 | 97.52 | 41.18 | 35.44 |
| typ 50 fF | 134.9 | 120.7 | 71.91 | 60.47 |
| slow 5 fF | 139.6 | 120.1 | 41.55 | 35.57 |
| slow 20 fF | 165.7 | 144.3 | 64.14 | 56.45 |
| slow 50 fF | 206.3 | 182.0 | 111.5 | 98.10 |
| fast 5 fF | 66.32 | 58.28 | 18.38 | 15.20 |
| fast 20 fF | 77.60 | 68.33 | 28.17 | 23.89 |
| fast 50 fF | 94.79 | 83.80 | 47.50 | 40.82 |
| hot 5 fF | 139.3 | 118.6 | 42.26 | 35.82 |
| hot 20 fF | 165.7 | 143.1 | 64.79 | 57.15 |
| hot 50 fF | 206.3 | 181.4 | 111.7 | 99.61 |

## temperature A -> X: mos_tt, 1.20 V; input 40 ps (20-80 %), load 5 fF; ngspice on the extracted netlist, one session

| temperature | cell_rise ps | cell_fall ps | rise_transition ps | fall_transition ps |
|---|---|---|---|---|
| -40 C | 91.91 | 81.89 | 25.17 | 21.79 |
| 0 C | 91.78 | 82.28 | 25.91 | 22.35 |
| 27 C | 92.08 | 82.39 | 26.48 | 22.78 |
| 85 C | 93.23 | 82.23 | 28.07 | 23.84 |
| 125 C | 94.23 | 81.84 | 29.15 | 24.65 |
| 150 C | 94.89 | 81.51 | 29.77 | 25.17 |

## spread A -> X: delay from -40 to 125 C at mos_tt, 1.20 V (the table above; % of the 27 C figure)

| delay | min ps | max ps | max - min ps | spread % |
|---|---|---|---|---|
| cell_rise | 91.78 | 94.23 | 2.450 | 2.661 |
| cell_fall | 81.84 | 82.39 | 0.5500 | 0.6676 |
