# trim-lag shared layout code: template, kit rules, kit layers and drawing helpers.
# Every number comes from template/template.tsv or from the kit (rule JSON, layer
# properties, PCells); cell sources only say where their devices and wires go.
require "json"

module TL
  ROOT = File.expand_path("..", __dir__)
  KIT = File.join(ENV.fetch("PDK_ROOT", ""), "ihp-sg13g2")
  KLAYOUT_TECH = File.join(KIT, "libs.tech", "klayout", "tech")

  def self.die(msg)
    $stderr.puts("trimlag: #{msg}")
    exit(2)
  end

  die("nokit: no ihp-sg13g2 kit under PDK_ROOT=#{ENV['PDK_ROOT'].inspect}") unless File.directory?(KLAYOUT_TECH)

  # ---- the template table ---------------------------------------------------
  def self.read_template(path = File.join(ROOT, "template", "template.tsv"))
    t = {}
    File.readlines(path).each do |line|
      next if line.strip.empty? || line.start_with?("#")
      name, value = line.chomp.split("\t")
      t[name] = value
    end
    t
  end

  T = read_template
  def self.num(name)
    v = T[name] or die("template: field '#{name}' is missing")
    Float(v) rescue die("template: field '#{name}' is not a number: #{v.inspect}")
  end

  SITE_W = num("site_width")
  PITCH = num("track_pitch")
  H = num("row_height")
  RAIL_W = num("rail_width")
  NWELL_Y = num("nwell_y")
  PSD_Y = num("psd_y")
  TAP_PSD_Y = num("tap_psd_y")
  GATE_L = num("gate_length")
  PIN_TRACKS = T["pin_tracks"].split.map { |s| Integer(s) }

  # ---- kit rules ------------------------------------------------------------
  R = JSON.parse(File.read(File.join(KLAYOUT_TECH, "drc", "rule_decks", "sg13g2_tech_default.json")))["drc_rules"]
  def self.rule(name)
    R.fetch(name) { die("kit rule #{name} not found") }.to_f
  end
  CNT = rule("Cnt_a")          # contact size
  CNT_SP = rule("Cnt_b")       # contact space
  ACT_CNT = rule("Cnt_c")      # Activ enclosure of Cont
  POLY_CNT = rule("Cnt_d")     # GatPoly enclosure of Cont
  M1_W = rule("M1_a")
  M1_SP = rule("M1_b")
  M1_END = rule("M1_c1")       # Metal1 end-of-line enclosure of Cont
  M1_AREA = rule("M1_d")
  ACT_SP = rule("Act_b")
  POLY_SP = rule("Gat_b")
  NW_ACT_P = rule("NW_c")      # NWell enclosure of P+ Activ
  NW_ACT_N = rule("NW_d")      # NWell space to N+ Activ
  NW_TIE = rule("NW_e")        # NWell enclosure of the NWell tie
  NW_PTAP = rule("NW_f")       # NWell space to the substrate tie
  PSD_ENC = rule("pSD_c")      # pSD enclosure of P+ Activ
  CNT_POLY_ACT = rule("Cnt_e") # Cont on GatPoly space to Activ
  NW_SP = rule("NW_b")
  PSD_SP = rule("pSD_b")
  V1 = rule("V1_a")            # Via1 size
  V1_ENC = rule("V1_c")        # Metal1 enclosure of Via1 on two opposite sides
  V1_END = rule("V1_c1")       # Metal1 enclosure of Via1 on the other two sides

  # Kit space rule of each layer that a cell may draw (names as in the kit's decks).
  SPACE_RULE = {
    "Activ" => "Act_b", "GatPoly" => "Gat_b", "Cont" => "Cnt_b", "Metal1" => "M1_b",
    "NWell" => "NW_b", "pSD" => "pSD_b", "Via1" => "V1_b", "Metal2" => "Mn_b", "Via2" => "Vn_b",
    "Metal3" => "Mn_b", "Via3" => "Vn_b", "Metal4" => "Mn_b", "Via4" => "Vn_b", "Metal5" => "Mn_b",
    "TopVia1" => "TV1_b", "TopMetal1" => "TM1_b", "TopVia2" => "TV2_b", "TopMetal2" => "TM2_b"
  }.freeze
  # Layers from Via1 up, which a cell leaves to the router unless its .toml says why.
  UPPER = %w[Via1 Metal2 Via2 Metal3 Via3 Metal4 Via4 Metal5 TopVia1 TopMetal1 TopVia2 TopMetal2].freeze
  POWER = %w[VDD VSS].freeze   # rail pin names

  # Derived row geometry (um).
  RAIL_HALF = RAIL_W / 2.0
  N_BOTTOM = RAIL_HALF + M1_SP            # lowest NMOS Activ edge (drain Metal1 clears VSS)
  N_TOP = NWELL_Y - NW_ACT_N              # highest NMOS Activ edge
  P_BOTTOM = NWELL_Y + NW_ACT_P           # lowest PMOS Activ edge
  P_TOP = H - RAIL_HALF - M1_SP           # highest PMOS Activ edge
  TIE_ACT = CNT + 2 * ACT_CNT             # a one-contact-wide tie
  PAD = CNT + 2 * POLY_CNT                # GatPoly pad of a poly contact

  # Routing crossings: vertical Metal2 track k (offset half a site, as lib/tl_tracks.tcl
  # makes them), horizontal pin track n.
  def self.track_x(k)
    SITE_W / 2 + k * SITE_W
  end

  def self.track_y(n)
    PIN_TRACKS.include?(n) or die("track #{n} is not a pin track")
    n * PITCH
  end

  def self.pin_track_ys
    PIN_TRACKS.map { |n| track_y(n) }
  end

  # The vertical Metal2 tracks of a cell `width` wide.
  def self.metal2_xs(width)
    (0..).lazy.map { |k| track_x(k) }.take_while { |x| x < width }.to_a
  end

  # Metal1 a router needs to land a Via1 on crossing (x, y): the via with its end
  # enclosure along the horizontal track and its side enclosure across it.
  def self.landing(x, y)
    hx, hy = V1 / 2 + V1_END, V1 / 2 + V1_ENC
    [x - hx, y - hy, x + hx, y + hy]
  end

  # ---- kit layers (names as in the kit's layer properties) -------------------
  def self.read_layers
    text = File.read(File.join(KLAYOUT_TECH, "sg13g2.lyp"))
    h = {}
    text.scan(%r{<name>([^<]*)</name>\s*<source>(\d+)/(\d+)</source>}) { |n, l, d| h[n] = [l.to_i, d.to_i] }
    h
  end
  LYP = read_layers
  def self.lay(name)
    LYP.fetch(name) { die("kit layer #{name} not in sg13g2.lyp") }
  end
  # Layer name ("Metal1.drawing") of a GDS layer/datatype, nil if the kit has none.
  LYP_NAME = LYP.each_with_object({}) { |(n, ld), h| h[ld] ||= n }
  # prBoundary is not in the layer properties; the kit's cell GDS carries it on 189/4.
  PR_BOUNDARY = [189, 4]

  def self.load_pcells
    RBA::Macro.new(File.join(KLAYOUT_TECH, "pymacros", "autorun.lym")).run
  end

  def self.u(x)
    x.to_s.encode("UTF-8")
  end

  # ---- a cell under construction -----------------------------------------------
  class Cell
    attr_reader :ly, :cell, :name, :width

    def initialize(ly, name, sites)
      @ly = ly
      @name = name
      @width = sites * SITE_W
      @cell = ly.create_cell(name)
      @li = {}
    end

    # The width in sites, for a cell whose width follows from its drawing (set before frame).
    def sites=(n)
      @width = n * SITE_W
    end

    def layer(name)
      @li[name] ||= begin
        l, d = name == "prBoundary" ? PR_BOUNDARY : TL.lay(name)
        @ly.layer(l, d)
      end
    end

    def dbu(v)
      (v / @ly.dbu).round
    end

    def box(layer_name, x1, y1, x2, y2)
      @cell.shapes(layer(layer_name)).insert(RBA::Box.new(dbu(x1), dbu(y1), dbu(x2), dbu(y2)))
    end

    def m1(x1, y1, x2, y2)
      box("Metal1.drawing", x1, y1, x2, y2)
    end

    # Contact of the kit size centred at (x, y).
    def cont(x, y)
      box("Cont.drawing", x - CNT / 2, y - CNT / 2, x + CNT / 2, y + CNT / 2)
    end

    # A pin: Metal1 shape, Metal1.pin shape and Metal1.text label.
    def pin(name, x1, y1, x2, y2, label: true)
      m1(x1, y1, x2, y2)
      box("Metal1.pin", x1, y1, x2, y2)
      return unless label
      t = RBA::Text.new(name, RBA::Trans.new(dbu((x1 + x2) / 2), dbu((y1 + y2) / 2)))
      @cell.shapes(layer("Metal1.text")).insert(t)
    end

    # Rails, wells, implant and boundary common to every row cell.
    def frame(psd: true, nwell: true)
      pin("VSS", 0, -RAIL_HALF, @width, RAIL_HALF)
      pin("VDD", 0, H - RAIL_HALF, @width, H + RAIL_HALF)
      box("NWell.drawing", 0, NWELL_Y, @width, H) if nwell
      box("pSD.drawing", 0, PSD_Y, @width, H) if psd
      box("prBoundary", 0, 0, @width, H)
    end

    # Place a kit MOSFET PCell (nmos/pmos) with its Activ lower-left at (x, y).
    # Returns a hash of useful coordinates (um): gate x ranges, S/D column centres.
    def pcell(kind, w:, ng: 1, l: GATE_L)
      params = { "w" => TL.u("#{w}u"), "l" => TL.u("#{l}u"), "ng" => TL.u(ng) }
      pc = @ly.create_cell(kind, "SG13_dev", params)
      TL.die("PCell #{kind} not produced") unless pc
      pc
    end

    # Activ width (um) of a kit MOSFET PCell, to plan a row before placing.
    def span(kind, w:, ng: 1, l: GATE_L)
      pc = pcell(kind, w: w, ng: ng, l: l)
      pc.bbox_per_layer(layer("Activ.drawing")).width * @ly.dbu
    end

    # Left edge that centres a total width in the cell, on the layout grid.
    def centre(total)
      ((@width - total) / 2 / 0.005 + 1e-6).floor * 0.005
    end

    def mos(kind, x, y, w:, ng: 1, l: GATE_L)
      pc = pcell(kind, w: w, ng: ng, l: l)
      @cell.insert(RBA::CellInstArray.new(pc.cell_index, RBA::Trans.new(dbu(x), dbu(y))))
      @ly.refresh
      act = pc.bbox_per_layer(layer("Activ.drawing"))
      cols = []
      pc.shapes(layer("Metal1.drawing")).each { |s| cols << (s.box.left + s.box.right) / 2.0 * @ly.dbu + x }
      gates = []
      pc.shapes(layer("GatPoly.drawing")).each { |s| gates << [s.box.left * @ly.dbu + x, s.box.right * @ly.dbu + x] }
      { x0: x, x1: x + act.width * @ly.dbu, y0: y, y1: y + act.height * @ly.dbu,
        cols: cols.uniq.sort, gates: gates.uniq.sort }
    end

    def nmos(x, w:, ng: 1, l: GATE_L)
      mos("nmos", x, N_BOTTOM, w: w, ng: ng, l: l)
    end

    # A PMOS hangs from P_TOP: its Activ (with the contact heads of a narrow device) ends there.
    def pmos(x, w:, ng: 1, l: GATE_L)
      h = pcell("pmos", w: w, ng: ng, l: l).bbox_per_layer(layer("Activ.drawing")).height * @ly.dbu
      mos("pmos", x, P_TOP - h, w: w, ng: ng, l: l)
    end

    def poly(x1, y1, x2, y2)
      box("GatPoly.drawing", x1, y1, x2, y2)
    end

    # Join gate finger i of an NMOS and of a PMOS placed in the same column (over the
    # x range the two gates share, for devices of different lengths).
    def join_gate(n, p, i = 0)
      gl = [n[:gates][i][0], p[:gates][i][0]].max
      gr = [n[:gates][i][1], p[:gates][i][1]].min
      TL.die("#{@name}: gates #{i} of NMOS and PMOS do not overlap") unless gr > gl
      poly(gl, n[:y1], gr, p[:y0])
    end

    # Drain column: Metal1 from an NMOS S/D column up to the PMOS one at the same x.
    def column(n, p, col)
      m1(col - M1_W / 2, n[:y0], col + M1_W / 2, p[:y1])
    end

    # Metal1 for a Via1 landing at the crossing of Metal2 track k and pin track n.
    def landing(k, n)
      box = TL.landing(TL.track_x(k), TL.track_y(n))
      m1(*box)
      box
    end

    # Poly contact at (x, y) with a GatPoly pad from the device's gate to it.
    def gate_contact(dev, x, y)
      poly_contact(x, y)
      e = PAD / 2
      gate_l, gate_r = dev[:gates][0]
      poly([gate_l, x - e].min, y - e, [gate_r, x + e].max, y + e)
    end

    # (to the middle of the device, so the stub overlaps the PCell's own contact Metal1)
    def to_vss(dev, col)
      m1(col - M1_W / 2, 0, col + M1_W / 2, (dev[:y0] + dev[:y1]) / 2)
    end

    def to_vdd(dev, col)
      m1(col - M1_W / 2, (dev[:y0] + dev[:y1]) / 2, col + M1_W / 2, H)
    end

    # Poly contact at (x, y) with its GatPoly pad.
    def poly_contact(x, y)
      e = CNT / 2 + POLY_CNT
      box("GatPoly.drawing", x - e, y - e, x + e, y + e)
      cont(x, y)
    end

    # ---- a chain of inverter stages (the delay and hold-fix cells) ----------------
    # Every gate contact of a chain sits on pin track 3, in the mid-band between the
    # NMOS and the PMOS; drains go up in columns and reach the next gate there.

    # Poly contact on pin track 3 with its Metal1, the end enclosure taken up and down
    # (clear of the columns).
    def tall_contact(cx)
      y = TL.track_y(3)
      hc = CNT / 2
      poly_contact(cx, y)
      m1(cx - hc, y - hc - M1_END, cx + hc, y + hc + M1_END)
    end

    # Stage 1's gate contact on its source side and pin A from it over the Via1 landing at
    # (Metal2 0, track 3), short of the stage 1 drain column.
    def input_pin(n1, name = "A")
      s1, d1 = n1[:cols]
      y = TL.track_y(3)
      e = PAD / 2
      poly_contact(s1, y)
      poly(s1 - e, y - e, n1[:gates][0][1], y + e)
      land = landing(0, 3)
      pin(name, land[0], land[1], d1 - M1_W / 2 - M1_SP, land[3])
    end

    # A drain column, and Metal1 along track 3 across the next stage's source to a contact
    # on the next (long) gate, just inside its left end.
    def link_over(n, p, d, nn, np)
      y = TL.track_y(3)
      column(n, p, d)
      g = [nn[:gates][0][0], np[:gates][0][0]].max + PAD / 2
      tall_contact(g)
      m1(d - M1_W / 2, y - CNT / 2, g, y + CNT / 2)
    end

    # A drain column; a contact just right of it and poly along the mid-band under the
    # next stage's source column to its gate.
    def link_under(n, p, d, nn)
      y = TL.track_y(3)
      e = PAD / 2
      column(n, p, d)
      tall_contact(d + e)
      m1(d, y - CNT / 2, d + e, y + CNT / 2)
      poly(d, y - e, nn[:gates][0][1], y + e)
    end

    # Output pin: the last drain column, and a Via1 landing on the nearest Metal2 track
    # right of it, on pin track 5 over the PMOS drain (track 3 holds gate contacts).
    def output_pin(n, p, d, name = "X")
      k = ((d - SITE_W / 2) / SITE_W).ceil
      land = landing(k, 5)
      pin(name, d - M1_W / 2, n[:y0], d + M1_W / 2, p[:y1])
      pin(name, d - M1_W / 2, land[1], land[2], land[3], label: false)
    end

    # A chain of single-finger inverter stages, left to right, each {wn:, wp:, l:, lp:}
    # (lp, the PMOS length, defaults to l): stage 1 takes pin A, stage 2 is reached over
    # its source (link_over), the others under theirs (link_under), the last drives pin X.
    # Each PMOS is right-aligned on its NMOS, so a narrow (dogbone) NMOS and a wider PMOS
    # share the drain column. Returns the [nmos, pmos] pairs.
    def chain(stages)
      spans = stages.map { |s| span("nmos", w: s[:wn], l: s[:l]) }
      total = spans.sum + (stages.size - 1) * ACT_SP
      TL.die("#{@name}: the chain (#{total.round(3)} um) does not fit") if total + ACT_SP > @width + 1e-6
      x = centre(total)
      devs = stages.map do |s|
        lp = s[:lp] || s[:l]
        n = nmos(x, w: s[:wn], l: s[:l])
        p = pmos(n[:x1] - span("pmos", w: s[:wp], l: lp), w: s[:wp], l: lp)
        x = n[:x1] + ACT_SP
        TL.die("#{@name}: drains of a stage do not line up") unless (p[:cols][1] - n[:cols][1]).abs < 1e-6
        [n, p]
      end
      frame
      devs.each do |n, p|
        to_vss(n, n[:cols][0])
        to_vdd(p, p[:cols][0])
        join_gate(n, p)
      end
      input_pin(devs[0][0])
      devs.each_cons(2).with_index do |((n, p), (nn, np)), i|
        i.zero? ? link_over(n, p, n[:cols][1], nn, np) : link_under(n, p, n[:cols][1], nn)
      end
      n, p = devs[-1]
      output_pin(n, p, n[:cols][1])
      devs
    end

    def write(path)
      @ly.write(path)
    end
  end

  # The four stages of a hold-fix cell (TL::Cell#chain): a minimum inverter (small input
  # capacitance); a narrow inverter of length l (NMOS w2n wide, a dogbone at the narrowest
  # Activ, PMOS w2p wide, so its rise is about as slow as the NMOS's fall) that slowly
  # drives the long, wide gate of the third, of length l3 (l unless given), NMOS w3n and
  # PMOS w3p wide (the row's NMOS and PMOS heights, 0.63 and 1.47 um, unless given); a wide
  # short output inverter at the row's heights. Every width as the cells' CDL says.
  def self.hold_stages(l:, w2p:, w2n: nil, l3: nil, w3n: nil, w3p: nil)
    w_min = rule("Act_a")
    w_n, w_p = (N_TOP - N_BOTTOM).round(3), (P_TOP - P_BOTTOM).round(3)
    [{ wn: w_min, wp: w_min, l: GATE_L }, { wn: w2n || w_min, wp: w2p, l: l },
     { wn: w3n || w_n, wp: w3p || w_p, l: l3 || l }, { wn: w_n, wp: w_p, l: GATE_L }]
  end

  # Build a layout holding one cell; yields TL::Cell; writes GDS to $out (from -rd out=...).
  def self.cell(name, sites:)
    load_pcells
    ly = RBA::Layout.new
    ly.dbu = 0.001
    ly.technology_name = "sg13g2"
    c = Cell.new(ly, name, sites)
    yield c
    out = $out || File.join(ROOT, "build", "cells", "#{name}.gds")
    require "fileutils"
    FileUtils.mkdir_p(File.dirname(out))
    tmp = out + ".tmp"
    opts = RBA::SaveLayoutOptions.new
    opts.format = "GDS2"
    ly.write(tmp, opts)
    File.rename(tmp, out)
    c
  end
end
