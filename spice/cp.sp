* LOGIC CELLS

.subckt cp_inv A Y VDD VSS
NIP Y A VDD VDD pmos_lvt nfin=2 l=20n $ static enable line, minimum size
NIN Y A VSS VSS nmos_lvt nfin=2 l=20n $ static enable line, minimum size
.ends cp_inv

.subckt cp_nand2 A B Y VDD VSS
NNP1 Y A VDD VDD pmos_lvt nfin=2 l=20n $ static enable line, minimum size
NNP2 Y B VDD VDD pmos_lvt nfin=2 l=20n $ static enable line, minimum size
NNN1 Y A stack VSS nmos_lvt nfin=2 l=20n $ static enable line, minimum size
NNN2 stack B VSS VSS nmos_lvt nfin=2 l=20n $ static enable line, minimum size
CW1 stack VSS {cwire}
.ends cp_nand2

* Y = not((A or B) and C)
.subckt cp_oai21 A B C Y VDD VSS
NOP1 stack A VDD VDD pmos_lvt nfin=2 l=20n $ static enable line, minimum size
NOP2 Y B stack VDD pmos_lvt nfin=2 l=20n $ static enable line, minimum size
NOP3 Y C VDD VDD pmos_lvt nfin=2 l=20n $ static enable line, minimum size
NON1 Y A foot VSS nmos_lvt nfin=2 l=20n $ static enable line, minimum size
NON2 Y B foot VSS nmos_lvt nfin=2 l=20n $ static enable line, minimum size
NON3 foot C VSS VSS nmos_lvt nfin=2 l=20n $ static enable line, minimum size
CW1 stack VSS {cwire}
CW2 foot VSS {cwire}
.ends cp_oai21

* GROUP ENABLE
* The mirror gates are switched rather than the legs, so no enable device sits in series with the
* output and the headroom at the VCTRL ends is kept.
.subckt cp_group E EB IREF UPBIAS GATEN GATEP VDD VSS
NGN1 GATEN E IREF VSS nmos_slvt nfin=2 l=20n $ pass at 0.36 V gate level, carries no DC
NGN2 GATEN EB VSS VSS nmos_lvt nfin=2 l=20n $ holds the sinks off, lvt for low leak
NGP1 GATEP E UPBIAS VSS nmos_slvt nfin=8 l=20n $ carries no DC, two fins rang the replica loop at ff
NGP2 GATEP E VDD VDD pmos_lvt nfin=2 l=20n $ holds the sources off, lvt for low leak
.ends cp_group

