# A small configuration for the rows record tests
name = "cases"
include = "tests/cases/rows_limits.toml"

[spice]
options = "method=gear reltol=1e-4"

[[cell]]
name = "core"
layout = "build/layout/core.gds"
extracted = "build/pex/core.spice"

[[bench]]
name = "conv"
command = "tclsh benches/conv.tcl"
cell = "core"

[[bench]]
name = "leak"
command = "tclsh benches/leak.tcl"
cell = "core"
