.subckt calramp_inv in out VDD VSS
NMP1 out in VDD VDD pmos_lvt nfin=2 l=20n $ 10 ps into 1 fF (invdelay.txt, lvt, 2 fins)
NMN1 out in VSS VSS nmos_lvt nfin=2 l=20n $ 10 ps into 1 fF (invdelay.txt, lvt, 2 fins)
.ends calramp_inv

.subckt calramp_nor2 a b out VDD VSS
NMP1 mid a VDD VDD pmos_lvt nfin=3 l=20n $ series pair, wider to match the pull-down
NMP2 out b mid VDD pmos_lvt nfin=3 l=20n $ series pair, wider to match the pull-down
NMN1 out a VSS VSS nmos_lvt nfin=2 l=20n $ 10 ps into 1 fF (invdelay.txt, lvt, 2 fins)
NMN2 out b VSS VSS nmos_lvt nfin=2 l=20n $ 10 ps into 1 fF (invdelay.txt, lvt, 2 fins)
CW1 mid VSS {cwire}
.ends calramp_nor2

.subckt calramp_nor3 a b c out VDD VSS
NMP1 mid1 a VDD VDD pmos_lvt nfin=3 l=20n $ stack of three, wider to match the pull-down
NMP2 mid2 b mid1 VDD pmos_lvt nfin=3 l=20n $ stack of three, wider to match the pull-down
NMP3 out c mid2 VDD pmos_lvt nfin=3 l=20n $ stack of three, wider to match the pull-down
NMN1 out a VSS VSS nmos_lvt nfin=2 l=20n $ 10 ps into 1 fF (invdelay.txt, lvt, 2 fins)
NMN2 out b VSS VSS nmos_lvt nfin=2 l=20n $ 10 ps into 1 fF (invdelay.txt, lvt, 2 fins)
NMN3 out c VSS VSS nmos_lvt nfin=2 l=20n $ 10 ps into 1 fF (invdelay.txt, lvt, 2 fins)
CW1 mid1 VSS {cwire}
CW2 mid2 VSS {cwire}
.ends calramp_nor3

.subckt calramp_tgate a b on onb VDD VSS
NMN1 a on b VSS nmos_lvt nfin=2 l=20n $ latch pass gate, drives one inverter
NMP1 a onb b VDD pmos_lvt nfin=2 l=20n $ latch pass gate, drives one inverter
.ends calramp_tgate

.subckt calramp REF NCODE4 NCODE3 NCODE2 NCODE1 NCODE0 IREF CALSEL CMPEN VRAMP VR CMPCLK VDD VSS

* The ramp runs whatever CALSEL is, because the tracker uses it while the loop is locked.
* CALSEL has no load here yet: the route of the vcm's sense share is not built.

* CLOCK PHASES
XIREF1 REF refb VDD VSS calramp_inv
XIREF2 refb refi VDD VSS calramp_inv
RDLY refi rdly {20k*rscale}
CDLY rdly VSS {5f*cscale}
XIDLY1 rdly refdb VDD VSS calramp_inv
XIDLY2 refdb refd VDD VSS calramp_inv

* TOGGLE FLOP ON REF RISING
XTM s1 m1 refb refi VDD VSS calramp_tgate
XIM1 m1 m2 VDD VSS calramp_inv
XIM2 m2 m1f VDD VSS calramp_inv
XTMF m1f m1 refi refb VDD VSS calramp_tgate
XTS m2 s1 refi refb VDD VSS calramp_tgate
XIS1 s1 s2 VDD VSS calramp_inv
XIS2 s2 s1f VDD VSS calramp_inv
XTSF s1f s1 refb refi VDD VSS calramp_tgate
XIQ s1 q VDD VSS calramp_inv
XIQB q qb VDD VSS calramp_inv

