.subckt div2 CK Q QB VDD VSS

* INPUT BUFFER
NIN1 ckb CK VSS VSS nmos_lvt nfin=1 l=20n $ one fin keeps the ring phase load small
NIP1 ckb CK VDD VDD pmos_lvt nfin=1 l=20n $ one fin keeps the ring phase load small
NIN2 cki ckb VSS VSS nmos_lvt nfin=3 l=20n $ eight clocked fins, about 0.5 fF, tp 6.2 ps (invdelay)
NIP2 cki ckb VDD VDD pmos_lvt nfin=3 l=20n $ eight clocked fins, about 0.5 fF, tp 6.2 ps (invdelay)

* TSPC FLIP-FLOP
NP1 n1 tog VDD VDD pmos_lvt nfin=2 l=20n $ input stage, data pull-up
NP2 x cki n1 VDD pmos_lvt nfin=2 l=20n $ input stage, clocked pull-up
NN3 x tog VSS VSS nmos_lvt nfin=1 l=20n $ input stage, data pull-down
NP4 y cki VDD VDD pmos_lvt nfin=2 l=20n $ precharge of y in the clock low phase
NN5 y x n2 VSS nmos_lvt nfin=2 l=20n $ evaluate stack, two fins for the stacked pull-down
NN6 n2 cki VSS VSS nmos_lvt nfin=2 l=20n $ evaluate stack, two fins for the stacked pull-down
NP7 tog y VDD VDD pmos_lvt nfin=2 l=20n $ output stage pull-up
NN8 tog cki n3 VSS nmos_lvt nfin=2 l=20n $ output stage stack
NN9 n3 y VSS VSS nmos_lvt nfin=2 l=20n $ output stage stack

* OUTPUT BUFFERS
NON1 QB tog VSS VSS nmos_lvt nfin=2 l=20n $ light load on the toggle node
NOP1 QB tog VDD VDD pmos_lvt nfin=2 l=20n $ light load on the toggle node
NON2 Q QB VSS VSS nmos_lvt nfin=4 l=20n $ divn clock input plus wire, tp 5.4 ps at 0.5 fF (invdelay)
NOP2 Q QB VDD VDD pmos_lvt nfin=4 l=20n $ divn clock input plus wire, tp 5.4 ps at 0.5 fF (invdelay)

* WIRE LOADS
CW1 ckb VSS {cwire}
CW2 cki VSS {cwire}
CW3 n1 VSS {cwire}
CW4 x VSS {cwire}
CW5 y VSS {cwire}
CW6 n2 VSS {cwire}
CW7 tog VSS {cwire}
CW8 n3 VSS {cwire}
.ends div2
