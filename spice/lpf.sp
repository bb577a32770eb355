.subckt lpf VCTRL VX VMID PRESET CALSEL VDD VSS

* FILTER
R1 VCTRL RB {2.5k*rscale}
C2 VCTRL VSS {1.28p*cscale}

* CALIBRATION SWITCH
NI1 CALB CALSEL VSS VSS nmos_lvt nfin=2 l=20n $ static logic, minimum size
NI2 CALB CALSEL VDD VDD pmos_lvt nfin=2 l=20n $ static logic, minimum size
NSC1 RB CALB VX VSS nmos_slvt nfin=64 l=20n $ on-resistance 3 % of R1 at VX 0.35 V (vcm bench)
NSC2 RB CALSEL VX VDD pmos_slvt nfin=64 l=20n $ pairs with NSC1 over VX 0.15 to 0.55 V

* PRESET SWITCH
NI3 PREB PRESET VSS VSS nmos_lvt nfin=2 l=20n $ static logic, minimum size
NI4 PREB PRESET VDD VDD pmos_lvt nfin=2 l=20n $ static logic, minimum size
NSP1 VCTRL PRESET VMID VSS nmos_slvt nfin=4 l=20n $ settles C2 to 5 mV in 8 ns (vcm bench)
NSP2 VCTRL PREB VMID VDD pmos_slvt nfin=4 l=20n $ pairs with NSP1 near VMID

* WIRE LOAD
CW1 RB VSS {cwire}
CW2 CALB VSS {cwire}
CW3 PREB VSS {cwire}

.ends lpf
