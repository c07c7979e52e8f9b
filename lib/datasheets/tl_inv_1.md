# tl_inv_1: inverter, drive 1

Written by `make datasheets` (trimlag/datasheet.py); the one-page PDF with the layout picture and the plot is `build/datasheets/tl_inv_1.pdf`. Liberty figures are the files in `lib/` at their own table points; the temperature sweep is ngspice on the extracted netlist. CI builds it again and compares.

- function: Y = !A
- pins: A (input), Y (output), VDD (power), VSS (ground)
- LEF class: CORE
- kit peer: sg13g2_inv_1
- corners: typ mos_tt 1.20 V 27 C; slow mos_ss 1.08 V 125 C; fast mos_ff 1.32 V -40 C; hot mos_ss 1.08 V 150 C

## area: ours from lib/tl_cells.lef, the kit peer's from the kit's LEF

| cell | width um | height um | area um2 |
|---|---|---|---|
| tl_inv_1 | 1.440 | 3.360 | 4.838 |
| sg13g2_inv_1 | 1.440 | 3.780 | 5.443 |
| tl_inv_1/sg13g2_inv_1 | 1.000 | 0.8889 | 0.8889 |

## pins: input capacitance (Liberty capacitance)

| pin | typ fF | slow fF | fast fF | hot fF |
|---|---|---|---|---|
| A | 3.085 | 2.865 | 3.315 | 2.873 |

## leakage: cell_leakage_power (cell) and each input state (Liberty)

| state | typ pW | slow pW | fast pW | hot pW |
|---|---|---|---|---|
| cell | 47.68 | 230.4 | 78.39 | 712.3 |
| !A&Y | 29.83 | 78.92 | 58.25 | 209.8 |
| A&!Y | 65.54 | 381.9 | 98.53 | 1215 |

## timing A -> Y: negative_unate, input transition 40 ps (20-80 %), Liberty tables

| corner, load | cell_rise ps | cell_fall ps | rise_transition ps | fall_transition ps |
|---|---|---|---|---|
| typ 5 fF | 46.29 | 46.96 | 34.48 | 31.35 |
| typ 20 fF | 98.40 | 97.99 | 108.4 | 99.28 |
| typ 50 fF | 201.2 | 198.5 | 256.9 | 235.6 |
| slow 5 fF | 63.87 | 67.45 | 52.88 | 52.13 |
| slow 20 fF | 145.0 | 153.0 | 167.4 | 166.0 |
| slow 50 fF | 305.5 | 321.9 | 396.5 | 393.6 |
| fast 5 fF | 34.61 | 36.08 | 24.87 | 23.33 |
| fast 20 fF | 67.61 | 69.85 | 69.33 | 67.31 |
| fast 50 fF | 132.8 | 136.4 | 164.3 | 159.7 |
| hot 5 fF | 63.02 | 67.74 | 52.68 | 53.28 |
| hot 20 fF | 143.4 | 154.7 | 166.6 | 169.4 |
| hot 50 fF | 302.5 | 326.3 | 394.6 | 401.6 |

## temperature A -> Y: mos_tt, 1.20 V; input 40 ps (20-80 %), load 5 fF; ngspice on the extracted netlist, one session

| temperature | cell_rise ps | cell_fall ps | rise_transition ps | fall_transition ps |
|---|---|---|---|---|
| -40 C | 45.63 | 47.17 | 32.54 | 30.07 |
| 0 C | 46.13 | 46.90 | 33.79 | 30.66 |
| 27 C | 46.29 | 46.96 | 34.48 | 31.35 |
| 85 C | 46.18 | 47.52 | 35.76 | 33.24 |
| 125 C | 45.79 | 48.14 | 36.36 | 35.02 |
| 150 C | 45.45 | 48.59 | 36.63 | 36.16 |

## spread A -> Y: delay from -40 to 125 C at mos_tt, 1.20 V (the table above; % of the 27 C figure)

| delay | min ps | max ps | max - min ps | spread % |
|---|---|---|---|---|
| cell_rise | 45.63 | 46.29 | 0.6600 | 1.426 |
| cell_fall | 46.90 | 48.14 | 1.240 | 2.641 |
