.subckt leakdac VX LSIGN LMAG3 LMAG2 LMAG1 LMAG0 MULT CALSEL IBV VDD VSS

* ENABLE
* CALSEL turns the DAC on whatever MULT is, as it does the multiplier's banks, so the DAC
* never adds current in acquisition, where the banks and their leak are off. At code 0 the
* output stages are parked as when disabled, because a mirror chain with no current leaves
* its nodes to leakage and the operating point then fails to converge.
NE1 IDLE MULT VSS VSS nmos_lvt nfin=2 l=20n $ static logic, minimum size
NE2 IDLE CALSEL VSS VSS nmos_lvt nfin=2 l=20n $ static logic, minimum size
NE3 NORP MULT VDD VDD pmos_lvt nfin=2 l=20n $ static logic, minimum size
NE4 IDLE CALSEL NORP VDD pmos_lvt nfin=2 l=20n $ static logic, minimum size
NZ3N ZERO LMAG3 VSS VSS nmos_lvt nfin=2 l=20n $ static logic, minimum size
NZ2N ZERO LMAG2 VSS VSS nmos_lvt nfin=2 l=20n $ static logic, minimum size
NZ1N ZERO LMAG1 VSS VSS nmos_lvt nfin=2 l=20n $ static logic, minimum size
NZ0N ZERO LMAG0 VSS VSS nmos_lvt nfin=2 l=20n $ static logic, minimum size
NZ3P ZP3 LMAG3 VDD VDD pmos_lvt nfin=2 l=20n $ static logic, minimum size
NZ2P ZP2 LMAG2 ZP3 VDD pmos_lvt nfin=2 l=20n $ static logic, minimum size
NZ1P ZP1 LMAG1 ZP2 VDD pmos_lvt nfin=2 l=20n $ static logic, minimum size
NZ0P ZERO LMAG0 ZP1 VDD pmos_lvt nfin=2 l=20n $ static logic, minimum size
NE5 ON IDLE VSS VSS nmos_lvt nfin=2 l=20n $ static logic, minimum size
NE6 ON ZERO VSS VSS nmos_lvt nfin=2 l=20n $ static logic, minimum size
NE7 ONP IDLE VDD VDD pmos_lvt nfin=2 l=20n $ static logic, minimum size
NE8 ON ZERO ONP VDD pmos_lvt nfin=2 l=20n $ static logic, minimum size
NE9 OFF ON VSS VSS nmos_lvt nfin=2 l=20n $ static logic, minimum size
NE10 OFF ON VDD VDD pmos_lvt nfin=2 l=20n $ static logic, minimum size
NS1 LSIGNB LSIGN VSS VSS nmos_lvt nfin=2 l=20n $ static logic, minimum size
NS2 LSIGNB LSIGN VDD VDD pmos_lvt nfin=2 l=20n $ static logic, minimum size

