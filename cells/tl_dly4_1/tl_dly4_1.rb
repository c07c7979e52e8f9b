# tl_dly4_1: 4-stage delay gate, eleven sites.
# Left to right: stage 1 (minimum inverter), stage 2 (one long-channel finger per
# type, the NMOS gate as long as the cell allows, the PMOS right-aligned to share the
# drain column), stages 3 and 4 (one two-finger PCell per type:
# n3 | gate 3 | shared source | gate 4 | X). All gate contacts sit on pin track 3.
require_relative "../../ruby/tl"

L2N, L2P = 1.78, 1.5 # stage 2 channel lengths (um), as in the schematic; the PMOS is
                     # shorter so that n2 rises fast enough for a sharp output rise
W_MIN = 0.15         # stage 1
W_N, W_P = 0.63, 1.47

TL.cell("tl_dly4_1", sites: 11) do |c|
  spans = [c.span("nmos", w: W_MIN), c.span("nmos", w: W_N, l: L2N), c.span("nmos", w: 2 * W_N, ng: 2)]
  total = spans.sum + 2 * TL::ACT_SP
  TL.die("tl_dly4_1: stage 2 (l = #{L2N}) does not fit") if total + TL::ACT_SP > c.width + 1e-6
  x = c.centre(total)
  n1 = c.nmos(x, w: W_MIN)
  p1 = c.pmos(x, w: W_MIN)
  n2 = c.nmos(n1[:x1] + TL::ACT_SP, w: W_N, l: L2N)
  p2 = c.pmos(n1[:x1] + TL::ACT_SP + L2N - L2P, w: W_P, l: L2P)
  n3 = c.nmos(n2[:x1] + TL::ACT_SP, w: 2 * W_N, ng: 2)
  p3 = c.pmos(n2[:x1] + TL::ACT_SP, w: 2 * W_P, ng: 2)
  c.frame
  s1, d1 = n1[:cols]
  s2, d2 = n2[:cols]
  d3, s3, d4 = n3[:cols]
  [[n1, p1, s1], [n3, p3, s3]].each { |n, p, s| c.to_vss(n, s); c.to_vdd(p, s) }
  c.to_vss(n2, s2)
  c.to_vdd(p2, p2[:cols][0])
  y = TL.track_y(3)
  e = TL::PAD / 2
  [[n1, p1, 0], [n2, p2, 0], [n3, p3, 0], [n3, p3, 1]].each { |n, p, i| c.join_gate(n, p, i) }
  c.input_pin(n1)
  # n1: stage 1 drain column, across the stage 2 source to a contact on the long gate;
  # n2: stage 2 drain column, a contact just right of it, poly under the n3 column to gate 3
  c.link_over(n1, p1, d1, n2, p2)
  c.link_under(n2, p2, d2, n3)
  # n3: stage 3 drain column, across gate 3 and the shared source to a contact on gate 4
  c.column(n3, p3, d3)
  g4 = n3[:gates][0][1] + TL::POLY_SP + e
  c.tall_contact(g4)
  c.poly(g4 - e, y - e, n3[:gates][1][1], y + e)
  c.m1(d3, y - TL::CNT / 2, g4, y + TL::CNT / 2)
  c.output_pin(n3, p3, d4)
end
