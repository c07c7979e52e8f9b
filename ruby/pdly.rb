# trim-lag programmable delays: one generator for every bit count (tl_pdly2_1, tl_pdly3_1).
#
# Row of the cell, left to right: the input block (the inverters A -> n0 -> na and n1 -> n2),
# the two starved stages, the output block (n2 -> n3 and the four inverters n4 -> X).
#
# The stages. Upper PMOS tier: both stacks in one Activ strip, mirrored about their shared
# VDD column in the middle: n1, stack A's input finger, its select fingers (the most
# significant bit's outermost), VDD, then stack B the other way round to n4; where short
# fingers leave the lower tier too little room, each input finger a strip of its own, apart
# from the select fingers. Each stack's gates are joined by a GatPoly strap under the VDD
# rail, reached at its outer end (na on the left, n3 on the right) by a contact beside the
# n1 / n4 head.
# Lower PMOS tier: each stack's switches and resets, one chain of single-finger devices a
# half, mirrored about the middle. Each chain column that needs it reaches the stack column
# of its node (or, for VDD, the middle column or a riser over a select finger to the rail) by
# a Metal1 jog between the tiers; the two columns a chain needs twice are joined by Metal1
# arcs under the tier. Each bit's two switch gates meet in a GatPoly U under the arcs, the
# U's nested about the middle, the least significant bit's innermost; pins S0 and S1 are
# Metal1 bars crossing the two inner U's, each with its contact on the U of the bit its
# SELECT_LINE entry gives it; the other pins sit on their U's right leg. The resets' gates
# rise to a GatPoly lane between the tiers, n0's from the left, n2's from the right.
# n2 crosses from the input block to the output block in a GatPoly lane under the VSS rail.
require_relative "tl"

