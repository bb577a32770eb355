.subckt ring_stage INP INN OUTP OUTN VBP VBN BL4 BL3 BL2 BL1 BL0 VDD VSS

* STARVING
NPS1 TOP VBP VDD VDD pmos_lvt nfin=10 l=40n $ stage current, 10:16 of the VBP diode
NPS2 TOP VBP VDD VDD pmos_lvt nfin=10 l=40n $ stage current, 10:16 of the VBP diode
NPS3 TOP VBP VDD VDD pmos_lvt nfin=10 l=40n $ stage current, 10:16 of the VBP diode
NPS4 TOP VBP VDD VDD pmos_lvt nfin=10 l=40n $ stage current, 10:16 of the VBP diode
NNS1 BOT VBN VSS VSS nmos_lvt nfin=10 l=40n $ stage current, 10 fins against a 16-fin unit of the IRING diode
NNS2 BOT VBN VSS VSS nmos_lvt nfin=10 l=40n $ stage current, 10 fins against a 16-fin unit of the IRING diode
NNS3 BOT VBN VSS VSS nmos_lvt nfin=10 l=40n $ stage current, 10 fins against a 16-fin unit of the IRING diode
NNS4 BOT VBN VSS VSS nmos_lvt nfin=10 l=40n $ stage current, 10 fins against a 16-fin unit of the IRING diode

* INVERTERS
NPIP1 OUTP INP TOP VDD pmos_lvt nfin=2 l=20n $ stage delay for 4 GHz at mid band
NPIP2 OUTP INP TOP VDD pmos_lvt nfin=2 l=20n $ stage delay for 4 GHz at mid band
NPIP3 OUTP INP TOP VDD pmos_lvt nfin=2 l=20n $ stage delay for 4 GHz at mid band
NPIP4 OUTP INP TOP VDD pmos_lvt nfin=2 l=20n $ stage delay for 4 GHz at mid band
NNIP1 OUTP INP BOT VSS nmos_lvt nfin=2 l=20n $ stage delay for 4 GHz at mid band
NNIP2 OUTP INP BOT VSS nmos_lvt nfin=2 l=20n $ stage delay for 4 GHz at mid band
NNIP3 OUTP INP BOT VSS nmos_lvt nfin=2 l=20n $ stage delay for 4 GHz at mid band
NNIP4 OUTP INP BOT VSS nmos_lvt nfin=2 l=20n $ stage delay for 4 GHz at mid band
NPIN1 OUTN INN TOP VDD pmos_lvt nfin=2 l=20n $ stage delay for 4 GHz at mid band
NPIN2 OUTN INN TOP VDD pmos_lvt nfin=2 l=20n $ stage delay for 4 GHz at mid band
NPIN3 OUTN INN TOP VDD pmos_lvt nfin=2 l=20n $ stage delay for 4 GHz at mid band
NPIN4 OUTN INN TOP VDD pmos_lvt nfin=2 l=20n $ stage delay for 4 GHz at mid band
NNIN1 OUTN INN BOT VSS nmos_lvt nfin=2 l=20n $ stage delay for 4 GHz at mid band
NNIN2 OUTN INN BOT VSS nmos_lvt nfin=2 l=20n $ stage delay for 4 GHz at mid band
NNIN3 OUTN INN BOT VSS nmos_lvt nfin=2 l=20n $ stage delay for 4 GHz at mid band
NNIN4 OUTN INN BOT VSS nmos_lvt nfin=2 l=20n $ stage delay for 4 GHz at mid band

