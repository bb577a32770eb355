.subckt inv A Y VDD VSS
NP1 Y A VDD VDD pmos_lvt nfin=2 l=20n $ pull-up
NN1 Y A VSS VSS nmos_lvt nfin=2 l=20n $ pull-down
CW1 Y VSS {cwire}
.ends inv

* two inverters in a row
.subckt pair A Y VDD VSS
X1 A MID VDD VSS inv
X2 MID Y VDD VSS inv
NK1 MID
+ Y VSS VSS nmos_lvt nfin=1 l=20n
.ends pair