* REFERENCE
* The DAC units mirror a reference of the same four-level stacks, fed about 1.8 uA from IBV.
* The IBV mirror is sixteen instances, and its offset moves ILSB by about 6 % sigma at gm/ID 25.
NB0_0 PG IBV BN1 VSS nmos_lvt nfin=2 l=40n $ IBV mirror, 4 levels of 4, 1.8 uA at tt
NB0_1 PG IBV BN1 VSS nmos_lvt nfin=2 l=40n $ IBV mirror, 4 levels of 4, 1.8 uA at tt
NB0_2 PG IBV BN1 VSS nmos_lvt nfin=2 l=40n $ IBV mirror, 4 levels of 4, 1.8 uA at tt
NB0_3 PG IBV BN1 VSS nmos_lvt nfin=2 l=40n $ IBV mirror, 4 levels of 4, 1.8 uA at tt
NB1_0 BN1 IBV BN2 VSS nmos_lvt nfin=2 l=40n $ IBV mirror, 4 levels of 4, 1.8 uA at tt
NB1_1 BN1 IBV BN2 VSS nmos_lvt nfin=2 l=40n $ IBV mirror, 4 levels of 4, 1.8 uA at tt
NB1_2 BN1 IBV BN2 VSS nmos_lvt nfin=2 l=40n $ IBV mirror, 4 levels of 4, 1.8 uA at tt
NB1_3 BN1 IBV BN2 VSS nmos_lvt nfin=2 l=40n $ IBV mirror, 4 levels of 4, 1.8 uA at tt
NB2_0 BN2 IBV BN3 VSS nmos_lvt nfin=2 l=40n $ IBV mirror, 4 levels of 4, 1.8 uA at tt
NB2_1 BN2 IBV BN3 VSS nmos_lvt nfin=2 l=40n $ IBV mirror, 4 levels of 4, 1.8 uA at tt
NB2_2 BN2 IBV BN3 VSS nmos_lvt nfin=2 l=40n $ IBV mirror, 4 levels of 4, 1.8 uA at tt
NB2_3 BN2 IBV BN3 VSS nmos_lvt nfin=2 l=40n $ IBV mirror, 4 levels of 4, 1.8 uA at tt
NB3_0 BN3 IBV VSS VSS nmos_lvt nfin=2 l=40n $ IBV mirror, 4 levels of 4, 1.8 uA at tt
NB3_1 BN3 IBV VSS VSS nmos_lvt nfin=2 l=40n $ IBV mirror, 4 levels of 4, 1.8 uA at tt
NB3_2 BN3 IBV VSS VSS nmos_lvt nfin=2 l=40n $ IBV mirror, 4 levels of 4, 1.8 uA at tt
NB3_3 BN3 IBV VSS VSS nmos_lvt nfin=2 l=40n $ IBV mirror, 4 levels of 4, 1.8 uA at tt
NR0_0 PR1 PG VDD VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 1.8 uA
NR0_1 PR1 PG VDD VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 1.8 uA
NR0_2 PR1 PG VDD VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 1.8 uA
NR0_3 PR1 PG VDD VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 1.8 uA
NR0_4 PR1 PG VDD VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 1.8 uA
NR0_5 PR1 PG VDD VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 1.8 uA
NR0_6 PR1 PG VDD VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 1.8 uA
NR0_7 PR1 PG VDD VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 1.8 uA
NR0_8 PR1 PG VDD VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 1.8 uA
NR0_9 PR1 PG VDD VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 1.8 uA
NR1_0 PR2 PG PR1 VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 1.8 uA
NR1_1 PR2 PG PR1 VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 1.8 uA
NR1_2 PR2 PG PR1 VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 1.8 uA
NR1_3 PR2 PG PR1 VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 1.8 uA
NR1_4 PR2 PG PR1 VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 1.8 uA
NR1_5 PR2 PG PR1 VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 1.8 uA
NR1_6 PR2 PG PR1 VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 1.8 uA
NR1_7 PR2 PG PR1 VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 1.8 uA
NR1_8 PR2 PG PR1 VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 1.8 uA
NR1_9 PR2 PG PR1 VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 1.8 uA
NR2_0 PR3 PG PR2 VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 1.8 uA
NR2_1 PR3 PG PR2 VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 1.8 uA
NR2_2 PR3 PG PR2 VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 1.8 uA
NR2_3 PR3 PG PR2 VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 1.8 uA
NR2_4 PR3 PG PR2 VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 1.8 uA
NR2_5 PR3 PG PR2 VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 1.8 uA
NR2_6 PR3 PG PR2 VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 1.8 uA
NR2_7 PR3 PG PR2 VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 1.8 uA
NR2_8 PR3 PG PR2 VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 1.8 uA
NR2_9 PR3 PG PR2 VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 1.8 uA
NR3_0 PG PG PR3 VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 1.8 uA
NR3_1 PG PG PR3 VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 1.8 uA
NR3_2 PG PG PR3 VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 1.8 uA
NR3_3 PG PG PR3 VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 1.8 uA
NR3_4 PG PG PR3 VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 1.8 uA
NR3_5 PG PG PR3 VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 1.8 uA
NR3_6 PG PG PR3 VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 1.8 uA
NR3_7 PG PG PR3 VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 1.8 uA
NR3_8 PG PG PR3 VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 1.8 uA
NR3_9 PG PG PR3 VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 1.8 uA

