.subckt vcm VX NCODE4 NCODE3 NCODE2 NCODE1 NCODE0 MULT CALSEL IBV VDD VSS

* BIAS
NB1 PB IBV VSS VSS nmos_lvt nfin=2 l=40n $ IBV mirror, 2 uA
NTPB PB PB PBM VDD pmos_slvt nfin=32 l=40n $ cascode of the group, 2 fins a unit like the reference
NBPB0 PBM PB VDD VDD pmos_lvt nfin=2 l=80n $ reference unit, 16 share 2 uA
NBPB1 PBM PB VDD VDD pmos_lvt nfin=2 l=80n $ reference unit, 16 share 2 uA
NBPB2 PBM PB VDD VDD pmos_lvt nfin=2 l=80n $ reference unit, 16 share 2 uA
NBPB3 PBM PB VDD VDD pmos_lvt nfin=2 l=80n $ reference unit, 16 share 2 uA
NBPB4 PBM PB VDD VDD pmos_lvt nfin=2 l=80n $ reference unit, 16 share 2 uA
NBPB5 PBM PB VDD VDD pmos_lvt nfin=2 l=80n $ reference unit, 16 share 2 uA
NBPB6 PBM PB VDD VDD pmos_lvt nfin=2 l=80n $ reference unit, 16 share 2 uA
NBPB7 PBM PB VDD VDD pmos_lvt nfin=2 l=80n $ reference unit, 16 share 2 uA
NBPB8 PBM PB VDD VDD pmos_lvt nfin=2 l=80n $ reference unit, 16 share 2 uA
NBPB9 PBM PB VDD VDD pmos_lvt nfin=2 l=80n $ reference unit, 16 share 2 uA
NBPB10 PBM PB VDD VDD pmos_lvt nfin=2 l=80n $ reference unit, 16 share 2 uA
NBPB11 PBM PB VDD VDD pmos_lvt nfin=2 l=80n $ reference unit, 16 share 2 uA
NBPB12 PBM PB VDD VDD pmos_lvt nfin=2 l=80n $ reference unit, 16 share 2 uA
NBPB13 PBM PB VDD VDD pmos_lvt nfin=2 l=80n $ reference unit, 16 share 2 uA
NBPB14 PBM PB VDD VDD pmos_lvt nfin=2 l=80n $ reference unit, 16 share 2 uA
NBPB15 PBM PB VDD VDD pmos_lvt nfin=2 l=80n $ reference unit, 16 share 2 uA
NF0 G IBV VSS VSS nmos_lvt nfin=2 l=40n $ IBV mirror, 2 uA of the gate buffer
NF1 G IBV VSS VSS nmos_lvt nfin=2 l=40n $ IBV mirror, 2 uA of the gate buffer
NF2 G IBV VSS VSS nmos_lvt nfin=2 l=40n $ IBV mirror, 2 uA of the gate buffer
NF3 G IBV VSS VSS nmos_lvt nfin=2 l=40n $ IBV mirror, 2 uA of the gate buffer

* COMMON-GATE BIAS
NTPR VB1 PB VB1M VDD pmos_slvt nfin=4 l=40n $ cascode of the group, 2 fins a unit like the reference
NBPR0 VB1M PB VDD VDD pmos_lvt nfin=2 l=80n $ replica of the sense bias, 125 nA a unit
NBPR1 VB1M PB VDD VDD pmos_lvt nfin=2 l=80n $ replica of the sense bias, 125 nA a unit
NR1 VB1 VB1 SR VSS nmos_lvt nfin=2 l=40n $ replica of NM1 at 250 nA
NR2 SR SR VSS VSS nmos_rvt nfin=3 l=20n $ puts S at 0.25 V, where the bank leak is equal at both ends of VX

* SENSE
CA VX S {19.2p*cscale}
NTPY Y PB YM VDD pmos_slvt nfin=4 l=40n $ cascode of the group, 2 fins a unit like the reference
NBPY0 YM PB VDD VDD pmos_lvt nfin=2 l=80n $ sense bias, 125 nA a unit
NBPY1 YM PB VDD VDD pmos_lvt nfin=2 l=80n $ sense bias, 125 nA a unit
NM1 Y VB1 S VSS nmos_lvt nfin=2 l=40n $ common gate, gm/ID 30 at 125 nA/fin (gmid table)
NMF VDD Y G VSS nmos_slvt nfin=8 l=20n $ gate buffer at 1 uA/fin, keeps the bank gate pole far above the crossover
CY Y VSS {1.2f*cscale} $ crossover 420 MHz at code 12 behind R1, phase margin 66 to 78 deg over codes (loop-gain run)
NTS S G SM VSS nmos_slvt nfin=4 l=40n $ cascode of the group, 2 fins a unit like the sense leg
NBS0 SM G VSS VSS nmos_lvt nfin=2 l=80n $ sense leg, two units make weight 1
NBS1 SM G VSS VSS nmos_lvt nfin=2 l=80n $ sense leg, two units make weight 1

