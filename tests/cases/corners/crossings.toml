include = "tests/cases/corners/project.toml"

[[corner]]
name = "ss_85c_1v6"
process = "ss"
vdd = 1.6
temp = 85
