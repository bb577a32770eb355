.subckt divn_dff D CKP CKN R RN Q QB VDD VSS

* MASTER
NMP1 mp1 D VDD VDD pmos_lvt nfin=1 l=20n $ clocked input, one fin is ample at 2.8 GHz
NMP2 m1 CKP mp1 VDD pmos_lvt nfin=1 l=20n $ clocked input, open while the clock is low
NMN2 m1 CKN mn1 VSS nmos_lvt nfin=1 l=20n $ clocked input, open while the clock is low
NMN1 mn1 D VSS VSS nmos_lvt nfin=1 l=20n $ clocked input, one fin is ample at 2.8 GHz
NMP3 mp2 m1 VDD VDD pmos_lvt nfin=1 l=20n $ keeper NOR, reset forces m2 low
NMP4 m2 R mp2 VDD pmos_lvt nfin=1 l=20n $ keeper NOR, reset forces m2 low
NMN3 m2 m1 VSS VSS nmos_lvt nfin=1 l=20n $ keeper NOR, minimum size
NMN4 m2 R VSS VSS nmos_lvt nfin=1 l=20n $ keeper NOR, minimum size
NMP5 mp3 m2 VDD VDD pmos_lvt nfin=1 l=20n $ keeper feedback, minimum size
NMP6 m1 CKN mp3 VDD pmos_lvt nfin=1 l=20n $ keeper feedback, closed while the clock is high
NMN6 m1 CKP mn3 VSS nmos_lvt nfin=1 l=20n $ keeper feedback, closed while the clock is high
NMN5 mn3 m2 VSS VSS nmos_lvt nfin=1 l=20n $ keeper feedback, minimum size

* SLAVE
NSP1 sp1 m1 VDD VDD pmos_lvt nfin=1 l=20n $ driven from m1 so both clock overlaps are race free
NSP2 s1 CKN sp1 VDD pmos_lvt nfin=1 l=20n $ clocked transfer, open while the clock is high
NSN2 s1 CKP sn1 VSS nmos_lvt nfin=1 l=20n $ clocked transfer, open while the clock is high
NSN1 sn1 m1 VSS VSS nmos_lvt nfin=1 l=20n $ driven from m1 so both clock overlaps are race free
NSP3 QB s1 VDD VDD pmos_lvt nfin=1 l=20n $ keeper NAND, reset forces QB high
NSP4 QB RN VDD VDD pmos_lvt nfin=1 l=20n $ keeper NAND, reset forces QB high
NSN3 QB s1 sn2 VSS nmos_lvt nfin=2 l=20n $ keeper NAND, two fins for the stacked pull-down
NSN4 sn2 RN VSS VSS nmos_lvt nfin=2 l=20n $ keeper NAND, two fins for the stacked pull-down
NSP5 sp3 QB VDD VDD pmos_lvt nfin=1 l=20n $ keeper feedback, minimum size
NSP6 s1 CKP sp3 VDD pmos_lvt nfin=1 l=20n $ keeper feedback, closed while the clock is low
NSN6 s1 CKN sn3 VSS nmos_lvt nfin=1 l=20n $ keeper feedback, closed while the clock is low
NSN5 sn3 QB VSS VSS nmos_lvt nfin=1 l=20n $ keeper feedback, minimum size

* OUTPUT
NQN Q QB VSS VSS nmos_lvt nfin=2 l=20n $ drives the next flop and the feedback gate
NQP Q QB VDD VDD pmos_lvt nfin=2 l=20n $ drives the next flop and the feedback gate

* WIRE LOADS
CW1 mp1 VSS {cwire}
CW2 mn1 VSS {cwire}
CW3 m1 VSS {cwire}
CW4 mp2 VSS {cwire}
CW5 m2 VSS {cwire}
CW6 mp3 VSS {cwire}
CW7 mn3 VSS {cwire}
CW8 sp1 VSS {cwire}
CW9 sn1 VSS {cwire}
CW10 s1 VSS {cwire}
CW11 sn2 VSS {cwire}
CW12 sp3 VSS {cwire}
CW13 sn3 VSS {cwire}
.ends divn_dff

.subckt divn CK NSEL1 NSEL0 RSTN FB VDD VSS

* CLOCK BUFFER
NCN1 ckn CK VSS VSS nmos_lvt nfin=3 l=20n $ 32 fins, about 2 fF, tp 11.6 ps (invdelay)
NCP1 ckn CK VDD VDD pmos_lvt nfin=3 l=20n $ 32 fins, about 2 fF, tp 11.6 ps (invdelay)
NCN2 ckp ckn VSS VSS nmos_lvt nfin=4 l=20n $ 24 fins, about 1.5 fF, tp near 9 ps (invdelay)
NCP2 ckp ckn VDD VDD pmos_lvt nfin=4 l=20n $ 24 fins, about 1.5 fF, tp near 9 ps (invdelay)