* ACQUISITION HOLD
* With MULT and CALSEL low the banks are off, and S alone must carry the current through Ca, up
* to 20 uA after a 1 ns phase error, where the Y bias gives 250 nA. A push-pull pair from Y and G
* holds S then. In narrow mode the source device's gate is parked high and its rail SA is low, so
* it is reverse biased and loads neither S nor Y, and the sink is cut off by an sram switch at S.
NAS1 SA EN VDD VDD pmos_lvt nfin=8 l=20n $ rail switch, 28 mV drop at 20 uA (ss)
NAS2 SA EN VSS VSS nmos_lvt nfin=2 l=20n $ static logic, minimum size
NAG1 YA ENB Y VSS nmos_slvt nfin=4 l=20n $ pass gate, strongest as Y falls, when the source must act
NAG2 YA ENB VDD VDD pmos_lvt nfin=2 l=20n $ parks the source device's gate, minimum size
NAS3 S YA SA VDD pmos_lvt nfin=8 l=20n $ source, 20 uA with Y still 0.14 V above S (ss)
NAK1 S ENB KA VSS nmos_sram nfin=8 l=20n $ sink switch, 54 mV drop at 20 uA, 0.2 nA into S in narrow mode (ss)
NAK2 KA G VSS VSS nmos_lvt nfin=8 l=20n $ sink, takes 20 uA beside the sense leg with G at 0.30 V (ss)

* CONTROL
* CALSEL turns the banks on whatever MULT is, because the start-up search must see the loop's
* own ratio while the sequencer still holds MULT at 0.
NL1 IDLE MULT VSS VSS nmos_lvt nfin=2 l=20n $ static logic, minimum size
NL2 IDLE CALSEL VSS VSS nmos_lvt nfin=2 l=20n $ static logic, minimum size
NL5 NOR1 MULT VDD VDD pmos_lvt nfin=2 l=20n $ static logic, minimum size
NL6 IDLE CALSEL NOR1 VDD pmos_lvt nfin=2 l=20n $ static logic, minimum size
NL3 EN IDLE VSS VSS nmos_lvt nfin=2 l=20n $ static logic, minimum size
NL4 EN IDLE VDD VDD pmos_lvt nfin=2 l=20n $ static logic, minimum size
NL7 ENB EN VSS VSS nmos_lvt nfin=2 l=20n $ static logic, minimum size
NL8 ENB EN VDD VDD pmos_lvt nfin=2 l=20n $ static logic, minimum size
NC41 ONB4 EN NAND4 VSS nmos_lvt nfin=2 l=20n $ static logic, minimum size
NC42 NAND4 NCODE4 VSS VSS nmos_lvt nfin=2 l=20n $ static logic, minimum size
NC43 ONB4 EN VDD VDD pmos_lvt nfin=2 l=20n $ static logic, minimum size
NC44 ONB4 NCODE4 VDD VDD pmos_lvt nfin=2 l=20n $ static logic, minimum size
NC45 ON4 ONB4 VSS VSS nmos_lvt nfin=2 l=20n $ static logic, minimum size
NC46 ON4 ONB4 VDD VDD pmos_lvt nfin=2 l=20n $ static logic, minimum size
NC31 ONB3 EN NAND3 VSS nmos_lvt nfin=2 l=20n $ static logic, minimum size
NC32 NAND3 NCODE3 VSS VSS nmos_lvt nfin=2 l=20n $ static logic, minimum size
NC33 ONB3 EN VDD VDD pmos_lvt nfin=2 l=20n $ static logic, minimum size
NC34 ONB3 NCODE3 VDD VDD pmos_lvt nfin=2 l=20n $ static logic, minimum size
NC35 ON3 ONB3 VSS VSS nmos_lvt nfin=2 l=20n $ static logic, minimum size
NC36 ON3 ONB3 VDD VDD pmos_lvt nfin=2 l=20n $ static logic, minimum size
NC21 ONB2 EN NAND2 VSS nmos_lvt nfin=2 l=20n $ static logic, minimum size
NC22 NAND2 NCODE2 VSS VSS nmos_lvt nfin=2 l=20n $ static logic, minimum size
NC23 ONB2 EN VDD VDD pmos_lvt nfin=2 l=20n $ static logic, minimum size
NC24 ONB2 NCODE2 VDD VDD pmos_lvt nfin=2 l=20n $ static logic, minimum size
NC25 ON2 ONB2 VSS VSS nmos_lvt nfin=2 l=20n $ static logic, minimum size
NC26 ON2 ONB2 VDD VDD pmos_lvt nfin=2 l=20n $ static logic, minimum size
NC11 ONB1 EN NAND1 VSS nmos_lvt nfin=2 l=20n $ static logic, minimum size
NC12 NAND1 NCODE1 VSS VSS nmos_lvt nfin=2 l=20n $ static logic, minimum size
NC13 ONB1 EN VDD VDD pmos_lvt nfin=2 l=20n $ static logic, minimum size
NC14 ONB1 NCODE1 VDD VDD pmos_lvt nfin=2 l=20n $ static logic, minimum size
NC15 ON1 ONB1 VSS VSS nmos_lvt nfin=2 l=20n $ static logic, minimum size
NC16 ON1 ONB1 VDD VDD pmos_lvt nfin=2 l=20n $ static logic, minimum size
NC01 ONB0 EN NAND0 VSS nmos_lvt nfin=2 l=20n $ static logic, minimum size
NC02 NAND0 NCODE0 VSS VSS nmos_lvt nfin=2 l=20n $ static logic, minimum size
NC03 ONB0 EN VDD VDD pmos_lvt nfin=2 l=20n $ static logic, minimum size
NC04 ONB0 NCODE0 VDD VDD pmos_lvt nfin=2 l=20n $ static logic, minimum size
NC05 ON0 ONB0 VSS VSS nmos_lvt nfin=2 l=20n $ static logic, minimum size
NC06 ON0 ONB0 VDD VDD pmos_lvt nfin=2 l=20n $ static logic, minimum size

