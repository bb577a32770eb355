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

* ZERO-THRESHOLD FLIP-FLOP
* An inverter parts master and slave, so the slave's last decision cannot pull a master that
* samples near its setup time, and the threshold does not depend on the previous cycle. Q is the
* complement of D.
.subckt lockwin_zflop D CK CKB Q VDD VSS

* master, open while CK is low
NMN1 D CKB m VSS nmos_lvt nfin=1 l=20n $ pass gate, one fin
NMP1 D CK m VDD pmos_lvt nfin=1 l=20n $ pass gate, one fin
NMN2 mb m VSS VSS nmos_lvt nfin=1 l=20n $ storage inverter
NMP2 mb m VDD VDD pmos_lvt nfin=1 l=20n $ storage inverter
NMN3 mf mb VSS VSS nmos_lvt nfin=1 l=40n $ weak feedback
NMP3 mf mb VDD VDD pmos_lvt nfin=1 l=40n $ weak feedback
NMN4 mf CK m VSS nmos_lvt nfin=1 l=20n $ feedback gate, one fin
NMP4 mf CKB m VDD pmos_lvt nfin=1 l=20n $ feedback gate, one fin

* isolation
NIN1 mi mb VSS VSS nmos_lvt nfin=1 l=20n $ drives the slave
NIP1 mi mb VDD VDD pmos_lvt nfin=1 l=20n $ drives the slave

* slave, open while CK is high
NSN1 mi CK s VSS nmos_lvt nfin=1 l=20n $ pass gate, one fin
NSP1 mi CKB s VDD pmos_lvt nfin=1 l=20n $ pass gate, one fin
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
CW4 mi VSS {cwire}
CW5 s VSS {cwire}
CW6 sb VSS {cwire}
CW7 sf VSS {cwire}
.ends lockwin_zflop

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
.subckt lockwin UP DN EARLY LATE EARLY0 LATE0 VDD VSS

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

* zero-threshold buffers
* Each line has one chain whose first stage is the data of one flip-flop and whose later stages
* clock the other, so the two flip-flops see the same paths and the threshold sits at zero skew.
* The master's NMOS pass gate closes on the third stage, and the doubled second stage brings that
* edge to the data's arrival to keep the dead band narrow.
NZN1 up1 UP VSS VSS nmos_lvt nfin=1 l=20n $ light load on UP
NZP1 up1 UP VDD VDD pmos_lvt nfin=1 l=20n $ light load on UP
NZN2A up2 up1 VSS VSS nmos_lvt nfin=1 l=20n $ two instances, times the master's close to the data
NZN2B up2 up1 VSS VSS nmos_lvt nfin=1 l=20n $ two instances, times the master's close to the data
NZP2A up2 up1 VDD VDD pmos_lvt nfin=1 l=20n $ two instances, times the master's close to the data
NZP2B up2 up1 VDD VDD pmos_lvt nfin=1 l=20n $ two instances, times the master's close to the data
NZN3 up3 up2 VSS VSS nmos_lvt nfin=1 l=20n $ closes the master's NMOS pass gate
NZP3 up3 up2 VDD VDD pmos_lvt nfin=1 l=20n $ closes the master's NMOS pass gate
NZN4 dn1 DN VSS VSS nmos_lvt nfin=1 l=20n $ light load on DN
NZP4 dn1 DN VDD VDD pmos_lvt nfin=1 l=20n $ light load on DN
NZN5A dn2 dn1 VSS VSS nmos_lvt nfin=1 l=20n $ two instances, times the master's close to the data
NZN5B dn2 dn1 VSS VSS nmos_lvt nfin=1 l=20n $ two instances, times the master's close to the data
NZP5A dn2 dn1 VDD VDD pmos_lvt nfin=1 l=20n $ two instances, times the master's close to the data
NZP5B dn2 dn1 VDD VDD pmos_lvt nfin=1 l=20n $ two instances, times the master's close to the data
NZN6 dn3 dn2 VSS VSS nmos_lvt nfin=1 l=20n $ closes the master's NMOS pass gate
NZP6 dn3 dn2 VDD VDD pmos_lvt nfin=1 l=20n $ closes the master's NMOS pass gate

* zero-threshold decisions
XLATE0 up1 dn2 dn3 LATE0 VDD VSS lockwin_zflop
XEARLY0 dn1 up2 up3 EARLY0 VDD VSS lockwin_zflop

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
CW23 up1 VSS {cwire}
CW24 up2 VSS {cwire}
CW25 up3 VSS {cwire}
CW27 dn1 VSS {cwire}
CW28 dn2 VSS {cwire}
CW29 dn3 VSS {cwire}
.ends lockwin
