# TBUF_X16, a drive case with the default count limits
name = "TBUF_X16"
family = "TBUF"
drive = 16
height = 1
function = "Y = EN ? A : Z"
pins = ["A", "EN", "Y", "VDD", "VSS"]

[solver]
seed = 1