* BINARY DAC
* ILSB is about 0.09 uA at VX (schematic, DC sweep at tt), 6.5 ps at the smallest pump current,
* and 15 steps each way cover a seeded leak of 1.3 uA. The units sit between VDD and the load
* diode, where about 0.35 V is free, and run as long stacks of four instances to keep a binary
* step positive under mismatch.
* The load and output mirrors work in weak inversion, and their offsets scale every code alike.
* weight 8 (LMAG3)
ND30_0 D3_1 PG VDD VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND30_1 D3_1 PG VDD VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND30_2 D3_1 PG VDD VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND30_3 D3_1 PG VDD VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND30_4 D3_1 PG VDD VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND30_5 D3_1 PG VDD VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND30_6 D3_1 PG VDD VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND30_7 D3_1 PG VDD VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND31_0 D3_2 PG D3_1 VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND31_1 D3_2 PG D3_1 VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND31_2 D3_2 PG D3_1 VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND31_3 D3_2 PG D3_1 VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND31_4 D3_2 PG D3_1 VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND31_5 D3_2 PG D3_1 VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND31_6 D3_2 PG D3_1 VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND31_7 D3_2 PG D3_1 VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND32_0 D3_3 PG D3_2 VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND32_1 D3_3 PG D3_2 VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND32_2 D3_3 PG D3_2 VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND32_3 D3_3 PG D3_2 VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND32_4 D3_3 PG D3_2 VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND32_5 D3_3 PG D3_2 VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND32_6 D3_3 PG D3_2 VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND32_7 D3_3 PG D3_2 VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND33_0 DO3 PG D3_3 VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND33_1 DO3 PG D3_3 VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND33_2 DO3 PG D3_3 VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND33_3 DO3 PG D3_3 VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND33_4 DO3 PG D3_3 VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND33_5 DO3 PG D3_3 VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND33_6 DO3 PG D3_3 VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND33_7 DO3 PG D3_3 VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
NSW3 DO3 LMAG3 ND VSS nmos_lvt nfin=8 l=20n $ bit switch, a fin a unit and two at least, so the weight 8 group keeps its headroom at ss and -40 C
* weight 4 (LMAG2)
ND20_0 D2_1 PG VDD VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND20_1 D2_1 PG VDD VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND20_2 D2_1 PG VDD VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND20_3 D2_1 PG VDD VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND21_0 D2_2 PG D2_1 VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND21_1 D2_2 PG D2_1 VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND21_2 D2_2 PG D2_1 VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND21_3 D2_2 PG D2_1 VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND22_0 D2_3 PG D2_2 VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND22_1 D2_3 PG D2_2 VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND22_2 D2_3 PG D2_2 VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND22_3 D2_3 PG D2_2 VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND23_0 DO2 PG D2_3 VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND23_1 DO2 PG D2_3 VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND23_2 DO2 PG D2_3 VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND23_3 DO2 PG D2_3 VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
NSW2 DO2 LMAG2 ND VSS nmos_lvt nfin=4 l=20n $ bit switch, a fin a unit and two at least, so the weight 8 group keeps its headroom at ss and -40 C
* weight 2 (LMAG1)
ND10_0 D1_1 PG VDD VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND10_1 D1_1 PG VDD VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND11_0 D1_2 PG D1_1 VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND11_1 D1_2 PG D1_1 VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND12_0 D1_3 PG D1_2 VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND12_1 D1_3 PG D1_2 VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND13_0 DO1 PG D1_3 VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND13_1 DO1 PG D1_3 VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
NSW1 DO1 LMAG1 ND VSS nmos_lvt nfin=2 l=20n $ bit switch, a fin a unit and two at least, so the weight 8 group keeps its headroom at ss and -40 C
* weight 1 (LMAG0)
ND00_0 D0_1 PG VDD VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND01_0 D0_2 PG D0_1 VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND02_0 D0_3 PG D0_2 VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND03_0 DO0 PG D0_3 VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
NSW0 DO0 LMAG0 ND VSS nmos_lvt nfin=2 l=20n $ bit switch, a fin a unit and two at least, so the weight 8 group keeps its headroom at ss and -40 C

* DAC LOAD
* Each mirror below is a unit of lvt l=80n under an slvt cascode that its group shares, as in the
* multiplier's banks, and the load diode takes twice the sink's units, so 0.2 uA a DAC step gives
* 0.1 uA at VX.
NTDD ND ND NDM VSS nmos_slvt nfin=64 l=40n $ cascode of the group, a fin a unit
NDD0 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD1 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD2 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD3 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD4 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD5 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD6 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD7 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD8 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD9 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD10 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD11 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD12 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD13 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD14 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD15 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD16 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD17 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD18 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD19 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD20 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD21 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD22 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD23 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD24 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD25 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD26 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD27 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD28 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD29 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD30 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD31 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD32 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD33 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD34 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD35 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD36 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD37 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD38 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD39 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD40 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD41 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD42 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD43 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD44 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD45 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD46 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD47 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD48 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD49 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD50 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD51 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD52 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD53 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD54 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD55 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD56 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD57 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD58 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD59 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD60 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD61 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD62 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDD63 NDM ND VSS VSS nmos_lvt nfin=1 l=80n $ diode unit
NDOFF ND OFF VSS VSS nmos_lvt nfin=2 l=20n $ takes the DAC current while disabled or at code 0, 10 mV at 3 uA

