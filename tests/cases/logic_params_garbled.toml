corner = "hand"
netlist = "schematic"
vdd = 1.8
temp = "warm"