* CROSS-COUPLED PAIR
NPLP1 OUTP OUTN TOP VDD pmos_lvt nfin=1 l=20n $ half the inverter, holds the halves opposite
NPLP2 OUTP OUTN TOP VDD pmos_lvt nfin=1 l=20n $ half the inverter, holds the halves opposite
NPLP3 OUTP OUTN TOP VDD pmos_lvt nfin=1 l=20n $ half the inverter, holds the halves opposite
NPLP4 OUTP OUTN TOP VDD pmos_lvt nfin=1 l=20n $ half the inverter, holds the halves opposite
NNLP1 OUTP OUTN BOT VSS nmos_lvt nfin=1 l=20n $ half the inverter, holds the halves opposite
NNLP2 OUTP OUTN BOT VSS nmos_lvt nfin=1 l=20n $ half the inverter, holds the halves opposite
NNLP3 OUTP OUTN BOT VSS nmos_lvt nfin=1 l=20n $ half the inverter, holds the halves opposite
NNLP4 OUTP OUTN BOT VSS nmos_lvt nfin=1 l=20n $ half the inverter, holds the halves opposite
NPLN1 OUTN OUTP TOP VDD pmos_lvt nfin=1 l=20n $ half the inverter, holds the halves opposite
NPLN2 OUTN OUTP TOP VDD pmos_lvt nfin=1 l=20n $ half the inverter, holds the halves opposite
NPLN3 OUTN OUTP TOP VDD pmos_lvt nfin=1 l=20n $ half the inverter, holds the halves opposite
NPLN4 OUTN OUTP TOP VDD pmos_lvt nfin=1 l=20n $ half the inverter, holds the halves opposite
NNLN1 OUTN OUTP BOT VSS nmos_lvt nfin=1 l=20n $ half the inverter, holds the halves opposite
NNLN2 OUTN OUTP BOT VSS nmos_lvt nfin=1 l=20n $ half the inverter, holds the halves opposite
NNLN3 OUTN OUTP BOT VSS nmos_lvt nfin=1 l=20n $ half the inverter, holds the halves opposite
NNLN4 OUTN OUTP BOT VSS nmos_lvt nfin=1 l=20n $ half the inverter, holds the halves opposite

* BAND LOADS
NCP4_1 BL4 OUTP BL4 VSS nmos_lvt nfin=16 l=40n $ band 4 load, 16 fins an instance
NCP4_2 BL4 OUTP BL4 VSS nmos_lvt nfin=16 l=40n $ band 4 load, 16 fins an instance
NCP4_3 BL4 OUTP BL4 VSS nmos_lvt nfin=16 l=40n $ band 4 load, 16 fins an instance
NCP4_4 BL4 OUTP BL4 VSS nmos_lvt nfin=16 l=40n $ band 4 load, 16 fins an instance
NCP3_1 BL3 OUTP BL3 VSS nmos_lvt nfin=8 l=40n $ band 3 load, 8 fins an instance
NCP3_2 BL3 OUTP BL3 VSS nmos_lvt nfin=8 l=40n $ band 3 load, 8 fins an instance
NCP3_3 BL3 OUTP BL3 VSS nmos_lvt nfin=8 l=40n $ band 3 load, 8 fins an instance
NCP3_4 BL3 OUTP BL3 VSS nmos_lvt nfin=8 l=40n $ band 3 load, 8 fins an instance
NCP2_1 BL2 OUTP BL2 VSS nmos_lvt nfin=4 l=40n $ band 2 load, 4 fins an instance
NCP2_2 BL2 OUTP BL2 VSS nmos_lvt nfin=4 l=40n $ band 2 load, 4 fins an instance
NCP2_3 BL2 OUTP BL2 VSS nmos_lvt nfin=4 l=40n $ band 2 load, 4 fins an instance
NCP2_4 BL2 OUTP BL2 VSS nmos_lvt nfin=4 l=40n $ band 2 load, 4 fins an instance
NCP1_1 BL1 OUTP BL1 VSS nmos_lvt nfin=2 l=40n $ band 1 load, 2 fins an instance
NCP1_2 BL1 OUTP BL1 VSS nmos_lvt nfin=2 l=40n $ band 1 load, 2 fins an instance
NCP1_3 BL1 OUTP BL1 VSS nmos_lvt nfin=2 l=40n $ band 1 load, 2 fins an instance
NCP1_4 BL1 OUTP BL1 VSS nmos_lvt nfin=2 l=40n $ band 1 load, 2 fins an instance
NCP0_1 BL0 OUTP BL0 VSS nmos_lvt nfin=1 l=40n $ band 0 load, 1 fin an instance
NCP0_2 BL0 OUTP BL0 VSS nmos_lvt nfin=1 l=40n $ band 0 load, 1 fin an instance
NCP0_3 BL0 OUTP BL0 VSS nmos_lvt nfin=1 l=40n $ band 0 load, 1 fin an instance
NCP0_4 BL0 OUTP BL0 VSS nmos_lvt nfin=1 l=40n $ band 0 load, 1 fin an instance
NCN4_1 BL4 OUTN BL4 VSS nmos_lvt nfin=16 l=40n $ band 4 load, 16 fins an instance
NCN4_2 BL4 OUTN BL4 VSS nmos_lvt nfin=16 l=40n $ band 4 load, 16 fins an instance
NCN4_3 BL4 OUTN BL4 VSS nmos_lvt nfin=16 l=40n $ band 4 load, 16 fins an instance
NCN4_4 BL4 OUTN BL4 VSS nmos_lvt nfin=16 l=40n $ band 4 load, 16 fins an instance
NCN3_1 BL3 OUTN BL3 VSS nmos_lvt nfin=8 l=40n $ band 3 load, 8 fins an instance
NCN3_2 BL3 OUTN BL3 VSS nmos_lvt nfin=8 l=40n $ band 3 load, 8 fins an instance
NCN3_3 BL3 OUTN BL3 VSS nmos_lvt nfin=8 l=40n $ band 3 load, 8 fins an instance
NCN3_4 BL3 OUTN BL3 VSS nmos_lvt nfin=8 l=40n $ band 3 load, 8 fins an instance
NCN2_1 BL2 OUTN BL2 VSS nmos_lvt nfin=4 l=40n $ band 2 load, 4 fins an instance
NCN2_2 BL2 OUTN BL2 VSS nmos_lvt nfin=4 l=40n $ band 2 load, 4 fins an instance
NCN2_3 BL2 OUTN BL2 VSS nmos_lvt nfin=4 l=40n $ band 2 load, 4 fins an instance
NCN2_4 BL2 OUTN BL2 VSS nmos_lvt nfin=4 l=40n $ band 2 load, 4 fins an instance
NCN1_1 BL1 OUTN BL1 VSS nmos_lvt nfin=2 l=40n $ band 1 load, 2 fins an instance
NCN1_2 BL1 OUTN BL1 VSS nmos_lvt nfin=2 l=40n $ band 1 load, 2 fins an instance
NCN1_3 BL1 OUTN BL1 VSS nmos_lvt nfin=2 l=40n $ band 1 load, 2 fins an instance
NCN1_4 BL1 OUTN BL1 VSS nmos_lvt nfin=2 l=40n $ band 1 load, 2 fins an instance
NCN0_1 BL0 OUTN BL0 VSS nmos_lvt nfin=1 l=40n $ band 0 load, 1 fin an instance
NCN0_2 BL0 OUTN BL0 VSS nmos_lvt nfin=1 l=40n $ band 0 load, 1 fin an instance
NCN0_3 BL0 OUTN BL0 VSS nmos_lvt nfin=1 l=40n $ band 0 load, 1 fin an instance
NCN0_4 BL0 OUTN BL0 VSS nmos_lvt nfin=1 l=40n $ band 0 load, 1 fin an instance
CW1 TOP VSS {cwire}
CW2 BOT VSS {cwire}
.ends ring_stage

