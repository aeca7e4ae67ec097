include = "tests/cases/datasheet_limits.toml"

[library]
cells = ["core", "cmp"]  # leaf blocks

[[cell]]
name = "core"
layout = "build/layout/core.mag"

# a row of the design's own
[[spec]]
name = "transfer"
figure = "adc.transfer_lsb"
min = -0.5
max = 0.5
unit = "LSB"
about = "code + residue / Iref - 256 Iin / Iref, \"quoted\""
at = {iin = ["0.2u", "6.7u"], fs = "1e6"}
