# The configuration that recorded the cds, pixel and diffusion benches and their whole decks for the
# tests, with `signoff sim tests/cases/write/studies.toml BENCH --corner tt --samples N` from the
# project's root after `make build` and `.venv/bin/python doc/write_studies.py decks`.
# CI does not run it; it names the same cells as signoff/dampix_cell.toml.
include = "signoff/dampix_cell.limits.toml"

[[cell]]
name = "dampix_gain"
layout = "build/gds/dampix_gain.gds"
schematic = "build/cells/dampix_gain.spice"
ports = "in out vbp vcp vcn avdd avss"

[[cell]]
name = "dampix_cell"
layout = ""
schematic = "build/cells/dampix_cell.spice"
ports = "avdd avss vpl vref ramp vab sfb vbp vcp vcn cmp pd1 pd2 pd3 pd4 az az_b cds cds_b rst_b sel1 sel2 sel3 sel4 sel1_b sel2_b sel3_b sel4_b phi1 phi2 ref1 ref2 ref3 ref4 wr1 wr2 wr3 wr4 wr1_b wr2_b wr3_b wr4_b rd1 rd2 rd3 rd4 pl1 pl2 pl3 pl4 node1 node2 node3 node4 n1_far w1_far n2_far e2_far s3_far w3_far e4_far s4_far"

[[bench]]
name = "cds"
deck = "build/benches/cds.sp"

[[bench]]
name = "cds_whole"
deck = "build/studies/cds_whole.sp"

[[bench]]
name = "pixel"
deck = "build/benches/pixel.sp"

[[bench]]
name = "diffusion"
deck = "build/benches/diffusion.sp"

[[bench]]
name = "diffusion_whole"
deck = "build/studies/diffusion_whole.sp"