.subckt ring IRING BAND4 BAND3 BAND2 BAND1 BAND0 START P0 P1 P2 P3 P4 P5 P6 P7 VDD VSS

* PMOS STARVING BIAS
NNB1 VBP IRING VSS VSS nmos_lvt nfin=4 l=40n $ four make one 16-fin unit of the IRING diode
NNB2 VBP IRING VSS VSS nmos_lvt nfin=4 l=40n $ four make one 16-fin unit of the IRING diode
NNB3 VBP IRING VSS VSS nmos_lvt nfin=4 l=40n $ four make one 16-fin unit of the IRING diode
NNB4 VBP IRING VSS VSS nmos_lvt nfin=4 l=40n $ four make one 16-fin unit of the IRING diode
NPB1 VBP VBP VDD VDD pmos_lvt nfin=4 l=40n $ VBP diode for the top starving devices
NPB2 VBP VBP VDD VDD pmos_lvt nfin=4 l=40n $ VBP diode for the top starving devices
NPB3 VBP VBP VDD VDD pmos_lvt nfin=4 l=40n $ VBP diode for the top starving devices
NPB4 VBP VBP VDD VDD pmos_lvt nfin=4 l=40n $ VBP diode for the top starving devices

* BAND LINES
* A band load is an NMOS capacitor whose channel is tied to BL. BL low lets the channel form
* while the phase is high, BL at VDD keeps it off, so BAND high adds load.
NPBL4 BL4 BAND4 VDD VDD pmos_lvt nfin=4 l=20n $ drives the band 4 channels
NNBL4 BL4 BAND4 VSS VSS nmos_lvt nfin=4 l=20n $ drives the band 4 channels
NPBL3 BL3 BAND3 VDD VDD pmos_lvt nfin=4 l=20n $ drives the band 3 channels
NNBL3 BL3 BAND3 VSS VSS nmos_lvt nfin=4 l=20n $ drives the band 3 channels
NPBL2 BL2 BAND2 VDD VDD pmos_lvt nfin=4 l=20n $ drives the band 2 channels
NNBL2 BL2 BAND2 VSS VSS nmos_lvt nfin=4 l=20n $ drives the band 2 channels
NPBL1 BL1 BAND1 VDD VDD pmos_lvt nfin=4 l=20n $ drives the band 1 channels
NNBL1 BL1 BAND1 VSS VSS nmos_lvt nfin=4 l=20n $ drives the band 1 channels
NPBL0 BL0 BAND0 VDD VDD pmos_lvt nfin=4 l=20n $ drives the band 0 channels
NNBL0 BL0 BAND0 VSS VSS nmos_lvt nfin=4 l=20n $ drives the band 0 channels

