# a cell spec without its function
name = "TINV_X1"
family = "TINV"
drive = 1
height = 1
pins = ["A", "EN", "Y", "VDD", "VSS"]

[solver]
seed = 1
