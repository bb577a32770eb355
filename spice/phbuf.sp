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
