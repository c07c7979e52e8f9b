# tl_hold2_1: hold-fix cell, the longer step: four stages in 14 sites (TL.hold_stages, drawn
# by TL::Cell#chain), stages 2 and 3 1.38 um long, as long as the sites allow.
require_relative "../../ruby/tl"

TL.cell("tl_hold2_1", sites: 14) { |c| c.chain(TL.hold_stages(l: 1.38, w2p: 0.45)) }
