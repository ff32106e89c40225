# encoding: utf-8
# ---------------------------------------------------------------------------
# term_rating.rb: termination conductors against the kit's current rating
# ---------------------------------------------------------------------------

load File.join(__dir__, "..", "..", "cells", "term_d100", "term_d100.rb")
require_relative "expect"

term   = Perivolt::TermD100
rating = Perivolt::Rating

# Build with one constant changed, and put it back
def changed(owner, name, value)
  old = owner.const_get(name)
  owner.send(:remove_const, name)
  owner.const_set(name, value)
  yield
ensure
  owner.send(:remove_const, name)
  owner.const_set(name, old)
end

# conductors as drawn: name | layer | size | current | rating
width = Perivolt::Template.width_for_sites(term::SITES)
term.conductors(width).each do |item|
  puts format("conductor %s | %s | %s | %.3f | %.3f", item.name, item.layer, item.size,
              item.current, item.capacity(rating.kit))
end

# Metal4 input bus at its least width, then 0.01 um under it
bottom = term::INPUT_BUS[0]
expect_raise("input bus 1.525") { changed(term, :INPUT_BUS, [bottom, bottom + 1.525]) { term.build } }
expect_raise("input bus 1.515") { changed(term, :INPUT_BUS, [bottom, bottom + 1.515]) { term.build } }

# Via1 on a VT head shared by two chains, two cuts and then one
expect_raise("VT head cuts 2") { changed(term, :TAP_CUTS, [2, 1]) { term.build } }
expect_raise("VT head cuts 1") { changed(term, :TAP_CUTS, [1, 1]) { term.build } }

# VT bus, whose Metal2 alone is under the joint's current
expect_raise("VT bus tied") { term.build }
expect_raise("VT bus untied") { changed(term, :TIE_ROWS, 0) { term.build } }