* SINK
* The output stages are switched at their gates, so no switch drops headroom at VX. An off stage
* has its inner node pulled to the far rail, because its cascode leaks too much with VGS at zero.
* The source's cascode is then reverse biased by only VDD - VX, so both output cascodes are narrow.
NGK1 ND LSIGN GK VSS nmos_lvt nfin=2 l=20n $ passes the diode's gate while sinking
NGK2 GK LSIGNB VSS VSS nmos_lvt nfin=2 l=20n $ holds the sink off while sourcing
NTKK VX GK KM VSS nmos_slvt nfin=16 l=40n $ cascode of the group, half a fin a unit, so that it leaks less at VX when off
NKK0 KM GK VSS VSS nmos_lvt nfin=1 l=80n $ sink unit
NKK1 KM GK VSS VSS nmos_lvt nfin=1 l=80n $ sink unit
NKK2 KM GK VSS VSS nmos_lvt nfin=1 l=80n $ sink unit
NKK3 KM GK VSS VSS nmos_lvt nfin=1 l=80n $ sink unit
NKK4 KM GK VSS VSS nmos_lvt nfin=1 l=80n $ sink unit
NKK5 KM GK VSS VSS nmos_lvt nfin=1 l=80n $ sink unit
NKK6 KM GK VSS VSS nmos_lvt nfin=1 l=80n $ sink unit
NKK7 KM GK VSS VSS nmos_lvt nfin=1 l=80n $ sink unit
NKK8 KM GK VSS VSS nmos_lvt nfin=1 l=80n $ sink unit
NKK9 KM GK VSS VSS nmos_lvt nfin=1 l=80n $ sink unit
NKK10 KM GK VSS VSS nmos_lvt nfin=1 l=80n $ sink unit
NKK11 KM GK VSS VSS nmos_lvt nfin=1 l=80n $ sink unit
NKK12 KM GK VSS VSS nmos_lvt nfin=1 l=80n $ sink unit
NKK13 KM GK VSS VSS nmos_lvt nfin=1 l=80n $ sink unit
NKK14 KM GK VSS VSS nmos_lvt nfin=1 l=80n $ sink unit
NKK15 KM GK VSS VSS nmos_lvt nfin=1 l=80n $ sink unit
NKK16 KM GK VSS VSS nmos_lvt nfin=1 l=80n $ sink unit
NKK17 KM GK VSS VSS nmos_lvt nfin=1 l=80n $ sink unit
NKK18 KM GK VSS VSS nmos_lvt nfin=1 l=80n $ sink unit
NKK19 KM GK VSS VSS nmos_lvt nfin=1 l=80n $ sink unit
NKK20 KM GK VSS VSS nmos_lvt nfin=1 l=80n $ sink unit
NKK21 KM GK VSS VSS nmos_lvt nfin=1 l=80n $ sink unit
NKK22 KM GK VSS VSS nmos_lvt nfin=1 l=80n $ sink unit
NKK23 KM GK VSS VSS nmos_lvt nfin=1 l=80n $ sink unit
NKK24 KM GK VSS VSS nmos_lvt nfin=1 l=80n $ sink unit
NKK25 KM GK VSS VSS nmos_lvt nfin=1 l=80n $ sink unit
NKK26 KM GK VSS VSS nmos_lvt nfin=1 l=80n $ sink unit
NKK27 KM GK VSS VSS nmos_lvt nfin=1 l=80n $ sink unit
NKK28 KM GK VSS VSS nmos_lvt nfin=1 l=80n $ sink unit
NKK29 KM GK VSS VSS nmos_lvt nfin=1 l=80n $ sink unit
NKK30 KM GK VSS VSS nmos_lvt nfin=1 l=80n $ sink unit
NKK31 KM GK VSS VSS nmos_lvt nfin=1 l=80n $ sink unit
NCK1 KM ON VDD VDD pmos_lvt nfin=2 l=20n $ lifts the off sink's inner node, so its cascode is reverse biased
NCK2 KM LSIGN VDD VDD pmos_lvt nfin=2 l=20n $ lifts the off sink's inner node, so its cascode is reverse biased

