.subckt bias VCTRL RSTN IREF IBV IRING VMID VDD VSS

* VMID DIVIDER
RDA VDD VMID {10k*rscale}
RDB VMID VSS {10k*rscale}
CW0 VMID VSS {cwire}

* THRESHOLD-STEP REFERENCE
* The slvt follower copies the gate voltage of the sram diode at the same current density, so
* VREF sits one threshold step (0.21 V) above ground and IREF = VREF/RREP. The step holds within
* 2 % over the corners, the supply and -40 to 125 C, where a divider would follow VDD.
* VREF takes the mean offset of both groups, so each is 32 one-fin instances (1.7 mV of VREF one
* sigma). Their density is as before, at four times the current.
NPP1 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP2 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP3 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP4 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP5 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP6 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP7 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP8 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP9 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP10 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP11 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP12 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP13 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP14 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP15 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP16 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP17 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP18 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP19 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP20 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP21 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP22 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP23 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP24 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP25 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP26 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP27 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP28 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP29 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP30 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP31 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP32 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP33 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP34 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP35 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP36 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP37 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP38 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP39 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP40 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP41 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP42 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP43 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP44 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP45 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP46 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP47 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP48 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP49 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP50 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP51 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP52 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP53 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP54 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP55 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP56 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP57 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP58 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP59 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP60 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP61 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP62 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP63 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP64 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP65 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP66 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP67 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP68 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP69 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP70 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP71 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPP72 Y Y VDD VDD pmos_slvt nfin=1 l=400n $ reference diode, 72 instances against mismatch
NPA1 A Y VDD VDD pmos_slvt nfin=2 l=400n $ sram diode current, 1:1
NPA2 A Y VDD VDD pmos_slvt nfin=2 l=400n $ sram diode current, 1:1
NPA3 A Y VDD VDD pmos_slvt nfin=2 l=400n $ sram diode current, 1:1
NPA4 A Y VDD VDD pmos_slvt nfin=2 l=400n $ sram diode current, 1:1
NPA5 A Y VDD VDD pmos_slvt nfin=2 l=400n $ sram diode current, 1:1
NPA6 A Y VDD VDD pmos_slvt nfin=2 l=400n $ sram diode current, 1:1
NPA7 A Y VDD VDD pmos_slvt nfin=2 l=400n $ sram diode current, 1:1
NPA8 A Y VDD VDD pmos_slvt nfin=2 l=400n $ sram diode current, 1:1
NPA9 A Y VDD VDD pmos_slvt nfin=2 l=400n $ sram diode current, 1:1
NPA10 A Y VDD VDD pmos_slvt nfin=2 l=400n $ sram diode current, 1:1
NPA11 A Y VDD VDD pmos_slvt nfin=2 l=400n $ sram diode current, 1:1
NPA12 A Y VDD VDD pmos_slvt nfin=2 l=400n $ sram diode current, 1:1
NPA13 A Y VDD VDD pmos_slvt nfin=2 l=400n $ sram diode current, 1:1
NPA14 A Y VDD VDD pmos_slvt nfin=2 l=400n $ sram diode current, 1:1
NPA15 A Y VDD VDD pmos_slvt nfin=2 l=400n $ sram diode current, 1:1
NPA16 A Y VDD VDD pmos_slvt nfin=2 l=400n $ sram diode current, 1:1
NPA17 A Y VDD VDD pmos_slvt nfin=2 l=400n $ sram diode current, 1:1
NPA18 A Y VDD VDD pmos_slvt nfin=2 l=400n $ sram diode current, 1:1
NPA19 A Y VDD VDD pmos_slvt nfin=2 l=400n $ sram diode current, 1:1
NPA20 A Y VDD VDD pmos_slvt nfin=2 l=400n $ sram diode current, 1:1
NPA21 A Y VDD VDD pmos_slvt nfin=2 l=400n $ sram diode current, 1:1
NPA22 A Y VDD VDD pmos_slvt nfin=2 l=400n $ sram diode current, 1:1
NPA23 A Y VDD VDD pmos_slvt nfin=2 l=400n $ sram diode current, 1:1
NPA24 A Y VDD VDD pmos_slvt nfin=2 l=400n $ sram diode current, 1:1
NPA25 A Y VDD VDD pmos_slvt nfin=2 l=400n $ sram diode current, 1:1
NPA26 A Y VDD VDD pmos_slvt nfin=2 l=400n $ sram diode current, 1:1
NPA27 A Y VDD VDD pmos_slvt nfin=2 l=400n $ sram diode current, 1:1
NPA28 A Y VDD VDD pmos_slvt nfin=2 l=400n $ sram diode current, 1:1
NPA29 A Y VDD VDD pmos_slvt nfin=2 l=400n $ sram diode current, 1:1
NPA30 A Y VDD VDD pmos_slvt nfin=2 l=400n $ sram diode current, 1:1
NPA31 A Y VDD VDD pmos_slvt nfin=2 l=400n $ sram diode current, 1:1
NPA32 A Y VDD VDD pmos_slvt nfin=2 l=400n $ sram diode current, 1:1
NPA33 A Y VDD VDD pmos_slvt nfin=2 l=400n $ sram diode current, 1:1
NPA34 A Y VDD VDD pmos_slvt nfin=2 l=400n $ sram diode current, 1:1
NPA35 A Y VDD VDD pmos_slvt nfin=2 l=400n $ sram diode current, 1:1
NPA36 A Y VDD VDD pmos_slvt nfin=2 l=400n $ sram diode current, 1:1
NNRA1 A A VSS VSS nmos_sram nfin=1 l=40n $ sram diode, 1.1 uA a fin as before
NNRA2 A A VSS VSS nmos_sram nfin=1 l=40n $ sram diode, 1.1 uA a fin as before
NNRA3 A A VSS VSS nmos_sram nfin=1 l=40n $ sram diode, 1.1 uA a fin as before
NNRA4 A A VSS VSS nmos_sram nfin=1 l=40n $ sram diode, 1.1 uA a fin as before
NNRA5 A A VSS VSS nmos_sram nfin=1 l=40n $ sram diode, 1.1 uA a fin as before
NNRA6 A A VSS VSS nmos_sram nfin=1 l=40n $ sram diode, 1.1 uA a fin as before
NNRA7 A A VSS VSS nmos_sram nfin=1 l=40n $ sram diode, 1.1 uA a fin as before
NNRA8 A A VSS VSS nmos_sram nfin=1 l=40n $ sram diode, 1.1 uA a fin as before
NNRA9 A A VSS VSS nmos_sram nfin=1 l=40n $ sram diode, 1.1 uA a fin as before
NNRA10 A A VSS VSS nmos_sram nfin=1 l=40n $ sram diode, 1.1 uA a fin as before
NNRA11 A A VSS VSS nmos_sram nfin=1 l=40n $ sram diode, 1.1 uA a fin as before
NNRA12 A A VSS VSS nmos_sram nfin=1 l=40n $ sram diode, 1.1 uA a fin as before
NNRA13 A A VSS VSS nmos_sram nfin=1 l=40n $ sram diode, 1.1 uA a fin as before
NNRA14 A A VSS VSS nmos_sram nfin=1 l=40n $ sram diode, 1.1 uA a fin as before
NNRA15 A A VSS VSS nmos_sram nfin=1 l=40n $ sram diode, 1.1 uA a fin as before
NNRA16 A A VSS VSS nmos_sram nfin=1 l=40n $ sram diode, 1.1 uA a fin as before
NNRA17 A A VSS VSS nmos_sram nfin=1 l=40n $ sram diode, 1.1 uA a fin as before
NNRA18 A A VSS VSS nmos_sram nfin=1 l=40n $ sram diode, 1.1 uA a fin as before
NNRA19 A A VSS VSS nmos_sram nfin=1 l=40n $ sram diode, 1.1 uA a fin as before
NNRA20 A A VSS VSS nmos_sram nfin=1 l=40n $ sram diode, 1.1 uA a fin as before
NNRA21 A A VSS VSS nmos_sram nfin=1 l=40n $ sram diode, 1.1 uA a fin as before
NNRA22 A A VSS VSS nmos_sram nfin=1 l=40n $ sram diode, 1.1 uA a fin as before
NNRA23 A A VSS VSS nmos_sram nfin=1 l=40n $ sram diode, 1.1 uA a fin as before
NNRA24 A A VSS VSS nmos_sram nfin=1 l=40n $ sram diode, 1.1 uA a fin as before
NNRA25 A A VSS VSS nmos_sram nfin=1 l=40n $ sram diode, 1.1 uA a fin as before
NNRA26 A A VSS VSS nmos_sram nfin=1 l=40n $ sram diode, 1.1 uA a fin as before
NNRA27 A A VSS VSS nmos_sram nfin=1 l=40n $ sram diode, 1.1 uA a fin as before
NNRA28 A A VSS VSS nmos_sram nfin=1 l=40n $ sram diode, 1.1 uA a fin as before
NNRA29 A A VSS VSS nmos_sram nfin=1 l=40n $ sram diode, 1.1 uA a fin as before
NNRA30 A A VSS VSS nmos_sram nfin=1 l=40n $ sram diode, 1.1 uA a fin as before
NNRA31 A A VSS VSS nmos_sram nfin=1 l=40n $ sram diode, 1.1 uA a fin as before
NNRA32 A A VSS VSS nmos_sram nfin=1 l=40n $ sram diode, 1.1 uA a fin as before
NNRF1 Y A VREF VSS nmos_slvt nfin=1 l=40n $ slvt follower, density of the sram diode
NNRF2 Y A VREF VSS nmos_slvt nfin=1 l=40n $ slvt follower, density of the sram diode
NNRF3 Y A VREF VSS nmos_slvt nfin=1 l=40n $ slvt follower, density of the sram diode
NNRF4 Y A VREF VSS nmos_slvt nfin=1 l=40n $ slvt follower, density of the sram diode
NNRF5 Y A VREF VSS nmos_slvt nfin=1 l=40n $ slvt follower, density of the sram diode
NNRF6 Y A VREF VSS nmos_slvt nfin=1 l=40n $ slvt follower, density of the sram diode
NNRF7 Y A VREF VSS nmos_slvt nfin=1 l=40n $ slvt follower, density of the sram diode
NNRF8 Y A VREF VSS nmos_slvt nfin=1 l=40n $ slvt follower, density of the sram diode
NNRF9 Y A VREF VSS nmos_slvt nfin=1 l=40n $ slvt follower, density of the sram diode
NNRF10 Y A VREF VSS nmos_slvt nfin=1 l=40n $ slvt follower, density of the sram diode
NNRF11 Y A VREF VSS nmos_slvt nfin=1 l=40n $ slvt follower, density of the sram diode
NNRF12 Y A VREF VSS nmos_slvt nfin=1 l=40n $ slvt follower, density of the sram diode
NNRF13 Y A VREF VSS nmos_slvt nfin=1 l=40n $ slvt follower, density of the sram diode
NNRF14 Y A VREF VSS nmos_slvt nfin=1 l=40n $ slvt follower, density of the sram diode
NNRF15 Y A VREF VSS nmos_slvt nfin=1 l=40n $ slvt follower, density of the sram diode
NNRF16 Y A VREF VSS nmos_slvt nfin=1 l=40n $ slvt follower, density of the sram diode
NNRF17 Y A VREF VSS nmos_slvt nfin=1 l=40n $ slvt follower, density of the sram diode
NNRF18 Y A VREF VSS nmos_slvt nfin=1 l=40n $ slvt follower, density of the sram diode
NNRF19 Y A VREF VSS nmos_slvt nfin=1 l=40n $ slvt follower, density of the sram diode
NNRF20 Y A VREF VSS nmos_slvt nfin=1 l=40n $ slvt follower, density of the sram diode
NNRF21 Y A VREF VSS nmos_slvt nfin=1 l=40n $ slvt follower, density of the sram diode
NNRF22 Y A VREF VSS nmos_slvt nfin=1 l=40n $ slvt follower, density of the sram diode
NNRF23 Y A VREF VSS nmos_slvt nfin=1 l=40n $ slvt follower, density of the sram diode
NNRF24 Y A VREF VSS nmos_slvt nfin=1 l=40n $ slvt follower, density of the sram diode
NNRF25 Y A VREF VSS nmos_slvt nfin=1 l=40n $ slvt follower, density of the sram diode
NNRF26 Y A VREF VSS nmos_slvt nfin=1 l=40n $ slvt follower, density of the sram diode
NNRF27 Y A VREF VSS nmos_slvt nfin=1 l=40n $ slvt follower, density of the sram diode
NNRF28 Y A VREF VSS nmos_slvt nfin=1 l=40n $ slvt follower, density of the sram diode
NNRF29 Y A VREF VSS nmos_slvt nfin=1 l=40n $ slvt follower, density of the sram diode
NNRF30 Y A VREF VSS nmos_slvt nfin=1 l=40n $ slvt follower, density of the sram diode
NNRF31 Y A VREF VSS nmos_slvt nfin=1 l=40n $ slvt follower, density of the sram diode
NNRF32 Y A VREF VSS nmos_slvt nfin=1 l=40n $ slvt follower, density of the sram diode
RREP VREF VSS {5.8k*rscale}
CW1 Y VSS {cwire}
CW2 A VSS {cwire}
CW3 VREF VSS {cwire}

