* Behavioural stand-ins for the loop bench, with the ports of the IP blocks

* DETECTOR
* Resettable D flops on REF and FB, reset through an AND with 40 ps of delay.
.subckt pfd_beh REF FB UP UPB DN DNB VDD VSS
aref [REF FB] [refd fbd] pfd_beh_adc
ahigh high pfd_beh_one
aup high refd lo clear upd upbd pfd_beh_flop
adn high fbd lo clear dnd dnbd pfd_beh_flop
aclr [upd dnd] clear pfd_beh_and
alow lo pfd_beh_zero
aout [upd upbd dnd dnbd] [UP UPB DN DNB] pfd_beh_dac
.model pfd_beh_adc adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1e-13 fall_delay=1e-13)
.model pfd_beh_one d_pullup
.model pfd_beh_zero d_pulldown
.model pfd_beh_flop d_dff(clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 rise_delay=1e-12 fall_delay=1e-12)
.model pfd_beh_and d_and(rise_delay=40e-12 fall_delay=1e-12)
.model pfd_beh_dac dac_bridge(out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12)
.ends pfd_beh

* PUMP
* N/2 cells of 9 uA, scaled as 1/R1, steered by UP and DN.
.subckt cp_beh UP UPB DN DNB IREF NSEL2 NSEL1 NSEL0 EN VCTRL VDD VSS
bpump VSS VCTRL i = {9u/rscale}*(7 + (v(NSEL1)+v(NSEL2))/{vdd} + v(NSEL2)/{vdd})
+ * v(EN)/{vdd} * (v(UP) - v(DN))/{vdd}
.ends cp_beh

* FILTER
.subckt lpf_beh VCTRL VX VMID PRESET CALSEL VDD VSS
r1 VCTRL VX {2.5k*rscale}
c2 VCTRL VSS {1.28p*cscale}
.ends lpf_beh

.subckt vcm_beh VX NCODE4 NCODE3 NCODE2 NCODE1 NCODE0 MULT CALSEL IBV VDD VSS params: n=20
* C1 = Ca with MULT low and n Ca with MULT high. The switched share tracks VX while it is off, so
* MULT moves no charge; a current of ddt(VX) scaled by MULT stalled the step when MULT rose.
ca VX VSS {19.2p*cscale}
cm CM VSS {(n-1)*19.2p*cscale}
smult VX CM MULT VSS vcm_beh_switch
btrack CM VSS i=(v(CM)-v(VX))*(1-min(max(v(MULT)/{vdd},0),1))
.model vcm_beh_switch sw(vt={vdd/2} vh=0.05 ron=1 roff=1e12)
.ends vcm_beh

* BIAS
.subckt bias_beh VCTRL RSTN IREF IBV IRING VMID VDD VSS
iref VDD IREF {9u/rscale}
nref IREF IREF VSS VSS nmos_slvt nfin=16 l=560n
ibv VDD IBV 2u
nbv IBV IBV VSS VSS nmos_lvt nfin=2 l=40n
vmid VMID VSS 0.35
riring IRING VSS 1meg
.ends bias_beh

* RING AND DIVIDERS
* Frequency against VCTRL from a table fitted to the ring bench, divided by ndiv.
.subckt ringdiv_beh VCTRL FB VDD VSS params: v1=0.15 v2=0.35 v3=0.55 f1=3.4e9 f2=4e9 f3=4.6e9 ndiv=16 phase=0
aosc VCTRL ck ringdiv_beh_osc
adiv ck fbd ringdiv_beh_div
aout [fbd] [FB] ringdiv_beh_dac
.model ringdiv_beh_osc d_osc(cntl_array=[{v1} {v2} {v3}] freq_array=[{f1} {f2} {f3}]
+ duty_cycle=0.5 init_phase={phase} rise_delay=1e-13 fall_delay=1e-13)
.model ringdiv_beh_div d_fdiv(div_factor={ndiv} high_cycles={ndiv/2} i_count=0 rise_delay=1e-13 fall_delay=1e-13)
.model ringdiv_beh_dac dac_bridge(out_low=0 out_high={vdd} t_rise=20e-12 t_fall=20e-12)
.ends ringdiv_beh

.subckt refbuf_beh REFIN REF VDD VSS
aref [REFIN] [refd] refbuf_beh_adc
aout [refd] [REF] refbuf_beh_dac
.model refbuf_beh_adc adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1e-13 fall_delay=1e-13)
.model refbuf_beh_dac dac_bridge(out_low=0 out_high={vdd} t_rise=20e-12 t_fall=20e-12)
.ends refbuf_beh
