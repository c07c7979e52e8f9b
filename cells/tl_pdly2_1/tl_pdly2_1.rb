# tl_pdly2_1: programmable delay, 2-bit select, 30 sites.
# Left to right:
#   output chain  X | n4.n3 | n2: three inverters (the middle one a two-finger PCell per type,
#                 n4 | V | n3), each drain reaching the next gate on pin track 3 (X the output);
#   starved stage NMOS: one four-finger PCell (long fingers, columns n1 nc3 nc2 nc1 V) and the
#                 switch PCell sharing its VSS column (V nc1 nc2 nc3), the three nc columns
#                 joined by nested Metal1 arcs above the NMOS (nc1 lowest);
#                 PMOS: the four-finger stack hangs from the top (n1 pc3 pc2 pc1 V), the switch
#                 PCell sits in a lower tier under it (pc3 pc2 pc1 V), each column joined to the
#                 one above by a short Metal1 jog between the tiers;
#                 n0 reaches every stack gate in GatPoly: a strap under the NMOS fingers, a
#                 riser from the last NMOS finger to the PMOS one above it, a strap over the
#                 PMOS fingers under the VDD rail that runs on to the n0 inverter;
#                 the NMOS switch gates leave to the right in GatPoly: s0b to a contact just
#                 right of the switch, the two s1b gates (one over, one under it) to a riser
#                 that joins the pair's s1b drains (its lower contact over the NMOS head, its
#                 upper one beside the PMOS head); the PMOS switch gates leave below and above
#                 their tier to contacts right of it, from which the S0 and S1 lines run on
#                 Metal1 over the arcs;
#   select pair   s1b | S1 | V | S0 | s0b (two inverters sharing VSS/VDD), its PMOS lowered
#                 under the n0 strap; S1 and S0 end on their gates, s0b on its drain column
#                 (moved right, clear of the S0 contact);
#   n0 inverter   n0 | A | V, the strap dropping to a contact left of its PMOS drain.
# Pins: X on its drain column (pin track 5), S1 on its line above the NMOS stack (track 6),
# S0 on its line right of the s0b contact (track 4), A right of the n0 inverter (track 3),
# each on its own Metal2 track.
require_relative "../../ruby/tl"

W_MIN = TL.rule("Act_a") # narrowest device: the first inverters, the stack fingers, n2's NMOS
W_P0 = 0.4               # n0's PMOS (switching point near mid-supply, the schematic)
W_SW = 0.3               # switch fingers and n2's PMOS, n3 and n4 NMOS (the schematic)
W_P3 = 0.6               # n3 and n4 PMOS
W_XN, W_XP = 0.63, 1.47  # output stage: the row's NMOS and PMOS heights
L_N, L_P = 0.9, 0.25     # stack finger lengths (NMOS, PMOS)