* STAGES
* Phase k lags P0 by k*45 deg. The last stage is wrapped crossed.
X1 P3 P7 P0 P4 VBP IRING BL4 BL3 BL2 BL1 BL0 VDD VSS ring_stage
X2 P0 P4 P5 P1 VBP IRING BL4 BL3 BL2 BL1 BL0 VDD VSS ring_stage
X3 P5 P1 P2 P6 VBP IRING BL4 BL3 BL2 BL1 BL0 VDD VSS ring_stage
X4 P2 P6 P7 P3 VBP IRING BL4 BL3 BL2 BL1 BL0 VDD VSS ring_stage

* START
* START holds P0 to P3 high and P4 to P7 low, a state of the running ring, so the ring leaves
* the stuck common-mode state. Every phase carries one NMOS and one PMOS of the same size, used
* or dummy, to keep the loads equal.
NPST STB START VDD VDD pmos_lvt nfin=2 l=20n $ local START inverter
NNST STB START VSS VSS nmos_lvt nfin=2 l=20n $ local START inverter
NPR0 P0 STB VDD VDD pmos_lvt nfin=4 l=20n $ beats the starved stage
NNR0 P0 VSS VSS VSS nmos_lvt nfin=4 l=20n $ dummy, equal load
NPR1 P1 STB VDD VDD pmos_lvt nfin=4 l=20n $ beats the starved stage
NNR1 P1 VSS VSS VSS nmos_lvt nfin=4 l=20n $ dummy, equal load
NPR2 P2 STB VDD VDD pmos_lvt nfin=4 l=20n $ beats the starved stage
NNR2 P2 VSS VSS VSS nmos_lvt nfin=4 l=20n $ dummy, equal load
NPR3 P3 STB VDD VDD pmos_lvt nfin=4 l=20n $ beats the starved stage
NNR3 P3 VSS VSS VSS nmos_lvt nfin=4 l=20n $ dummy, equal load
NPR4 P4 VDD VDD VDD pmos_lvt nfin=4 l=20n $ dummy, equal load
NNR4 P4 START VSS VSS nmos_lvt nfin=4 l=20n $ beats the starved stage
NPR5 P5 VDD VDD VDD pmos_lvt nfin=4 l=20n $ dummy, equal load
NNR5 P5 START VSS VSS nmos_lvt nfin=4 l=20n $ beats the starved stage
NPR6 P6 VDD VDD VDD pmos_lvt nfin=4 l=20n $ dummy, equal load
NNR6 P6 START VSS VSS nmos_lvt nfin=4 l=20n $ beats the starved stage
NPR7 P7 VDD VDD VDD pmos_lvt nfin=4 l=20n $ dummy, equal load
NNR7 P7 START VSS VSS nmos_lvt nfin=4 l=20n $ beats the starved stage

CW1 VBP VSS {cwire}
CW2 BL0 VSS {cwire}
CW3 BL1 VSS {cwire}
CW4 BL2 VSS {cwire}
CW5 BL3 VSS {cwire}
CW6 BL4 VSS {cwire}
CW7 STB VSS {cwire}
.ends ring
