.subckt sacomp_inv in out VDD VSS
NMP1 out in VDD VDD pmos_lvt nfin=2 l=20n $ 10 ps into 1 fF (invdelay.txt, lvt, 2 fins)
NMN1 out in VSS VSS nmos_lvt nfin=2 l=20n $ 10 ps into 1 fF (invdelay.txt, lvt, 2 fins)
.ends sacomp_inv

.subckt sacomp_nor2 a b out VDD VSS
NMP1 mid a VDD VDD pmos_lvt nfin=3 l=20n $ series pair, wider to match the pull-down
NMP2 out b mid VDD pmos_lvt nfin=3 l=20n $ series pair, wider to match the pull-down
NMN1 out a VSS VSS nmos_lvt nfin=2 l=20n $ 10 ps into 1 fF (invdelay.txt, lvt, 2 fins)
NMN2 out b VSS VSS nmos_lvt nfin=2 l=20n $ 10 ps into 1 fF (invdelay.txt, lvt, 2 fins)
CW1 mid VSS {cwire}
.ends sacomp_nor2

.subckt sacomp_tgate a b on onb VDD VSS
NMN1 a on b VSS nmos_lvt nfin=2 l=20n $ drives gate load only, inputs 0.2 to 0.35 V
NMP1 a onb b VDD pmos_lvt nfin=2 l=20n $ drives gate load only, inputs 0.2 to 0.35 V
.ends sacomp_tgate

.subckt sacomp CLK CHOP VRAMP VR OUT VDD VSS

* CONTROL
XICLK CLK clkb VDD VSS sacomp_inv
XICHOP CHOP chopb VDD VSS sacomp_inv

* INPUT SWAP
* With CHOP = 0 side A sees VR and side B sees VRAMP.
XTA0 VR ina chopb CHOP VDD VSS sacomp_tgate
XTA1 VRAMP ina CHOP chopb VDD VSS sacomp_tgate
XTB0 VRAMP inb chopb CHOP VDD VSS sacomp_tgate
XTB1 VR inb CHOP chopb VDD VSS sacomp_tgate

* STRONGARM
* PMOS inputs, because VRAMP and VR sit near 0.3 V. Nodes reset low, and the side with the
* lower input voltage pulls its output high.
NMT tail clkb VDD VDD pmos_lvt nfin=4 l=20n $ tail, twice one side of the pair
NMA1 xa ina tail VDD pmos_lvt nfin=2 l=20n $ input pair, two instances a side, gm/ID 9.4 at VSG 0.4 V (gmid.txt)
NMA2 xa ina tail VDD pmos_lvt nfin=2 l=20n $ input pair, two instances a side, gm/ID 9.4 at VSG 0.4 V (gmid.txt)
NMB1 xb inb tail VDD pmos_lvt nfin=2 l=20n $ input pair, two instances a side, gm/ID 9.4 at VSG 0.4 V (gmid.txt)
NMB2 xb inb tail VDD pmos_lvt nfin=2 l=20n $ input pair, two instances a side, gm/ID 9.4 at VSG 0.4 V (gmid.txt)
NMPA oa ob xa VDD pmos_lvt nfin=2 l=20n $ cross-coupled, as the input devices
NMPB ob oa xb VDD pmos_lvt nfin=2 l=20n $ cross-coupled, as the input devices
NMNA oa ob VSS VSS nmos_lvt nfin=2 l=20n $ cross-coupled, regenerates to VSS
NMNB ob oa VSS VSS nmos_lvt nfin=2 l=20n $ cross-coupled, regenerates to VSS
NMRXA xa clkb VSS VSS nmos_lvt nfin=1 l=20n $ reset, 2 ns available
NMRXB xb clkb VSS VSS nmos_lvt nfin=1 l=20n $ reset, 2 ns available
NMROA oa clkb VSS VSS nmos_lvt nfin=1 l=20n $ reset, 2 ns available
NMROB ob clkb VSS VSS nmos_lvt nfin=1 l=20n $ reset, 2 ns available

* SR LATCH
XNS oa hold holdb VDD VSS sacomp_nor2
XNR ob holdb hold VDD VSS sacomp_nor2
XIOUT holdb OUT VDD VSS sacomp_inv

* WIRE LOAD
CW1 clkb VSS {cwire}
CW2 chopb VSS {cwire}
CW3 ina VSS {cwire}
CW4 inb VSS {cwire}
CW5 tail VSS {cwire}
CW6 xa VSS {cwire}
CW7 xb VSS {cwire}
CW8 oa VSS {cwire}
CW9 ob VSS {cwire}
CW10 hold VSS {cwire}
CW11 holdb VSS {cwire}
.ends sacomp
