.subckt leakdac VX LSIGN LMAG3 LMAG2 LMAG1 LMAG0 MULT CALSEL IBV VDD VSS

* ENABLE
* CALSEL turns the DAC on whatever MULT is, as it does the multiplier's banks, so the DAC
* never adds current in acquisition, where the banks and their leak are off.
NE1 IDLE MULT VSS VSS nmos_lvt nfin=2 l=20n $ static logic, minimum size
NE2 IDLE CALSEL VSS VSS nmos_lvt nfin=2 l=20n $ static logic, minimum size
NE3 NORP MULT VDD VDD pmos_lvt nfin=2 l=20n $ static logic, minimum size
NE4 IDLE CALSEL NORP VDD pmos_lvt nfin=2 l=20n $ static logic, minimum size
NE5 EN IDLE VSS VSS nmos_lvt nfin=2 l=20n $ static logic, minimum size
NE6 EN IDLE VDD VDD pmos_lvt nfin=2 l=20n $ static logic, minimum size
NS1 LSIGNB LSIGN VSS VSS nmos_lvt nfin=2 l=20n $ static logic, minimum size
NS2 LSIGNB LSIGN VDD VDD pmos_lvt nfin=2 l=20n $ static logic, minimum size

* REFERENCE
NB0_0 PG IBV BN1 VSS nmos_lvt nfin=2 l=40n $ IBV mirror, 2 levels of 2 give about 2 uA
NB0_1 PG IBV BN1 VSS nmos_lvt nfin=2 l=40n $ IBV mirror, 2 levels of 2 give about 2 uA
NB1_0 BN1 IBV VSS VSS nmos_lvt nfin=2 l=40n $ IBV mirror, 2 levels of 2 give about 2 uA
NB1_1 BN1 IBV VSS VSS nmos_lvt nfin=2 l=40n $ IBV mirror, 2 levels of 2 give about 2 uA
NR0_0 PR1 PG VDD VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 2 uA
NR0_1 PR1 PG VDD VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 2 uA
NR0_2 PR1 PG VDD VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 2 uA
NR0_3 PR1 PG VDD VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 2 uA
NR0_4 PR1 PG VDD VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 2 uA
NR0_5 PR1 PG VDD VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 2 uA
NR0_6 PR1 PG VDD VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 2 uA
NR0_7 PR1 PG VDD VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 2 uA
NR0_8 PR1 PG VDD VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 2 uA
NR0_9 PR1 PG VDD VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 2 uA
NR1_0 PR2 PG PR1 VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 2 uA
NR1_1 PR2 PG PR1 VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 2 uA
NR1_2 PR2 PG PR1 VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 2 uA
NR1_3 PR2 PG PR1 VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 2 uA
NR1_4 PR2 PG PR1 VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 2 uA
NR1_5 PR2 PG PR1 VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 2 uA
NR1_6 PR2 PG PR1 VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 2 uA
NR1_7 PR2 PG PR1 VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 2 uA
NR1_8 PR2 PG PR1 VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 2 uA
NR1_9 PR2 PG PR1 VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 2 uA
NR2_0 PR3 PG PR2 VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 2 uA
NR2_1 PR3 PG PR2 VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 2 uA
NR2_2 PR3 PG PR2 VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 2 uA
NR2_3 PR3 PG PR2 VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 2 uA
NR2_4 PR3 PG PR2 VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 2 uA
NR2_5 PR3 PG PR2 VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 2 uA
NR2_6 PR3 PG PR2 VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 2 uA
NR2_7 PR3 PG PR2 VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 2 uA
NR2_8 PR3 PG PR2 VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 2 uA
NR2_9 PR3 PG PR2 VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 2 uA
NR3_0 PG PG PR3 VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 2 uA
NR3_1 PG PG PR3 VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 2 uA
NR3_2 PG PG PR3 VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 2 uA
NR3_3 PG PG PR3 VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 2 uA
NR3_4 PG PG PR3 VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 2 uA
NR3_5 PG PG PR3 VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 2 uA
NR3_6 PG PG PR3 VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 2 uA
NR3_7 PG PG PR3 VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 2 uA
NR3_8 PG PG PR3 VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 2 uA
NR3_9 PG PG PR3 VDD pmos_lvt nfin=1 l=250n $ reference unit, 10 share 2 uA