* CAPACITOR CONTROL
* Q = 1 charges A while B is held on VRAMP. The held capacitor leaves VRAMP when the delayed
* REF falls and is reset one gate later, so the comparator, clocked on REF falling, has about
* 120 ps (RDLY, CDLY) to decide before VRAMP is released and the capacitor is emptied.
* NCODE reaches the charging capacitor at once, so the first decision after a code change
* comes from a mixed ramp and must be dropped.
XSELA q refdb sela VDD VSS calramp_nor2
XSELB qb refdb selb VDD VSS calramp_nor2
XRSTA q refi refd rsta0 VDD VSS calramp_nor3
XRSTB qb refi refd rstb0 VDD VSS calramp_nor3
XRA1 rsta0 rsta1 VDD VSS calramp_inv
XRA2 rsta1 rsta VDD VSS calramp_inv
XRB1 rstb0 rstb1 VDD VSS calramp_inv
XRB2 rstb1 rstb VDD VSS calramp_inv

* STEERING, BREAK BEFORE MAKE
* An overlap of the two steering switches would share charge from the full capacitor into the
* empty one, so each steering gate waits for the other to fall.
XSTA qb steerb steera VDD VSS calramp_nor2
XSTB q steera steerb VDD VSS calramp_nor2

* CODE INVERTERS
XIC4 NCODE4 nc4 VDD VSS calramp_inv
XIC3 NCODE3 nc3 VDD VSS calramp_inv
XIC2 NCODE2 nc2 VDD VSS calramp_inv
XIC1 NCODE1 nc1 VDD VSS calramp_inv
XIC0 NCODE0 nc0 VDD VSS calramp_inv

* IREF MIRRORS
NMI1 icn IREF VSS VSS nmos_slvt nfin=16 l=560n $ bias unit device, 9 uA at gm/ID 14, Ic = 72 uA
NMI2 icn IREF VSS VSS nmos_slvt nfin=16 l=560n $ bias unit device, 9 uA at gm/ID 14, Ic = 72 uA
NMI3 icn IREF VSS VSS nmos_slvt nfin=16 l=560n $ bias unit device, 9 uA at gm/ID 14, Ic = 72 uA
NMI4 icn IREF VSS VSS nmos_slvt nfin=16 l=560n $ bias unit device, 9 uA at gm/ID 14, Ic = 72 uA
NMI5 icn IREF VSS VSS nmos_slvt nfin=16 l=560n $ bias unit device, 9 uA at gm/ID 14, Ic = 72 uA
NMI6 icn IREF VSS VSS nmos_slvt nfin=16 l=560n $ bias unit device, 9 uA at gm/ID 14, Ic = 72 uA
NMI7 icn IREF VSS VSS nmos_slvt nfin=16 l=560n $ bias unit device, 9 uA at gm/ID 14, Ic = 72 uA
NMI8 icn IREF VSS VSS nmos_slvt nfin=16 l=560n $ bias unit device, 9 uA at gm/ID 14, Ic = 72 uA
NMIE1 g VDD icn VSS nmos_lvt nfin=16 l=20n $ series device, 4.5 uA a fin as NMIE2 so icn and ivn sit together
NMIV1 ivn IREF VSS VSS nmos_slvt nfin=16 l=560n $ bias unit device, eight for VR as for Ic
NMIV2 ivn IREF VSS VSS nmos_slvt nfin=16 l=560n $ bias unit device, eight for VR as for Ic
NMIV3 ivn IREF VSS VSS nmos_slvt nfin=16 l=560n $ bias unit device, eight for VR as for Ic
NMIV4 ivn IREF VSS VSS nmos_slvt nfin=16 l=560n $ bias unit device, eight for VR as for Ic
NMIV5 ivn IREF VSS VSS nmos_slvt nfin=16 l=560n $ bias unit device, eight for VR as for Ic
NMIV6 ivn IREF VSS VSS nmos_slvt nfin=16 l=560n $ bias unit device, eight for VR as for Ic
NMIV7 ivn IREF VSS VSS nmos_slvt nfin=16 l=560n $ bias unit device, eight for VR as for Ic
NMIV8 ivn IREF VSS VSS nmos_slvt nfin=16 l=560n $ bias unit device, eight for VR as for Ic
NMIE2 gv VDD ivn VSS nmos_lvt nfin=16 l=20n $ series device, as NMIE1
NMI10 icc IREF VSS VSS nmos_slvt nfin=16 l=560n $ bias unit device, 9 uA for the cascode gate
NMIE3 gc VDD icc VSS nmos_lvt nfin=2 l=20n $ series device, as NMIE2