* UNIT CELL
* Each mirror device is sixteen one-fin instances at gm/ID 14, so the offsets of a cell average out
* against the reference diode and the replica. The low overdrive takes 0.1 V off the gate of the
* down device, and the up device holds its share at 0.55 V out with a 0.665 V supply.
.subckt cp_unit UP UPB DN DNB GATEN GATEP OUT DUMMYP DUMMYN VDD VSS
NUN1 downleg GATEN VSS VSS nmos_slvt nfin=1 l=560n $ IREF device, 0.56 uA a fin
NUN2 downleg GATEN VSS VSS nmos_slvt nfin=1 l=560n $ IREF device, 0.56 uA a fin
NUN3 downleg GATEN VSS VSS nmos_slvt nfin=1 l=560n $ IREF device, 0.56 uA a fin
NUN4 downleg GATEN VSS VSS nmos_slvt nfin=1 l=560n $ IREF device, 0.56 uA a fin
NUN5 downleg GATEN VSS VSS nmos_slvt nfin=1 l=560n $ IREF device, 0.56 uA a fin
NUN6 downleg GATEN VSS VSS nmos_slvt nfin=1 l=560n $ IREF device, 0.56 uA a fin
NUN7 downleg GATEN VSS VSS nmos_slvt nfin=1 l=560n $ IREF device, 0.56 uA a fin
NUN8 downleg GATEN VSS VSS nmos_slvt nfin=1 l=560n $ IREF device, 0.56 uA a fin
NUN9 downleg GATEN VSS VSS nmos_slvt nfin=1 l=560n $ IREF device, 0.56 uA a fin
NUN10 downleg GATEN VSS VSS nmos_slvt nfin=1 l=560n $ IREF device, 0.56 uA a fin
NUN11 downleg GATEN VSS VSS nmos_slvt nfin=1 l=560n $ IREF device, 0.56 uA a fin
NUN12 downleg GATEN VSS VSS nmos_slvt nfin=1 l=560n $ IREF device, 0.56 uA a fin
NUN13 downleg GATEN VSS VSS nmos_slvt nfin=1 l=560n $ IREF device, 0.56 uA a fin
NUN14 downleg GATEN VSS VSS nmos_slvt nfin=1 l=560n $ IREF device, 0.56 uA a fin
NUN15 downleg GATEN VSS VSS nmos_slvt nfin=1 l=560n $ IREF device, 0.56 uA a fin
NUN16 downleg GATEN VSS VSS nmos_slvt nfin=1 l=560n $ IREF device, 0.56 uA a fin
NUP1 upleg GATEP VDD VDD pmos_slvt nfin=1 l=200n $ 0.56 uA a fin, 70 mV VSD is enough at ss
NUP2 upleg GATEP VDD VDD pmos_slvt nfin=1 l=200n $ 0.56 uA a fin, 70 mV VSD is enough at ss
NUP3 upleg GATEP VDD VDD pmos_slvt nfin=1 l=200n $ 0.56 uA a fin, 70 mV VSD is enough at ss
NUP4 upleg GATEP VDD VDD pmos_slvt nfin=1 l=200n $ 0.56 uA a fin, 70 mV VSD is enough at ss
NUP5 upleg GATEP VDD VDD pmos_slvt nfin=1 l=200n $ 0.56 uA a fin, 70 mV VSD is enough at ss
NUP6 upleg GATEP VDD VDD pmos_slvt nfin=1 l=200n $ 0.56 uA a fin, 70 mV VSD is enough at ss
NUP7 upleg GATEP VDD VDD pmos_slvt nfin=1 l=200n $ 0.56 uA a fin, 70 mV VSD is enough at ss
NUP8 upleg GATEP VDD VDD pmos_slvt nfin=1 l=200n $ 0.56 uA a fin, 70 mV VSD is enough at ss
NUP9 upleg GATEP VDD VDD pmos_slvt nfin=1 l=200n $ 0.56 uA a fin, 70 mV VSD is enough at ss
NUP10 upleg GATEP VDD VDD pmos_slvt nfin=1 l=200n $ 0.56 uA a fin, 70 mV VSD is enough at ss
NUP11 upleg GATEP VDD VDD pmos_slvt nfin=1 l=200n $ 0.56 uA a fin, 70 mV VSD is enough at ss
NUP12 upleg GATEP VDD VDD pmos_slvt nfin=1 l=200n $ 0.56 uA a fin, 70 mV VSD is enough at ss
NUP13 upleg GATEP VDD VDD pmos_slvt nfin=1 l=200n $ 0.56 uA a fin, 70 mV VSD is enough at ss
NUP14 upleg GATEP VDD VDD pmos_slvt nfin=1 l=200n $ 0.56 uA a fin, 70 mV VSD is enough at ss
NUP15 upleg GATEP VDD VDD pmos_slvt nfin=1 l=200n $ 0.56 uA a fin, 70 mV VSD is enough at ss
NUP16 upleg GATEP VDD VDD pmos_slvt nfin=1 l=200n $ 0.56 uA a fin, 70 mV VSD is enough at ss
NUS1 upleg UPB OUT VDD pmos_slvt nfin=2 l=20n $ UP steer, slvt conducts 8 uA/fin at 0.35 V VSG (gmid.txt)
NUS2 upleg UP DUMMYP VDD pmos_slvt nfin=2 l=20n $ same as NUS1 so upleg sees one load in both states
NUS3 downleg DN OUT VSS nmos_slvt nfin=2 l=20n $ DN steer, slvt conducts 11 uA/fin at 0.35 V VGS (gmid.txt)
NUS4 downleg DNB DUMMYN VSS nmos_slvt nfin=2 l=20n $ same as NUS3 so downleg sees one load in both states
CW1 upleg VSS {cwire}
CW2 downleg VSS {cwire}
.ends cp_unit

