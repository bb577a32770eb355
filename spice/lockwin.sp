* SAMPLING FLIP-FLOP
* Static master-slave, so EARLY and LATE hold between decisions however long that is.
.subckt lockwin_flop D CK CKB Q VDD VSS

* master, open while CK is low
NMN1 D CKB m VSS nmos_lvt nfin=1 l=20n $ pass gate, one fin
NMP1 D CK m VDD pmos_lvt nfin=1 l=20n $ pass gate, one fin
NMN2 mb m VSS VSS nmos_lvt nfin=1 l=20n $ storage inverter
NMP2 mb m VDD VDD pmos_lvt nfin=1 l=20n $ storage inverter
NMN3 mf mb VSS VSS nmos_lvt nfin=1 l=40n $ weak feedback
NMP3 mf mb VDD VDD pmos_lvt nfin=1 l=40n $ weak feedback
NMN4 mf CK m VSS nmos_lvt nfin=1 l=20n $ feedback gate, one fin
NMP4 mf CKB m VDD pmos_lvt nfin=1 l=20n $ feedback gate, one fin

* slave, open while CK is high
NSN1 mb CK s VSS nmos_lvt nfin=1 l=20n $ pass gate, one fin
NSP1 mb CKB s VDD pmos_lvt nfin=1 l=20n $ pass gate, one fin
NSN2 sb s VSS VSS nmos_lvt nfin=1 l=20n $ storage inverter
NSP2 sb s VDD VDD pmos_lvt nfin=1 l=20n $ storage inverter
NSN3 sf sb VSS VSS nmos_lvt nfin=1 l=40n $ weak feedback
NSP3 sf sb VDD VDD pmos_lvt nfin=1 l=40n $ weak feedback
NSN4 sf CKB s VSS nmos_lvt nfin=1 l=20n $ feedback gate, one fin
NSP4 sf CK s VDD pmos_lvt nfin=1 l=20n $ feedback gate, one fin

* output
NON1 Q s VSS VSS nmos_lvt nfin=2 l=20n $ logic input and wire
NOP1 Q s VDD VDD pmos_lvt nfin=2 l=20n $ logic input and wire

CW1 m VSS {cwire}
CW2 mb VSS {cwire}
CW3 mf VSS {cwire}
CW4 s VSS {cwire}
CW5 sb VSS {cwire}
CW6 sf VSS {cwire}
.ends lockwin_flop

* DELAY STAGE
* The load is the gate of a dummy inverter with a long-channel slvt NMOS. Its capacitance is
* larger at the fast corner and smaller at the slow one, so the stage delay changes by a factor of
* 1.23 from ff to ss, against about 1.6 for a plain inverter chain. A MOS capacitor with drain and
* source tied would be simpler, but it makes the matrix singular in ngspice.
.subckt lockwin_stage A Y VDD VSS
NDN1 Y A VSS VSS nmos_slvt nfin=1 l=20n $ slvt drive, least corner spread
NDP1 Y A VDD VDD pmos_slvt nfin=1 l=20n $ slvt drive, least corner spread
NLN1 dummy Y VSS VSS nmos_slvt nfin=7 l=80n $ gate load, about 16 ps a stage
NLP1 dummy Y VDD VDD pmos_slvt nfin=1 l=80n $ keeps the dummy node at a logic level
CW1 dummy VSS {cwire}
.ends lockwin_stage

* WINDOW DETECTOR
.subckt lockwin UP DN EARLY LATE VDD VSS

* first edge
* The first edge is held until the sample clock rises. A bare UP or DN pulse can be as short as
* the reset pulse, and the delay stages would swallow it at the fast corner.
NAP1 anyp1 UP VDD VDD pmos_lvt nfin=2 l=20n $ three-high stack, releases after the sample only
NAP2 anyp2 DN anyp1 VDD pmos_lvt nfin=2 l=20n $ three-high stack, releases after the sample only
NAP3 anyb held anyp2 VDD pmos_lvt nfin=2 l=20n $ three-high stack, releases after the sample only
NAP4 anyb ckb anyp2 VDD pmos_lvt nfin=2 l=20n $ three-high stack, releases after the sample only
NAN1 anyb UP VSS VSS nmos_lvt nfin=1 l=20n $ first edge, light load on UP
NAN2 anyb DN VSS VSS nmos_lvt nfin=1 l=20n $ first edge, light load on DN
NAN3 anyb held hold VSS nmos_lvt nfin=1 l=20n $ holds anyb low until the sample
NAN4 hold ckb VSS VSS nmos_lvt nfin=1 l=20n $ holds anyb low until the sample
NHN1 held anyb VSS VSS nmos_lvt nfin=1 l=20n $ feedback only
NHP1 held anyb VDD VDD pmos_lvt nfin=1 l=20n $ feedback only

