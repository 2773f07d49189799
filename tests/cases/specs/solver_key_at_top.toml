# a cell spec whose placement limit stands above [solver], at the top level
name = "TINV_X1"
family = "TINV"
drive = 1
height = 1
function = "Y = EN ? !A : Z"
pins = ["A", "EN", "Y", "VDD", "VSS"]
placement_rlimit = 1

[solver]
seed = 1
