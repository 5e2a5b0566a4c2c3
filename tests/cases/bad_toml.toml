# bad_toml.toml  garbled TOML, the [cell] table header is never closed
[cell
name = "bad_toml"
kit  = "sky130"
