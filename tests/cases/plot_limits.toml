[[corner]]
name = "tt"
vdd = 0.7

[[corner]]
name = "slow"
vdd = 0.665
