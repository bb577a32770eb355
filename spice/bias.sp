.subckt bias VCTRL RSTN IREF IBV IRING VMID VDD VSS

* VMID DIVIDER
RDA VDD VMID {10k*rscale}
RDB VMID VSS {10k*rscale}
CW0 VMID VSS {cwire}

* THRESHOLD-STEP REFERENCE
* The slvt follower copies the gate voltage of the sram diode at the same current density, so
* VREF sits one threshold step (0.21 V) above ground and IREF = VREF/RREP. The step holds within
* 2 % over the corners, the supply and -40 to 125 C, where a divider would follow VDD.
NPP1 Y Y VDD VDD pmos_lvt nfin=3 l=80n $ reference diode, 1 uA a fin
NPP2 Y Y VDD VDD pmos_lvt nfin=3 l=80n $ reference diode, 1 uA a fin
NPP3 Y Y VDD VDD pmos_lvt nfin=3 l=80n $ reference diode, 1 uA a fin
NPA1 A Y VDD VDD pmos_lvt nfin=3 l=80n $ sram diode current, 1:1
NPA2 A Y VDD VDD pmos_lvt nfin=3 l=80n $ sram diode current, 1:1
NPA3 A Y VDD VDD pmos_lvt nfin=3 l=80n $ sram diode current, 1:1
NNRA1 A A VSS VSS nmos_sram nfin=2 l=40n $ sram diode, four instances against mismatch
NNRA2 A A VSS VSS nmos_sram nfin=2 l=40n $ sram diode, four instances against mismatch
NNRA3 A A VSS VSS nmos_sram nfin=2 l=40n $ sram diode, four instances against mismatch
NNRA4 A A VSS VSS nmos_sram nfin=2 l=40n $ sram diode, four instances against mismatch
NNRF1 Y A VREF VSS nmos_slvt nfin=2 l=40n $ slvt follower, density of the sram diode
NNRF2 Y A VREF VSS nmos_slvt nfin=2 l=40n $ slvt follower, density of the sram diode
NNRF3 Y A VREF VSS nmos_slvt nfin=2 l=40n $ slvt follower, density of the sram diode
NNRF4 Y A VREF VSS nmos_slvt nfin=2 l=40n $ slvt follower, density of the sram diode
RREP VREF VSS {23.2k*rscale}
CW1 Y VSS {cwire}
CW2 A VSS {cwire}
CW3 VREF VSS {cwire}

* START-UP
* The reference also rests with no current. A weak pull-up raises K while A is low, and NNST
* then draws the reference diode on. Once A is up, NNK holds K low and NNST off. RSU keeps a
* trickle of 1 % into the sram diode, so that no operating point with the reference off exists
* (without it the DC solution failed in one deck of 180 across corners and supplies).
NPK K VSS VDD VDD pmos_sram nfin=1 l=80n $ weak pull-up
NNK K A VSS VSS nmos_lvt nfin=2 l=40n $ holds K low once A is up
NNST Y K VSS VSS nmos_sram nfin=1 l=40n $ start-up pull-down
CW4 K VSS {cwire}
RSU VDD A {4meg*rscale} $ 60 nA, 0.3 mV on VREF

* PUMP AND VCM REFERENCES
NPR1 IREF Y VDD VDD pmos_lvt nfin=3 l=80n $ 9 fins as the reference diode, 9 uA
NPR2 IREF Y VDD VDD pmos_lvt nfin=3 l=80n $ 9 fins as the reference diode, 9 uA
NPR3 IREF Y VDD VDD pmos_lvt nfin=3 l=80n $ 9 fins as the reference diode, 9 uA
NNREF IREF IREF VSS VSS nmos_lvt nfin=2 l=40n $ shared pump reference diode
NPV1 IBV Y VDD VDD pmos_lvt nfin=2 l=80n $ 2 fins at the reference density, 2 uA
NNBV IBV IBV VSS VSS nmos_lvt nfin=2 l=40n $ shared vcm reference diode