* AMPLIFIER
* Complementary input pairs folded into slvt diodes, so the amplifier works over 0.15 to 0.55 V
* of input common mode. The output current rises when PLUS is above MINUS.
.subckt cp_amp PLUS MINUS OUT BIASN BIASP VDD VSS
NAN1 foldp PLUS tailn VSS nmos_slvt nfin=4 l=40n $ 0.25 V VGS at 2.3 uA/fin, works from 0.3 V input (gmid.txt)
NAN2 mirp MINUS tailn VSS nmos_slvt nfin=4 l=40n $ pair with NAN1
NAN3 tailn BIASN VSS VSS nmos_slvt nfin=16 l=560n $ IREF unit, 9 uA tail
NAP1 foldn PLUS tailp VDD pmos_slvt nfin=4 l=40n $ 0.28 V VSG at 2.3 uA/fin, works up to 0.4 V input (gmid.txt)
NAP2 mirn MINUS tailp VDD pmos_slvt nfin=4 l=40n $ pair with NAP1
NAP3 tailp BIASP VDD VDD pmos_lvt nfin=2 l=40n $ 9 uA tail, same device as the bias diode

* folding diodes and cross mirrors
NAP5 foldp foldp VDD VDD pmos_slvt nfin=8 l=40n $ wide slvt keeps 0.1 V across NAN1 at 0.55 V input
NAP6 mirp mirp VDD VDD pmos_slvt nfin=8 l=40n $ matches NAP5
NAP7 foldn mirp VDD VDD pmos_slvt nfin=8 l=40n $ returns the MINUS share of the NMOS pair
NAN5 foldn foldn VSS VSS nmos_slvt nfin=4 l=40n $ slvt keeps 0.1 V across NAP1 at 0.15 V input
NAN6 mirn mirn VSS VSS nmos_slvt nfin=4 l=40n $ matches NAN5
NAN7 foldp mirn VSS VSS nmos_slvt nfin=4 l=40n $ returns the MINUS share of the PMOS pair

* output
NAP8 OUT foldp VDD VDD pmos_slvt nfin=8 l=40n $ 1:1 with NAP5
NAN8 OUT foldn VSS VSS nmos_slvt nfin=4 l=40n $ 1:1 with NAN5

CW1 tailn VSS {cwire}
CW2 tailp VSS {cwire}
CW3 foldp VSS {cwire}
CW4 mirp VSS {cwire}
CW5 foldn VSS {cwire}
CW6 mirn VSS {cwire}
.ends cp_amp

* CHARGE PUMP
.subckt cp UP UPB DN DNB IREF NSEL2 NSEL1 NSEL0 EN VCTRL VDD VSS

* cell count decode
* NSEL0 selects the base seven cells, which EN alone enables, so it is left unconnected.
XLOG1 EN enb VDD VSS cp_inv
XLOG2 NSEL1 NSEL2 EN eightb VDD VSS cp_oai21
XLOG3 eightb eight VDD VSS cp_inv
XLOG4 NSEL2 EN nineb VDD VSS cp_nand2
XLOG5 nineb nine VDD VSS cp_inv

* mirror gate switches
XGRP1 EN enb IREF upbias gaten gatep VDD VSS cp_group
XGRP2 eight eightb IREF upbias eightn eightp VDD VSS cp_group
XGRP3 nine nineb IREF upbias ninen ninep VDD VSS cp_group

* amplifier tail bias
NTP1 tailbias gaten VSS VSS nmos_slvt nfin=16 l=560n $ IREF unit, off with EN low
NTP2 tailbias tailbias VDD VDD pmos_lvt nfin=2 l=40n $ diode for the three PMOS tails

* replica loop
* The amplifier sets upbias so that the replica cell, with its own output held at VCTRL, sources
* what it sinks. CC1 splits the poles around the replica PMOS, and RZ1 moves the Miller zero into
* the left half plane because the replica gm is only about 0.2 mS. Without RZ1 the loop rang after
* the first UP pulse and left the sources off for several cycles. Two replica cells average the
* offsets of their mirror devices against the units.
XREP1 VDD VSS VDD VSS gaten gatep replica dummyp dummyn VDD VSS cp_unit
XREP2 VDD VSS VDD VSS gaten gatep replica dummyp dummyn VDD VSS cp_unit
XAMP replica VCTRL upbias gaten tailbias VDD VSS cp_amp
RZ1 upbias miller {10k*rscale}
CC1 miller replica {1p*cscale}
NOFF1 upbias EN VDD VDD pmos_lvt nfin=2 l=20n $ parks upbias at VDD when disabled, lvt for low leak
NOFF2 replica enb VSS VSS nmos_lvt nfin=2 l=20n $ ties the replica node low when disabled

