.subckt cal_inv in out VDD VSS
NMP1 out in VDD VDD pmos_lvt nfin=2 l=20n $ pull-up
NMN1 out in VSS VSS nmos_lvt nfin=2 l=20n $ pull-down
.ends cal_inv

.subckt cal_pair in out VDD VSS
XI1 in mid VDD VSS cal_inv
XI2 mid out VDD VSS cal_inv
CW1 mid VSS {cwire}
.ends cal_pair

.subckt cal_top A Z VDD VSS
* BUFFER
XB A Z VDD VSS cal_pair
NMK Z A 0 VSS nmos_lvt nfin=1 l=20n
RLOAD Z VSS {10k*rscale}
.ends cal_top
