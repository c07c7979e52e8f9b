# tl_hold1_1: hold-fix cell, the shorter step: four stages in 12 sites (TL.hold_stages, drawn
# by TL::Cell#chain), stages 2 and 3 0.9 um long, as long as the sites allow.
require_relative "../../ruby/tl"

TL.cell("tl_hold1_1", sites: 12) { |c| c.chain(TL.hold_stages(l: 0.9, w2p: 0.45)) }