* BINARY DAC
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
NSW3 DO3 LMAG3 ND VSS nmos_lvt nfin=8 l=20n $ bit switch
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
NSW2 DO2 LMAG2 ND VSS nmos_lvt nfin=4 l=20n $ bit switch
* weight 2 (LMAG1)
ND10_0 D1_1 PG VDD VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND10_1 D1_1 PG VDD VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND11_0 D1_2 PG D1_1 VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND11_1 D1_2 PG D1_1 VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND12_0 D1_3 PG D1_2 VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND12_1 D1_3 PG D1_2 VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND13_0 DO1 PG D1_3 VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND13_1 DO1 PG D1_3 VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
NSW1 DO1 LMAG1 ND VSS nmos_lvt nfin=2 l=20n $ bit switch
* weight 1 (LMAG0)
ND00_0 D0_1 PG VDD VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND01_0 D0_2 PG D0_1 VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND02_0 D0_3 PG D0_2 VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
ND03_0 DO0 PG D0_3 VDD pmos_lvt nfin=1 l=250n $ DAC unit, 0.2 uA
NSW0 DO0 LMAG0 ND VSS nmos_lvt nfin=2 l=20n $ bit switch

* DAC LOAD
NTDD ND ND NDM VSS nmos_slvt nfin=64 l=40n $ cascode of the group, 2 fins a unit
NDD0 NDM ND VSS VSS nmos_lvt nfin=2 l=80n $ diode unit
NDD1 NDM ND VSS VSS nmos_lvt nfin=2 l=80n $ diode unit
NDD2 NDM ND VSS VSS nmos_lvt nfin=2 l=80n $ diode unit
NDD3 NDM ND VSS VSS nmos_lvt nfin=2 l=80n $ diode unit
NDD4 NDM ND VSS VSS nmos_lvt nfin=2 l=80n $ diode unit
NDD5 NDM ND VSS VSS nmos_lvt nfin=2 l=80n $ diode unit
NDD6 NDM ND VSS VSS nmos_lvt nfin=2 l=80n $ diode unit
NDD7 NDM ND VSS VSS nmos_lvt nfin=2 l=80n $ diode unit
NDD8 NDM ND VSS VSS nmos_lvt nfin=2 l=80n $ diode unit
NDD9 NDM ND VSS VSS nmos_lvt nfin=2 l=80n $ diode unit
NDD10 NDM ND VSS VSS nmos_lvt nfin=2 l=80n $ diode unit
NDD11 NDM ND VSS VSS nmos_lvt nfin=2 l=80n $ diode unit
NDD12 NDM ND VSS VSS nmos_lvt nfin=2 l=80n $ diode unit
NDD13 NDM ND VSS VSS nmos_lvt nfin=2 l=80n $ diode unit
NDD14 NDM ND VSS VSS nmos_lvt nfin=2 l=80n $ diode unit
NDD15 NDM ND VSS VSS nmos_lvt nfin=2 l=80n $ diode unit
NDD16 NDM ND VSS VSS nmos_lvt nfin=2 l=80n $ diode unit
NDD17 NDM ND VSS VSS nmos_lvt nfin=2 l=80n $ diode unit
NDD18 NDM ND VSS VSS nmos_lvt nfin=2 l=80n $ diode unit
NDD19 NDM ND VSS VSS nmos_lvt nfin=2 l=80n $ diode unit
NDD20 NDM ND VSS VSS nmos_lvt nfin=2 l=80n $ diode unit
NDD21 NDM ND VSS VSS nmos_lvt nfin=2 l=80n $ diode unit
NDD22 NDM ND VSS VSS nmos_lvt nfin=2 l=80n $ diode unit
NDD23 NDM ND VSS VSS nmos_lvt nfin=2 l=80n $ diode unit
NDD24 NDM ND VSS VSS nmos_lvt nfin=2 l=80n $ diode unit
NDD25 NDM ND VSS VSS nmos_lvt nfin=2 l=80n $ diode unit
NDD26 NDM ND VSS VSS nmos_lvt nfin=2 l=80n $ diode unit
NDD27 NDM ND VSS VSS nmos_lvt nfin=2 l=80n $ diode unit
NDD28 NDM ND VSS VSS nmos_lvt nfin=2 l=80n $ diode unit
NDD29 NDM ND VSS VSS nmos_lvt nfin=2 l=80n $ diode unit
NDD30 NDM ND VSS VSS nmos_lvt nfin=2 l=80n $ diode unit
NDD31 NDM ND VSS VSS nmos_lvt nfin=2 l=80n $ diode unit
NDOFF ND IDLE VSS VSS nmos_lvt nfin=2 l=20n $ takes the DAC current while disabled, 10 mV at 3 uA