module TL
  class Pdly
    W_STACK = TL.rule("Act_a")        # stack fingers and resets: the narrowest Activ
    W_RESET = TL.rule("Act_a")
    W_SWITCH = 0.3                    # the switches (the schematics)
    # the inverters' widths (the schematics): PMOS and NMOS of n0, na, n2, n3, n5, n6, n7, X
    W_P = { n0: 0.45, na: 0.4, n2: 0.3, n3: 0.4, n5: 0.6, n6: 0.6, n7: 0.6, x: 1.47 }.freeze
    W_N = { n0: W_STACK, na: W_STACK, n2: W_STACK, n3: W_STACK, n5: W_STACK, n6: W_STACK,
            n7: 0.3, x: 0.8 }.freeze
    W_PULL = W_STACK                  # the two stages' pull-downs

    HW = TL::M1_W / 2
    HC = TL::CNT / 2
    E = TL::PAD / 2
    PW = TL.rule("Gat_a")
    GD = TL.rule("Gat_d")
    PS = TL::POLY_SP
    MS = TL::M1_SP
    ME = TL::M1_END
    CE = TL::CNT_POLY_ACT
    EPS = 1e-6

    attr_reader :c

    def initialize(c, select_lengths:, input_length:, select_line:)
      @c = c
      @name = c.name
      @bits = select_lengths.size
      die("#{@bits} select bits: the generator draws 2 or 3") unless [2, 3].include?(@bits)
      @ls = select_lengths
      ([input_length] + select_lengths).each do |l|
        die("finger length #{l} off the 5 nm grid") unless ((l / 0.005) - (l / 0.005).round).abs < 1e-6
      end
      @lin = input_length
      @sel = select_line
      pins = (0...@bits).map { |k| "S#{k}" }
      ok = @sel.keys.sort == pins && @sel.values.sort == pins &&
           pins.drop(2).all? { |p| @sel[p] == p }
      die("SELECT_LINE #{@sel.inspect}: S0 and S1 take the pins S0 and S1 in either order, " \
          "every other bit its own pin") unless ok
      probe_kit
    end

    def die(msg)
      TL.die("#{@name}: #{msg}")
    end

    def grid(v)
      (v / 0.005).round * 0.005
    end

    def ceil5(v)
      (v / 0.005 - 1e-6).ceil * 0.005
    end

    # ---- drawing primitives ------------------------------------------------------------
    def m1(x1, y1, x2, y2)
      @c.m1([x1, x2].min, [y1, y2].min, [x1, x2].max, [y1, y2].max)
    end

    def poly(x1, y1, x2, y2)
      @c.poly([x1, x2].min, [y1, y2].min, [x1, x2].max, [y1, y2].max)
    end

    def vm(x, ya, yb)
      m1(x - HW, ya, x + HW, yb)
    end

    def hm(xa, xb, y)
      m1(xa, y - HW, xb, y + HW)
    end

    # poly contact with its pad; Metal1 end enclosure up and down (:v) or left and right (:h)
    def pcont(x, y, dir = :v)
      @c.poly_contact(x, y)
      if dir == :v
        m1(x - HC, y - HC - ME, x + HC, y + HC + ME)
      else
        m1(x - HC - ME, y - HC, x + HC + ME, y + HC)
      end
    end

    # ---- kit PCell geometry --------------------------------------------------------------
    # extents (um) of one layer of a PCell, relative to its Activ origin
    def probe(kind, lay, **p)
      b = @c.pcell(kind, **p).bbox_per_layer(@c.layer(lay))
      [b.left, b.bottom, b.right, b.top].map { |v| v * @c.ly.dbu }
    end

    def pitch(kind, w:, l: TL::GATE_L)
      cols = []
      @c.pcell(kind, w: w, l: l).shapes(@c.layer("Metal1.drawing")).each do |s|
        cols << ((s.box.left + s.box.right) / 2.0 * @c.ly.dbu).round(4)
      end
      cols = cols.uniq.sort
      cols[1] - cols[0]
    end

    def probe_kit
      @col0 = TL::ACT_CNT + HC
      @head = probe("pmos", "Activ.drawing", w: W_STACK)[3]           # a dogbone head's height
      @y_up = TL::P_TOP - @head                                         # upper tier Activ bottom
      @y_lo = TL::P_BOTTOM                                              # lower tier Activ bottom
      sw = probe("pmos", "GatPoly.drawing", w: W_SWITCH)
      rs = probe("pmos", "GatPoly.drawing", w: W_RESET)
      st = probe("pmos", "GatPoly.drawing", w: W_STACK)
      @lo_gate_top = @y_lo + [sw[3], rs[3]].max
      @lo_sw_bottom = @y_lo + sw[1]
      @lo_rs_bottom = @y_lo + rs[1]
      @lo_rs_top = @y_lo + rs[3]
      @up_gate_bottom = @y_up + st[1]
      @up_gate_top = @y_up + st[3]
      m_sw = probe("pmos", "Metal1.drawing", w: W_SWITCH)
      m_st = probe("pmos", "Metal1.drawing", w: W_STACK)
      @lo_m1_top = @y_lo + [m_sw[3], probe("pmos", "Metal1.drawing", w: W_RESET)[3]].max
      @up_m1_bottom = @y_up + m_st[1]
      @mid_lo = @y_lo + probe("pmos", "Activ.drawing", w: W_SWITCH)[3] / 2
      @mid_up = @y_up + @head / 2
      # band between the tiers: two Metal1 levels, one GatPoly lane (the resets)
      @lo_b = @lo_m1_top + MS
      @lo_t = @lo_b + TL::M1_W
      @hi_t = @up_m1_bottom - MS
      @hi_b = @hi_t - TL::M1_W
      die("no room for two Metal1 levels between the tiers") if @hi_b - @lo_t < MS - EPS
      @lane_b = @lo_gate_top + PS
      @lane_t = @lane_b + PW
      die("no room for the reset lane between the tiers") if @lane_t + PS > @up_gate_bottom + EPS
      # strap under the VDD rail
      @strap_t = TL::H - PS / 2
      @strap_b = @strap_t - PW
      die("strap on the upper tier") if @strap_b - GD < TL::P_TOP - EPS || @strap_b > @up_gate_top + EPS
      # arcs under the lower tier
      @arc_t = @y_lo - MS
      @arc_b = @arc_t - TL::M1_W
      # GatPoly lanes under the tiers: the crossing lane under the VSS rail, then one a bit
      @cross_b = PS / 2
      @cross_t = @cross_b + PW
      # bit lanes (centres), bottom up; the two inner ones (bits 1, 0) with room for a pad
      # where the pin bars cross them
      @lane_c = {}
      y = @cross_t
      (@bits - 1).downto(2) do |k|
        @lane_c[k] = y + PS + PW / 2
        y += PS + PW
      end
      @lane_c[1] = [y + PS + E, 0].max
      @lane_c[0] = @lane_c[1] + E + PS + PW / 2
      @lane0_base_t = @lo_rs_bottom - PS                    # under the resets' gates
      die("bit 0's lane on bit 1's") if @lane0_base_t - PW < @lane_c[1] + PW / 2 + PS - EPS
      die("bit 0's contact too near the tier") if @lane_c[0] + HC + ME > @arc_t + EPS
      # pin bars on the two Metal2 tracks about the middle
      @bar_hw = TL::V1 / 2 + TL::V1_ENC                     # half width of the rotated landing
      @bar_y0 = [TL.track_y(2) - TL::V1 / 2 - TL::V1_END, @lane_c[1] - HC - ME].min
      @bar_y1 = @lane_c[0] + HC + ME
      die("pin bars miss pin track 2") unless @bar_y0 <= TL.track_y(2) && @bar_y1 >= TL.track_y(2)
    end

    # ---- devices of the blocks ------------------------------------------------------------
    # a PMOS hanging from the top of the PMOS region (Activ left edge x)
    # a kit MOSFET PCell with its Activ lower left at (x, y), or (@dry) its geometry only
    def dev(kind, x, y, w, ng: 1, l: TL::GATE_L)
      d = if @dry
            pc = @c.pcell(kind, w: w, ng: ng, l: l)
            dbu = @c.ly.dbu
            act = pc.bbox_per_layer(@c.layer("Activ.drawing"))
            cols = []
            pc.shapes(@c.layer("Metal1.drawing")).each { |sh| cols << (sh.box.left + sh.box.right) / 2.0 * dbu + x }
            gates = []
            pc.shapes(@c.layer("GatPoly.drawing")).each { |sh| gates << [sh.box.left * dbu + x, sh.box.right * dbu + x] }
            { x0: x, x1: x + act.width * dbu, y0: y, y1: y + act.height * dbu, cols: cols.uniq.sort, gates: gates.uniq.sort }
          else
            @c.mos(kind, x, y, w: w, ng: ng, l: l)
          end
      g = probe(kind, "GatPoly.drawing", w: w, ng: ng, l: l)
      d.merge(kind: kind, w: w, ng: ng, cols: d[:cols].map { |v| v.round(4) }, g_bot: y + g[1], g_top: y + g[3])
    end

    def hang(x, w, ng: 1)
      h = probe("pmos", "Activ.drawing", w: w, ng: ng)[3]
      dev("pmos", x, TL::P_TOP - h, w, ng: ng)
    end

    # two single-finger PMOS sharing their middle column, the wider hanging from the top and
    # the other centred on it (their contacts on the shared column coincide)
    def hang_pair(x, w1, w2)
      h1, h2 = [w1, w2].map { |w| probe("pmos", "Activ.drawing", w: w)[3] }
      yc = TL::P_TOP - [h1, h2].max / 2
      d1 = dev("pmos", x, grid(yc - h1 / 2), w1)
      d2 = dev("pmos", grid(d1[:cols][-1] - @col0), grid(yc - h2 / 2), w2)
      die("pair does not share its column") unless (d1[:cols][-1] - d2[:cols][0]).abs < EPS
      [d1, d2]
    end

    # NMOS at the foot of the NMOS region (raised: at its head, clear of the crossing lane)
    def nfet(x, w, raised: false, ng: 1)
      h = probe("nmos", "Activ.drawing", w: w, ng: ng)[3]
      dev("nmos", x, raised ? TL::N_TOP - h : TL::N_BOTTOM, w, ng: ng)
    end

    def nfet_pair(x, w1, w2, raised: false)
      d1 = nfet(x, w1, raised: raised)
      d2 = nfet(grid(d1[:cols][-1] - @col0), w2, raised: raised)
      die("pair does not share its column") unless (d1[:cols][-1] - d2[:cols][0]).abs < EPS
      [d1, d2]
    end

    def span(kind, w, ng: 1)
      probe(kind, "Activ.drawing", w: w, ng: ng)[2]
    end

    def mid(d)
      (d[:y0] + d[:y1]) / 2
    end

    def gtop(d)
      d[:g_top]
    end

    def gbot(d)
      d[:g_bot]
    end

    # an NMOS gate and a PMOS gate joined in GatPoly over the union of their x ranges
    def join(n, p, i = 0, j = 0)
      gn, gp = n[:gates][i], p[:gates][j]
      poly([gn[0], gp[0]].min, gtop(n) - 0.01, [gn[1], gp[1]].max, gbot(p) + 0.01)
      [[gn[0], gp[0]].min, [gn[1], gp[1]].max]
    end

    # a drain column: Metal1 from the NMOS drain to the PMOS drain, with a jog halfway up
    # where they differ by more than a line
    def drain(n, xn, p, xp)
      return m1([xn, xp].min - HW, mid(n), [xn, xp].max + HW, mid(p)) if (xn - xp).abs <= TL::M1_W
      y = grid((mid(n) + mid(p)) / 2)
      vm(xn, mid(n), y + HW)
      hm([xn, xp].min - HW, [xn, xp].max + HW, y)
      vm(xp, y - HW, mid(p))
    end

    def vdd(p, x)
      @c.to_vdd(p, x)
    end

    def vss(n, x)
      @c.to_vss(n, x)
    end

    # ---- the input block ---------------------------------------------------------------------
    # PMOS, right to left: na's under the strap contact (lowered below it), n0's, n2's (each
    # alone: PMOS of unequal widths do not share a column). NMOS at the head of their region
    # (the crossing lane runs under them): n2's and n0's sharing VSS, na's (as near n0's
    # PMOS drain as the pull-down allows); stage A's pull-down on the other side of n1's
    # column, under the stage.
    # n1 reaches n2's gate in GatPoly on a line between the NMOS and PMOS (y_n1); na reaches
    # the pull-down's gate in GatPoly under n1's column; n0 reaches na's NMOS gate by a
    # contact left of it, and the reset lane by a contact beside its drain column, the lane
    # passing under na's PMOS and taking its gate; A's two gates are joined in Metal1 (the
    # pin), clear of n1's line; n2 drops to the crossing lane.
    # The input block's devices for n1's column at x1 (na's PMOS moved g further from the
    # strap contact); with @dry their geometry only.
    def input_devices(x1, g)
      xc = x1 - @head / 2 - CE - HC
      # na's PMOS under the strap contact (its drain column just left of it, its gate a
      # GatPoly space from the contact's pad), an Activ space from n1's head
      y_c = TL::H - TL::RAIL_HALF - MS - HC - ME
      gr = probe("pmos", "GatPoly.drawing", w: W_P[:na])[2]
      h = probe("pmos", "Activ.drawing", w: W_P[:na])[3]
      xa = [x1 - @head / 2 - TL::ACT_SP - span("pmos", W_P[:na]), xc - E - PS - gr].min
      p_na = dev("pmos", (xa / 0.005 + EPS).floor * 0.005 - g,
                 [TL::P_TOP, y_c - HC - CE, y_c - E - GD].min - h, W_P[:na])          # V | n0 | na
      p_n0 = hang(p_na[:x0] - TL::ACT_SP - span("pmos", W_P[:n0]), W_P[:n0])  # V | A | n0
      p_n2 = hang(p_n0[:x0] - TL::ACT_SP - span("pmos", W_P[:n2]), W_P[:n2])  # n2 | n1 | V
      n0c = p_n0[:cols][1]
      # NMOS: n0's under n0's PMOS drain, or left of it as far as na's NMOS needs to clear
      # the pull-down
      wp = pitch("nmos", w: W_N[:n2]) + pitch("nmos", w: W_N[:n0]) + @head
      xp = [n0c + @col0, x1 - @col0 - 2 * TL::ACT_SP - span("nmos", W_N[:na])].min - wp
      n_n2, n_n0 = nfet_pair(grid(xp), W_N[:n2], W_N[:n0], raised: true)      # n2 | VSS | n0
      n_na = nfet(n_n0[:x1] + TL::ACT_SP, W_N[:na], raised: true)           # VSS | n0 | na
      n_pa = nfet(x1 - @col0, W_PULL, raised: true)                        # n1 | na | VSS
      die("input block: n1's pull-down off its column") unless (n_pa[:cols][0] - x1).abs < EPS
      die("input block: na's NMOS on the pull-down") if n_pa[:x0] - n_na[:x1] < TL::ACT_SP - EPS
      d = { xc: xc, p_na: p_na, p_n0: p_n0, p_n2: p_n2, n_n2: n_n2, n_n0: n_n0, n_na: n_na, n_pa: n_pa }
      n2c = [n_n2[:cols][0], p_n2[:cols][0]]
      j2 = [[n_n2[:gates][0][0], p_n2[:gates][0][0]].min, [n_n2[:gates][0][1], p_n2[:gates][0][1]].max]
      d[:a_room] = [n2c.max + HW + MS, p_n0[:cols][1] - HW - MS]          # A's landing
      xc2 = [n_n2[:gates][0][0] - PS - E, n2c[0]].min
      d[:left] = [xc2 - E - PS / 2, n_n2[:x0] - TL::ACT_SP / 2, p_n2[:x0] - TL::ACT_SP / 2].min
      d
    end

    def input_block(x1, g)
      y_c = TL::H - TL::RAIL_HALF - MS - HC - ME               # strap contact
      d = input_devices(x1, g)
      xc, p_na, p_n0, p_n2, n_n2, n_n0, n_na, n_pa = d.values_at(:xc, :p_na, :p_n0, :p_n2, :n_n2, :n_n0, :n_na, :n_pa)
      n0c = p_n0[:cols][1]
      y_m = @y_m
      # supplies
      vdd(p_na, p_na[:cols][0])
      vdd(p_n0, p_n0[:cols][0])
      vdd(p_n2, p_n2[:cols][1])
      vss(n_n0, n_n0[:cols][0])
      vss(n_na, n_na[:cols][0])
      vss(n_pa, n_pa[:cols][1])
      # n2's gate (n1) and n1's line to it
      j2 = join(n_n2, p_n2)
      vm(x1, mid(n_pa), @mid_up)
      @c.poly_contact(x1, @y_n1)
      poly(j2[0], @y_n1 - PW / 2, x1 + E, @y_n1 + PW / 2)
      # na: strap contact, PMOS drain, NMOS drain, pull-down's gate under n1's column
      na_p, na_n = p_na[:cols][1], n_na[:cols][1]
      pcont(xc, y_c)
      vm(na_p, mid(p_na), y_c)
      poly(xc - E, y_c - E, xc + E, @strap_t)
      m1(na_p - HW, y_c - HC - ME, xc + HC, y_c + HC + ME)
      drain(n_na, na_n, p_na, na_p)
      xa = x1 - HW - MS - HC - ME
      pcont(xa, @y_mh, :h)
      hm([na_p, na_n].max, xa, @y_mh)
      ga = n_pa[:gates][0]
      poly(xa, @y_mh - PW / 2, ga[1], @y_mh + PW / 2)
      poly(ga[0], n_pa[:g_top] - 0.01, ga[1], @y_mh + PW / 2)
      # n0: drain column, over to na's NMOS gate; a contact beside the drain column on the
      # reset lane, which takes na's PMOS gate (passing under that PMOS where it hangs low)
      drain(n_n0, n_n0[:cols][1], p_n0, n0c)
      gn = n_na[:gates][0]
      xn = [[na_p, na_n].min - HW - MS - HW, gn[0] + PW / 2 - E + 0.005].min
      die("input block: n0's contact off na's NMOS gate") if xn + E < gn[0] + PW / 2 || xn - E > gn[1]
      @c.poly_contact(xn, y_m)
      poly(gn[0], n_na[:g_top] - 0.01, gn[1], y_m)
      m1(xn - HW, y_m - HC - ME, xn + HW, y_m + HC + ME)
      hm(n0c, xn, y_m)
      xk = p_na[:x0] - GD - E
      yk = @y_n1 + PW / 2 + PS + E
      yt = [p_na[:y0] - GD, @lane_t].min
      die("input block: n0's lane contact off the lane") if yk - E > yt || yk + E < yt - PW
      pcont(xk, yk)
      hm(n0c, xk, yk)
      @lane_a_left = xk - E
      @lane_a_dip = [p_na[:x1] + GD, yt]
      # A: the pin joins n0's two gates in Metal1
      gp, gn = p_n0[:gates][0], n_n0[:gates][0]
      xg = [gp[0], gn[0]].max + PW / 2 - E + 0.005
      xg = [xg, n0c - HW - MS - HW].min
      die("input block: A's contacts off n0's gates") if xg + E < [gp[0], gn[0]].max + PW / 2
      y_ua = under(p_n0)
      dx, dy = xk - xg - 2 * E, (yk - y_ua).abs - 2 * E
      die("input block: A's contact on n0's lane contact") if dx < PS - EPS && (dy < 0 || dx * dx + dy * dy < PS * PS)
      @c.poly_contact(xg, y_m)
      poly(gn[0], n_n0[:g_top] - 0.01, gn[1], y_m)
      @c.poly_contact(xg, y_ua)
      poly(gp[0], y_ua, gp[1], p_n0[:g_bot] + 0.01)
      a_lo, a_hi = y_m - HC - ME, y_ua + HC + ME
      m1(xg - HW, a_lo, xg + HW, a_hi)
      n2c = [n_n2[:cols][0], p_n2[:cols][0]]
      land = pin_landing(d[:a_room], [4, 5], a_lo, a_hi)
      die("input block: pin A finds no Metal2 track") unless land
      @c.pin("A", xg - HW, a_lo, xg + HW, a_hi)
      @c.pin("A", [land[0], xg - HW].min, land[1], [land[2], xg + HW].max, land[3], label: false)
      # n2: drain column, a contact under its NMOS head, down to the crossing lane
      drain(n_n2, n2c[0], p_n2, n2c[1])
      xc2 = [n_n2[:gates][0][0] - PS - E, n2c[0]].min
      yc2 = n_n2[:y0] - CE - HC
      @c.poly_contact(xc2, yc2)
      m1(xc2 - HC - ME, yc2 - HC, n2c[0] + HW, mid(n_n2))
      poly(xc2 - E, @cross_b, xc2 + E, yc2)
      @cross_left = xc2 - E
      d[:left]
    end

    # a contact's centre under a PMOS gate: clear of the PMOS's Activ and of its columns' Metal1
    def under(p)
      p[:y0] - [CE + HC, MS + HC + ME].max
    end

    # A Via1 landing on a Metal2 track within [x0, x1] (either way round) at one of the pin
    # tracks `tracks` whose landing lies within [y0, y1]; nil if none.
    def pin_landing(xr, tracks, y0, y1)
      tracks.each do |n|
        y = TL.track_y(n)
        TL.metal2_xs(@c.width + 100).each do |t|
          [[TL::V1 / 2 + TL::V1_END, TL::V1 / 2 + TL::V1_ENC], [TL::V1 / 2 + TL::V1_ENC, TL::V1 / 2 + TL::V1_END]].each do |hx, hy|
            next unless t - hx >= xr[0] - EPS && t + hx <= xr[1] + EPS
            next unless y - hy >= y0 - EPS && y + hy <= y1 + EPS
            return [t - hx, y - hy, t + hx, y + hy]
          end
        end
      end
      nil
    end

    # ---- the output block --------------------------------------------------------------------
    # Upper tier: n3's PMOS beside the strap contact; n5's and n6's (one strip, sharing VDD);
    # n7's; X's (the full PMOS height). NMOS: stage B's pull-down under the stage and n3's
    # (at the head of the region: the crossing lane runs under them), n5's and n6's sharing
    # VSS, n7's, X's two fingers. Devices of unequal widths do not share a column.
    # n3's gates take n2 from its two lanes (the reset lane into the PMOS gate, the crossing
    # lane into the NMOS gate), the two halves of its gate (n4's line runs between them)
    # joined in Metal1 beside it; n3 reaches the pull-down's gate in GatPoly under n4's column;
    # n4 reaches n5's gates in GatPoly on the line y_n1, under n5's drain column; each next
    # stage on pin track 3 over the VDD/VSS columns between.
    def output_block(x4)
      y_c = TL::H - TL::RAIL_HALF - MS - HC - ME
      xc = x4 + @head / 2 + CE + HC
      p_n3 = hang(xc + HC + CE, W_P[:n3])                                   # n3 | n2 | V
      n3c = p_n3[:cols][0]
      n_pb = nfet(x4 + @col0 - span("nmos", W_PULL), W_PULL, raised: true) # VSS | n3 | n4
      die("output block: n4's pull-down off its column") unless (n_pb[:cols][1] - x4).abs < EPS
      n_n3 = nfet(n3c - @col0, W_N[:n3], raised: true)                      # n3 | n2 | VSS
      n_n5, n_n6 = nfet_pair(n_n3[:x1] + TL::ACT_SP, W_N[:n5], W_N[:n6])     # n5 | n4 | VSS | n5 | n6
      p_n5, p_n6 = hang_pair(n_n5[:x0], W_P[:n5], W_P[:n6])                 # n5 | n4 | V | n5 | n6
      die("output block: n5's PMOS on n3's") if p_n5[:x0] - p_n3[:x1] < TL::ACT_SP - EPS
      x7 = [n_n6[:x1], p_n6[:x1]].max + TL::ACT_SP
      n_n7 = nfet(x7, W_N[:n7])                                             # VSS | n6 | n7
      p_n7 = hang(x7, W_P[:n7])                                             # V | n6 | n7
      x8 = [n_n7[:x1], p_n7[:x1]].max + TL::ACT_SP
      n_x = nfet(x8, W_N[:x], ng: 2)                                        # VSS | n7 | X | n7 | VSS
      h8 = probe("pmos", "Activ.drawing", w: W_P[:x])[3]
      p_x = dev("pmos", x8, TL::P_TOP - h8, W_P[:x])                       # V | n7 | X
      y_l = TL.track_y(3)
      # supplies
      vss(n_pb, n_pb[:cols][0])
      vss(n_n3, n_n3[:cols][1])
      vss(n_n5, n_n5[:cols][1])
      vss(n_n7, n_n7[:cols][0])
      vss(n_x, n_x[:cols][0])
      vss(n_x, n_x[:cols][2])
      vdd(p_n3, p_n3[:cols][1])
      vdd(p_n5, p_n5[:cols][1])
      vdd(p_n7, p_n7[:cols][0])
      vdd(p_x, p_x[:cols][0])
      # n3: strap contact, PMOS drain, NMOS drain, pull-down's gate under n4's column
      pcont(xc, y_c)
      poly(xc - E, y_c - E, xc + E, @strap_t)
      m1(xc - HC, y_c - HC - ME, n3c + HW, y_c + HC + ME)
      drain(n_n3, n_n3[:cols][0], p_n3, n3c)
      xb = x4 + HW + MS + HC + ME
      pcont(xb, @y_mh, :h)
      hm(xb, n3c, @y_mh)
      gb = n_pb[:gates][0]
      poly(gb[0], @y_mh - PW / 2, xb, @y_mh + PW / 2)
      poly(gb[0], n_pb[:g_top] - 0.01, gb[1], @y_mh + PW / 2)
      # n2: the reset lane into n3's PMOS gate, the crossing lane into its NMOS gate
      gp, gn = p_n3[:gates][0], n_n3[:gates][0]
      poly(gp[0], @lane_b, gp[1], p_n3[:g_bot] + 0.01)
      @lane_b_right = gp[1]
      poly(gn[0], @cross_b, gn[1], n_n3[:g_bot] + 0.01)
      @cross_right = gn[1]
      # ... and the two halves of its gate (split by n4's line) joined in Metal1 beside it
      xj = n3c + HW + MS + HC
      yu = @y_n1 + PW / 2 + PS + E
      yl = @y_n1 - PW / 2 - PS - E
      die("output block: n3's upper gate contact on its PMOS") if yu + [E + GD, HC + CE].max > p_n3[:y0] + EPS
      die("output block: n3's lower gate contact on its NMOS") if yl - [E + GD, HC + CE].max < n_n3[:y1] - EPS
      [[gp, yu, p_n3[:g_bot] + 0.01], [gn, yl, n_n3[:g_top] - 0.01]].each do |g, y, ye|
        @c.poly_contact(xj, y)
        poly(g[0], y - E, xj, y + E)
        poly(g[0], y, g[1], ye)
      end
      vm(xj, yl - HC - ME, yu + HC + ME)
      # n4: its column, a contact on the line y_n1, GatPoly under n5's column to n5's gates
      vm(x4, mid(n_pb), @mid_up)
      @c.poly_contact(x4, @y_n1)
      j5 = join(n_n5, p_n5)
      poly(x4 - E, @y_n1 - PW / 2, j5[1], @y_n1 + PW / 2)
      # n5 -> n6, n6 -> n7, n7 -> X over the VDD/VSS columns between
      c5 = [n_n5[:cols][0], p_n5[:cols][0]]
      drain(n_n5, c5[0], p_n5, c5[1])
      j6 = join(n_n6, p_n6)
      c6 = [n_n6[:cols][1], p_n6[:cols][1]]
      drain(n_n6, c6[0], p_n6, c6[1])
      link_over(c5, j6, c6, y_l)
      j7 = join(n_n7, p_n7)
      c7 = [n_n7[:cols][1], p_n7[:cols][1]]
      drain(n_n7, c7[0], p_n7, c7[1])
      link_over(c6, j7, c7, y_l)
      jx = join(n_x, p_x)
      cx = [n_x[:cols][1], p_x[:cols][1]]
      drain(n_x, cx[0], p_x, cx[1])
      link_over(c7, jx, cx, y_l)
      g1, g2 = n_x[:gates]
      poly(g1[0], @cross_b, g2[1], @cross_t)                        # X's second NMOS gate
      # pin X on its column, a landing on pin track 5 at the first Metal2 track over it
      t = TL.metal2_xs(@c.width + 100).find { |v| v >= cx.min - EPS }
      land = TL.landing(t, TL.track_y(5))
      @c.pin("X", cx.min - HW, mid(n_x), cx.max + HW, mid(p_x))
      @c.pin("X", [land[0], cx.min - HW].min, land[1], [land[2], cx.max + HW].max, land[3], label: false)
      [n_x[:x1] + TL::ACT_SP / 2, p_x[:x1] + TL::ACT_SP / 2, land[2] + MS / 2].max
    end

    # Metal1 from a drain column (its x range) on y to a contact on the next stage's gates
    # (their joined x range), over the source column between; the contact as near the
    # gates' left end as the next drain column `nxt` allows.
    def link_over(col, gates, nxt, y)
      x = [(gates[0] + gates[1]) / 2, nxt.min - HW - MS - HW].min
      die("a stage's contact off its gates") if x + E < gates[0] + PW / 2
      @c.poly_contact(x, y)
      m1(col.max, y - HC, x + HW, y + HC)
      m1(x - HW, y - HC - ME, x + HW, y + HC + ME)
    end

    # ---- the stages ------------------------------------------------------------------------
    # The A half of the lower tier, left to right: its columns [node, role(, finger)] (node a
    # bit's inner node k or :v; role :up a jog to the stack column of its node, :esc VDD over
    # select finger k, :mid VDD to the middle column, :arc an arc to the :up column of its
    # node) and what lies between them ([:sw, bit], [:rs, node] or [:gap]: two strips). The
    # B half is its mirror image. The outer strip: the top bit's switch across an arc, the
    # two top resets about VDD over the top finger; with three bits, bit 1's switch across an
    # arc too, and an inner strip of bit 1's reset about VDD over finger 1. Innermost, bit
    # 0's switch to VDD in the middle.
    def chain_spec
      n = @bits
      cols = [[n - 1, :arc]]
      devs = []
      step = ->(d, c) { devs << d; cols << c }
      step.call([:sw, n - 1], [n, :up])
      step.call([:rs, n], [:v, :esc, n - 1])
      step.call([:rs, n - 1], [n - 1, :up])
      if n == 3
        step.call([:sw, 1], [1, :arc])
        step.call([:gap], [:v, :esc, 1])
        step.call([:rs, 1], [1, :up])
      end
      step.call([:sw, 0], [:v, :mid])
      [cols, devs]
    end

    def dev_w(d)
      d[0] == :sw ? W_SWITCH : W_RESET
    end

    def dev_pitch(d)
      d[0] == :gap ? @head + TL::ACT_SP : pitch("pmos", w: dev_w(d))
    end

    # place a half's strips (devs, left to right, first column at x); returns the columns and,
    # for each device, its gate x range (nil for a gap)
    def place_half(devs, x)
      cols = [x]
      gates = []
      strip = []
      flush = lambda do
        next if strip.empty?
        s = abut("pmos", strip.first[1] - @col0, @y_lo, strip.map { |d, _| { w: dev_w(d) } })
        s[:gates].each { |g| gates << g }
        strip.clear
      end
      devs.each do |d|
        if d[0] == :gap
          flush.call
          gates << nil
        else
          strip << [d, cols.last]
        end
        cols << grid(cols.last + dev_pitch(d))
      end
      flush.call
      # gates were collected strip by strip: put them back in device order
      order = devs.each_index.reject { |i| devs[i][0] == :gap }
      g = Array.new(devs.size)
      gates.compact.each_with_index { |gg, j| g[order[j]] = gg }
      [cols, g]
    end

    # single-finger PCells (each {w:, l:}) sharing each S/D column with the next: one strip
    def abut(kind, x, y, specs)
      devs = specs.map do |s|
        d = @c.mos(kind, x, y, w: s[:w], l: s[:l] || TL::GATE_L)
        x = grid(d[:cols][-1] - @col0)
        d
      end
      devs.each_cons(2) do |a, b|
        die("fingers do not share a column") unless (a[:cols][-1] - b[:cols][0]).abs < EPS
      end
      { devs: devs, cols: devs.flat_map { |d| d[:cols] }.map { |v| v.round(4) }.uniq.sort,
        gates: devs.map { |d| d[:gates][0] }, x0: devs[0][:x0], x1: devs[-1][:x1],
        y0: devs[0][:y0], y1: devs[0][:y1] }
    end

    def strip_span(specs, kind = "pmos")
      specs.sum { |s| pitch(kind, w: s[:w], l: s[:l] || TL::GATE_L) }
    end

    # The stages, n1's column at x1: both stacks in one strip in the upper tier, sharing their
    # VDD column in the middle (x_v), or, where the lower tier needs more room than the stacks
    # span, each input finger a strip of its own apart from the select fingers (its inner
    # node's two columns joined in Metal1); the lower tier's halves about the middle too, the
    # pin bars on the Metal2 tracks about the site boundary nearest it. Draws both stages,
    # returns the columns the blocks meet.
    def stages(x1)
      n = @bits
      cols, devs = chain_spec
      specs_a = ([@lin] + @ls.reverse).map { |l| { w: W_STACK, l: l } }   # n1 .. VDD
      specs_b = specs_a.reverse                                          # VDD .. n4
      offs_a = [0.0] + specs_a.each_index.map { |i| strip_span(specs_a[0..i]) }
      # ---- where the lower tier's halves and the jogs between the tiers fit -------------------
      # The halves end about the middle (VDD each) far enough apart for the pin bars; farther
      # apart if the jogs need it; the input fingers apart if that is not enough.
      pitches = devs.map { |d| dev_pitch(d) }
      inner = cols.each_index.select { |i| cols[i][1] == :arc || arc_target?(cols, i) }.max
      offs = [0.0] + pitches.each_index.map { |i| pitches[0..i].sum }   # columns from the first
      apart = ceil5(@head + TL::ACT_SP)
      # the lower tier's outer ends clear of n1's column and its contact on the line y_n1,
      # the switches' gates (down to their U's) clear of the pull-down beside n1's column
      # (the legs with a pin on B's side: its contact and Metal1 to a Metal2 track clear of the
      # pull-down's VSS column); B's the mirror image
      end_clear = [E + GD, HW + MS + HW - @col0].max
      leg_clear = span("nmos", W_PULL) - @col0 + GD + PW / 2
      pin_clear = [span("nmos", W_PULL) - @col0 + CE + HC,
                   pitch("nmos", w: W_PULL) + HW + MS + TL::SITE_W / 2 + @bar_hw].max
      sw = devs.each_index.select { |i| devs[i][0] == :sw }
      clear = lambda do |xa|
        xa[0] - @col0 >= x1 + end_clear - EPS &&
          sw.all? do |i|
            c = (xa[i] + xa[i + 1]) / 2
            c >= x1 + (devs[i][1] >= 2 ? [leg_clear, pin_clear].max : leg_clear) - EPS
          end
      end
      found = nil
      ([0.0] + (0..400).map { |i| apart + i * 0.005 }).each do |gi|
        ua = offs_a.each_with_index.map { |o, i| x1 + o + (i.zero? ? 0 : gi) }  # n1, a_n .. a_1, VDD
        x_v = ua[-1]
        ub = ua.reverse.map { |v| 2 * x_v - v }           # VDD, b_1 .. b_n, n4
        @x1, @x4 = ua[0], ub[-1]
        uA = ->(k) { ua[n + 1 - k] }                      # stack A's column of node a_k
        uB = ->(k) { ub[k] }
        x_bars = (x_v / TL::SITE_W).round * TL::SITE_W
        bar_clear = TL::SITE_W / 2 + @bar_hw + MS + HW + (x_bars - x_v).abs
        u_min = ceil5([(@head + TL::ACT_SP) / 2, bar_clear - pitches[inner..].sum].max)
        (0..120).each do |i|
          u = u_min + i * 0.005
          xa = offs.map { |o| x_v - u - pitches.sum + o }
          break unless clear.call(xa)
          xb = xa.map { |v| 2 * x_v - v }
          rects = route_jogs(jog_list(cols, xa, xb, uA, uB), band_fixed)
          next unless rects
          found = { gi: gi, x_v: x_v, x_bars: x_bars, u: u, rects: rects, ua: ua, ub: ub }
          break
        end
        break if found
      end
      die("no way to join the lower tier to the stacks between the tiers") unless found
      gi, x_v, x_bars, u, rects, ua, ub = found.values_at(:gi, :x_v, :x_bars, :u, :rects, :ua, :ub)
      # ---- upper tier: both stacks --------------------------------------------------------
      strips = if gi.zero?
                 [[ua[0], specs_a + specs_b, ua + ub.drop(1)]]
               else
                 ain, bin = ua[1] - gi, ub[-2] + gi             # the input fingers' inner columns
                 [[ua[0], specs_a.first(1), [ua[0], ain]],
                  [ua[1], specs_a.drop(1) + specs_b.first(n), ua.drop(1) + ub.drop(1)[0...-1]],
                  [bin, specs_b.last(1), [bin, ub[-1]]]]
               end
      ups = strips.map do |x, sps, want|
        up = abut("pmos", x - @col0, @y_up, sps)
        die("stack columns misplaced") unless up[:cols].size == want.size &&
                                               up[:cols].zip(want).all? { |a, b| (a - b).abs < EPS }
        up
      end
      vup = ups.find { |up| up[:cols].any? { |c| (c - x_v).abs < EPS } }
      @c.to_vdd(vup[:devs].find { |d| d[:cols].any? { |c| (c - x_v).abs < EPS } }, x_v)
      unless gi.zero?
        m1(ain - HW, @mid_up - HW, ua[1] + HW, @mid_up + HW)
        m1(ub[-2] - HW, @mid_up - HW, bin + HW, @mid_up + HW)
      end
      # straps under the VDD rail, one a stack, and the contacts beside n1 and n4
      gates = ups.flat_map { |up| up[:gates] }
      @strap_xa = [gates[0][0], gates[n][1]]
      @strap_xb = [gates[n + 1][0], gates[-1][1]]
      # ---- lower tier: the two chains, and the jogs between the tiers ------------------------
      xa, ga_lo = place_half(devs, grid(x_v - u - pitches.sum))
      xb_r, gb_r = place_half(devs.reverse, grid(x_v + u))
      xb = xb_r.reverse                                   # B's columns in A's order
      gb_lo = gb_r.reverse                                # B's devices' gates in A's order
      rects.each { |r| m1(*r) }
      # ---- arcs under the lower tier --------------------------------------------------------
      [xa, xb].each do |xs|
        cols.each_with_index do |(k, role, _), i|
          next unless role == :arc
          j = cols.index { |kk, r, _| kk == k && r == :up }
          a, b = [xs[i], xs[j]].sort
          vm(a, @arc_b, @mid_lo)
          vm(b, @arc_b, @mid_lo)
          m1(a - HW, @arc_b, b + HW, @arc_t)
        end
      end
      # ---- resets' gates up to their lanes --------------------------------------------------
      @rs_gates = [[], []]
      [ga_lo, gb_lo].each_with_index do |gs, h|
        devs.each_with_index do |d, i|
          next unless d[0] == :rs
          g = gs[i]
          poly(g[0], @lo_rs_top - 0.01, g[1], @lane_t)
          @rs_gates[h] << g
        end
      end
      # ---- the bits' U's, the pins ------------------------------------------------------------
      legs = Hash.new { |hh, kk| hh[kk] = [] }
      [ga_lo, gb_lo].each do |gs|
        devs.each_with_index { |d, i| legs[d[1]] << gs[i] if d[0] == :sw }
      end
      bars = @bars = { "S0" => x_bars - TL::SITE_W / 2, "S1" => x_bars + TL::SITE_W / 2 }
      (0...n).each do |k|
        ga_, gb_ = legs[k].sort
        if k.zero?
          lane0(ga_, gb_, bars.values, @rs_gates.flatten(1))
        else
          yc = @lane_c[k]
          poly(ga_[0], yc - PW / 2, ga_[1], @lo_sw_bottom + 0.01)
          poly(gb_[0], yc - PW / 2, gb_[1], @lo_sw_bottom + 0.01)
          poly(ga_[0], yc - PW / 2, gb_[1], yc + PW / 2)
        end
      end
      bars.each do |pin, x|
        bit = @sel.key(pin).delete_prefix("S").to_i
        @c.poly_contact(x, @lane_c[bit])
        @c.pin(pin, x - @bar_hw, @bar_y0, x + @bar_hw, @bar_y1)
      end
      (2...n).each { |k| leg_pin(k, legs[k].max) }
      { x1: @x1, x4: @x4 }
    end

    # the jogs of both halves (see route_jogs)
    def jog_list(cols, xa, xb, ua, ub)
      n = @bits
      jogs = []
      [[xa, ua, "a"], [xb, ub, "b"]].each do |xs, u, node|
        cols.each_with_index do |(k, role, _), i|
          case role
          when :up then jogs << { net: "#{node}#{k}", xl: xs[i], xu: [u.call(k)], top: @mid_up }
          when :mid then jogs << { net: "VDD", xl: xs[i], xu: [u.call(0)], top: @mid_up }
          when :esc
            f = cols[i][2]
            lo_w, hi_w = [u.call(f + 1), u.call(f)].sort
            reach = HW + MS + HW
            wl, wr = lo_w + reach, hi_w - reach
            die("select finger #{f} too short for a VDD riser over it") if wl > wr + EPS
            cand = [xs[i].clamp(wl, wr), wl, wr, (wl + wr) / 2].map { |v| grid(v) }.uniq
            jogs << { net: "VDD", xl: xs[i], xu: cand, top: TL::H }
          end
        end
      end
      jogs
    end

    # other nets' Metal1 through the band: n1's and n4's columns
    def band_fixed
      [[@x1 - HW, @lo_b - MS, @x1 + HW, @mid_up, "n1"], [@x4 - HW, @lo_b - MS, @x4 + HW, @mid_up, "n4"]]
    end

    # ---- the jogs between the tiers ----------------------------------------------------------
    # Each jog: a riser from its lower column up to one of the two Metal1 levels, a run to its
    # upper x, a riser up to `top`. Levels and (for VDD over a finger) upper x are chosen by a
    # search so that no two nets come nearer than the Metal1 space; `fixed`: other nets'
    # Metal1 in the band [x0, y0, x1, y1, net].
    def jog_rects(j, lvl, xu)
      yb, yt = lvl == :lo ? [@lo_b, @lo_t] : [@hi_b, @hi_t]
      xl = j[:xl]
      [[xl - HW, @mid_lo, xl + HW, yt], [[xl, xu].min - HW, yb, [xl, xu].max + HW, yt],
       [xu - HW, yb, xu + HW, j[:top]]]
    end

    def near?(a, b, space = MS)
      dx = [a[0] - b[2], b[0] - a[2], 0].max
      dy = [a[1] - b[3], b[1] - a[3], 0].max
      dx * dx + dy * dy < (space - EPS)**2
    end

    def route_jogs(jogs, fixed)
      jogs = jogs.sort_by { |j| j[:xl] }
      placed = fixed.map { |*r, net| [r, net] }
      choice = []
      search = lambda do |i|
        return true if i == jogs.size
        j = jogs[i]
        [:lo, :hi].product(j[:xu]).each do |lvl, xu|
          rs = jog_rects(j, lvl, xu)
          next if rs.any? { |r| placed.any? { |q, net| net != j[:net] && near?(r, q) } }
          rs.each { |r| placed << [r, j[:net]] }
          choice << [lvl, xu]
          return true if search.call(i + 1)
          choice.pop
          rs.size.times { placed.pop }
        end
        false
      end
      return nil unless search.call(0)
      jogs.zip(choice).flat_map { |j, (lvl, xu)| jog_rects(j, lvl, xu) }
    end

    # The pin of a bit beyond the two inner ones: a contact on its U's right leg at pin track
    # 2, the pad filled down to the lane (no notch), Metal1 to the nearest Metal2 track.
    def leg_pin(k, g)
      x = (g[0] + g[1]) / 2
      y = TL.track_y(2)
      die("bit #{k}'s pin contact on its lane") if y - E < @lane_c[k] + PW / 2 - EPS
      @c.poly_contact(x, y)
      poly(x - E, @lane_c[k] - PW / 2, x + E, y)
      kt = ((x - TL::SITE_W / 2) / TL::SITE_W).round
      land = TL.landing(TL.track_x(kt), y)
      x0, x1 = [land[0], x - HC - ME].min, [land[2], x + HC + ME].max
      grow = [(TL::M1_AREA / (x1 - x0) - (land[3] - land[1])) / 2, 0].max
      grow = ceil5(grow) if grow > 0
      @c.pin("S#{k}", x0, land[1] - grow, x1, land[3] + grow)
    end

    def arc_target?(cols, i)
      k, role, = cols[i]
      role == :up && cols.any? { |kk, r, _| kk == k && r == :arc }
    end

    # Bit 0's U: its legs down to its lane, which runs at the pads' height (bottom raised
    # where a pin bar's contact sits on bit 1's lane below it, top lowered under each reset
    # gate between the legs); rs_gates: the x ranges of the lower tier's reset gates.
    def lane0(ga, gb, bar_xs, rs_gates)
      yc = @lane_c[0]
      bot, top = @lane0_base_t - PW, yc + PW / 2                # the lane's full height
      raised_bot, lowered_top = yc - PW / 2, @lane0_base_t
      reach = ->(dy) { dy >= PS ? nil : ceil5(Math.sqrt(PS**2 - dy**2) + 0.005) }
      zones = []
      bar_xs.each do |bx|
        bit = @sel.key(bar_pin(bx)).delete_prefix("S").to_i
        next unless bit == 1
        d = reach.call(bot - (@lane_c[1] + E))
        zones << [ceil5(bx + E + d) - 2 * (E + d) - 0.005, ceil5(bx + E + d), :raise] if d
      end
      rs_gates.each do |g|
        next unless g[0] > ga[1] && g[1] < gb[0]
        d = reach.call(@lo_rs_bottom - top)
        zones << [grid(g[0] - d) - 0.005, ceil5(g[1] + d), :lower] if d
      end
      gap = Math.sqrt([PW**2 - (lowered_top - raised_bot)**2, 0].max)
      zones.combination(2) do |a, b|
        next if a[2] == b[2]
        die("bit 0's lane squeezed between a pin contact and a reset gate") if a[0] < b[1] + gap && b[0] < a[1] + gap
      end
      xs = ([ga[0], gb[1]] + zones.flat_map { |z| z[0, 2] }).map { |v| grid(v) }
      xs = xs.select { |v| v >= ga[0] - EPS && v <= gb[1] + EPS }.uniq.sort
      xs.each_cons(2) do |x0, x1|
        m = (x0 + x1) / 2
        y0 = zones.any? { |z0, z1, k| k == :raise && m > z0 && m < z1 } ? raised_bot : bot
        y1 = zones.any? { |z0, z1, k| k == :lower && m > z0 && m < z1 } ? lowered_top : top
        poly(x0, y0, x1, y1)
      end
      [ga, gb].each do |g|
        y0 = zones.any? { |z0, z1, k| k == :raise && g[1] > z0 && g[0] < z1 } ? raised_bot : bot
        poly(g[0], y0, g[1], @lo_sw_bottom + 0.01)
      end
    end

    def bar_pin(x)
      @bars.key(x)
    end
    # ---- the whole cell ---------------------------------------------------------------------
    def draw
      head_m1 = TL::N_TOP - (@head - probe("nmos", "Metal1.drawing", w: W_STACK)[3])
      @y_m = head_m1 + MS + HC + ME          # contacts over the NMOS, Metal1 ends up and down
      @y_mh = head_m1 + MS + HC              # the same, Metal1 ends left and right
      y_m = @y_m
      @y_n1 = y_m + 2 * E + PS
      # n1's column as near the left edge as the input block and pin A's landing allow (na's
      # PMOS moving away from the strap contact by up to a site for the landing)
      y_a = [y_m - HC - ME, TL::P_TOP - W_P[:n0] - [CE + HC, MS + HC + ME].max + HC + ME]
      @dry = true
      x1 = g = nil
      (0..96).each do |i|
        g = i * 0.005
        x1 = ceil5(-input_devices(0, g)[:left])
        break if pin_landing(input_devices(x1, g)[:a_room], [4, 5], *y_a)
        x1 = nil
      end
      @dry = false
      die("no place for pin A's landing") unless x1
      left = input_block(x1, g)
      die("input block off the cell (#{left.round(3)})") if left < -EPS
      st = stages(x1)
      right = output_block(st[:x4])
      # the lanes and straps that join the blocks to the stages
      xd, yt = @lane_a_dip
      poly(@lane_a_left, yt - PW, xd + PW, yt)
      poly(xd, yt - PW, xd + PW, @lane_t)
      poly(xd, @lane_b, @rs_gates[0].map { |g| g[1] }.max, @lane_t)
      poly(@rs_gates[1].map { |g| g[0] }.min, @lane_b, @lane_b_right, @lane_t)
      poly(@cross_left, @cross_b, @cross_right, @cross_t)
      poly(st[:x1] - @head / 2 - CE - HC - E, @strap_b, @strap_xa[1], @strap_t)
      poly(@strap_xb[0], @strap_b, st[:x4] + @head / 2 + CE + HC + E, @strap_t)
      @c.sites = ((right - EPS) / TL::SITE_W).ceil
      @c.frame
    end
  end

  # Draw a programmable delay: select_lengths the select fingers' lengths from VDD (bit 0's
  # first), input_length the input finger's, select_line {bit => pin} (SELECT_LINE).
  def self.pdly(name, select_lengths:, input_length:, select_line:)
    cell(name, sites: 1) do |c|
      Pdly.new(c, select_lengths: select_lengths, input_length: input_length, select_line: select_line).draw
    end
  end
end
