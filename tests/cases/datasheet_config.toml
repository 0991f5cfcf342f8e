include = "tests/cases/datasheet_limits.toml"

[[spec]]
name = "gain_samples"
figure = "rf.cg_db"
min = 8
unit = "dB"
samples = 2
about = "conversion gain at every sample"