* dummy followers
* Each follower only sinks (dummyp) or sources (dummyn) the steered-off current, so one output
* device is enough. A dummy left at a fixed level shared up to 0.8 fC a pulse into VCTRL at the
* ends of the range. Disabled, the dummies and the replica node are tied to the rails, because
* floating nodes stopped the DC operating point from converging at ff.
XFP dummyp VCTRL sinkgate gaten tailbias VDD VSS cp_amp
NFP1 dummyp sinkgate VSS VSS nmos_lvt nfin=8 l=20n $ 8 uA/fin at 0.38 V VGS, sinks 81 uA at 0.15 V (gmid.txt)
NFP2 sinkgate EN VDD VDD pmos_lvt nfin=2 l=20n $ turns NFP1 on to tie dummyp low when disabled
RZ2 sinkgate sinkmiller {1k*rscale}
CC2 sinkmiller dummyp {0.5p*cscale}
XFN dummyn VCTRL sourcegate gaten tailbias VDD VSS cp_amp
NFN1 dummyn sourcegate VDD VDD pmos_lvt nfin=10 l=20n $ 7.4 uA/fin at 0.4 V VSG, sources 81 uA at 0.15 V (gmid.txt)
NFN2 sourcegate enb VSS VSS nmos_lvt nfin=2 l=20n $ turns NFN1 on to tie dummyn high when disabled
RZ3 sourcegate sourcemiller {1k*rscale}
CC3 sourcemiller dummyn {0.5p*cscale}

* follower bleeds
* A 9 uA bleed on each dummy keeps its follower out of cutoff while UP or DN is held on, so the
* follower never rails. A railed follower made the DC sweep fail to converge at ff.
NBL1 dummyp tailbias VDD VDD pmos_lvt nfin=2 l=40n $ 9 uA, same device as the tail bias diode
NBL2 dummyn gaten VSS VSS nmos_slvt nfin=16 l=560n $ IREF unit, 9 uA

* unit cells
XU1 UP UPB DN DNB gaten gatep VCTRL dummyp dummyn VDD VSS cp_unit
XU2 UP UPB DN DNB gaten gatep VCTRL dummyp dummyn VDD VSS cp_unit
XU3 UP UPB DN DNB gaten gatep VCTRL dummyp dummyn VDD VSS cp_unit
XU4 UP UPB DN DNB gaten gatep VCTRL dummyp dummyn VDD VSS cp_unit
XU5 UP UPB DN DNB gaten gatep VCTRL dummyp dummyn VDD VSS cp_unit
XU6 UP UPB DN DNB gaten gatep VCTRL dummyp dummyn VDD VSS cp_unit
XU7 UP UPB DN DNB gaten gatep VCTRL dummyp dummyn VDD VSS cp_unit
XU8 UP UPB DN DNB eightn eightp VCTRL dummyp dummyn VDD VSS cp_unit
XU9 UP UPB DN DNB ninen ninep VCTRL dummyp dummyn VDD VSS cp_unit

* wire loads
CW1 enb VSS {cwire}
CW2 eightb VSS {cwire}
CW3 eight VSS {cwire}
CW4 nineb VSS {cwire}
CW5 nine VSS {cwire}
CW6 upbias VSS {cwire}
CW7 gaten VSS {cwire}
CW8 gatep VSS {cwire}
CW9 eightn VSS {cwire}
CW10 eightp VSS {cwire}
CW11 ninen VSS {cwire}
CW12 ninep VSS {cwire}
CW13 tailbias VSS {cwire}
CW14 replica VSS {cwire}
CW15 miller VSS {cwire}
CW16 dummyp VSS {cwire}
CW17 dummyn VSS {cwire}
CW18 sinkgate VSS {cwire}
CW19 sinkmiller VSS {cwire}
CW20 sourcegate VSS {cwire}
CW21 sourcemiller VSS {cwire}
.ends cp
