# What the Liberty figures mean

Stated again in each Liberty header; `trimlag/characterise.py` measures them and
`trimlag/verify.py` re-measures them on a bench of its own.

- Delay 50 % in to 50 % out, transition 20-80 %; index_1 is the input's 20-80 % time
  (a linear ramp of index_1/0.6), index_2 the load; ns, pF, pJ, nW.
- Leakage of an input state: the power every source delivers at DC, VDD x (supply current
  + current into the inputs held high). The gate current of a high input counts, as in
  the kit's Liberty: its `sg13g2_inv_1` (typ) gives 82.5 pW with A high and 43.5 pW with
  A low; the cell's SPICE view on our bench gives 85.4 and 42.9 pW this way, and 59.7 pW
  with A high from the supply alone. cell_leakage_power is the mean over the states.
  `tl_inv_1`, A high / cell mean: 98.5 / 78.4 pW at fast (was 25.8 / 42.0 pW from the
  supply alone), 65.5 / 47.7 pW at typical (was 50.1 / 40.0).
- Pin capacitance of a table point: the charge the input source gives during its ramp
  (0-100 %) / VDD, the Miller charge of that time included; rise/fall_capacitance the
  mean over the 7x7 points, the ranges their min and max, capacitance the mean of rise
  and fall. Charge that flows after the input has settled does not load the driver's
  edge and is not counted (it was: 3.69 fF for `tl_inv_1` at typical, now 3.11 fF,
  range 2.55-3.69 fF). The kit's Liberty follows this method: its ranges move with
  slew and load as the ramp charge does. Candidates on `sg13g2_inv_1` at typical
  (fF, mean [min-max of rise] over our 7x7 grid), against its Liberty 2.87 (rise 2.92
  [2.58-3.27], fall 2.82):

  | method | Magic-extracted | kit SPICE view |
  |---|---|---|
  | charge over the whole edge window (the old one) | 4.18 [4.18-4.18] | 3.75 [3.75-3.75] |
  | charge during the ramp, 0-100 % (chosen) | 3.59 [3.00-4.18] | 3.21 [2.66-3.75] |
  | charge between input 20 % and 80 % / 0.6 VDD | 3.70 [2.95-4.95] | 3.32 [2.61-4.47] |
  | charge between input 10 % and 90 % / 0.8 VDD | 3.64 [2.98-4.48] | 3.26 [2.64-4.02] |
  | small-signal (AC, 1 MHz) at the resting state, low / high | 3.12 / 2.95 | 2.75 / 2.59 |

  Only the transient methods give a range, and the ramp charge is nearest the kit's in
  mean and in spread (kit max/min 1.27; ramp 1.41, 20-80 % 1.71, 10-90 % 1.52). The kit's
  figures lie below even the no-Miller end of any transient on our Magic extraction
  (2.95 fF), which adds 0.4 fF of input wiring, so the method is checked on the kit's own
  SPICE view: `test_capacitance_method_on_sg13g2_inv_1_within_15pct_of_the_kit`
  (the characteriser gives capacitance 3.20 vs 2.87, rise 3.23 vs 2.92, fall 3.17 vs
  2.82 fF: within 15 %; and leakage 85.4 / 42.9 pW vs 82.5 / 43.5: within 10 %).
- Internal energy of an edge: VDD x (charge from VDD + charge into VSS)/2 from the start
  of the input ramp until the cell has settled, less the load's C x VDD^2/2, less the
  static part of the same sum (VDD x (I_VDD + I_VSS)/2 at DC in the state after the edge)
  over that time. The rise and fall figures of a cycle add up to the supply energy less
  C x VDD^2, as supply-only accounting does, but each edge keeps its own short-circuit
  and internal-node energy instead of one edge carrying the input's gate charge into VDD
  as a negative figure.

## How each edge is simulated

Each timing arc has two instances in the characterisation deck: one whose input rises and
one whose input falls, each starting from the DC state of the input level before its edge
and run for the edge's window: the input ramp, the cell's `settle_ns` and its
`settle_ns_per_pf` (60 ns/pF unless its `.toml` gives one) times the load. The programmable
delays give 15 ns/pF: their output stage (0.63/1.47 um) settles 100 fF in well under 1.5 ns
at slow, and 60 ns/pF made their windows at the heavy loads several times what their tails
need. A window too short fails: at its end each edge's output must be within 1 % of VDD of
its rail (`SPEC.md` section 7, S28), else the cell's characterisation stops with one line
naming the point. The other edge of a cycle is never simulated after the first, so a node that forgets the
input's previous level only slowly (the charge a long finger leaves on a floating node of a
cut-off stack, as in the programmable delays' first design: *Cell design notes*) counts as
settled on both edges; `trimlag/verify.py` starts every edge from DC as well, and the
history bench below is the check that no cell has such a node.