* SINK
NGK1 ND LSIGN GK VSS nmos_lvt nfin=2 l=20n $ passes the diode's gate while sinking
NGK2 GK LSIGNB VSS VSS nmos_lvt nfin=2 l=20n $ holds the sink off while sourcing
NTKK VX GK KM VSS nmos_slvt nfin=32 l=40n $ cascode of the group, 2 fins a unit
NKK0 KM GK VSS VSS nmos_lvt nfin=2 l=80n $ sink unit
NKK1 KM GK VSS VSS nmos_lvt nfin=2 l=80n $ sink unit
NKK2 KM GK VSS VSS nmos_lvt nfin=2 l=80n $ sink unit
NKK3 KM GK VSS VSS nmos_lvt nfin=2 l=80n $ sink unit
NKK4 KM GK VSS VSS nmos_lvt nfin=2 l=80n $ sink unit
NKK5 KM GK VSS VSS nmos_lvt nfin=2 l=80n $ sink unit
NKK6 KM GK VSS VSS nmos_lvt nfin=2 l=80n $ sink unit
NKK7 KM GK VSS VSS nmos_lvt nfin=2 l=80n $ sink unit
NKK8 KM GK VSS VSS nmos_lvt nfin=2 l=80n $ sink unit
NKK9 KM GK VSS VSS nmos_lvt nfin=2 l=80n $ sink unit
NKK10 KM GK VSS VSS nmos_lvt nfin=2 l=80n $ sink unit
NKK11 KM GK VSS VSS nmos_lvt nfin=2 l=80n $ sink unit
NKK12 KM GK VSS VSS nmos_lvt nfin=2 l=80n $ sink unit
NKK13 KM GK VSS VSS nmos_lvt nfin=2 l=80n $ sink unit
NKK14 KM GK VSS VSS nmos_lvt nfin=2 l=80n $ sink unit
NKK15 KM GK VSS VSS nmos_lvt nfin=2 l=80n $ sink unit
NCK1 KM EN VDD VDD pmos_lvt nfin=2 l=20n $ lifts the off sink's inner node, so its cascode is reverse biased
NCK2 KM LSIGN VDD VDD pmos_lvt nfin=2 l=20n $ lifts the off sink's inner node, so its cascode is reverse biased

