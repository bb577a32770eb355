* RESETTABLE EDGE LATCH
* Dynamic flip-flop with its data tied high. Node x arms while CK is low and is cleared by RST,
* and y falls on the CK edge when x is armed. Both nodes float for up to half a reference period,
* so each carries a weak keeper to hold it against leakage at 125 C.
.subckt pfd_latch CK RST y QI VDD VSS

* arm and clear
NAP1 arm CK VDD VDD pmos_lvt nfin=2 l=20n $ series pair arms x in under 10 ps
NAP2 x RST arm VDD pmos_lvt nfin=2 l=20n $ series pair arms x in under 10 ps
NAN1 x RST VSS VSS nmos_lvt nfin=2 l=20n $ clears x within the reset pulse

* clock edge
NEP1 y x VDD VDD pmos_lvt nfin=2 l=20n $ returns y high on reset
NEN1 y CK fire VSS nmos_lvt nfin=3 l=20n $ clocked device on top, so fire is already low at the edge
NEN2 fire x VSS VSS nmos_lvt nfin=3 l=20n $ three fins for a fast stacked pull-down

* keepers
NKP1 xb x VDD VDD pmos_lvt nfin=1 l=20n $ sense for the x keeper, minimum
NKN1 xb x VSS VSS nmos_lvt nfin=1 l=20n $ sense for the x keeper, minimum
NKP2 x xb VDD VDD pmos_rvt nfin=1 l=80n $ weak, loses to the series arming pair
NKN2 x xb VSS VSS nmos_rvt nfin=1 l=80n $ weak, loses to NAN1
NKP3 y QI VDD VDD pmos_rvt nfin=1 l=80n $ weak, loses to the clocked stack
NKN3 y QI VSS VSS nmos_rvt nfin=1 l=80n $ weak, loses to NEP1

* sense
NON1 QI y VSS VSS nmos_lvt nfin=3 l=20n $ drives the reset gate, a keeper and an output driver
NOP1 QI y VDD VDD pmos_lvt nfin=3 l=20n $ drives the reset gate, a keeper and an output driver

CW1 arm VSS {cwire}
CW2 x VSS {cwire}
CW3 fire VSS {cwire}
CW4 xb VSS {cwire}
.ends pfd_latch

* DETECTOR
.subckt pfd REF FB UP UPB DN DNB VDD VSS

* input buffers
* Both clocks are rebuilt here, so the latches see the same edge rate whatever drives REF and FB.
NBN1 refb REF VSS VSS nmos_lvt nfin=2 l=20n $ same input load on REF and FB
NBP1 refb REF VDD VDD pmos_lvt nfin=2 l=20n $ same input load on REF and FB
NBN2 refi refb VSS VSS nmos_lvt nfin=4 l=20n $ latch clock, fanout 2
NBP2 refi refb VDD VDD pmos_lvt nfin=4 l=20n $ latch clock, fanout 2
NBN3 fbb FB VSS VSS nmos_lvt nfin=2 l=20n $ same input load on REF and FB
NBP3 fbb FB VDD VDD pmos_lvt nfin=2 l=20n $ same input load on REF and FB
NBN4 fbi fbb VSS VSS nmos_lvt nfin=4 l=20n $ latch clock, fanout 2
NBP4 fbi fbb VDD VDD pmos_lvt nfin=4 l=20n $ latch clock, fanout 2

* latches
XUP refi rst upy upi VDD VSS pfd_latch
XDN fbi rst dny dni VDD VSS pfd_latch

* output drivers
* UP and DN take one inversion after a pass gate, and UPB and DNB two inversions, so each pair
* switches together. The UP line drives PMOS switch gates, which hold back its rising edge, so the
* UP path is stronger than the DN path. This keeps UP and DN rising together for the lockwin, and
* UPB falling with DN rising for the pump.
NPN1 upp VDD upy VSS nmos_lvt nfin=2 l=20n $ pass gate, always on, two fins for the larger UP driver
NPP1 upp VSS upy VDD pmos_lvt nfin=2 l=20n $ pass gate, always on, two fins for the larger UP driver
NUN1 UP upp VSS VSS nmos_lvt nfin=4 l=20n $ nine pump switch gates and the lockwin
NUP1 UP upp VDD VDD pmos_lvt nfin=6 l=20n $ nine PMOS switch gates, matched to the DN rise
NUN2 UPB upi VSS VSS nmos_lvt nfin=5 l=20n $ nine PMOS switch gates, UPB falls with DN rising
NUP2 UPB upi VDD VDD pmos_lvt nfin=4 l=20n $ nine pump switch gates
NPN2 dnp VDD dny VSS nmos_lvt nfin=1 l=20n $ pass gate, always on, matches the latch sense inverter
NPP2 dnp VSS dny VDD pmos_lvt nfin=1 l=20n $ pass gate, always on, matches the latch sense inverter
NDN1 DN dnp VSS VSS nmos_lvt nfin=4 l=20n $ nine pump switch gates and the lockwin
NDP1 DN dnp VDD VDD pmos_lvt nfin=4 l=20n $ nine pump switch gates and the lockwin
NDN2 DNB dni VSS VSS nmos_lvt nfin=4 l=20n $ nine pump switch gates
NDP2 DNB dni VDD VDD pmos_lvt nfin=4 l=20n $ nine pump switch gates

* reset gate
NRP1 rstb upi VDD VDD pmos_lvt nfin=2 l=20n $ NAND of both latches
NRP2 rstb dni VDD VDD pmos_lvt nfin=2 l=20n $ NAND of both latches
NRN1 rstb upi stack VSS nmos_lvt nfin=2 l=20n $ NAND of both latches
NRN2 stack dni VSS VSS nmos_lvt nfin=2 l=20n $ NAND of both latches

* reset delay
* The delay keeps both outputs high for about 47 ps at tt (37 ps at ff), longer than the pump
* switches take to turn on, to avoid a dead zone.
NTP1 del1 rstb VDD VDD pmos_lvt nfin=2 l=20n $ sets the overlap
NTN1 del1 rstb VSS VSS nmos_lvt nfin=2 l=20n $ sets the overlap
NTP2 del2 del1 VDD VDD pmos_lvt nfin=2 l=20n $ sets the overlap
NTN2 del2 del1 VSS VSS nmos_lvt nfin=2 l=20n $ sets the overlap
NTP3 rst del2 VDD VDD pmos_lvt nfin=3 l=20n $ drives both latches
NTN3 rst del2 VSS VSS nmos_lvt nfin=3 l=20n $ drives both latches

CW1 rst VSS {cwire}
CW2 upi VSS {cwire}
CW3 dni VSS {cwire}
CW4 rstb VSS {cwire}
CW5 stack VSS {cwire}
CW6 del1 VSS {cwire}
CW7 del2 VSS {cwire}
CW8 refb VSS {cwire}
CW9 refi VSS {cwire}
CW10 fbb VSS {cwire}
CW11 fbi VSS {cwire}
CW12 upy VSS {cwire}
CW13 dny VSS {cwire}
CW14 upp VSS {cwire}
CW15 dnp VSS {cwire}
.ends pfd
