# a cell spec three rows high
name = "TINV_X1"
family = "TINV"
drive = 1
height = 3
function = "Y = EN ? !A : Z"
pins = ["A", "EN", "Y", "VDD", "VSS"]

[solver]
seed = 1
