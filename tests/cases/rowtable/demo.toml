include = "tests/cases/rowtable/demo.limits.toml"

[[spec]]
name = "seq_bench"
figure = "seq.failures"
max = 0
