# TBUF_X8, a drive case with the default count limits
name = "TBUF_X8"
family = "TBUF"
drive = 8
height = 1
function = "Y = EN ? A : Z"
pins = ["A", "EN", "Y", "VDD", "VSS"]

[solver]
seed = 1