* RETURN BANKS
* Each unit is one l=80n device under a slvt cascode that its group shares at the same fin density.
* The pair moves 1.3 % over VX 0.15 to 0.55 V, against 3.4 % for a stack of four l=80n devices and
* 12 % for one l=320n device (DC sweep at 125 nA), so one matched instance a unit meets the leak budget.
* weight 12.5, always on
* Half a unit below 13, so that n = 13.5 + code/2 and the reset code 12 leaves R1*C1 about 2 % under
* T/(2K) at tt. The passive spread alone then carries the untrimmed figure at ss and ff, at both
* temperature ends, where n rises 2.5 % hot.
NTNF NDF G NDFM VSS nmos_slvt nfin=50 l=40n $ cascode of the group, 2 fins a unit like the sense leg
NBNF0 NDFM G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBNF1 NDFM G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBNF2 NDFM G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBNF3 NDFM G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBNF4 NDFM G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBNF5 NDFM G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBNF6 NDFM G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBNF7 NDFM G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBNF8 NDFM G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBNF9 NDFM G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBNF10 NDFM G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBNF11 NDFM G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBNF12 NDFM G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBNF13 NDFM G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBNF14 NDFM G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBNF15 NDFM G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBNF16 NDFM G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBNF17 NDFM G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBNF18 NDFM G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBNF19 NDFM G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBNF20 NDFM G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBNF21 NDFM G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBNF22 NDFM G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBNF23 NDFM G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBNF24 NDFM G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NTPF PDF PB PDFM VDD pmos_slvt nfin=50 l=40n $ cascode of the group, 2 fins a unit like the reference
NBPF0 PDFM PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBPF1 PDFM PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBPF2 PDFM PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBPF3 PDFM PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBPF4 PDFM PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBPF5 PDFM PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBPF6 PDFM PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBPF7 PDFM PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBPF8 PDFM PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBPF9 PDFM PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBPF10 PDFM PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBPF11 PDFM PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBPF12 PDFM PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBPF13 PDFM PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBPF14 PDFM PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBPF15 PDFM PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBPF16 PDFM PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBPF17 PDFM PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBPF18 PDFM PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBPF19 PDFM PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBPF20 PDFM PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBPF21 PDFM PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBPF22 PDFM PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBPF23 PDFM PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBPF24 PDFM PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NSNF1 NDF EN VX VSS nmos_slvt nfin=8 l=20n $ transmission gate, under 5 mV drop at VX 0.15 to 0.55 V
NSNF2 NDF ENB VX VDD pmos_slvt nfin=8 l=20n $ transmission gate, under 5 mV drop at VX 0.15 to 0.55 V
NSPF1 PDF EN VX VSS nmos_slvt nfin=8 l=20n $ transmission gate, under 5 mV drop at VX 0.15 to 0.55 V
NSPF2 PDF ENB VX VDD pmos_slvt nfin=8 l=20n $ transmission gate, under 5 mV drop at VX 0.15 to 0.55 V
* weight 8 (NCODE4)
NTN4 ND4 G ND4M VSS nmos_slvt nfin=32 l=40n $ cascode of the group, 2 fins a unit like the sense leg
NBN40 ND4M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN41 ND4M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN42 ND4M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN43 ND4M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN44 ND4M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN45 ND4M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN46 ND4M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN47 ND4M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN48 ND4M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN49 ND4M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN410 ND4M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN411 ND4M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN412 ND4M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN413 ND4M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN414 ND4M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN415 ND4M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NTP4 PD4 PB PD4M VDD pmos_slvt nfin=32 l=40n $ cascode of the group, 2 fins a unit like the reference
NBP40 PD4M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP41 PD4M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP42 PD4M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP43 PD4M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP44 PD4M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP45 PD4M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP46 PD4M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP47 PD4M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP48 PD4M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP49 PD4M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP410 PD4M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP411 PD4M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP412 PD4M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP413 PD4M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP414 PD4M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP415 PD4M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NSN41 ND4 ON4 VX VSS nmos_slvt nfin=8 l=20n $ transmission gate, under 5 mV drop at VX 0.15 to 0.55 V
NSN42 ND4 ONB4 VX VDD pmos_slvt nfin=8 l=20n $ transmission gate, under 5 mV drop at VX 0.15 to 0.55 V
NSP41 PD4 ON4 VX VSS nmos_slvt nfin=8 l=20n $ transmission gate, under 5 mV drop at VX 0.15 to 0.55 V
NSP42 PD4 ONB4 VX VDD pmos_slvt nfin=8 l=20n $ transmission gate, under 5 mV drop at VX 0.15 to 0.55 V
* weight 4 (NCODE3)
NTN3 ND3 G ND3M VSS nmos_slvt nfin=16 l=40n $ cascode of the group, 2 fins a unit like the sense leg
NBN30 ND3M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN31 ND3M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN32 ND3M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN33 ND3M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN34 ND3M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN35 ND3M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN36 ND3M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN37 ND3M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NTP3 PD3 PB PD3M VDD pmos_slvt nfin=16 l=40n $ cascode of the group, 2 fins a unit like the reference
NBP30 PD3M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP31 PD3M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP32 PD3M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP33 PD3M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP34 PD3M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP35 PD3M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP36 PD3M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP37 PD3M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NSN31 ND3 ON3 VX VSS nmos_slvt nfin=8 l=20n $ transmission gate, under 5 mV drop at VX 0.15 to 0.55 V
NSN32 ND3 ONB3 VX VDD pmos_slvt nfin=8 l=20n $ transmission gate, under 5 mV drop at VX 0.15 to 0.55 V
NSP31 PD3 ON3 VX VSS nmos_slvt nfin=8 l=20n $ transmission gate, under 5 mV drop at VX 0.15 to 0.55 V
NSP32 PD3 ONB3 VX VDD pmos_slvt nfin=8 l=20n $ transmission gate, under 5 mV drop at VX 0.15 to 0.55 V
* weight 2 (NCODE2)
NTN2 ND2 G ND2M VSS nmos_slvt nfin=8 l=40n $ cascode of the group, 2 fins a unit like the sense leg
NBN20 ND2M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN21 ND2M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN22 ND2M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN23 ND2M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NTP2 PD2 PB PD2M VDD pmos_slvt nfin=8 l=40n $ cascode of the group, 2 fins a unit like the reference
NBP20 PD2M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP21 PD2M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP22 PD2M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP23 PD2M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NSN21 ND2 ON2 VX VSS nmos_slvt nfin=4 l=20n $ transmission gate, under 5 mV drop at VX 0.15 to 0.55 V
NSN22 ND2 ONB2 VX VDD pmos_slvt nfin=4 l=20n $ transmission gate, under 5 mV drop at VX 0.15 to 0.55 V
NSP21 PD2 ON2 VX VSS nmos_slvt nfin=4 l=20n $ transmission gate, under 5 mV drop at VX 0.15 to 0.55 V
NSP22 PD2 ONB2 VX VDD pmos_slvt nfin=4 l=20n $ transmission gate, under 5 mV drop at VX 0.15 to 0.55 V
* weight 1 (NCODE1)
NTN1 ND1 G ND1M VSS nmos_slvt nfin=4 l=40n $ cascode of the group, 2 fins a unit like the sense leg
NBN10 ND1M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN11 ND1M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NTP1 PD1 PB PD1M VDD pmos_slvt nfin=4 l=40n $ cascode of the group, 2 fins a unit like the reference
NBP10 PD1M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP11 PD1M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NSN11 ND1 ON1 VX VSS nmos_slvt nfin=2 l=20n $ transmission gate, under 5 mV drop at VX 0.15 to 0.55 V
NSN12 ND1 ONB1 VX VDD pmos_slvt nfin=2 l=20n $ transmission gate, under 5 mV drop at VX 0.15 to 0.55 V
NSP11 PD1 ON1 VX VSS nmos_slvt nfin=2 l=20n $ transmission gate, under 5 mV drop at VX 0.15 to 0.55 V
NSP12 PD1 ONB1 VX VDD pmos_slvt nfin=2 l=20n $ transmission gate, under 5 mV drop at VX 0.15 to 0.55 V
* weight 1/2 (NCODE0)
NTN0 ND0 G ND0M VSS nmos_slvt nfin=2 l=40n $ cascode of the group, 2 fins a unit like the sense leg
NBN00 ND0M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NTP0 PD0 PB PD0M VDD pmos_slvt nfin=2 l=40n $ cascode of the group, 2 fins a unit like the reference
NBP00 PD0M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NSN01 ND0 ON0 VX VSS nmos_slvt nfin=2 l=20n $ transmission gate, under 5 mV drop at VX 0.15 to 0.55 V
NSN02 ND0 ONB0 VX VDD pmos_slvt nfin=2 l=20n $ transmission gate, under 5 mV drop at VX 0.15 to 0.55 V
NSP01 PD0 ON0 VX VSS nmos_slvt nfin=2 l=20n $ transmission gate, under 5 mV drop at VX 0.15 to 0.55 V
NSP02 PD0 ONB0 VX VDD pmos_slvt nfin=2 l=20n $ transmission gate, under 5 mV drop at VX 0.15 to 0.55 V

