# tl_pdly2_1: programmable delay, 2-bit select, 32 sites.
# Left to right: the input block (n0, na and n2's inverters, stage A's pull-down), the two
# starved stages, the output block (stage B's pull-down, n3's inverter, n5 to X's).
# Upper PMOS tier: one Activ strip, n1 | input | S1 | S0 | V | S0 | S1 | input | n4, the
# two stacks mirrored about their shared VDD column, each stack's gates joined by a GatPoly
# strap under the VDD rail.
# Lower PMOS tier: a chain of single-finger PMOS under each stack, a1 | S1 | a2 | reset |
# VDD | reset | a1 | S0 | VDD (stage B the mirror image): the two switches and two resets,
# each column joined to its stack column by a Metal1 jog between the tiers, the reset gates
# on a GatPoly lane between the tiers (n0 from the left, n2 from the right).
# Select lines: each bit's two switch gates meet in a GatPoly U under the lower tier, S0's
# inside S1's; the pins S0 and S1 are Metal1 bars across both U's, each with its contact on
# the U of the bit SELECT_LINE gives it.
# Pins: A on n0's gates (pin track 4 or 5), S0 and S1 on their bars (track 2), X on its
# drain column (track 5), each landing on its own Metal2 track.
require_relative "../../ruby/pdly"

SELECT_LINE = { "S0" => "S0", "S1" => "S1" } # bit => the select pin that drives that bit
L_S0, L_S1 = 0.375, 0.69 # the select fingers' lengths (um), bit 0's next to VDD (the CDL)
L_IN = 0.2                # the input finger's, next to the output (the CDL)

TL.pdly("tl_pdly2_1", select_lengths: [L_S0, L_S1], input_length: L_IN, select_line: SELECT_LINE)
