# A TBUF_X16-shaped netlist on one row pair (68 fingers), to time routing on the largest cell shape
name = "TBUF_X16"
family = "TBUF"
drive = 16
height = 1
function = "Y = EN ? A : Z"
pins = ["A", "EN", "Y", "VDD", "VSS"]

[solver]
seed = 1