* SOURCE
NTKP PDP ND KPM VSS nmos_slvt nfin=32 l=40n $ cascode of the group, 2 fins a unit
NKP0 KPM ND VSS VSS nmos_lvt nfin=2 l=80n $ copy of the sink unit
NKP1 KPM ND VSS VSS nmos_lvt nfin=2 l=80n $ copy of the sink unit
NKP2 KPM ND VSS VSS nmos_lvt nfin=2 l=80n $ copy of the sink unit
NKP3 KPM ND VSS VSS nmos_lvt nfin=2 l=80n $ copy of the sink unit
NKP4 KPM ND VSS VSS nmos_lvt nfin=2 l=80n $ copy of the sink unit
NKP5 KPM ND VSS VSS nmos_lvt nfin=2 l=80n $ copy of the sink unit
NKP6 KPM ND VSS VSS nmos_lvt nfin=2 l=80n $ copy of the sink unit
NKP7 KPM ND VSS VSS nmos_lvt nfin=2 l=80n $ copy of the sink unit
NKP8 KPM ND VSS VSS nmos_lvt nfin=2 l=80n $ copy of the sink unit
NKP9 KPM ND VSS VSS nmos_lvt nfin=2 l=80n $ copy of the sink unit
NKP10 KPM ND VSS VSS nmos_lvt nfin=2 l=80n $ copy of the sink unit
NKP11 KPM ND VSS VSS nmos_lvt nfin=2 l=80n $ copy of the sink unit
NKP12 KPM ND VSS VSS nmos_lvt nfin=2 l=80n $ copy of the sink unit
NKP13 KPM ND VSS VSS nmos_lvt nfin=2 l=80n $ copy of the sink unit
NKP14 KPM ND VSS VSS nmos_lvt nfin=2 l=80n $ copy of the sink unit
NKP15 KPM ND VSS VSS nmos_lvt nfin=2 l=80n $ copy of the sink unit
NTPD PDP PDP PDM VDD pmos_slvt nfin=32 l=40n $ cascode of the group, 2 fins a unit
NPD0 PDM PDP VDD VDD pmos_lvt nfin=2 l=80n $ diode unit
NPD1 PDM PDP VDD VDD pmos_lvt nfin=2 l=80n $ diode unit
NPD2 PDM PDP VDD VDD pmos_lvt nfin=2 l=80n $ diode unit
NPD3 PDM PDP VDD VDD pmos_lvt nfin=2 l=80n $ diode unit
NPD4 PDM PDP VDD VDD pmos_lvt nfin=2 l=80n $ diode unit
NPD5 PDM PDP VDD VDD pmos_lvt nfin=2 l=80n $ diode unit
NPD6 PDM PDP VDD VDD pmos_lvt nfin=2 l=80n $ diode unit
NPD7 PDM PDP VDD VDD pmos_lvt nfin=2 l=80n $ diode unit
NPD8 PDM PDP VDD VDD pmos_lvt nfin=2 l=80n $ diode unit
NPD9 PDM PDP VDD VDD pmos_lvt nfin=2 l=80n $ diode unit
NPD10 PDM PDP VDD VDD pmos_lvt nfin=2 l=80n $ diode unit
NPD11 PDM PDP VDD VDD pmos_lvt nfin=2 l=80n $ diode unit
NPD12 PDM PDP VDD VDD pmos_lvt nfin=2 l=80n $ diode unit
NPD13 PDM PDP VDD VDD pmos_lvt nfin=2 l=80n $ diode unit
NPD14 PDM PDP VDD VDD pmos_lvt nfin=2 l=80n $ diode unit
NPD15 PDM PDP VDD VDD pmos_lvt nfin=2 l=80n $ diode unit
NPOFF PDP EN VDD VDD pmos_lvt nfin=2 l=20n $ parks the source's diode at VDD while disabled
* The cascoded nodes between off devices have no DC path while disabled, and the loop's
* operating point went to NaN at tt with them, so each is parked by a one-fin keeper.
NPDOFF PDM EN VDD VDD pmos_lvt nfin=1 l=20n $ keeper, parks the source diode's inner node
NKPOFF KPM IDLE VSS VSS nmos_lvt nfin=1 l=20n $ keeper, parks the copy's inner node
NDMOFF NDM IDLE VSS VSS nmos_lvt nfin=1 l=20n $ keeper, parks the load diode's inner node
NGS1 PDP LSIGN GS VDD pmos_lvt nfin=2 l=20n $ passes the diode's gate while sourcing
NGS2 GS LSIGNB VDD VDD pmos_lvt nfin=2 l=20n $ holds the source off while sinking
NTPS VX GS PSM VDD pmos_slvt nfin=32 l=40n $ cascode of the group, 2 fins a unit
NPSOFF PSM EN VDD VDD pmos_lvt nfin=1 l=20n $ keeper, parks the source's inner node
NPS0 PSM GS VDD VDD pmos_lvt nfin=2 l=80n $ source unit
NPS1 PSM GS VDD VDD pmos_lvt nfin=2 l=80n $ source unit
NPS2 PSM GS VDD VDD pmos_lvt nfin=2 l=80n $ source unit
NPS3 PSM GS VDD VDD pmos_lvt nfin=2 l=80n $ source unit
NPS4 PSM GS VDD VDD pmos_lvt nfin=2 l=80n $ source unit
NPS5 PSM GS VDD VDD pmos_lvt nfin=2 l=80n $ source unit
NPS6 PSM GS VDD VDD pmos_lvt nfin=2 l=80n $ source unit
NPS7 PSM GS VDD VDD pmos_lvt nfin=2 l=80n $ source unit
NPS8 PSM GS VDD VDD pmos_lvt nfin=2 l=80n $ source unit
NPS9 PSM GS VDD VDD pmos_lvt nfin=2 l=80n $ source unit
NPS10 PSM GS VDD VDD pmos_lvt nfin=2 l=80n $ source unit
NPS11 PSM GS VDD VDD pmos_lvt nfin=2 l=80n $ source unit
NPS12 PSM GS VDD VDD pmos_lvt nfin=2 l=80n $ source unit
NPS13 PSM GS VDD VDD pmos_lvt nfin=2 l=80n $ source unit
NPS14 PSM GS VDD VDD pmos_lvt nfin=2 l=80n $ source unit
NPS15 PSM GS VDD VDD pmos_lvt nfin=2 l=80n $ source unit
NCS1 PSM IDLE VSS VSS nmos_lvt nfin=2 l=20n $ drops the off source's inner node, so its cascode is reverse biased
NCS2 PSM LSIGN VSS VSS nmos_lvt nfin=2 l=20n $ drops the off source's inner node, so its cascode is reverse biased

