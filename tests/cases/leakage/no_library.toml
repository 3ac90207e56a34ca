# a configuration with no [library]
include = "signoff/vudra_central.limits.toml"
