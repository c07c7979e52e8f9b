# tl_fill_1: one-site filler; rails, NWell and pSD continue through it.
require_relative "../../ruby/tl"

TL.cell("tl_fill_1", sites: 1) do |c|
  c.frame
end
