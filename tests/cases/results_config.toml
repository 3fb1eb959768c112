include = "tests/cases/results_limits.toml"

[[spec]]
name = "dac_coverage_top"
figure = "coverage.margin_high_ua"
min = 0
unit = "uA"
samples = 30
statistic = "3sigma"