* CASCODE GATE
NMCB gc gc VDD VDD pmos_lvt nfin=1 l=80n $ VSG 0.54 V at 9 uA leaves the units 0.15 V of VSD (tt operating point)


* RATIO BANK
* 42 fixed units plus 3*NCODE units carry Ic, so each unit carries Ic/(4n) with n = 10.5 + 0.75*code
* (19.5 at the reset code, as in the vcm), and the sixteen output units give 4 Ic/n. Each group has
* its own cascode at two units a fin (the LSB's three units share two fins), so the unit drains sit at
* one voltage whatever the code, and the code switches sit above the cascodes.
NMBF1 df g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMBF2 df g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMBF3 df g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMBF4 df g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMBF5 df g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMBF6 df g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMBF7 df g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMBF8 df g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMBF9 df g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMBF10 df g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMBF11 df g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMBF12 df g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMBF13 df g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMBF14 df g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMBF15 df g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMBF16 df g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMBF17 df g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMBF18 df g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMBF19 df g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMBF20 df g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMBF21 df g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMBF22 df g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMBF23 df g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMBF24 df g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMBF25 df g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMBF26 df g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMBF27 df g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMBF28 df g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMBF29 df g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMBF30 df g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMBF31 df g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMBF32 df g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMBF33 df g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMBF34 df g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMBF35 df g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMBF36 df g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMBF37 df g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMBF38 df g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMBF39 df g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMBF40 df g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMBF41 df g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMBF42 df g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)

NMB4_1 d4 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB4_2 d4 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB4_3 d4 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB4_4 d4 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB4_5 d4 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB4_6 d4 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB4_7 d4 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB4_8 d4 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB4_9 d4 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB4_10 d4 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB4_11 d4 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB4_12 d4 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB4_13 d4 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB4_14 d4 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB4_15 d4 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB4_16 d4 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB4_17 d4 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB4_18 d4 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB4_19 d4 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB4_20 d4 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB4_21 d4 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB4_22 d4 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB4_23 d4 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB4_24 d4 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB4_25 d4 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB4_26 d4 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB4_27 d4 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB4_28 d4 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB4_29 d4 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB4_30 d4 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB4_31 d4 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB4_32 d4 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB4_33 d4 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB4_34 d4 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB4_35 d4 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB4_36 d4 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB4_37 d4 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB4_38 d4 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB4_39 d4 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB4_40 d4 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB4_41 d4 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB4_42 d4 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB4_43 d4 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB4_44 d4 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB4_45 d4 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB4_46 d4 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB4_47 d4 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB4_48 d4 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)

NMB3_1 d3 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB3_2 d3 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB3_3 d3 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB3_4 d3 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB3_5 d3 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB3_6 d3 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB3_7 d3 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB3_8 d3 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB3_9 d3 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB3_10 d3 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB3_11 d3 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB3_12 d3 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB3_13 d3 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB3_14 d3 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB3_15 d3 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB3_16 d3 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB3_17 d3 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB3_18 d3 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB3_19 d3 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB3_20 d3 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB3_21 d3 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB3_22 d3 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB3_23 d3 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB3_24 d3 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)

NMB2_1 d2 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB2_2 d2 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB2_3 d2 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB2_4 d2 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB2_5 d2 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB2_6 d2 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB2_7 d2 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB2_8 d2 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB2_9 d2 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB2_10 d2 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB2_11 d2 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB2_12 d2 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)

NMB1_1 d1 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB1_2 d1 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB1_3 d1 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB1_4 d1 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB1_5 d1 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB1_6 d1 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)

NMB0_1 d0 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB0_2 d0 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)
NMB0_3 d0 g VDD VDD pmos_lvt nfin=1 l=80n $ ratio unit, 0.9 uA at n = 20, gm/ID 16 (gmid.txt)

