* Enntau loop on behavioural blocks at tt
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include behavioural.sp
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15e-15
.param vlock=0.35 tref=4n

vdd VDD 0 {vdd}
vsrc src 0 pulse(0 {vdd} 0 20p 20p {tref/2-20p} {tref})
rsrc src REFIN 50

xref REFIN REF VDD 0 refbuf_beh
xpfd REF FB UP UPB DN DNB VDD 0 pfd_beh
xcp UP UPB DN DNB IREF 0 VDD 0 VDD VCTRL VDD 0 cp_beh
xlpf VCTRL VX VMID 0 0 VDD 0 lpf_beh
xvcm VX 0 VDD VDD 0 0 VDD 0 IBV VDD 0 vcm_beh n=20
xbias VCTRL VDD IREF IBV IRING VMID VDD 0 bias_beh
xosc VCTRL FB VDD 0 ringdiv_beh phase=0

* the multiplier's switched share starts at VX, or MULT would share its charge at once
.ic v(VCTRL)={vlock} v(VX)={vlock} v(xvcm.cm)={vlock}
.tran 5p 1u uic
.control
run
wrdata loop_behavioural.dat v(REF) v(FB) v(VCTRL) v(VX)
.endc
.end
