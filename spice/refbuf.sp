.subckt refbuf REFIN REF VDD VSS

* INPUT STAGE
NMP1 in1 REFIN VDD VDD pmos_lvt nfin=2 l=20n $ about 0.25 fF on the 50 ohm line
NMN1 in1 REFIN VSS VSS nmos_lvt nfin=2 l=20n $ about 0.25 fF on the 50 ohm line

* TAPER
NMP2 in2 in1 VDD VDD pmos_lvt nfin=6 l=20n $ fanout 3
NMN2 in2 in1 VSS VSS nmos_lvt nfin=6 l=20n $ fanout 3
NMP3 in3 in2 VDD VDD pmos_lvt nfin=16 l=20n $ fanout 3
NMN3 in3 in2 VSS VSS nmos_lvt nfin=16 l=20n $ fanout 3
NMP4 REF in3 VDD VDD pmos_lvt nfin=40 l=20n $ 20 fF plus the pfd at fanout 4
NMN4 REF in3 VSS VSS nmos_lvt nfin=40 l=20n $ 20 fF plus the pfd at fanout 4

* WIRE LOADS
CW1 in1 VSS {cwire}
CW2 in2 VSS {cwire}
CW3 in3 VSS {cwire}
.ends refbuf
