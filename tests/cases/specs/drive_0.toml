# a cell spec with drive 0
name = "TINV_X0"
family = "TINV"
drive = 0
height = 1
function = "Y = EN ? !A : Z"
pins = ["A", "EN", "Y", "VDD", "VSS"]

[solver]
seed = 1
