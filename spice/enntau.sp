.subckt enntau REFIN PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7
+ BAND4 BAND3 BAND2 BAND1 BAND0 NCODE4 NCODE3 NCODE2 NCODE1 NCODE0 RCODE4 RCODE3 RCODE2 RCODE1 RCODE0
+ MULT CALSEL PRESET EN START RSTN NSEL2 NSEL1 NSEL0 DIV1 DIV0
+ CMPEN CHOP EARLY LATE EARLY0 LATE0 LSIGN LMAG3 LMAG2 LMAG1 LMAG0 CMPOUT VCTRL VX VDD VSS

* REFERENCE AND DETECTOR
xrefbuf REFIN REF VDD VSS refbuf
xpfd REF FB UP UPB DN DNB VDD VSS pfd
xlockwin UP DN EARLY LATE EARLY0 LATE0 VDD VSS lockwin

* PUMP AND FILTER
xcp UP UPB DN DNB IREF NSEL2 NSEL1 NSEL0 EN VCTRL VDD VSS cp
xlpf VCTRL VX VMID PRESET CALSEL VDD VSS lpf
xvcm VX NCODE4 NCODE3 NCODE2 NCODE1 NCODE0 MULT CALSEL IBV VDD VSS vcm
xleakdac VX LSIGN LMAG3 LMAG2 LMAG1 LMAG0 MULT CALSEL IBV VDD VSS leakdac
xbias VCTRL RSTN IREF IBV IRING VMID VDD VSS bias

* OSCILLATOR AND PHASE BUFFERS
xring IRING BAND4 BAND3 BAND2 BAND1 BAND0 START P0 P1 P2 P3 P4 P5 P6 P7 VDD VSS ring
xphbuf0 P0 PH0 VDD VSS phbuf
xphbuf1 P1 PH1 VDD VSS phbuf
xphbuf2 P2 PH2 VDD VSS phbuf
xphbuf3 P3 PH3 VDD VSS phbuf
xphbuf4 P4 PH4 VDD VSS phbuf
xphbuf5 P5 PH5 VDD VSS phbuf
xphbuf6 P6 PH6 VDD VSS phbuf
xphbuf7 P7 PH7 VDD VSS phbuf

* FEEDBACK DIVIDER
xdiv2 P0 HALF HALFB VDD VSS div2
xdum1 P1 VDD VSS div2load
xdum2 P2 VDD VSS div2load
xdum3 P3 VDD VSS div2load
xdum4 P4 VDD VSS div2load
xdum5 P5 VDD VSS div2load
xdum6 P6 VDD VSS div2load
xdum7 P7 VDD VSS div2load
xdivn HALF DIV1 DIV0 RSTN FB VDD VSS divn

* CALIBRATION
xcalramp REF RCODE4 RCODE3 RCODE2 RCODE1 RCODE0 IREF CALSEL CMPEN VRAMP VR CMPCLK VDD VSS calramp
xsacomp CMPCLK CHOP VRAMP VR CMPOUT VDD VSS sacomp

* WIRE LOADS
cwref REF VSS {cwire}
cwfb FB VSS {cwire}
cwup UP VSS {cwire}
cwupb UPB VSS {cwire}
cwdn DN VSS {cwire}
cwdnb DNB VSS {cwire}
cwiref IREF VSS {cwire}
cwvmid VMID VSS {cwire}
cwibv IBV VSS {cwire}
cwiring IRING VSS {cwire}
cwp0 P0 VSS {cwire}
cwp1 P1 VSS {cwire}
cwp2 P2 VSS {cwire}
cwp3 P3 VSS {cwire}
cwp4 P4 VSS {cwire}
cwp5 P5 VSS {cwire}
cwp6 P6 VSS {cwire}
cwp7 P7 VSS {cwire}
cwhalf HALF VSS {cwire}
cwhalfb HALFB VSS {cwire}
cwvramp VRAMP VSS {cwire}
cwvr VR VSS {cwire}
cwcmpclk CMPCLK VSS {cwire}
.ends enntau
