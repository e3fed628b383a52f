# mirror_cc parameter tests: a diode-connected group A and a group B with its own source, 2 x 4 units
name = "mcc_two"
device = "nmos"
w_um = 1.0
l_um = 0.13
ng = 2
gate = "G"
bulk = "GND"
groups = [{name = "A", d = "G", s = "GND"}, {name = "B", d = "O", s = "S"}]
pattern = ["xABx", "xBAx"]
common_centroid = true
centroid_tol_pitch = 0.05
ma_per_unit = 0.1
