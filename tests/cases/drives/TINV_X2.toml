# TINV_X2, a drive case with the default count limits
name = "TINV_X2"
family = "TINV"
drive = 2
height = 1
function = "Y = EN ? !A : Z"
pins = ["A", "EN", "Y", "VDD", "VSS"]

[solver]
seed = 1