* RESET SYNCHRONIZER
NRN1 rst RSTN VSS VSS nmos_lvt nfin=1 l=20n $ static level, minimum size
NRP1 rst RSTN VDD VDD pmos_lvt nfin=1 l=20n $ static level, minimum size
XSYNC VDD ckp ckn rst RSTN run runb VDD VSS divn_dff
NRN2 clear run VSS VSS nmos_lvt nfin=2 l=20n $ fans out to five flops
NRP2 clear run VDD VDD pmos_lvt nfin=2 l=20n $ fans out to five flops

* RATIO DECODE
NDN1 sel7 NSEL1 VSS VSS nmos_lvt nfin=1 l=20n $ static select, minimum size
NDN2 sel7 NSEL0 VSS VSS nmos_lvt nfin=1 l=20n $ static select, minimum size
NDP1 dp1 NSEL1 VDD VDD pmos_lvt nfin=1 l=20n $ static select, minimum size
NDP2 sel7 NSEL0 dp1 VDD pmos_lvt nfin=1 l=20n $ static select, minimum size
NDN3 nsel1b NSEL1 VSS VSS nmos_lvt nfin=1 l=20n $ static select, minimum size
NDP3 nsel1b NSEL1 VDD VDD pmos_lvt nfin=1 l=20n $ static select, minimum size
NDN4 sel9 nsel1b VSS VSS nmos_lvt nfin=1 l=20n $ static select, minimum size
NDN5 sel9 NSEL0 VSS VSS nmos_lvt nfin=1 l=20n $ static select, minimum size
NDP4 dp2 nsel1b VDD VDD pmos_lvt nfin=1 l=20n $ static select, minimum size
NDP5 sel9 NSEL0 dp2 VDD pmos_lvt nfin=1 l=20n $ static select, minimum size

* TWISTED RING FEEDBACK
* The q2 and q0b term does not change the 7, 8 or 9 state sequence. It is kept because
* it pulls every illegal state into the main cycle within six clocks, so no code can lock up.
NFN1 d0 q3 VSS VSS nmos_lvt nfin=1 l=20n $ pull-down branch, minimum size
NFN2 d0 q2 fn1 VSS nmos_lvt nfin=1 l=20n $ pull-down branch, minimum size
NFN3 fn1 q0b VSS VSS nmos_lvt nfin=1 l=20n $ pull-down branch, minimum size
NFN4 fn1 sel7 VSS VSS nmos_lvt nfin=1 l=20n $ pull-down branch, minimum size
NFN5 d0 sel9 fn2 VSS nmos_lvt nfin=1 l=20n $ pull-down branch, minimum size
NFN6 fn2 q4 VSS VSS nmos_lvt nfin=1 l=20n $ pull-down branch, minimum size
NFP1 fp1 q3 VDD VDD pmos_lvt nfin=2 l=20n $ pull-up stack of four, two fins
NFP2 fp2 q2 fp1 VDD pmos_lvt nfin=2 l=20n $ pull-up stack of four, two fins
NFP3 fp3 q0b fp1 VDD pmos_lvt nfin=2 l=20n $ pull-up stack of four, two fins
NFP4 fp2 sel7 fp3 VDD pmos_lvt nfin=2 l=20n $ pull-up stack of four, two fins
NFP5 d0 sel9 fp2 VDD pmos_lvt nfin=2 l=20n $ pull-up stack of four, two fins
NFP6 d0 q4 fp2 VDD pmos_lvt nfin=2 l=20n $ pull-up stack of four, two fins

* COUNTER
XQ0 d0 ckp ckn clear run q0 q0b VDD VSS divn_dff
XQ1 q0 ckp ckn clear run q1 q1b VDD VSS divn_dff
XQ2 q1 ckp ckn clear run q2 q2b VDD VSS divn_dff
XQ3 q2 ckp ckn clear run q3 q3b VDD VSS divn_dff
XQ4 q3 ckp ckn clear run q4 q4b VDD VSS divn_dff

* OUTPUT
NON FB q0b VSS VSS nmos_lvt nfin=3 l=20n $ 2 fF pfd load, tp 11.6 ps (invdelay)
NOP FB q0b VDD VDD pmos_lvt nfin=3 l=20n $ 2 fF pfd load, tp 11.6 ps (invdelay)

* WIRE LOADS
CW1 ckn VSS {cwire}
CW2 ckp VSS {cwire}
CW3 rst VSS {cwire}
CW4 run VSS {cwire}
CW5 runb VSS {cwire}
CW6 clear VSS {cwire}
CW7 sel7 VSS {cwire}
CW8 dp1 VSS {cwire}
CW9 nsel1b VSS {cwire}
CW10 sel9 VSS {cwire}
CW11 dp2 VSS {cwire}
CW12 d0 VSS {cwire}
CW13 fn1 VSS {cwire}
CW14 fn2 VSS {cwire}
CW15 fp1 VSS {cwire}
CW16 fp2 VSS {cwire}
CW17 fp3 VSS {cwire}
CW18 q0 VSS {cwire}
CW19 q0b VSS {cwire}
CW20 q1 VSS {cwire}
CW21 q1b VSS {cwire}
CW22 q2 VSS {cwire}
CW23 q2b VSS {cwire}
CW24 q3 VSS {cwire}
CW25 q3b VSS {cwire}
CW26 q4 VSS {cwire}
CW27 q4b VSS {cwire}
.ends divn
