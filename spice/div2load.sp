.subckt div2load CK VDD VSS
* The ring phases other than P0 carry this copy of div2's clock input, so every phase sees the
* same load and the same Miller coupling back from ckb.
NIN1 ckb CK VSS VSS nmos_lvt nfin=1 l=20n $ as div2 NIN1
NIP1 ckb CK VDD VDD pmos_lvt nfin=1 l=20n $ as div2 NIP1
NIN2 cki ckb VSS VSS nmos_lvt nfin=3 l=20n $ as div2 NIN2
NIP2 cki ckb VDD VDD pmos_lvt nfin=3 l=20n $ as div2 NIP2
NCN VSS cki VSS VSS nmos_lvt nfin=4 l=20n $ gate load of div2's clocked NN6 and NN8
NCP VDD cki VDD VDD pmos_lvt nfin=4 l=20n $ gate load of div2's clocked NP2 and NP4
CW1 ckb VSS {cwire}
CW2 cki VSS {cwire}
.ends div2load
