# a cell spec whose family the generator does not know
name = "ADDER_X1"
family = "ADDER"
drive = 1
height = 1
function = "Y = EN ? !A : Z"
pins = ["A", "EN", "Y", "VDD", "VSS"]

[solver]
seed = 1