NMCF ef gc df VDD pmos_lvt nfin=21 l=40n $ cascode, two units a fin
NMC4 e4 gc d4 VDD pmos_lvt nfin=24 l=40n $ cascode, two units a fin
NMC3 e3 gc d3 VDD pmos_lvt nfin=12 l=40n $ cascode, two units a fin
NMC2 e2 gc d2 VDD pmos_lvt nfin=6 l=40n $ cascode, two units a fin
NMC1 e1 gc d1 VDD pmos_lvt nfin=3 l=40n $ cascode, two units a fin
NMC0 e0 gc d0 VDD pmos_lvt nfin=2 l=40n $ cascode, three units on two fins
NMSF ef VSS g VDD pmos_lvt nfin=21 l=20n $ always on, as the code switches
NMS4 e4 nc4 g VDD pmos_lvt nfin=24 l=20n $ code switch, one fin a cascode fin
NMS3 e3 nc3 g VDD pmos_lvt nfin=12 l=20n $ code switch, one fin a cascode fin
NMS2 e2 nc2 g VDD pmos_lvt nfin=6 l=20n $ code switch, one fin a cascode fin
NMS1 e1 nc1 g VDD pmos_lvt nfin=3 l=20n $ code switch, one fin a cascode fin
NMS0 e0 nc0 g VDD pmos_lvt nfin=2 l=20n $ code switch, one fin a cascode fin

* RAMP SOURCE
NMO1 do g VDD VDD pmos_lvt nfin=1 l=80n $ output unit, sixteen at Ic/(4n) make 4 Ic/n
NMO2 do g VDD VDD pmos_lvt nfin=1 l=80n $ output unit, sixteen at Ic/(4n) make 4 Ic/n
NMO3 do g VDD VDD pmos_lvt nfin=1 l=80n $ output unit, sixteen at Ic/(4n) make 4 Ic/n
NMO4 do g VDD VDD pmos_lvt nfin=1 l=80n $ output unit, sixteen at Ic/(4n) make 4 Ic/n
NMO5 do g VDD VDD pmos_lvt nfin=1 l=80n $ output unit, sixteen at Ic/(4n) make 4 Ic/n
NMO6 do g VDD VDD pmos_lvt nfin=1 l=80n $ output unit, sixteen at Ic/(4n) make 4 Ic/n
NMO7 do g VDD VDD pmos_lvt nfin=1 l=80n $ output unit, sixteen at Ic/(4n) make 4 Ic/n
NMO8 do g VDD VDD pmos_lvt nfin=1 l=80n $ output unit, sixteen at Ic/(4n) make 4 Ic/n
NMO9 do g VDD VDD pmos_lvt nfin=1 l=80n $ output unit, sixteen at Ic/(4n) make 4 Ic/n
NMO10 do g VDD VDD pmos_lvt nfin=1 l=80n $ output unit, sixteen at Ic/(4n) make 4 Ic/n
NMO11 do g VDD VDD pmos_lvt nfin=1 l=80n $ output unit, sixteen at Ic/(4n) make 4 Ic/n
NMO12 do g VDD VDD pmos_lvt nfin=1 l=80n $ output unit, sixteen at Ic/(4n) make 4 Ic/n
NMO13 do g VDD VDD pmos_lvt nfin=1 l=80n $ output unit, sixteen at Ic/(4n) make 4 Ic/n
NMO14 do g VDD VDD pmos_lvt nfin=1 l=80n $ output unit, sixteen at Ic/(4n) make 4 Ic/n
NMO15 do g VDD VDD pmos_lvt nfin=1 l=80n $ output unit, sixteen at Ic/(4n) make 4 Ic/n
NMO16 do g VDD VDD pmos_lvt nfin=1 l=80n $ output unit, sixteen at Ic/(4n) make 4 Ic/n
NMCO eo gc do VDD pmos_lvt nfin=8 l=40n $ cascode, two units a fin
NMSO eo VSS ramp VDD pmos_lvt nfin=8 l=20n $ always on, as the code switches
NMRA ramp steera capa VSS nmos_lvt nfin=8 l=20n $ steering, 0.4 V of VGS at the ramp top
NMRB ramp steerb capb VSS nmos_lvt nfin=8 l=20n $ steering, 0.4 V of VGS at the ramp top