* START-UP
* The reference also rests with no current. A weak pull-up raises K while A is low, and NNST
* then draws the reference diode on. Once A is up, NNK holds K low and NNST off. RSU keeps a
* trickle into the sram diode, so that no operating point with the reference off exists
* (without it the DC solution failed in one deck of 180 across corners and supplies).
NPK K VSS VDD VDD pmos_sram nfin=1 l=80n $ weak pull-up
NNK K A VSS VSS nmos_lvt nfin=2 l=40n $ holds K low once A is up
NNST Y K VSS VSS nmos_sram nfin=1 l=40n $ start-up pull-down
CW4 K VSS {cwire}
RSU VDD A {4meg*rscale} $ 60 nA, 0.1 mV on VREF

* PUMP AND VCM REFERENCES
* Every mirror of IREF is a whole number of 9 uA units of eight fins at l=560n (gm/ID 10). The
* reference diode is 64 one-fin instances at 72 uA and its PMOS feed 72 instances, so that their
* offsets move Ip by about 1.3 % and 2 % one sigma.
NPR1 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR2 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR3 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR4 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR5 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR6 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR7 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR8 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR9 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR10 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR11 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR12 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR13 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR14 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR15 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR16 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR17 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR18 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR19 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR20 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR21 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR22 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR23 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR24 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR25 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR26 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR27 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR28 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR29 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR30 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR31 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR32 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR33 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR34 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR35 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR36 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR37 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR38 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR39 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR40 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR41 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR42 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR43 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR44 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR45 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR46 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR47 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR48 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR49 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR50 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR51 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR52 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR53 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR54 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR55 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR56 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR57 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR58 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR59 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR60 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR61 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR62 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR63 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR64 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR65 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR66 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR67 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR68 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR69 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR70 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR71 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NPR72 IREF Y VDD VDD pmos_slvt nfin=2 l=400n $ twice the reference diode, 72 uA
NNREF1 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF2 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF3 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF4 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF5 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF6 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF7 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF8 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF9 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF10 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF11 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF12 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF13 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF14 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF15 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF16 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF17 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF18 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF19 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF20 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF21 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF22 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF23 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF24 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF25 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF26 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF27 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF28 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF29 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF30 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF31 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF32 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF33 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF34 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF35 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF36 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF37 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF38 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF39 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF40 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF41 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF42 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF43 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF44 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF45 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF46 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF47 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF48 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF49 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF50 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF51 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF52 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF53 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF54 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF55 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF56 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF57 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF58 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF59 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF60 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF61 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF62 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF63 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF64 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF65 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF66 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF67 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF68 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF69 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF70 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF71 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF72 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF73 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF74 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF75 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF76 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF77 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF78 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF79 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF80 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF81 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF82 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF83 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF84 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF85 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF86 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF87 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF88 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF89 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF90 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF91 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF92 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF93 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF94 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF95 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF96 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF97 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF98 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF99 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF100 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF101 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF102 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF103 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF104 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF105 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF106 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF107 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF108 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF109 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF110 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF111 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF112 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF113 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF114 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF115 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF116 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF117 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF118 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF119 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF120 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF121 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF122 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF123 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF124 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF125 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF126 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF127 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NNREF128 IREF IREF VSS VSS nmos_slvt nfin=1 l=560n $ shared pump reference diode, eight units
NPV1 IBV Y VDD VDD pmos_slvt nfin=1 l=400n $ 2 uA at the reference density
NPV2 IBV Y VDD VDD pmos_slvt nfin=1 l=400n $ 2 uA at the reference density
NPV3 IBV Y VDD VDD pmos_slvt nfin=1 l=400n $ 2 uA at the reference density
NPV4 IBV Y VDD VDD pmos_slvt nfin=1 l=400n $ 2 uA at the reference density
NNBV IBV IBV VSS VSS nmos_lvt nfin=2 l=40n $ shared vcm reference diode

* RING FIXED SHARE
* The mirror gates sit behind a 4 kHz RC, so the reference chain adds no noise near the loop
* bandwidth. CF goes to VSS because the benches ramp VDD under uic, and a cap to VDD would lift
* VIF with it and turn the share off for a hundred microseconds. Every transient bench must start
* VIF at its operating point (.ic from an .op).
NNO1 VI0 IREF VSS VSS nmos_slvt nfin=32 l=560n $ two pump units, 18 uA
NNO2 VI0 IREF VSS VSS nmos_slvt nfin=32 l=560n $ two pump units, 18 uA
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
