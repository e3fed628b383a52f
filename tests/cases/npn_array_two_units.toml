# Two-unit array: reference A and output B with their own collectors, common base and emitter.
name = "two_units"
nx = 1
pattern = ["AB"]

[[group]]
name = "ref"
c = "C1"
b = "B"
e = "E"
strap_ma_per_emitter = 0.5

[[group]]
name = "out"
c = "C2"
b = "B"
e = "E"
strap_ma_per_emitter = 3.2