* RAMP CAPACITORS
CA capa VSS {200f*cscale}
CB capb VSS {200f*cscale}
NMZA capa rsta VSS VSS nmos_lvt nfin=16 l=20n $ reset, tau 80 ps against 1.9 ns of reset
NMZB capb rstb VSS VSS nmos_lvt nfin=16 l=20n $ reset, tau 80 ps against 1.9 ns of reset
NMXA capa sela VRAMP VSS nmos_lvt nfin=16 l=20n $ hold switch, low enough to take the comparator kickback
NMXB capb selb VRAMP VSS nmos_lvt nfin=16 l=20n $ hold switch, low enough to take the comparator kickback

* VR REFERENCE
NMV1 dv gv VDD VDD pmos_lvt nfin=5 l=80n $ VR unit at 9 uA, 1.8 uA a fin
NMV2 dv gv VDD VDD pmos_lvt nfin=5 l=80n $ VR unit at 9 uA, 1.8 uA a fin
NMV3 dv gv VDD VDD pmos_lvt nfin=5 l=80n $ VR unit at 9 uA, 1.8 uA a fin
NMV4 dv gv VDD VDD pmos_lvt nfin=5 l=80n $ VR unit at 9 uA, 1.8 uA a fin
NMV5 dv gv VDD VDD pmos_lvt nfin=5 l=80n $ VR unit at 9 uA, 1.8 uA a fin
NMV6 dv gv VDD VDD pmos_lvt nfin=5 l=80n $ VR unit at 9 uA, 1.8 uA a fin
NMV7 dv gv VDD VDD pmos_lvt nfin=5 l=80n $ VR unit at 9 uA, 1.8 uA a fin
NMV8 dv gv VDD VDD pmos_lvt nfin=5 l=80n $ VR unit at 9 uA, 1.8 uA a fin
NMCV ev gc dv VDD pmos_lvt nfin=20 l=40n $ cascode, two unit fins a fin
NMSV ev VSS gv VDD pmos_lvt nfin=20 l=20n $ always on, as the code switches
NMW1 dw gv VDD VDD pmos_lvt nfin=5 l=80n $ VR unit at 9 uA, 1.8 uA a fin
NMW2 dw gv VDD VDD pmos_lvt nfin=5 l=80n $ VR unit at 9 uA, 1.8 uA a fin
NMW3 dw gv VDD VDD pmos_lvt nfin=5 l=80n $ VR unit at 9 uA, 1.8 uA a fin
NMW4 dw gv VDD VDD pmos_lvt nfin=5 l=80n $ VR unit at 9 uA, 1.8 uA a fin
NMW5 dw gv VDD VDD pmos_lvt nfin=5 l=80n $ VR unit at 9 uA, 1.8 uA a fin
NMW6 dw gv VDD VDD pmos_lvt nfin=5 l=80n $ VR unit at 9 uA, 1.8 uA a fin
NMW7 dw gv VDD VDD pmos_lvt nfin=5 l=80n $ VR unit at 9 uA, 1.8 uA a fin
NMW8 dw gv VDD VDD pmos_lvt nfin=5 l=80n $ VR unit at 9 uA, 1.8 uA a fin
NMCW ew gc dw VDD pmos_lvt nfin=20 l=40n $ cascode, as NMCV
NMSW ew VSS vrc VDD pmos_lvt nfin=20 l=20n $ always on, as NMSV

