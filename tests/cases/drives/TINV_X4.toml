# TINV_X4, a drive case with the default count limits
name = "TINV_X4"
family = "TINV"
drive = 4
height = 1
function = "Y = EN ? !A : Z"
pins = ["A", "EN", "Y", "VDD", "VSS"]

[solver]
seed = 1
