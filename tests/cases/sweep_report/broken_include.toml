# A configuration that includes a file that does not exist.
include = ["tests/cases/sweep_report/sweep.toml", "tests/cases/sweep_report/absent.toml"]
