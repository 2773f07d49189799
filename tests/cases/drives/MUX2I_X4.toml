# MUX2I_X4, a drive case with the default count limits
name = "MUX2I_X4"
family = "MUX2I"
drive = 4
height = 1
function = "Y = !(S ? D1 : D0)"
pins = ["D0", "D1", "S", "Y", "VDD", "VSS"]

[solver]
seed = 1
