# tl_inv_4: inverter, drive 4

Written by `make datasheets` (trimlag/datasheet.py); the one-page PDF with the layout picture and the plot is `build/datasheets/tl_inv_4.pdf`. Liberty figures are the files in `lib/` at their own table points; the temperature sweep is ngspice on the extracted netlist. CI builds it again and compares.

- function: Y = !A
- pins: A (input), Y (output), VDD (power), VSS (ground)
- LEF class: CORE
- kit peer: sg13g2_inv_4
- corners: typ mos_tt 1.20 V 27 C; slow mos_ss 1.08 V 125 C; fast mos_ff 1.32 V -40 C; hot mos_ss 1.08 V 150 C

## area: ours from lib/tl_cells.lef, the kit peer's from the kit's LEF

| cell | width um | height um | area um2 |
|---|---|---|---|
| tl_inv_4 | 2.880 | 3.360 | 9.677 |
| sg13g2_inv_4 | 2.880 | 3.780 | 10.89 |
| tl_inv_4/sg13g2_inv_4 | 1.000 | 0.8889 | 0.8889 |

## pins: input capacitance (Liberty capacitance)

| pin | typ fF | slow fF | fast fF | hot fF |
|---|---|---|---|---|
| A | 13.93 | 12.81 | 15.09 | 12.85 |

## leakage: cell_leakage_power (cell) and each input state (Liberty)

| state | typ pW | slow pW | fast pW | hot pW |
|---|---|---|---|---|
| cell | 249.7 | 1232 | 423.0 | 3813 |
| !A&Y | 162.3 | 433.2 | 318.5 | 1143 |
| A&!Y | 337.2 | 2030 | 527.5 | 6483 |

## timing A -> Y: negative_unate, input transition 40 ps (20-80 %), Liberty tables

| corner, load | cell_rise ps | cell_fall ps | rise_transition ps | fall_transition ps |
|---|---|---|---|---|
| typ 5 fF | 27.38 | 29.21 | 16.55 | 14.54 |
| typ 20 fF | 38.80 | 40.35 | 26.92 | 24.62 |
| typ 50 fF | 58.58 | 60.57 | 53.23 | 50.20 |
| slow 5 fF | 35.91 | 38.22 | 19.09 | 18.22 |
| slow 20 fF | 51.91 | 55.83 | 38.84 | 39.18 |
| slow 50 fF | 82.86 | 89.60 | 82.09 | 83.26 |
| fast 5 fF | 19.66 | 22.25 | 15.18 | 13.57 |
| fast 20 fF | 29.41 | 31.79 | 20.91 | 19.55 |
| fast 50 fF | 42.47 | 45.35 | 35.41 | 34.84 |
| hot 5 fF | 35.33 | 38.06 | 19.42 | 18.70 |
| hot 20 fF | 51.17 | 55.94 | 38.73 | 40.02 |
| hot 50 fF | 81.89 | 90.27 | 81.81 | 84.99 |

## temperature A -> Y: mos_tt, 1.20 V; input 40 ps (20-80 %), load 5 fF; ngspice on the extracted netlist, one session

| temperature | cell_rise ps | cell_fall ps | rise_transition ps | fall_transition ps |
|---|---|---|---|---|
| -40 C | 27.66 | 30.10 | 15.52 | 13.57 |
| 0 C | 27.56 | 29.49 | 16.09 | 14.14 |
| 27 C | 27.38 | 29.21 | 16.55 | 14.54 |
| 85 C | 26.72 | 28.83 | 17.50 | 15.47 |
| 125 C | 26.08 | 28.75 | 18.07 | 16.14 |
| 150 C | 25.61 | 28.77 | 18.42 | 16.57 |

## spread A -> Y: delay from -40 to 125 C at mos_tt, 1.20 V (the table above; % of the 27 C figure)

| delay | min ps | max ps | max - min ps | spread % |
|---|---|---|---|---|
| cell_rise | 26.08 | 27.66 | 1.580 | 5.771 |
| cell_fall | 28.75 | 30.10 | 1.350 | 4.622 |
