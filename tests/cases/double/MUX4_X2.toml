# MUX4_X2 on the double-height template, with 32 routing attempts a half so that the case stays short
name = "MUX4_X2"
family = "MUX4"
drive = 2
height = 2
function = "Y = D[S1,S0]"
pins = ["D0", "D1", "D2", "D3", "S0", "S1", "Y", "VDD", "VSS"]

[solver]
seed = 1
attempts = 32