TL.cell("tl_pdly2_1", sites: 30) do |c|
  dbu = c.ly.dbu
  hw = TL::M1_W / 2
  hc = TL::CNT / 2
  e = TL::PAD / 2
  pw = TL.rule("Gat_a")       # GatPoly line width
  gd = TL.rule("Gat_d")       # GatPoly space to Activ
  col0 = TL::ACT_CNT + hc     # S/D column centre in from the Activ edge
  y3 = TL.track_y(3)
  # extents (um) of one layer of a PCell, relative to its Activ origin
  probe = lambda do |kind, lay, **p|
    b = c.pcell(kind, **p).bbox_per_layer(c.layer(lay))
    [b.left, b.bottom, b.right, b.top].map { |v| v * dbu }
  end
  vm = ->(x, ya, yb) { c.m1(x - hw, [ya, yb].min, x + hw, [ya, yb].max) }
  hm = ->(xa, xb, y) { c.m1([xa, xb].min, y - hw, [xa, xb].max, y + hw) }
  pb = ->(xa, ya, xb, yb) { c.poly([xa, xb].min, [ya, yb].min, [xa, xb].max, [ya, yb].max) }
  # contact with its Metal1 end enclosure up and down / left and right
  cont_v = ->(x, y) { c.poly_contact(x, y); c.m1(x - hc, y - hc - TL::M1_END, x + hc, y + hc + TL::M1_END) }
  cont_h = ->(x, y) { c.poly_contact(x, y); c.m1(x - hc - TL::M1_END, y - hc, x + hc + TL::M1_END, y + hc) }
  # gates of an NMOS and a PMOS joined over the union of their x ranges
  join = lambda do |n, p, i = 0, j = 0|
    pb.call([n[:gates][i][0], p[:gates][j][0]].min, n[:y1], [n[:gates][i][1], p[:gates][j][1]].max, p[:y0])
  end
  column = ->(n, xn, p, xp) { c.m1([xn, xp].min - hw, n[:y0], [xn, xp].max + hw, p[:y1]) }
  # Metal1 for a Via1 landing on Metal2 track x, pin track n, its long side vertical
  landing_v = lambda do |x, n|
    y = TL.track_y(n)
    [x - TL::V1 / 2 - TL::V1_ENC, y - TL::V1 / 2 - TL::V1_END, x + TL::V1 / 2 + TL::V1_ENC, y + TL::V1 / 2 + TL::V1_END]
  end

  # ---- output chain ----------------------------------------------------------------
  n_x = c.nmos(TL::ACT_SP / 2, w: W_XN)
  p_x = c.pmos(TL::ACT_SP / 2, w: W_XP)
  x = n_x[:x1] + TL::ACT_SP
  n_34 = c.nmos(x, w: 2 * W_SW, ng: 2)          # n4 | V | n3
  p_34 = c.pmos(x, w: 2 * W_P3, ng: 2)
  x = n_34[:x1] + TL::ACT_SP
  n_2 = c.nmos(x, w: W_MIN)                      # n2 | V
  p_2 = c.pmos(n_2[:gates][0][0] - probe.call("pmos", "GatPoly.drawing", w: W_SW)[0], w: W_SW)

  # ---- starved stage -----------------------------------------------------------------
  x0 = n_2[:x1] + TL::ACT_SP
  st_n = c.nmos(x0, w: 4 * W_MIN, ng: 4, l: L_N)            # n1 nc3 nc2 nc1 V
  sw_n = c.nmos(st_n[:cols][-1] - col0, w: 3 * W_SW, ng: 3)  # V nc1 nc2 nc3
  TL.die("tl_pdly2_1: switch and stack do not share VSS") unless (sw_n[:cols][0] - st_n[:cols][-1]).abs < 1e-6
  st_p = c.pmos(x0, w: 4 * W_MIN, ng: 4, l: L_P)            # n1 pc3 pc2 pc1 V
  # lower PMOS tier: the switch, columns centred under the stack's last four
  sw_box = probe.call("pmos", "Activ.drawing", w: 3 * W_SW, ng: 3)
  sw_gate = probe.call("pmos", "GatPoly.drawing", w: 3 * W_SW, ng: 3)
  up_m1 = probe.call("pmos", "Metal1.drawing", w: 4 * W_MIN, ng: 4, l: L_P)
  up_m1_bot = st_p[:y0] + up_m1[1]
  lo_top = up_m1_bot - 2 * TL::M1_SP - TL::M1_W             # room for one jog between tiers
  mean_p = st_p[:cols][1..].sum / 4
  xl = ((mean_p - (sw_box[2] - sw_box[0]) / 2) / 0.005).round * 0.005
  sw_p = c.mos("pmos", xl, lo_top - sw_box[3], w: 3 * W_SW, ng: 3) # pc3 pc2 pc1 V
  ext_up = -probe.call("pmos", "GatPoly.drawing", w: 4 * W_MIN, ng: 4, l: L_P)[1] # stack gates below its Activ
  TL.die("tl_pdly2_1: PMOS tiers too close") if lo_top + sw_gate[3] - sw_box[3] + TL::POLY_SP > st_p[:y0] - ext_up + 1e-6
  x_e = sw_n[:x1]

  # ---- select pair and n0 inverter -----------------------------------------------------
  # riser R (s1b): its lower contact sits over the pair's s1b NMOS head, a GatPoly space
  # left of the S1 gate, and the riser clears the s0b contact's pad (right of the switch)
  xc_s0b = x_e + TL::CNT_POLY_ACT + hc
  xr_min = xc_s0b + e + TL::POLY_SP + pw / 2            # lowest riser centre
  g_pair = probe.call("nmos", "GatPoly.drawing", w: 2 * W_MIN, ng: 2)[0]
  xr_rel = g_pair - TL::POLY_SP - e                      # lower contact from the pair's edge
  xs = ((xr_min - xr_rel) / 0.005).ceil * 0.005
  xr = xs + xr_rel
  strap_top = TL::H - TL::POLY_SP / 2
  strap_bot = strap_top - pw
  dog = probe.call("pmos", "GatPoly.drawing", w: 2 * W_MIN, ng: 2)
  pair_top = strap_bot - TL::POLY_SP - (dog[3] - probe.call("pmos", "Activ.drawing", w: 2 * W_MIN, ng: 2)[3])
  n_s = c.nmos(xs, w: 2 * W_MIN, ng: 2)                      # s1b | V | s0b
  p_s = c.mos("pmos", xs, pair_top - (n_s[:y1] - n_s[:y0]), w: 2 * W_MIN, ng: 2)
  c_s1b, c_sv, c_s0b = n_s[:cols]
  # the s0b column clears the S0 gate contact by a Metal1 space
  g_s0 = (n_s[:gates][1][0] + n_s[:gates][1][1]) / 2
  x_s0b = [c_s0b, g_s0 + hc + TL::M1_SP + hw].max
  xi = [n_s[:x1] + 2 * TL::CNT_POLY_ACT + TL::CNT, x_s0b + hw + TL::M1_SP + TL::CNT + TL::CNT_POLY_ACT].max
  xi = (xi / 0.005).ceil * 0.005
  n_0 = c.nmos(xi, w: W_MIN)                                  # n0 | V
  p_0 = c.pmos(n_0[:gates][0][0] - probe.call("pmos", "GatPoly.drawing", w: W_P0)[0], w: W_P0)
  TL.die("tl_pdly2_1: devices do not fit") if n_0[:x1] + TL::ACT_SP / 2 > c.width + 1e-6

  c.frame

  # ---- output chain wiring -------------------------------------------------------------
  c_x, c_xv = n_x[:cols]
  c_4, c_34v, c_3 = n_34[:cols]
  c_2, c_2v = n_2[:cols]
  cp_2, cp_2v = p_2[:cols]
  [[n_x, c_xv, p_x, c_xv], [n_34, c_34v, p_34, c_34v], [n_2, c_2v, p_2, cp_2v]].each do |n, xn, p, xp|
    c.to_vss(n, xn)
    c.to_vdd(p, xp)
  end
  join.call(n_x, p_x)
  join.call(n_34, p_34, 0, 0)
  join.call(n_34, p_34, 1, 1)
  join.call(n_2, p_2)
  column.call(n_x, c_x, p_x, c_x)
  column.call(n_34, c_4, p_34, c_4)
  column.call(n_34, c_3, p_34, c_3)
  column.call(n_2, c_2, p_2, cp_2)
  # n4 -> gate X: contact over the X stage's VSS column (mid-band free there)
  c.tall_contact(c_xv)
  pb.call(n_x[:gates][0][0], y3 - e, c_xv, y3 + e)
  hm.call(c_xv, c_4, y3)
  # n3 -> gate 4: contact a GatPoly space left of gate 3, across the shared VSS column
  g4 = n_34[:gates][1][0] - TL::POLY_SP - e
  c.tall_contact(g4)
  pb.call(n_34[:gates][0][0], y3 - e, g4 + e, y3 + e)
  hm.call(g4, c_3, y3)
  # n2 -> gate 3: contact just left of the n2 column, GatPoly under the n3 column
  g3 = [c_2, cp_2].min - e
  c.tall_contact(g3)
  pb.call(n_34[:gates][1][0], y3 - e, g3 + e, y3 + e)
  hm.call(g3, c_2, y3)
  # n1 -> gate 2: contact over the n2 stage's VSS column
  g2 = c_2v
  c.tall_contact(g2)
  pb.call(n_2[:gates][0][0], y3 - e, g2 + e, y3 + e)
  c_n1 = st_n[:cols][0]
  hm.call(g2, c_n1, y3)
  # output pin X on its column (Metal2 track 0, pin track 5)
  lx = landing_v.call(TL.track_x(0), 5)
  c.pin("X", c_x - hw, n_x[:y0], c_x + hw, p_x[:y1])
  c.pin("X", [lx[0], c_x - hw].min, lx[1], [lx[2], c_x + hw].max, lx[3], label: false)

  # ---- starved stage wiring -----------------------------------------------------------
  _, c_3s, c_2s, c_1s, c_v = st_n[:cols]
  _, c_1w, c_2w, c_3w = sw_n[:cols]
  c.to_vss(st_n, c_v)
  column.call(st_n, c_n1, st_p, st_p[:cols][0])
  # nested arcs nc1 (lowest) .. nc3 above the NMOS heads
  n_m1 = [probe.call("nmos", "Metal1.drawing", w: 4 * W_MIN, ng: 4, l: L_N)[3],
          probe.call("nmos", "Metal1.drawing", w: 3 * W_SW, ng: 3)[3]].max + st_n[:y0]
  arc = ->(k) { n_m1 + TL::M1_SP + k * (TL::M1_W + TL::M1_SP) } # bottom of arc k
  [[c_1s, c_1w], [c_2s, c_2w], [c_3s, c_3w]].each_with_index do |(a, b), k|
    y = arc.call(k)
    vm.call(a, st_n[:y0] + (st_n[:y1] - st_n[:y0]) / 2, y + TL::M1_W)
    vm.call(b, st_n[:y0] + (st_n[:y1] - st_n[:y0]) / 2, y + TL::M1_W)
    c.m1(a - hw, y, b + hw, y + TL::M1_W)
  end
  arc_top = arc.call(2) + TL::M1_W
  # PMOS jogs: each lower column up to the jog band, across, up to the column above
  jog_b = lo_top + TL::M1_SP
  jog_t = up_m1_bot - TL::M1_SP
  sw_p[:cols].zip(st_p[:cols][1..]).each do |q, p|
    vm.call(q, sw_p[:y0] + (sw_p[:y1] - sw_p[:y0]) / 2, jog_t)
    c.m1([q, p].min - hw, jog_b, [q, p].max + hw, jog_t)
    vm.call(p, jog_b, st_p[:y0] + (st_p[:y1] - st_p[:y0]) / 2)
  end
  c.to_vdd(st_p, st_p[:cols][-1])
  # n0: strap under the NMOS fingers, riser from the input finger (next to n1) to the PMOS
  # one above it, strap over the PMOS fingers
  g_n = st_n[:gates]
  pb.call(g_n[0][0], TL::POLY_SP / 2, g_n[-1][1], TL::POLY_SP / 2 + pw)
  pb.call([g_n[0][0], st_p[:gates][0][0]].max, st_n[:y1], [g_n[0][1], st_p[:gates][0][1]].min, st_p[:y0])
  # (the strap's right end is the n0 contact, drawn with the n0 inverter)
  # PMOS switch gates: MP9 (S1) pc3|pc2, MP8 (S0) pc2|pc1, MP7 (S1) pc1|V
  g9, g8, g7 = sw_p[:gates]
  lo_gb = sw_p[:y0] - (sw_box[1] - sw_gate[1]).abs      # bottom of the lower tier's gates
  y8t = lo_gb - TL::POLY_SP                              # S0 line under MP7, to its contact
  y9t = y8t - pw - TL::POLY_SP                           # S1 line under the S0 one
  y7b = lo_top + gd                                      # S1 line over the tier, from MP7
  x_s0 = sw_p[:x1] - col0 + hw + TL::M1_SP + TL::M1_END + hc # clear of the V column's Metal1
  x_s1 = x_s0 + TL::PAD + TL::POLY_SP
  y_s0 = arc_top + TL::M1_SP + hc                        # S0 line over the arcs
  y_s1 = y_s0 + TL::CNT + TL::M1_SP                      # S1 line over it
  pb.call(g8[0], y8t - pw, g8[1], lo_gb)
  pb.call(g8[0], y8t - pw, x_s0 + pw / 2, y8t)
  pb.call(x_s0 - e, y8t - pw, x_s0 + pw / 2, y_s0)       # (filled: no notch under the pad)
  cont_h.call(x_s0, y_s0)
  pb.call(g9[0], y9t - pw, g9[1], lo_gb)
  pb.call(g9[0], y9t - pw, x_s1 + pw / 2, y9t)
  pb.call(x_s1 - pw / 2, y9t - pw, x_s1 + pw / 2, y_s1)
  pb.call(g7[0], y7b, x_s1, y7b + pw)
  cont_h.call(x_s1, y_s1)
  TL.die("tl_pdly2_1: S1 contact off the MP7 line") unless y_s1 + e > y7b && y_s1 - e < y7b + pw
  # NMOS switch gates: s3 (s1b) right over the nc3 head, s2 (s0b) to a contact, s1 (s1b)
  # over both to the riser
  s1g, s2g, s3g = sw_n[:gates]
  y3b = sw_n[:y1] + gd
  yr = sw_n[:y1] + TL::CNT_POLY_ACT + hc                  # riser's lower contact over the head
  yc_s0b = [y3b + pw, yr + e].max + TL::POLY_SP + e
  y1b = yc_s0b + e + TL::POLY_SP
  sw_gt = sw_n[:y1] + (sw_gate[3] - sw_box[3])
  pb.call(s3g[0], y3b, xr, y3b + pw)                      # into the riser's lower pad
  pb.call(s2g[0], sw_gt - pw, s2g[1], yc_s0b - e + pw)
  pb.call(s2g[0], yc_s0b - e, xc_s0b, yc_s0b - e + pw)
  cont_v.call(xc_s0b, yc_s0b)
  pb.call(s1g[0], sw_gt - pw, s1g[1], y1b + pw)
  pb.call(s1g[0], y1b, xr + pw / 2, y1b + pw)

  # ---- select pair wiring ---------------------------------------------------------------
  c.to_vss(n_s, c_sv)
  c.to_vdd(p_s, c_sv)
  join.call(n_s, p_s, 0, 0)
  join.call(n_s, p_s, 1, 1)
  # s1b: riser R from a contact over the NMOS head up to the s1 line, then left to a
  # contact beside the PMOS head (GatPoly under the S0, S1 and s0b lines)
  yn = n_s[:y0] + (n_s[:y1] - n_s[:y0]) / 2
  yp = p_s[:y0] + (p_s[:y1] - p_s[:y0]) / 2
  xrt = xs - TL::CNT_POLY_ACT - hc
  TL.die("tl_pdly2_1: riser's upper contact off the pair") if xrt > xr
  c.poly_contact(xr, yr)
  head = probe.call("nmos", "Metal1.drawing", w: 2 * W_MIN, ng: 2)
  c.m1(xr - hw, n_s[:y0] + head[1], c_s1b + hw, n_s[:y0] + head[3])
  c.m1(xr - hw, n_s[:y0] + head[1], xr + hw, yr + hc + TL::M1_END)
  pb.call(xr - pw / 2, yr, xr + pw / 2, y1b + pw)
  pb.call(xrt - pw / 2, y1b, xr + pw / 2, y1b + pw)
  pb.call(xrt - pw / 2, y1b, xrt + pw / 2, yp)
  c.poly_contact(xrt, yp)
  c.m1(xrt - hc - TL::M1_END, yp - hc, c_s1b, yp + hc)
  # s0b: from its contact to the (shifted) drain column
  c.m1(x_s0b - hw, n_s[:y0], x_s0b + hw, p_s[:y1])
  c.m1(c_s0b - hw, n_s[:y0], x_s0b + hw, n_s[:y1]) if x_s0b > c_s0b
  c.m1(c_s0b - hw, p_s[:y0], x_s0b + hw, p_s[:y1]) if x_s0b > c_s0b
  ys0b = yr + hc + TL::M1_END + TL::M1_SP                  # s0b line over the riser's contact
  c.m1(xc_s0b - hc, ys0b, x_s0b, ys0b + TL::M1_W)
  TL.die("tl_pdly2_1: s0b line off its contact") if ys0b + TL::M1_W < yc_s0b - hc - TL::M1_END
  # S1 and S0: lines from the switch contacts to contacts on the pair's gates
  g_s1 = (n_s[:gates][0][0] + n_s[:gates][0][1]) / 2
  c.poly_contact(g_s1, y_s1)
  hm.call(x_s1, g_s1 + hc + TL::M1_END, y_s1)
  cont_v.call(g_s0, y_s0)
  hm.call(x_s0, g_s0, y_s0)
  # pins: S1 landing on track 6 right of its contact, S0 on track 4 right of the s0b contact
  k1 = TL.metal2_xs(c.width).index { |t| t - TL::V1 / 2 - TL::V1_END > x_s1 + e + TL::M1_SP }
  l1 = TL.landing(TL.track_x(k1), TL.track_y(6))
  c.pin("S1", l1[0], y_s1 - hc, l1[2], l1[3])
  k0 = TL.metal2_xs(c.width).index { |t| t - TL::V1 / 2 - TL::V1_END > xc_s0b + hc + TL::M1_SP }
  l0 = TL.landing(TL.track_x(k0), TL.track_y(4))
  c.pin("S0", l0[0], l0[1], l0[2], y_s0 + hc)

  # ---- n0 inverter ---------------------------------------------------------------------
  c_n0, c_0v = n_0[:cols]
  cp_n0, cp_0v = p_0[:cols]
  c.to_vss(n_0, c_0v)
  c.to_vdd(p_0, cp_0v)
  join.call(n_0, p_0)
  column.call(n_0, c_n0, p_0, cp_n0)
  # the strap from the stack ends in a contact left of the n0 PMOS head
  xc_n0 = [xi, p_0[:x0]].min - TL::CNT_POLY_ACT - hc
  yc_n0 = p_0[:y0] + (p_0[:y1] - p_0[:y0]) / 2
  c.poly_contact(xc_n0, yc_n0)
  c.m1(xc_n0 - hc, yc_n0 - hc - TL::M1_END, xc_n0 + hc, yc_n0 + hc + TL::M1_END)
  hm.call(xc_n0, cp_n0, yc_n0)
  pb.call(xc_n0 - e, yc_n0 - e, xc_n0 + e, strap_top)
  pb.call(st_p[:gates][0][0], strap_bot, xc_n0 + e, strap_top)
  # input A: contact over the VSS column, pin to a landing on the next Metal2 track
  c.tall_contact(c_0v)
  pb.call(n_0[:gates][0][0], y3 - e, c_0v + e, y3 + e)
  ka = TL.metal2_xs(c.width).index { |t| t - TL::V1 / 2 - TL::V1_ENC > [c_n0, cp_n0].max + hw + TL::M1_SP && t > c_0v }
  la = landing_v.call(TL.track_x(ka), 3)
  xa0 = [c_0v - hw, la[0]].min
  grow = [(TL::M1_AREA / (la[2] - xa0) - (la[3] - la[1])) / 2, 0].max
  grow = (grow / 0.005 - 1e-6).ceil * 0.005                  # Metal1 minimum area
  c.pin("A", xa0, la[1] - grow, la[2], la[3] + grow)
end
