include = "signoff/channel.limits.toml"

[[spec]]
name = "ldo_fast_gain_light"
figure = "ldo_loop.t0_light"
min = 10
unit = "V/V"
about = "LDO fast-loop gain"