* window delay
XD1 anyb del1 VDD VSS lockwin_stage
XD2 del1 del2 VDD VSS lockwin_stage
XD3 del2 del3 VDD VSS lockwin_stage
XD4 del3 del4 VDD VSS lockwin_stage
XD5 del4 del5 VDD VSS lockwin_stage

* sample clock
NCN1 ckb del5 VSS VSS nmos_lvt nfin=2 l=20n $ drives four pass gates and NCN2
NCP1 ckb del5 VDD VDD pmos_lvt nfin=2 l=20n $ drives four pass gates and NCN2
NCN2 ck ckb VSS VSS nmos_lvt nfin=2 l=20n $ drives four pass gates
NCP2 ck ckb VDD VDD pmos_lvt nfin=2 l=20n $ drives four pass gates

* one side alone
NIN1 upn UP VSS VSS nmos_lvt nfin=1 l=20n $ light load on UP
NIP1 upn UP VDD VDD pmos_lvt nfin=1 l=20n $ light load on UP
NIN2 dnn DN VSS VSS nmos_lvt nfin=1 l=20n $ light load on DN
NIP2 dnn DN VDD VDD pmos_lvt nfin=1 l=20n $ light load on DN
NLP1 latep upn VDD VDD pmos_lvt nfin=2 l=20n $ NOR, series pair
NLP2 lated DN latep VDD pmos_lvt nfin=2 l=20n $ NOR, series pair
NLN1 lated upn VSS VSS nmos_lvt nfin=1 l=20n $ NOR
NLN2 lated DN VSS VSS nmos_lvt nfin=1 l=20n $ NOR
NEP1 earlyp dnn VDD VDD pmos_lvt nfin=2 l=20n $ NOR, series pair
NEP2 earlyd UP earlyp VDD pmos_lvt nfin=2 l=20n $ NOR, series pair
NEN1 earlyd dnn VSS VSS nmos_lvt nfin=1 l=20n $ NOR
NEN2 earlyd UP VSS VSS nmos_lvt nfin=1 l=20n $ NOR

* data delay
* The rvt stages slow down more at the slow corner than the window delay does, and the window
* is the difference of the two, so they take out part of its spread over the corners.
NLN3 lates lated VSS VSS nmos_rvt nfin=1 l=40n $ rvt, long, most corner spread
NLP3 lates lated VDD VDD pmos_rvt nfin=1 l=40n $ rvt, long, most corner spread
NLN4 latef lates VSS VSS nmos_rvt nfin=1 l=40n $ rvt, long, most corner spread
NLP4 latef lates VDD VDD pmos_rvt nfin=1 l=40n $ rvt, long, most corner spread
NEN3 earlys earlyd VSS VSS nmos_rvt nfin=1 l=40n $ rvt, long, most corner spread
NEP3 earlys earlyd VDD VDD pmos_rvt nfin=1 l=40n $ rvt, long, most corner spread
NEN4 earlyf earlys VSS VSS nmos_rvt nfin=1 l=40n $ rvt, long, most corner spread
NEP4 earlyf earlys VDD VDD pmos_rvt nfin=1 l=40n $ rvt, long, most corner spread

* decisions
XLATE latef ck ckb LATE VDD VSS lockwin_flop
XEARLY earlyf ck ckb EARLY VDD VSS lockwin_flop

CW1 anyp1 VSS {cwire}
CW2 anyp2 VSS {cwire}
CW3 anyb VSS {cwire}
CW4 held VSS {cwire}
CW5 hold VSS {cwire}
CW6 del1 VSS {cwire}
CW7 del2 VSS {cwire}
CW8 del3 VSS {cwire}
CW9 del4 VSS {cwire}
CW10 del5 VSS {cwire}
CW11 ckb VSS {cwire}
CW12 ck VSS {cwire}
CW13 upn VSS {cwire}
CW14 dnn VSS {cwire}
CW15 latep VSS {cwire}
CW16 lated VSS {cwire}
CW17 earlyp VSS {cwire}
CW18 earlyd VSS {cwire}
CW19 lates VSS {cwire}
CW20 latef VSS {cwire}
CW21 earlys VSS {cwire}
CW22 earlyf VSS {cwire}
.ends lockwin
