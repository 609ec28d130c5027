include = "tests/cases/results/main.limits.toml"

# HOLD GATE
[[spec]]
name = "hold_drift"
figure = "hold.hold_drift_mv"
max = 1.0
unit = "mV"