* VR = 72 uA * 4 kohm balances the ideal ramp at n = 19.9, near code 12. RVR2 lifts VR by 3.3 %, set
* on code sweeps and nominal calibration runs at every corner and temperature end: half a code (1.9 %
* at n = 20, less 0.6 % that the junctions on capa and capb take off the ramp), so that the first code
* that reads low is the nearest, and 2 % that centres R1*C1 between the temperature ends, because at a
* given code the vcm's n gains 2.6 % from -40 to 125 C and the replica's ratio does not.
* The loop's R1 reaches VX through CALSEL's switch in the filter, 2.9 to 4.2 % of R1 over the corners
* (AC at 1 MHz), so VR's resistor has a copy of that switch at 1/1.6 of its width.
NMQN vrc VDD vrs VSS nmos_slvt nfin=40 l=20n $ copy of the filter's CALSEL switch, closed
NMQP vrc VSS vrs VDD pmos_slvt nfin=40 l=20n $ copy of the filter's CALSEL switch, closed
RVR1 vrs vrh {4k*rscale}
RVR2 vrh VSS {132*rscale}
CVR vrc VSS {200f*cscale}

* VR copies the source impedance of VRAMP, because the comparator kickback would otherwise
* land harder on VRAMP and read as a ramp error of about 10 mV.
NMXV1 vrc VDD VR VSS nmos_lvt nfin=16 l=20n $ dummy of the closed hold switch
NMXV2 VR VSS VSS VSS nmos_lvt nfin=16 l=20n $ dummy of the open hold switch

* COMPARATOR CLOCK
* CMPCLK rises one gate after refi falls, and the held capacitor leaves VRAMP after RDLY, CDLY
* and two gates from the same refi, so the window follows the corners. In the cal bench every
* decision lands at least 42 ps before the release at ff (-40 and 125 C) and 77 ps at ss (nominal
* and five seeds). CMPEN may change only while REF is high, which holds CMPCLK low.
XIEN CMPEN cmpenb VDD VSS calramp_inv
XCLK refi cmpenb CMPCLK VDD VSS calramp_nor2

* WIRE LOAD
CW1 refb VSS {cwire}
CW2 refi VSS {cwire}
CW3 rdly VSS {cwire}
CW4 refdb VSS {cwire}
CW5 refd VSS {cwire}
CW60 cmpenb VSS {cwire}
CW6 s1 VSS {cwire}
CW7 m1 VSS {cwire}
CW8 m2 VSS {cwire}
CW9 m1f VSS {cwire}
CW10 s2 VSS {cwire}
CW11 s1f VSS {cwire}
CW12 q VSS {cwire}
CW13 qb VSS {cwire}
CW14 sela VSS {cwire}
CW15 selb VSS {cwire}
CW16 rsta0 VSS {cwire}
CW17 rstb0 VSS {cwire}
CW18 rsta1 VSS {cwire}
CW19 rsta VSS {cwire}
CW20 rstb1 VSS {cwire}
CW21 rstb VSS {cwire}
CW23 steera VSS {cwire}
CW24 steerb VSS {cwire}
CW25 nc4 VSS {cwire}
CW26 nc3 VSS {cwire}
CW27 nc2 VSS {cwire}
CW28 nc1 VSS {cwire}
CW29 nc0 VSS {cwire}
CW30 icn VSS {cwire}
CW31 g VSS {cwire}
CW32 ivn VSS {cwire}
CW33 gv VSS {cwire}
CW34 icc VSS {cwire}
CW35 gc VSS {cwire}
CW36 df VSS {cwire}
CW37 d4 VSS {cwire}
CW38 d3 VSS {cwire}
CW39 d2 VSS {cwire}
CW40 d1 VSS {cwire}
CW41 d0 VSS {cwire}
CW42 ef VSS {cwire}
CW43 e4 VSS {cwire}
CW44 e3 VSS {cwire}
CW45 e2 VSS {cwire}
CW46 e1 VSS {cwire}
CW47 e0 VSS {cwire}
CW48 do VSS {cwire}
CW49 eo VSS {cwire}
CW50 ramp VSS {cwire}
CW51 capa VSS {cwire}
CW52 capb VSS {cwire}
CW53 dv VSS {cwire}
CW54 ev VSS {cwire}
CW55 dw VSS {cwire}
CW56 ew VSS {cwire}
CW57 vrc VSS {cwire}
CW58 vrh VSS {cwire}
CW59 vrs VSS {cwire}
.ends calramp
