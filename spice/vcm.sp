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
* weight 9.5, always on
* n = 10.5 + 0.75*code, so the reset code 12 still gives 19.5 and leaves R1*C1 about 2 % under
* T/(2K) at tt. The range, 10.5 to 33.75, covers the passives at ss and ff (about 0.76 and 1.39
* times the nominal n) with room for the ratio's mismatch.
NTNF NDF G NDFM VSS nmos_slvt nfin=38 l=40n $ cascode of the group, 2 fins a unit like the sense leg
NBNF_0 NDFM G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBNF_1 NDFM G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBNF_2 NDFM G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBNF_3 NDFM G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBNF_4 NDFM G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBNF_5 NDFM G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBNF_6 NDFM G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBNF_7 NDFM G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBNF_8 NDFM G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBNF_9 NDFM G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBNF_10 NDFM G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBNF_11 NDFM G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBNF_12 NDFM G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBNF_13 NDFM G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBNF_14 NDFM G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBNF_15 NDFM G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBNF_16 NDFM G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBNF_17 NDFM G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBNF_18 NDFM G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NTPF PDF PB PDFM VDD pmos_slvt nfin=38 l=40n $ cascode of the group, 2 fins a unit like the reference
NBPF_0 PDFM PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBPF_1 PDFM PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBPF_2 PDFM PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBPF_3 PDFM PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBPF_4 PDFM PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBPF_5 PDFM PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBPF_6 PDFM PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBPF_7 PDFM PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBPF_8 PDFM PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBPF_9 PDFM PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBPF_10 PDFM PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBPF_11 PDFM PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBPF_12 PDFM PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBPF_13 PDFM PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBPF_14 PDFM PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBPF_15 PDFM PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBPF_16 PDFM PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBPF_17 PDFM PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBPF_18 PDFM PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NSNF1 NDF EN VX VSS nmos_slvt nfin=8 l=20n $ transmission gate, under 5 mV drop at VX 0.15 to 0.55 V
NSNF2 NDF ENB VX VDD pmos_slvt nfin=8 l=20n $ transmission gate, under 5 mV drop at VX 0.15 to 0.55 V
NSPF1 PDF EN VX VSS nmos_slvt nfin=8 l=20n $ transmission gate, under 5 mV drop at VX 0.15 to 0.55 V
NSPF2 PDF ENB VX VDD pmos_slvt nfin=8 l=20n $ transmission gate, under 5 mV drop at VX 0.15 to 0.55 V
* weight 12 (NCODE4)
NTN4 ND4 G ND4M VSS nmos_slvt nfin=48 l=40n $ cascode of the group, 2 fins a unit like the sense leg
NBN4_0 ND4M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN4_1 ND4M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN4_2 ND4M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN4_3 ND4M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN4_4 ND4M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN4_5 ND4M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN4_6 ND4M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN4_7 ND4M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN4_8 ND4M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN4_9 ND4M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN4_10 ND4M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN4_11 ND4M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN4_12 ND4M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN4_13 ND4M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN4_14 ND4M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN4_15 ND4M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN4_16 ND4M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN4_17 ND4M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN4_18 ND4M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN4_19 ND4M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN4_20 ND4M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN4_21 ND4M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN4_22 ND4M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN4_23 ND4M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NTP4 PD4 PB PD4M VDD pmos_slvt nfin=48 l=40n $ cascode of the group, 2 fins a unit like the reference
NBP4_0 PD4M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP4_1 PD4M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP4_2 PD4M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP4_3 PD4M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP4_4 PD4M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP4_5 PD4M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP4_6 PD4M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP4_7 PD4M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP4_8 PD4M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP4_9 PD4M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP4_10 PD4M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP4_11 PD4M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP4_12 PD4M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP4_13 PD4M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP4_14 PD4M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP4_15 PD4M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP4_16 PD4M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP4_17 PD4M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP4_18 PD4M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP4_19 PD4M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP4_20 PD4M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP4_21 PD4M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP4_22 PD4M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP4_23 PD4M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NSN41 ND4 ON4 VX VSS nmos_slvt nfin=12 l=20n $ transmission gate, under 5 mV drop at VX 0.15 to 0.55 V
NSN42 ND4 ONB4 VX VDD pmos_slvt nfin=12 l=20n $ transmission gate, under 5 mV drop at VX 0.15 to 0.55 V
NSP41 PD4 ON4 VX VSS nmos_slvt nfin=12 l=20n $ transmission gate, under 5 mV drop at VX 0.15 to 0.55 V
NSP42 PD4 ONB4 VX VDD pmos_slvt nfin=12 l=20n $ transmission gate, under 5 mV drop at VX 0.15 to 0.55 V
* weight 6 (NCODE3)
NTN3 ND3 G ND3M VSS nmos_slvt nfin=24 l=40n $ cascode of the group, 2 fins a unit like the sense leg
NBN3_0 ND3M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN3_1 ND3M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN3_2 ND3M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN3_3 ND3M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN3_4 ND3M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN3_5 ND3M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN3_6 ND3M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN3_7 ND3M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN3_8 ND3M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN3_9 ND3M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN3_10 ND3M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN3_11 ND3M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NTP3 PD3 PB PD3M VDD pmos_slvt nfin=24 l=40n $ cascode of the group, 2 fins a unit like the reference
NBP3_0 PD3M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP3_1 PD3M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP3_2 PD3M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP3_3 PD3M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP3_4 PD3M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP3_5 PD3M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP3_6 PD3M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP3_7 PD3M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP3_8 PD3M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP3_9 PD3M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP3_10 PD3M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP3_11 PD3M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NSN31 ND3 ON3 VX VSS nmos_slvt nfin=8 l=20n $ transmission gate, under 5 mV drop at VX 0.15 to 0.55 V
NSN32 ND3 ONB3 VX VDD pmos_slvt nfin=8 l=20n $ transmission gate, under 5 mV drop at VX 0.15 to 0.55 V
NSP31 PD3 ON3 VX VSS nmos_slvt nfin=8 l=20n $ transmission gate, under 5 mV drop at VX 0.15 to 0.55 V
NSP32 PD3 ONB3 VX VDD pmos_slvt nfin=8 l=20n $ transmission gate, under 5 mV drop at VX 0.15 to 0.55 V
* weight 3 (NCODE2)
NTN2 ND2 G ND2M VSS nmos_slvt nfin=12 l=40n $ cascode of the group, 2 fins a unit like the sense leg
NBN2_0 ND2M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN2_1 ND2M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN2_2 ND2M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN2_3 ND2M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN2_4 ND2M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN2_5 ND2M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NTP2 PD2 PB PD2M VDD pmos_slvt nfin=12 l=40n $ cascode of the group, 2 fins a unit like the reference
NBP2_0 PD2M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP2_1 PD2M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP2_2 PD2M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP2_3 PD2M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP2_4 PD2M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP2_5 PD2M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NSN21 ND2 ON2 VX VSS nmos_slvt nfin=6 l=20n $ transmission gate, under 5 mV drop at VX 0.15 to 0.55 V
NSN22 ND2 ONB2 VX VDD pmos_slvt nfin=6 l=20n $ transmission gate, under 5 mV drop at VX 0.15 to 0.55 V
NSP21 PD2 ON2 VX VSS nmos_slvt nfin=6 l=20n $ transmission gate, under 5 mV drop at VX 0.15 to 0.55 V
NSP22 PD2 ONB2 VX VDD pmos_slvt nfin=6 l=20n $ transmission gate, under 5 mV drop at VX 0.15 to 0.55 V
* weight 1.5 (NCODE1)
NTN1 ND1 G ND1M VSS nmos_slvt nfin=6 l=40n $ cascode of the group, 2 fins a unit like the sense leg
NBN1_0 ND1M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN1_1 ND1M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBN1_2 ND1M G VSS VSS nmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NTP1 PD1 PB PD1M VDD pmos_slvt nfin=6 l=40n $ cascode of the group, 2 fins a unit like the reference
NBP1_0 PD1M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP1_1 PD1M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NBP1_2 PD1M PB VDD VDD pmos_lvt nfin=2 l=80n $ bank unit, 125 nA
NSN11 ND1 ON1 VX VSS nmos_slvt nfin=3 l=20n $ transmission gate, under 5 mV drop at VX 0.15 to 0.55 V
NSN12 ND1 ONB1 VX VDD pmos_slvt nfin=3 l=20n $ transmission gate, under 5 mV drop at VX 0.15 to 0.55 V
NSP11 PD1 ON1 VX VSS nmos_slvt nfin=3 l=20n $ transmission gate, under 5 mV drop at VX 0.15 to 0.55 V
NSP12 PD1 ONB1 VX VDD pmos_slvt nfin=3 l=20n $ transmission gate, under 5 mV drop at VX 0.15 to 0.55 V
* weight 0.75 (NCODE0)
NTN0 ND0 G ND0M VSS nmos_slvt nfin=3 l=40n $ cascode of the group, 2 fins a unit like the sense leg
NBN0_0 ND0M G VSS VSS nmos_lvt nfin=3 l=80n $ three-quarter weight, 188 nA
NTP0 PD0 PB PD0M VDD pmos_slvt nfin=3 l=40n $ cascode of the group, 2 fins a unit like the reference
NBP0_0 PD0M PB VDD VDD pmos_lvt nfin=3 l=80n $ three-quarter weight, 188 nA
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
