.subckt phbuf IN OUT VDD VSS
NP1 MID IN VDD VDD pmos_lvt nfin=1 l=20n $ 8 fins in all, light load on the ring phase
NP2 MID IN VDD VDD pmos_lvt nfin=1 l=20n $ 8 fins in all, light load on the ring phase
NP3 MID IN VDD VDD pmos_lvt nfin=1 l=20n $ 8 fins in all, light load on the ring phase
NP4 MID IN VDD VDD pmos_lvt nfin=1 l=20n $ 8 fins in all, light load on the ring phase
NN1 MID IN VSS VSS nmos_lvt nfin=1 l=20n $ 8 fins in all, light load on the ring phase
NN2 MID IN VSS VSS nmos_lvt nfin=1 l=20n $ 8 fins in all, light load on the ring phase
NN3 MID IN VSS VSS nmos_lvt nfin=1 l=20n $ 8 fins in all, light load on the ring phase
NN4 MID IN VSS VSS nmos_lvt nfin=1 l=20n $ 8 fins in all, light load on the ring phase
NP5 OUT MID VDD VDD pmos_lvt nfin=3 l=20n $ fanout 3 from MID, 12 fins for the 12-fin sampler
NP6 OUT MID VDD VDD pmos_lvt nfin=3 l=20n $ fanout 3 from MID, 12 fins for the 12-fin sampler
NP7 OUT MID VDD VDD pmos_lvt nfin=3 l=20n $ fanout 3 from MID, 12 fins for the 12-fin sampler
NP8 OUT MID VDD VDD pmos_lvt nfin=3 l=20n $ fanout 3 from MID, 12 fins for the 12-fin sampler
NN5 OUT MID VSS VSS nmos_lvt nfin=3 l=20n $ fanout 3 from MID, 12 fins for the 12-fin sampler
NN6 OUT MID VSS VSS nmos_lvt nfin=3 l=20n $ fanout 3 from MID, 12 fins for the 12-fin sampler
NN7 OUT MID VSS VSS nmos_lvt nfin=3 l=20n $ fanout 3 from MID, 12 fins for the 12-fin sampler
NN8 OUT MID VSS VSS nmos_lvt nfin=3 l=20n $ fanout 3 from MID, 12 fins for the 12-fin sampler
CW1 MID VSS {cwire}
.ends phbuf

* The ring phases other than P0 carry this copy of div2's clock input, so every phase sees the
* same load and the same Miller coupling back from ckb.
.subckt div2load CK VDD VSS
NIN1 ckb CK VSS VSS nmos_lvt nfin=1 l=20n $ as div2 NIN1
NIP1 ckb CK VDD VDD pmos_lvt nfin=1 l=20n $ as div2 NIP1
NIN2 cki ckb VSS VSS nmos_lvt nfin=3 l=20n $ as div2 NIN2
NIP2 cki ckb VDD VDD pmos_lvt nfin=3 l=20n $ as div2 NIP2
NCN VSS cki VSS VSS nmos_lvt nfin=4 l=20n $ gate load of div2's clocked NN6 and NN8
NCP VDD cki VDD VDD pmos_lvt nfin=4 l=20n $ gate load of div2's clocked NP2 and NP4
CW1 ckb VSS {cwire}
CW2 cki VSS {cwire}
.ends div2load