* RING FIXED SHARE
* The mirror gates sit behind a 4 kHz RC, so the reference chain adds no noise near the loop
* bandwidth. CF goes to VSS because the benches ramp VDD under uic, and a cap to VDD would lift
* VIF with it and turn the share off for a hundred microseconds. Every transient bench must start
* VIF at its operating point (.ic from an .op).
NNO1 VI0 IREF VSS VSS nmos_lvt nfin=4 l=40n $ two pump units, 18 uA
NNO2 VI0 IREF VSS VSS nmos_lvt nfin=4 l=40n $ two pump units, 18 uA
NPO1 VI0 VI0 VDD VDD pmos_lvt nfin=8 l=80n $ fixed share diode
NPO2 VI0 VI0 VDD VDD pmos_lvt nfin=8 l=80n $ fixed share diode
RF VI0 VIF {1meg*rscale}
CF VIF VSS {40p*cscale}

* FAST START
* While RSTN is low a transmission gate shorts RF, so CF follows the diode within a microsecond of
* power-up instead of 0.2 to 0.3 ms. Both devices are off in operation and add no noise.
NFI1 RSTB RSTN VSS VSS nmos_lvt nfin=2 l=20n $ static logic, minimum size
NFI2 RSTB RSTN VDD VDD pmos_lvt nfin=2 l=20n $ static logic, minimum size
NFSN VI0 RSTB VIF VSS nmos_slvt nfin=4 l=20n $ bypass of RF during reset
NFSP VI0 RSTN VIF VDD pmos_slvt nfin=4 l=20n $ bypass of RF during reset
CW12 RSTB VSS {cwire}
NPO3 IRING VIF VDD VDD pmos_lvt nfin=8 l=80n $ fixed share, 1:12 from the diode
NPO4 IRING VIF VDD VDD pmos_lvt nfin=8 l=80n $ fixed share, 1:12 from the diode
NPO5 IRING VIF VDD VDD pmos_lvt nfin=8 l=80n $ fixed share, 1:12 from the diode
NPO6 IRING VIF VDD VDD pmos_lvt nfin=8 l=80n $ fixed share, 1:12 from the diode
NPO7 IRING VIF VDD VDD pmos_lvt nfin=8 l=80n $ fixed share, 1:12 from the diode
NPO8 IRING VIF VDD VDD pmos_lvt nfin=8 l=80n $ fixed share, 1:12 from the diode
NPO9 IRING VIF VDD VDD pmos_lvt nfin=8 l=80n $ fixed share, 1:12 from the diode
NPO10 IRING VIF VDD VDD pmos_lvt nfin=8 l=80n $ fixed share, 1:12 from the diode
NPO11 IRING VIF VDD VDD pmos_lvt nfin=8 l=80n $ fixed share, 1:12 from the diode
NPO12 IRING VIF VDD VDD pmos_lvt nfin=8 l=80n $ fixed share, 1:12 from the diode
NPO13 IRING VIF VDD VDD pmos_lvt nfin=8 l=80n $ fixed share, 1:12 from the diode
NPO14 IRING VIF VDD VDD pmos_lvt nfin=8 l=80n $ fixed share, 1:12 from the diode
NPO15 IRING VIF VDD VDD pmos_lvt nfin=8 l=80n $ fixed share, 1:12 from the diode
NPO16 IRING VIF VDD VDD pmos_lvt nfin=8 l=80n $ fixed share, 1:12 from the diode
NPO17 IRING VIF VDD VDD pmos_lvt nfin=8 l=80n $ fixed share, 1:12 from the diode
NPO18 IRING VIF VDD VDD pmos_lvt nfin=8 l=80n $ fixed share, 1:12 from the diode
NPO19 IRING VIF VDD VDD pmos_lvt nfin=8 l=80n $ fixed share, 1:12 from the diode
NPO20 IRING VIF VDD VDD pmos_lvt nfin=8 l=80n $ fixed share, 1:12 from the diode
NPO21 IRING VIF VDD VDD pmos_lvt nfin=8 l=80n $ fixed share, 1:12 from the diode
NPO22 IRING VIF VDD VDD pmos_lvt nfin=8 l=80n $ fixed share, 1:12 from the diode
NPO23 IRING VIF VDD VDD pmos_lvt nfin=8 l=80n $ fixed share, 1:12 from the diode
NPO24 IRING VIF VDD VDD pmos_lvt nfin=8 l=80n $ fixed share, 1:12 from the diode
NPO25 IRING VIF VDD VDD pmos_lvt nfin=8 l=80n $ fixed share, 1:12 from the diode
NPO26 IRING VIF VDD VDD pmos_lvt nfin=8 l=80n $ fixed share, 1:12 from the diode
CW8 VI0 VSS {cwire}
CW9 VIF VSS {cwire}

