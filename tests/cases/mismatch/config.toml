include = "tests/cases/mismatch/limits.toml"
