# A TBUF_X16-shaped netlist on one row pair (68 fingers), to time routing on the largest cell shape
name = "TBUF_X16"
family = "TBUF"
drive = 16
height = 1
function = "Y = EN ? A : Z"
pins = ["A", "EN", "Y", "VDD", "VSS"]

# The rows come from the greedy placer; one width only, so that the case stays within a few seconds.
[solver]
seed = 1
placements = 1
widths = 1
