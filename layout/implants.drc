# ovalock implant enclosure rules for a drawn block, in KLayout's DRC language
#
# The kit's KLayout deck has no enclosure rule for nsdm and psdm. Here each diffusion or tap under an implant
# is grown by the rule's 0.125 um, and whatever of that grown shape lies outside the implant is a marker, so an
# implant edge on the diffusion's edge is caught as well as one 0.1 um out. Rules after the kit's periphery
# rules:
#   nsd.5a, psd.5a: diffusion enclosed by its implant by 0.125 um, except across an edge butted onto a tap
#   nsd.5b, psd.5b: tap enclosed by its implant by 0.125 um, except across an edge butted onto a diffusion
#
# Run: klayout -b -r layout/implants.drc -rd input=GDS -rd report=LYRDB [-rd top_cell=CELL]
# scripts/layout_rules.py runs it and reads the report.

raise("implants.drc: no input GDS given (-rd input=...)") unless $input
raise("implants.drc: no report file given (-rd report=...)") unless $report
source($input, $top_cell)
report("ovalock implant enclosure", $report)
# flat, so that every marker is placed in the top cell's coordinates
flat

ENCLOSURE = 0.125

diff = input(65, 20)
tap = input(65, 44)
nsdm = input(93, 44)
psdm = input(94, 20)

[["nsd", nsdm], ["psd", psdm]].each do |name, implant|
  # a butted junction needs no implant beyond the shared edge: leave out what lies within the rule of a
  # touching tap or diffusion
  butted_taps = tap.interacting(diff).sized(ENCLOSURE)
  butted_diffs = diff.interacting(tap).sized(ENCLOSURE)
  diff.and(implant).sized(ENCLOSURE).not(implant).not(butted_taps).output(
    "#{name}.5a", "min. enclosure of diffusion by #{name}m: 0.125 um")
  tap.and(implant).sized(ENCLOSURE).not(implant).not(butted_diffs).output(
    "#{name}.5b", "min. enclosure of tap by #{name}m: 0.125 um")
end
