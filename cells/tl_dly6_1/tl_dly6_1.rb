# tl_dly6_1: 6-stage delay gate, sixteen sites.
# Left to right: stage 1 (minimum inverter), stage 2 (narrow long-channel inverter; the
# NMOS is a dogbone, the PMOS right-aligned to share its drain column), stage 3 (wide
# long-channel inverter), stage 4 (one short finger per type), stages 5 and 6 (one
# two-finger PCell per type: n5 | gate 5 | shared source | gate 6 | X). Every gate
# contact sits on pin track 3; each drain reaches the next gate through a contact just
# right of its column and poly along the mid-band (as in tl_dly4_1).
require_relative "../../ruby/tl"

L2 = 1.105           # stage 2 channel length (um), as in the schematic
L3 = 1.105           # stage 3
W_MIN = 0.15         # stage 1, stage 2 NMOS
W2P = 0.6            # stage 2 PMOS
W_N, W_P = 0.63, 1.47

TL.cell("tl_dly6_1", sites: 16) do |c|
  spans = [c.span("nmos", w: W_MIN), c.span("nmos", w: W_MIN, l: L2), c.span("nmos", w: W_N, l: L3),
           c.span("nmos", w: W_N), c.span("nmos", w: 2 * W_N, ng: 2)]
  total = spans.sum + 4 * TL::ACT_SP
  TL.die("tl_dly6_1: stages 2 and 3 (l = #{L2}, #{L3}) do not fit") if total + TL::ACT_SP > c.width + 1e-6
  x = c.centre(total)
  n1 = c.nmos(x, w: W_MIN)
  p1 = c.pmos(x, w: W_MIN)
  n2 = c.nmos(n1[:x1] + TL::ACT_SP, w: W_MIN, l: L2)
  p2 = c.pmos(n2[:x1] - c.span("pmos", w: W2P, l: L2), w: W2P, l: L2)
  n3 = c.nmos(n2[:x1] + TL::ACT_SP, w: W_N, l: L3)
  p3 = c.pmos(n2[:x1] + TL::ACT_SP, w: W_P, l: L3)
  n4 = c.nmos(n3[:x1] + TL::ACT_SP, w: W_N)
  p4 = c.pmos(n3[:x1] + TL::ACT_SP, w: W_P)
  n5 = c.nmos(n4[:x1] + TL::ACT_SP, w: 2 * W_N, ng: 2)
  p5 = c.pmos(n4[:x1] + TL::ACT_SP, w: 2 * W_P, ng: 2)
  c.frame
  s1, d1 = n1[:cols]
  s2, d2 = n2[:cols]
  s3, d3 = n3[:cols]
  s4, d4 = n4[:cols]
  d5, s5, d6 = n5[:cols]
  TL.die("tl_dly6_1: stage 2 drains do not line up") unless (p2[:cols][1] - d2).abs < 1e-6
  [[n1, p1, s1], [n3, p3, s3], [n4, p4, s4], [n5, p5, s5]].each { |n, p, s| c.to_vss(n, s); c.to_vdd(p, s) }
  c.to_vss(n2, s2)
  c.to_vdd(p2, p2[:cols][0])
  y = TL.track_y(3)
  e = TL::PAD / 2
  [[n1, p1, 0], [n2, p2, 0], [n3, p3, 0], [n4, p4, 0], [n5, p5, 0], [n5, p5, 1]].each { |n, p, i| c.join_gate(n, p, i) }
  c.input_pin(n1)
  # n1: stage 1 drain column, across the stage 2 source to a contact on the long gate;
  # n2, n3, n4: a drain column, a contact just right of it and poly along the mid-band to
  # the next gate (under that stage's source column, or its drain column for stage 5)
  c.link_over(n1, p1, d1, n2, p2)
  [[n2, p2, d2, n3], [n3, p3, d3, n4], [n4, p4, d4, n5]].each { |n, p, d, nxt| c.link_under(n, p, d, nxt) }
  # n5: stage 5 drain column, across gate 5 and the shared source to a contact on gate 6
  c.column(n5, p5, d5)
  g6 = n5[:gates][0][1] + TL::POLY_SP + e
  c.tall_contact(g6)
  c.poly(g6 - e, y - e, n5[:gates][1][1], y + e)
  c.m1(d5, y - TL::CNT / 2, g6, y + TL::CNT / 2)
  c.output_pin(n5, p5, d6)
end
