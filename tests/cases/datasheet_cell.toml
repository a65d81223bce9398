# Small configuration for the datasheet tests

[library]
cells = ["cell_input", "cell_core"]
schematic = "spice/{cell}.spice"

[[cell]]
name = "cell_core"
layout = "build/gds/{cell}.gds"
parasitics = "c"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "gain_floor"
figure = "ac.gain_min_db"
min = -6
unit = "dB"
about = "Lowest gain over the band"

[[spec]]
name = "delay_longest"
figure = "codes.delay_max_ps"
max = 95
unit = "ps"
about = "Longest delay across codes"

[[spec]]
name = "function"
figure = "tran.delay_ps"
min = 50
max = 95
unit = "ps"
about = "Tone delay through the chain"

[[spec]]
name = "flatness"
figure = "ac.delay_dev_pct"
max = 15
unit = "%"
about = "Group delay deviation over the band"
out_of_reach = ["doc/a.rst", "doc/b.rst", "doc/c.rst"]

[[spec]]
name = "range"
figure = "codes.delay_ratio"
min = 1.4
about = "Longest over shortest delay"

[[spec]]
name = "model_agreement"
figure = "model.delay_err_pct"
max = 10
unit = "%"
about = "Model against the cell"

[[spec]]
name = "setup"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
reason = "the flow times its own corners"
about = "Worst setup slack"

[[spec]]
name = "noise"
figure = "noise.vn_in_nv"
max = 4
unit = "nV/rtHz"
corners = ["tt", "slow_hot"]
stretch = true
about = "Input-referred noise at 1 GHz"
