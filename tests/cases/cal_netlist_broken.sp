.subckt cal_inv in out VDD VSS
NMP1 out in VDD VDD pmos_lvt nfin=2 l=20n
NMN1 out in VSS VSS nmos_lvt nfin=2 l=20n
.ends cal_inv

.subckt cal_short A Z VDD VSS
XI1 A Z VDD cal_inv
.ends cal_short

.subckt cal_stranger A Z VDD VSS
XI1 A Z VDD VSS cal_nand
.ends cal_stranger
