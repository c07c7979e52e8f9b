# tl_pdly3_1: programmable delay, 3-bit select, 40 sites.
# Left to right: the input block (n0, na and n2's inverters, stage A's pull-down), the two
# starved stages, the output block (stage B's pull-down, n3's inverter, n5 to X's).
# Upper PMOS tier: both stacks in one Activ strip mirrored about their shared VDD column,
#   n1 | input | S2 | S1 | S0 | V | S0 | S1 | S2 | input | n4 (finger lengths below), each
#   stack's gates joined by a GatPoly strap under the VDD rail.
# Lower PMOS tier: under each stack its switches and resets as two chains of single-finger
#   PMOS, a2 | S2 | a3 | reset | VDD | reset | a2 | S1 | a1, then VDD | reset | a1 | S0 | VDD
#   (stage B the mirror image), each column joined to its stack column by a Metal1 jog
#   between the tiers; the resets' gates on a GatPoly lane between the tiers (n0 from the
#   left, n2 from the right).
# Select lines: each bit's two switch gates meet in a GatPoly U under the lower tier, S0's
#   innermost; the pins S0 and S1 are Metal1 bars across the two inner U's, each with its
#   contact on the U of the bit SELECT_LINE gives it; S2 sits on its U's leg.
# Pins: A on n0's gates (pin track 4 or 5), S0 and S1 on their bars and S2 on its leg (pin
# track 2), X on its drain column (track 5), each landing on its own Metal2 track.
require_relative "../../ruby/pdly"

SELECT_LINE = { "S0" => "S0", "S1" => "S1", "S2" => "S2" } # bit => the select pin that drives it
# finger lengths (um) of the cell's schematic: the select fingers from VDD (bit 0's first),
# the input finger next to the output
L_SELECT = [0.355, 0.73, 1.27]
L_INPUT = 0.2

TL.pdly("tl_pdly3_1", select_lengths: L_SELECT, input_length: L_INPUT, select_line: SELECT_LINE)