* SOURCE
NTKP PDP ND KPM VSS nmos_slvt nfin=32 l=40n $ cascode of the group, a fin a unit
NKP0 KPM ND VSS VSS nmos_lvt nfin=1 l=80n $ copy of the sink unit
NKP1 KPM ND VSS VSS nmos_lvt nfin=1 l=80n $ copy of the sink unit
NKP2 KPM ND VSS VSS nmos_lvt nfin=1 l=80n $ copy of the sink unit
NKP3 KPM ND VSS VSS nmos_lvt nfin=1 l=80n $ copy of the sink unit
NKP4 KPM ND VSS VSS nmos_lvt nfin=1 l=80n $ copy of the sink unit
NKP5 KPM ND VSS VSS nmos_lvt nfin=1 l=80n $ copy of the sink unit
NKP6 KPM ND VSS VSS nmos_lvt nfin=1 l=80n $ copy of the sink unit
NKP7 KPM ND VSS VSS nmos_lvt nfin=1 l=80n $ copy of the sink unit
NKP8 KPM ND VSS VSS nmos_lvt nfin=1 l=80n $ copy of the sink unit
NKP9 KPM ND VSS VSS nmos_lvt nfin=1 l=80n $ copy of the sink unit
NKP10 KPM ND VSS VSS nmos_lvt nfin=1 l=80n $ copy of the sink unit
NKP11 KPM ND VSS VSS nmos_lvt nfin=1 l=80n $ copy of the sink unit
NKP12 KPM ND VSS VSS nmos_lvt nfin=1 l=80n $ copy of the sink unit
NKP13 KPM ND VSS VSS nmos_lvt nfin=1 l=80n $ copy of the sink unit
NKP14 KPM ND VSS VSS nmos_lvt nfin=1 l=80n $ copy of the sink unit
NKP15 KPM ND VSS VSS nmos_lvt nfin=1 l=80n $ copy of the sink unit
NKP16 KPM ND VSS VSS nmos_lvt nfin=1 l=80n $ copy of the sink unit
NKP17 KPM ND VSS VSS nmos_lvt nfin=1 l=80n $ copy of the sink unit
NKP18 KPM ND VSS VSS nmos_lvt nfin=1 l=80n $ copy of the sink unit
NKP19 KPM ND VSS VSS nmos_lvt nfin=1 l=80n $ copy of the sink unit
NKP20 KPM ND VSS VSS nmos_lvt nfin=1 l=80n $ copy of the sink unit
NKP21 KPM ND VSS VSS nmos_lvt nfin=1 l=80n $ copy of the sink unit
NKP22 KPM ND VSS VSS nmos_lvt nfin=1 l=80n $ copy of the sink unit
NKP23 KPM ND VSS VSS nmos_lvt nfin=1 l=80n $ copy of the sink unit
NKP24 KPM ND VSS VSS nmos_lvt nfin=1 l=80n $ copy of the sink unit
NKP25 KPM ND VSS VSS nmos_lvt nfin=1 l=80n $ copy of the sink unit
NKP26 KPM ND VSS VSS nmos_lvt nfin=1 l=80n $ copy of the sink unit
NKP27 KPM ND VSS VSS nmos_lvt nfin=1 l=80n $ copy of the sink unit
NKP28 KPM ND VSS VSS nmos_lvt nfin=1 l=80n $ copy of the sink unit
NKP29 KPM ND VSS VSS nmos_lvt nfin=1 l=80n $ copy of the sink unit
NKP30 KPM ND VSS VSS nmos_lvt nfin=1 l=80n $ copy of the sink unit
NKP31 KPM ND VSS VSS nmos_lvt nfin=1 l=80n $ copy of the sink unit
NTPD PDP PDP PDM VDD pmos_slvt nfin=32 l=40n $ cascode of the group, a fin a unit
NPD0 PDM PDP VDD VDD pmos_lvt nfin=1 l=80n $ diode unit
NPD1 PDM PDP VDD VDD pmos_lvt nfin=1 l=80n $ diode unit
NPD2 PDM PDP VDD VDD pmos_lvt nfin=1 l=80n $ diode unit
NPD3 PDM PDP VDD VDD pmos_lvt nfin=1 l=80n $ diode unit
NPD4 PDM PDP VDD VDD pmos_lvt nfin=1 l=80n $ diode unit
NPD5 PDM PDP VDD VDD pmos_lvt nfin=1 l=80n $ diode unit
NPD6 PDM PDP VDD VDD pmos_lvt nfin=1 l=80n $ diode unit
NPD7 PDM PDP VDD VDD pmos_lvt nfin=1 l=80n $ diode unit
NPD8 PDM PDP VDD VDD pmos_lvt nfin=1 l=80n $ diode unit
NPD9 PDM PDP VDD VDD pmos_lvt nfin=1 l=80n $ diode unit
NPD10 PDM PDP VDD VDD pmos_lvt nfin=1 l=80n $ diode unit
NPD11 PDM PDP VDD VDD pmos_lvt nfin=1 l=80n $ diode unit
NPD12 PDM PDP VDD VDD pmos_lvt nfin=1 l=80n $ diode unit
NPD13 PDM PDP VDD VDD pmos_lvt nfin=1 l=80n $ diode unit
NPD14 PDM PDP VDD VDD pmos_lvt nfin=1 l=80n $ diode unit
NPD15 PDM PDP VDD VDD pmos_lvt nfin=1 l=80n $ diode unit
NPD16 PDM PDP VDD VDD pmos_lvt nfin=1 l=80n $ diode unit
NPD17 PDM PDP VDD VDD pmos_lvt nfin=1 l=80n $ diode unit
NPD18 PDM PDP VDD VDD pmos_lvt nfin=1 l=80n $ diode unit
NPD19 PDM PDP VDD VDD pmos_lvt nfin=1 l=80n $ diode unit
NPD20 PDM PDP VDD VDD pmos_lvt nfin=1 l=80n $ diode unit
NPD21 PDM PDP VDD VDD pmos_lvt nfin=1 l=80n $ diode unit
NPD22 PDM PDP VDD VDD pmos_lvt nfin=1 l=80n $ diode unit
NPD23 PDM PDP VDD VDD pmos_lvt nfin=1 l=80n $ diode unit
NPD24 PDM PDP VDD VDD pmos_lvt nfin=1 l=80n $ diode unit
NPD25 PDM PDP VDD VDD pmos_lvt nfin=1 l=80n $ diode unit
NPD26 PDM PDP VDD VDD pmos_lvt nfin=1 l=80n $ diode unit
NPD27 PDM PDP VDD VDD pmos_lvt nfin=1 l=80n $ diode unit
NPD28 PDM PDP VDD VDD pmos_lvt nfin=1 l=80n $ diode unit
NPD29 PDM PDP VDD VDD pmos_lvt nfin=1 l=80n $ diode unit
NPD30 PDM PDP VDD VDD pmos_lvt nfin=1 l=80n $ diode unit
NPD31 PDM PDP VDD VDD pmos_lvt nfin=1 l=80n $ diode unit
NPOFF PDP ON VDD VDD pmos_lvt nfin=2 l=20n $ parks the source's diode at VDD while disabled or at code 0
NGS1 PDP LSIGN GS VDD pmos_lvt nfin=2 l=20n $ passes the diode's gate while sourcing
NGS2 GS LSIGNB VDD VDD pmos_lvt nfin=2 l=20n $ holds the source off while sinking
NTPS VX GS PSM VDD pmos_slvt nfin=16 l=40n $ cascode of the group, half a fin a unit, so that it leaks less at VX when off
NPS0 PSM GS VDD VDD pmos_lvt nfin=1 l=80n $ source unit
NPS1 PSM GS VDD VDD pmos_lvt nfin=1 l=80n $ source unit
NPS2 PSM GS VDD VDD pmos_lvt nfin=1 l=80n $ source unit
NPS3 PSM GS VDD VDD pmos_lvt nfin=1 l=80n $ source unit
NPS4 PSM GS VDD VDD pmos_lvt nfin=1 l=80n $ source unit
NPS5 PSM GS VDD VDD pmos_lvt nfin=1 l=80n $ source unit
NPS6 PSM GS VDD VDD pmos_lvt nfin=1 l=80n $ source unit
NPS7 PSM GS VDD VDD pmos_lvt nfin=1 l=80n $ source unit
NPS8 PSM GS VDD VDD pmos_lvt nfin=1 l=80n $ source unit
NPS9 PSM GS VDD VDD pmos_lvt nfin=1 l=80n $ source unit
NPS10 PSM GS VDD VDD pmos_lvt nfin=1 l=80n $ source unit
NPS11 PSM GS VDD VDD pmos_lvt nfin=1 l=80n $ source unit
NPS12 PSM GS VDD VDD pmos_lvt nfin=1 l=80n $ source unit
NPS13 PSM GS VDD VDD pmos_lvt nfin=1 l=80n $ source unit
NPS14 PSM GS VDD VDD pmos_lvt nfin=1 l=80n $ source unit
NPS15 PSM GS VDD VDD pmos_lvt nfin=1 l=80n $ source unit
NPS16 PSM GS VDD VDD pmos_lvt nfin=1 l=80n $ source unit
NPS17 PSM GS VDD VDD pmos_lvt nfin=1 l=80n $ source unit
NPS18 PSM GS VDD VDD pmos_lvt nfin=1 l=80n $ source unit
NPS19 PSM GS VDD VDD pmos_lvt nfin=1 l=80n $ source unit
NPS20 PSM GS VDD VDD pmos_lvt nfin=1 l=80n $ source unit
NPS21 PSM GS VDD VDD pmos_lvt nfin=1 l=80n $ source unit
NPS22 PSM GS VDD VDD pmos_lvt nfin=1 l=80n $ source unit
NPS23 PSM GS VDD VDD pmos_lvt nfin=1 l=80n $ source unit
NPS24 PSM GS VDD VDD pmos_lvt nfin=1 l=80n $ source unit
NPS25 PSM GS VDD VDD pmos_lvt nfin=1 l=80n $ source unit
NPS26 PSM GS VDD VDD pmos_lvt nfin=1 l=80n $ source unit
NPS27 PSM GS VDD VDD pmos_lvt nfin=1 l=80n $ source unit
NPS28 PSM GS VDD VDD pmos_lvt nfin=1 l=80n $ source unit
NPS29 PSM GS VDD VDD pmos_lvt nfin=1 l=80n $ source unit
NPS30 PSM GS VDD VDD pmos_lvt nfin=1 l=80n $ source unit
NPS31 PSM GS VDD VDD pmos_lvt nfin=1 l=80n $ source unit
NCS1 PSM OFF VSS VSS nmos_lvt nfin=2 l=20n $ drops the off source's inner node, so its cascode is reverse biased
NCS2 PSM LSIGN VSS VSS nmos_lvt nfin=2 l=20n $ drops the off source's inner node, so its cascode is reverse biased

