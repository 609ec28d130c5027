kind = "models"
kit = "sky130"

# CORNERS
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40

# BINDING ROWS
[[spec]]
name = "residual_offset"
figure = "residual.offset_mv"
min = -1.0
max = 1.0
unit = "mV"
samples = 2

[[spec]]
name = "supply_current_fast"
figure = "read.i_avg_ua"
max = 20.0
unit = "uA"
corners = ["tt"]
at = {fast_range = 1}

[[spec]]
name = "supply_current_lp"
figure = "read.i_avg_ua"
max = 2.0
unit = "uA"
corners = ["tt"]
at = {fast_range = 0}

[[spec]]
name = "model_agreement"
figure = "model.agreement_mv"
max = 0.3
unit = "mV"

# MAIN FUNCTION
[[spec]]
name = "function_corners"
figure = "read.read_errors"
max = 0

# SEQUENCER
[[spec]]
name = "sequencer_route"
figure = "seq_flow.violations"
max = 0

[[spec]]
name = "sequencer_reset"
figure = "seq_reset.unknown_outputs"
max = 0

# STRETCH ROWS
[[spec]]
name = "ones_fraction"
figure = "key.ones_fraction"
min = 0.45
max = 0.55
stretch = true
statistic = "mean"

[[spec]]
name = "native_instability"
figure = "model_stats.instability_pct"
max = 1.0
unit = "%"
stretch = true
