# A configuration whose corners all stand in the file that it includes, as
# sweeps/mismatch.toml takes them from signoff/adc.toml.
include = "tests/cases/sweep_report/sweep.toml"

[[spec]]
name = "extra"
figure = "settling.error_mv"
max = 1
