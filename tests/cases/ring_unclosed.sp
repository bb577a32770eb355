.subckt inv A Y VDD VSS
NP1 Y A VDD VDD pmos_lvt nfin=2 l=20n