* RING TUNING SHARE
* VCTRL above the threshold of NNV1 over RV. The slvt threshold falls hot, which gives the ring
* more current there and offsets the slower transistors.
NNV1 W VCTRL XV VSS nmos_slvt nfin=4 l=40n $ slvt conducts from VCTRL 0.15 V
NNV2 W VCTRL XV VSS nmos_slvt nfin=4 l=40n $ slvt conducts from VCTRL 0.15 V
NNV3 W VCTRL XV VSS nmos_slvt nfin=4 l=40n $ slvt conducts from VCTRL 0.15 V
NNV4 W VCTRL XV VSS nmos_slvt nfin=4 l=40n $ slvt conducts from VCTRL 0.15 V
NNV5 W VCTRL XV VSS nmos_slvt nfin=4 l=40n $ slvt conducts from VCTRL 0.15 V
NNV6 W VCTRL XV VSS nmos_slvt nfin=4 l=40n $ slvt conducts from VCTRL 0.15 V
RV XV VSS {750*rscale}
NPW1 W W VDD VDD pmos_lvt nfin=8 l=40n $ tuning diode
NPW2 W W VDD VDD pmos_lvt nfin=8 l=40n $ tuning diode
NPW3 W W VDD VDD pmos_lvt nfin=8 l=40n $ tuning diode
NPW4 W W VDD VDD pmos_lvt nfin=8 l=40n $ tuning diode
NPW5 W W VDD VDD pmos_lvt nfin=8 l=40n $ tuning diode
NPW6 W W VDD VDD pmos_lvt nfin=8 l=40n $ tuning diode
NPW7 IRING W VDD VDD pmos_lvt nfin=8 l=40n $ tuning share, 1:1
NPW8 IRING W VDD VDD pmos_lvt nfin=8 l=40n $ tuning share, 1:1
NPW9 IRING W VDD VDD pmos_lvt nfin=8 l=40n $ tuning share, 1:1
NPW10 IRING W VDD VDD pmos_lvt nfin=8 l=40n $ tuning share, 1:1
NPW11 IRING W VDD VDD pmos_lvt nfin=8 l=40n $ tuning share, 1:1
NPW12 IRING W VDD VDD pmos_lvt nfin=8 l=40n $ tuning share, 1:1
CW10 W VSS {cwire}
CW11 XV VSS {cwire}

* RING REFERENCE
* Twelve times the ring's own 16-fin copies at twelve times their current, so the noise of this
* diode and of the shares above falls by 11 dB against the ring's current.
NNR1 IRING IRING VSS VSS nmos_lvt nfin=16 l=40n $ ring reference diode
NNR2 IRING IRING VSS VSS nmos_lvt nfin=16 l=40n $ ring reference diode
NNR3 IRING IRING VSS VSS nmos_lvt nfin=16 l=40n $ ring reference diode
NNR4 IRING IRING VSS VSS nmos_lvt nfin=16 l=40n $ ring reference diode
NNR5 IRING IRING VSS VSS nmos_lvt nfin=16 l=40n $ ring reference diode
NNR6 IRING IRING VSS VSS nmos_lvt nfin=16 l=40n $ ring reference diode
NNR7 IRING IRING VSS VSS nmos_lvt nfin=16 l=40n $ ring reference diode
NNR8 IRING IRING VSS VSS nmos_lvt nfin=16 l=40n $ ring reference diode
NNR9 IRING IRING VSS VSS nmos_lvt nfin=16 l=40n $ ring reference diode
NNR10 IRING IRING VSS VSS nmos_lvt nfin=16 l=40n $ ring reference diode
NNR11 IRING IRING VSS VSS nmos_lvt nfin=16 l=40n $ ring reference diode
NNR12 IRING IRING VSS VSS nmos_lvt nfin=16 l=40n $ ring reference diode
.ends bias