Every Liberty figure is therefore a figure from rest: the input has stood at its level
since the DC state before its edge. In use an input does not rest for ever, so for the
delay cells the history bench (`trimlag/history.py`, `reports/history.md`) shows from which
hold on the figures hold: on the extracted netlist at typical, slow and fast, at 40 ps and
5 fF, the input rises from rest, is held 1.5 times the cell's own delay (the larger of its
cell_rise and cell_fall there), falls, is held as long, rises, and so on with holds of 2, 3
and 10 times; each edge after its hold is held to the Liberty figure, within 2 % or 2 ps
from a hold of 2x on (`SPEC.md` section 7, S30). The datasheets give each delay cell's hold
from which its figures hold. In `reports/history.md` as `make` wrote it at 9b35cd6 (every
delay cell from its extracted netlist): every delay gate and hold-fix cell within 1.8 % of
its Liberty figures after 2x, 0.86 of the gate's limit at the most (`tl_hold1_1`'s rise at
slow, 1.74 % faster; `tl_hold2_1`'s rise at slow 1.11 %, against 2.95 % before its stages
were resized: *Cell design notes*); the programmable delays' every code within 0.26 % of
its delay from rest after 2x (their stages' inner nodes are reset every cycle). For a
programmable delay the same report runs every code with one period (each level held twice
the slowest code's delay) and gives their order and DNL at that period. ngspice's largest step is 5 ps (`MAX_STEP_NS`), or the ramp's
own step where that is larger.

## Programmable delays: one timing group a code

A cell with a `select` in its `.toml` (`tl_pdly2_1`: S1 S0, S1 the more significant;
`tl_pdly3_1`: S2 S1 S0) has,
for its data input, one `timing ()` and one `internal_power ()` group a code, each with
`when` (for example `"!S1&!S0"`) and `sdf_cond` (`"S1 == 1'b0 && S0 == 1'b0"`), each
characterised with the select inputs held at that code; and one group without a condition,
equal to the slowest code's, so that a tool that ignores `when` is safe for setup (its min
path still finds the fastest code among the conditioned groups). The select inputs have pin
capacitance (their own charge runs, every other input low) and no timing arc: with the data
input steady, a change of code does not move the output (`SPEC.md` section 7, S24), as a
comment in the Liberty says. Leakage is given for every input state (8 for two select
inputs, 16 for three). In Verilog each code is a state-dependent path, `if (!S1 && !S0) (A => X)`, and the
group without a condition an `ifnone` path.

## The 150 C corner

`lib/tl_hot_1p08V_150C.lib` (`make hot`) is the slow corner's models and supply (mos_ss,
1.08 V) at 150 C, characterised like the others on the extracted netlists. CI does not
simulate it; it reads it: liberty-parser parses it and it states its corner (library name,
nom_voltage, nom_temperature, operating conditions); it holds every cell of the typ
Liberty and every attribute and group of the slow Liberty (and no other); every cell_rise
and cell_fall figure lies within 0.8 to 1.1 times the 125 C one (`liberty.HOTTER_BAND`:
25 C of mobility slow a delay by (423/398)^1.5 = 1.096 at most; the falling threshold can
speed short stages up, by up to 17 % here); OpenSTA times
a chain of two `tl_dly4_1` with it, slower than with the slow Liberty. At 40 ps and 5 fF
`tl_dly4_1` goes from 1436/1806 ps (rise/fall, slow, 125 C) to 1469/1866 ps at 150 C.
`tl_dly4_1` is 0.6 to 3.4 % slower at 150 C at every table point. The short cells do not
all slow down: at 1.08 V the drive current of mos_ss is near its temperature-independent
point, and `tl_inv_1`'s cell_rise is faster at 150 C at every table point (by 0.9 % at fast
input ramps, up to 12 % at a 1.5 ns ramp, where the moving switching threshold dominates),
`tl_buf_2`'s cell_rise and cell_fall at most points, `tl_dly2_1`'s at some (by up to 3 %):
neither corner bounds the other, and a 150 C sign-off needs the 150 C file.
