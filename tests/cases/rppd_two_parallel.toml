# Own test input of the rppd primitive: two 2 x 3.1 um units (the bias core's unit) in parallel, as a row.
name = "rppd_two"
w_um = 2.0
l_um = 3.1
units = 2
connection = "parallel"
a = "A"
b = "B"
sub = "GND"
i_ma = 1.0
arrangement = "row"
