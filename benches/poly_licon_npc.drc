# The kit's rule licon.15: npc encloses every licon on poly by at least 0.1 um. The kit's deck
# sky130A_mr.drc, which the sign-off runs on the drawn blocks, checks npc around a poly licon only
# inside areaid:core (licon.6, 0.045 um), so this one rule is run on its own here.
# klayout -b -r benches/poly_licon_npc.drc -rd input=CELL.gds -rd top_cell=CELL -rd report=OUT.lyrdb

if !$input || !$top_cell || !$report
  raise "poly_licon_npc.drc needs input, top_cell and report"
end

source($input, $top_cell)
report("poly licon enclosure by npc, licon.15", $report)
flat

poly = input(66, 20)
licon = input(66, 44)
npc = input(95, 20)
poly_licon = licon & poly

npc.enclosing(poly_licon, 0.1.um, euclidian).output("licon.15", "licon.15: npc encloses a poly licon by less than 0.1 um")
(poly_licon - npc).output("licon.15_uncovered", "licon.15: a poly licon not wholly inside npc")

# the licons checked, which the reader counts so that a run with no poly licon is not taken for a pass
poly_licon.output("poly_licon", "a poly licon checked, not an error")
