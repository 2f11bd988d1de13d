# Hand-written parasitics table for the reader's tests

[capacitor.CS]
side_min_um = 6.00
side_max_um = 20.00
sides_um = [6.00, 13.00, 20.00]

[[pair]]
nets = ["d6", "s"]
fixed_ff = 0.50
capacitor = "CS"
linear_ff_per_um = 0.0300
basis = "test case"

[[pair]]
nets = ["s", "VSS"]
fixed_ff = 4.00
capacitor = "CS"
linear_ff_per_um = 0.2000
square_ff_per_um2 = 0.01000
basis = "test case"

[[pair]]
nets = ["e", "VSS"]
fixed_ff = 3.00
basis = "test case"
