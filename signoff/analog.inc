# Shared by the drawn blocks' own configurations (kind analog: signoff/th_core.toml,
# signoff/bootswitch.toml, signoff/phasegen.toml, signoff/macro.toml), which include it. It is not
# a configuration itself (make check runs signoff/*.toml only), and it is not locked: the corners
# are copies of those of signoff/anaswitch_hold.limits.toml, the simulator settings a copy of
# signoff/anaswitch_hold.toml's [spice].
kit = "ihp-sg13g2"

[spice]
# One thread a run; gear integration and a tighter reltol keep the kit's PSP models
# out of 'timestep too small' on the power-on edges.
init = ["set num_threads=1"]
options = "method=gear reltol=1e-4"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.08
temp = 0
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.32
temp = 100
res = "bcs"
cap = "bcs"
hbt = "bcs"

