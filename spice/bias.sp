.subckt bias VCTRL IREF IBV IRING VMID VDD VSS

* DIVIDERS
* VREF has its own divider because VMID is loaded by C2 during the preset.
RDA VDD VMID {10k*rscale}
RDB VMID VSS {10k*rscale}
RRA VDD VREF {26k*rscale}
RRB VREF VSS {9k*rscale}
CW1 VREF VSS {cwire}

* V/R REFERENCE
RBT VBT VSS {20k*rscale}
NPBT VBT VBT VDD VDD pmos_lvt nfin=2 l=40n $ about 10 uA of tail at tt
NPT1 S VBT VDD VDD pmos_lvt nfin=2 l=40n $ tail, 1:1 with the bias diode
NPI1 Y VREF S VDD pmos_lvt nfin=4 l=80n $ PMOS pair for a 0.18 V input, long for gain
NPI2 Z X S VDD pmos_lvt nfin=4 l=80n $ PMOS pair for a 0.18 V input, long for gain
NNL1 Z Z VSS VSS nmos_lvt nfin=2 l=80n $ load mirror, long for gain
NNL2 Y Z VSS VSS nmos_lvt nfin=2 l=80n $ load mirror, long for gain
CC Y VDD {10f*cscale}
NPP1 X Y VDD VDD pmos_lvt nfin=3 l=80n $ pass, 1 uA a fin, long to match the copies
NPP2 X Y VDD VDD pmos_lvt nfin=3 l=80n $ pass, 1 uA a fin, long to match the copies
NPP3 X Y VDD VDD pmos_lvt nfin=3 l=80n $ pass, 1 uA a fin, long to match the copies
RREP X VSS {20k*rscale}
CW2 VBT VSS {cwire}
CW3 S VSS {cwire}
CW4 Y VSS {cwire}
CW5 Z VSS {cwire}
CW6 X VSS {cwire}

* PUMP AND VCM REFERENCES
NPR1 IREF Y VDD VDD pmos_lvt nfin=3 l=80n $ 9 fins as the pass, 9 uA
NPR2 IREF Y VDD VDD pmos_lvt nfin=3 l=80n $ 9 fins as the pass, 9 uA
NPR3 IREF Y VDD VDD pmos_lvt nfin=3 l=80n $ 9 fins as the pass, 9 uA
NNREF IREF IREF VSS VSS nmos_lvt nfin=2 l=40n $ shared pump reference diode
NPV1 IBV Y VDD VDD pmos_lvt nfin=2 l=80n $ 2 fins at the pass density, 2 uA
NNBV IBV IBV VSS VSS nmos_lvt nfin=2 l=40n $ shared vcm reference diode

* RING CURRENT
* IRING carries a fixed 36 uA plus about 1/RV times VCTRL above the threshold of NNV1.
NNO1 VI0 IREF VSS VSS nmos_lvt nfin=4 l=40n $ two pump units, 18 uA
NNO2 VI0 IREF VSS VSS nmos_lvt nfin=4 l=40n $ two pump units, 18 uA
NPO1 VI0 VI0 VDD VDD pmos_lvt nfin=8 l=40n $ fixed share diode
NPO2 VI0 VI0 VDD VDD pmos_lvt nfin=8 l=40n $ fixed share diode
NPO3 IRING VI0 VDD VDD pmos_lvt nfin=8 l=40n $ fixed share, 1:1
NPO4 IRING VI0 VDD VDD pmos_lvt nfin=8 l=40n $ fixed share, 1:1
NNV1 W VCTRL XV VSS nmos_slvt nfin=2 l=40n $ slvt conducts from VCTRL 0.15 V
RV XV VSS {10k*rscale}
NPW1 W W VDD VDD pmos_lvt nfin=4 l=40n $ tuning diode
NPW2 IRING W VDD VDD pmos_lvt nfin=4 l=40n $ tuning share, 1:1
NNR1 IRING IRING VSS VSS nmos_lvt nfin=4 l=40n $ ring reference, 16 fins shared with the ring mirrors
NNR2 IRING IRING VSS VSS nmos_lvt nfin=4 l=40n $ ring reference, 16 fins shared with the ring mirrors
NNR3 IRING IRING VSS VSS nmos_lvt nfin=4 l=40n $ ring reference, 16 fins shared with the ring mirrors
NNR4 IRING IRING VSS VSS nmos_lvt nfin=4 l=40n $ ring reference, 16 fins shared with the ring mirrors
CW7 W VSS {cwire}
CW8 XV VSS {cwire}
CW9 VI0 VSS {cwire}
.ends bias
