# tl_hold2_1: hold-fix cell, the longer step: four stages in 15 sites (TL.hold_stages, drawn
# by TL::Cell#chain): stage 2 2.32 um long (NMOS 0.2, PMOS 0.7 um wide), stage 3 0.92 um
# long (NMOS 0.32, PMOS 1.36 um wide), as the CDL says.
require_relative "../../ruby/tl"

TL.cell("tl_hold2_1", sites: 15) do |c|
  c.chain(TL.hold_stages(l: 2.32, w2n: 0.2, w2p: 0.7, l3: 0.92, w3n: 0.32, w3p: 1.36))
end
