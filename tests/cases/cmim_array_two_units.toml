# cmim_array parameter file for the generator's tests: two 12.8 um units (0.496 pF at typ)
name = "cmim_two"
top = "P"
bottom = "N"
w_um = 12.8
l_um = 12.8
units = 2
