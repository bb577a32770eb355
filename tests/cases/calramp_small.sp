.subckt vcm VX S VSS
CA VX S {19.2p*cscale}
RVR1 VX S {2.5k*rscale}
NMU1 icn IREF VSS VSS nmos_lvt nfin=2 l=40n
.ends vcm

.subckt calramp_inv in out VDD VSS
NMP1 out in VDD VDD pmos_lvt nfin=2 l=20n
NMN1 out in VSS VSS nmos_lvt nfin=2 l=20n
.ends calramp_inv

.subckt calramp REF IREF CALSEL VRAMP VR VDD VSS

* IREF MIRRORS
NMI1 icn IREF VSS VSS nmos_lvt nfin=2 l=40n $ unit
NMI2 icn IREF VSS VSS nmos_lvt nfin=2 l=40n $ unit
NMI3 icn IREF VSS VSS nmos_lvt nfin=2 l=40n $ unit
NMI4 icn IREF VSS VSS nmos_lvt nfin=2 l=40n $ unit
NMI5 icn IREF VSS VSS nmos_lvt nfin=2 l=40n $ unit
NMI6 icn IREF VSS VSS nmos_lvt nfin=2 l=40n $ unit
NMI7 icn IREF VSS VSS nmos_lvt nfin=2 l=40n $ unit
NMI8 icn IREF VSS VSS nmos_lvt nfin=2 l=40n $ unit
NMIE1 g CALSEL icn VSS nmos_lvt nfin=16 l=20n $ enable
NMI9 ivn IREF VSS VSS nmos_lvt nfin=2 l=40n $ unit
NMIE2 gv CALSEL ivn VSS nmos_lvt nfin=2 l=20n $ enable
NMI10 icc IREF VSS VSS nmos_lvt nfin=2 l=40n $ unit

* RAMP CAPACITORS
CA capa VSS {50f*cscale}
CB capb VSS {50f*cscale}

* VR REFERENCE
RVR1 vrc vrh {31.5k*rscale}
RVR2 vrh VSS {500*rscale}
CVR vrc VSS {50f*cscale}
.ends calramp