* WIRE LOADS
CW0 IDLE VSS {cwire}
CW1 NORP VSS {cwire}
CW2 ZERO VSS {cwire}
CW3 ZP3 VSS {cwire}
CW4 ZP2 VSS {cwire}
CW5 ZP1 VSS {cwire}
CW6 ON VSS {cwire}
CW7 ONP VSS {cwire}
CW8 OFF VSS {cwire}
CW9 LSIGNB VSS {cwire}
CW10 BN1 VSS {cwire}
CW11 BN2 VSS {cwire}
CW12 BN3 VSS {cwire}
CW13 PR1 VSS {cwire}
CW14 PR2 VSS {cwire}
CW15 PR3 VSS {cwire}
CW16 PG VSS {cwire}
CW17 D3_1 VSS {cwire}
CW18 D3_2 VSS {cwire}
CW19 D3_3 VSS {cwire}
CW20 DO3 VSS {cwire}
CW21 D2_1 VSS {cwire}
CW22 D2_2 VSS {cwire}
CW23 D2_3 VSS {cwire}
CW24 DO2 VSS {cwire}
CW25 D1_1 VSS {cwire}
CW26 D1_2 VSS {cwire}
CW27 D1_3 VSS {cwire}
CW28 DO1 VSS {cwire}
CW29 D0_1 VSS {cwire}
CW30 D0_2 VSS {cwire}
CW31 D0_3 VSS {cwire}
CW32 DO0 VSS {cwire}
CW33 NDM VSS {cwire}
CW34 ND VSS {cwire}
CW35 KM VSS {cwire}
CW36 GK VSS {cwire}
CW37 KPM VSS {cwire}
CW38 PDM VSS {cwire}
CW39 PDP VSS {cwire}
CW40 PSM VSS {cwire}
CW41 GS VSS {cwire}
.ends leakdac
