include = "limits.toml"
name = "crossings-case"