* WIRE LOADS
CW0 IDLE VSS {cwire}
CW1 NORP VSS {cwire}
CW2 EN VSS {cwire}
CW3 LSIGNB VSS {cwire}
CW4 BN1 VSS {cwire}
CW5 PR1 VSS {cwire}
CW6 PR2 VSS {cwire}
CW7 PR3 VSS {cwire}
CW8 PG VSS {cwire}
CW9 D3_1 VSS {cwire}
CW10 D3_2 VSS {cwire}
CW11 D3_3 VSS {cwire}
CW12 DO3 VSS {cwire}
CW13 D2_1 VSS {cwire}
CW14 D2_2 VSS {cwire}
CW15 D2_3 VSS {cwire}
CW16 DO2 VSS {cwire}
CW17 D1_1 VSS {cwire}
CW18 D1_2 VSS {cwire}
CW19 D1_3 VSS {cwire}
CW20 DO1 VSS {cwire}
CW21 D0_1 VSS {cwire}
CW22 D0_2 VSS {cwire}
CW23 D0_3 VSS {cwire}
CW24 DO0 VSS {cwire}
CW25 NDM VSS {cwire}
CW26 ND VSS {cwire}
CW27 KM VSS {cwire}
CW28 GK VSS {cwire}
CW29 KPM VSS {cwire}
CW30 PDM VSS {cwire}
CW31 PDP VSS {cwire}
CW32 PSM VSS {cwire}
CW33 GS VSS {cwire}
.ends leakdac
