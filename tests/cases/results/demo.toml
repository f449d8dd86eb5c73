# A typed-in configuration for the results table's tests
include = "tests/cases/results/demo.limits.toml"

[[spec]]
name = "margin"
figure = "b.margin_deg"
min = 60
unit = "deg"
stretch = true
about = "Margin"
