include = "signoff/ota1.toml"
