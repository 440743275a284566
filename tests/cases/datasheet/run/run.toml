# run.toml  hand-made run record of the datasheet tests
commit      = "0000000"
uncommitted = []
commands    = ["signoff run tests/cases/datasheet/config.toml"]
size_um     = [100.0, 75.0]
