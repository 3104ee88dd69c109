include = "tests/cases/datasheet_cell.limits.toml"

[[bench]]
name = "pfdcp"
command = "python3 -m benches.pfdcp"