* WIRE LOAD
CW1 PB VSS {cwire}
CW2 G VSS {cwire}
CW3 Y VSS {cwire}
CW4 S VSS {cwire}
CW5 VB1 VSS {cwire}
CW6 SR VSS {cwire}
CW7 IDLE VSS {cwire}
CW8 EN VSS {cwire}
CW9 ENB VSS {cwire}
CW10 NOR1 VSS {cwire}
CW11 ONB4 VSS {cwire}
CW12 ON4 VSS {cwire}
CW13 NAND4 VSS {cwire}
CW14 ONB3 VSS {cwire}
CW15 ON3 VSS {cwire}
CW16 NAND3 VSS {cwire}
CW17 ONB2 VSS {cwire}
CW18 ON2 VSS {cwire}
CW19 NAND2 VSS {cwire}
CW20 ONB1 VSS {cwire}
CW21 ON1 VSS {cwire}
CW22 NAND1 VSS {cwire}
CW23 ONB0 VSS {cwire}
CW24 ON0 VSS {cwire}
CW25 NAND0 VSS {cwire}
CW26 NDF VSS {cwire}
CW27 PDF VSS {cwire}
CW28 ND4 VSS {cwire}
CW29 PD4 VSS {cwire}
CW30 ND3 VSS {cwire}
CW31 PD3 VSS {cwire}
CW32 ND2 VSS {cwire}
CW33 PD2 VSS {cwire}
CW34 ND1 VSS {cwire}
CW35 PD1 VSS {cwire}
CW36 ND0 VSS {cwire}
CW37 PD0 VSS {cwire}
CW38 PBM VSS {cwire}
CW39 VB1M VSS {cwire}
CW40 YM VSS {cwire}
CW41 SM VSS {cwire}
CW42 NDFM VSS {cwire}
CW43 PDFM VSS {cwire}
CW44 ND4M VSS {cwire}
CW45 PD4M VSS {cwire}
CW46 ND3M VSS {cwire}
CW47 PD3M VSS {cwire}
CW48 ND2M VSS {cwire}
CW49 PD2M VSS {cwire}
CW50 ND1M VSS {cwire}
CW51 PD1M VSS {cwire}
CW52 ND0M VSS {cwire}
CW53 PD0M VSS {cwire}
CW54 SA VSS {cwire}
CW55 KA VSS {cwire}
CW56 YA VSS {cwire}

.ends vcm
