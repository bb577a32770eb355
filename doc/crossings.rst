Corner crossings
================

The sign-off corners move transistors, supply, temperature and passives together. We also
run each block's shortest bench once at the crossings that the specification's ranges allow,
where one of them is taken to the other end of its range. All of these are schematic runs in
ngspice, outside CI, with 0.15 fF of wire on every local net.

.. csv-table::
   :header: Crossing,Case,Transistors,VDD (V),Temperature (°C),R scale,C scale

   slow_cold,slow and cold,ss,0.665,-40,1.2,1.1
   fast_hot,fast and hot at low supply,ff,0.665,125,0.8,0.9
   ff_slow_rc,"fast transistors, slow passives",ff,0.735,-40,1.2,1.1
   ss_fast_rc,"slow transistors, fast passives",ss,0.665,125,0.8,0.9

Run
---

``python3 benches/crossings.py`` runs one bench at a time, at each crossing in turn, in the
order of the table of runs. That is shortest first, except that div follows the ring, whose
fmax sets its limits. A bench keeps its own two ngspice processes. Each run gets a model header for its
crossing through the variables that the sign-off run sets (``SIGNOFF_HEADER``,
``SIGNOFF_CORNER``, ``SIGNOFF_VDD``, ``SIGNOFF_TEMP``, ``SIGNOFF_RSCALE``, ``SIGNOFF_CSCALE``,
``SIGNOFF_CWIRE``) and a folder of its own, ``build/crossings/CROSSING/BENCH``. The run is
named CROSSING/BENCH below. A run fails if its bench exits non-zero, prints nothing or a line
that is not a figure, or leaves an ngspice deck that does not include the crossing's header.
``--report`` rebuilds this page from the recorded results.

The runs used the circuits of the working tree as they stood at the time:

.. csv-table::
   :header: git describe,spice/ contents hash,Changed or new files in spice/

   ``2c3a22e``,``16522c6742e9``,none
   ``406b3a2``,``16522c6742e9``,none
   ``e47805c``,``16522c6742e9``,none
   ``406b3a2-dirty``,``16522c6742e9``,none

The commit moved while the crossings ran, but the contents of spice/ were the same in every run.

Runs
----

.. csv-table::
   :header: Run,Command,Outcome,Figures missed,Wall (min),CPU (min),Circuits at start

   slow_cold/vcm,``python3 benches/vcm.py``,failed,1,1.7,2.8,``2c3a22e 16522c6742e9``
   slow_cold/cp,``python3 benches/cp.py``,failed,1,2.5,5.0,``406b3a2 16522c6742e9``
   slow_cold/pfd,``python3 benches/pfd.py``,ran,0,1.6,3.0,``e47805c 16522c6742e9``
   slow_cold/cal,``python3 benches/cal.py``,ran,1,3.2,6.4,``e47805c 16522c6742e9``
   slow_cold/ring,``python3 benches/ring.py``,ran,0,1.4,2.2,``e47805c 16522c6742e9``
   slow_cold/div,``python3 benches/div.py``,failed,1,2.5,4.5,``e47805c 16522c6742e9``
   fast_hot/vcm,``python3 benches/vcm.py``,ran,2,1.8,2.8,``2c3a22e 16522c6742e9``
   fast_hot/cp,``python3 benches/cp.py``,ran,1,0.7,0.8,``e47805c 16522c6742e9``
   fast_hot/pfd,``python3 benches/pfd.py``,ran,0,1.3,2.4,``e47805c 16522c6742e9``
   fast_hot/cal,``python3 benches/cal.py``,ran,2,3.4,6.6,``e47805c 16522c6742e9``
   fast_hot/ring,``python3 benches/ring.py``,ran,1,1.1,1.7,``e47805c 16522c6742e9``
   fast_hot/div,``python3 benches/div.py``,ran,0,2.8,5.2,``e47805c 16522c6742e9``
   ff_slow_rc/vcm,``python3 benches/vcm.py``,ran,1,1.8,3.0,``2c3a22e 16522c6742e9``
   ff_slow_rc/cp,``python3 benches/cp.py``,ran,0,0.7,1.3,``e47805c 16522c6742e9``
   ff_slow_rc/pfd,``python3 benches/pfd.py``,ran,0,1.5,2.9,``e47805c 16522c6742e9``
   ff_slow_rc/cal,``python3 benches/cal.py``,ran,1,3.2,6.4,``e47805c 16522c6742e9``
   ff_slow_rc/ring,``python3 benches/ring.py``,ran,0,2.6,4.4,``e47805c 16522c6742e9``
   ff_slow_rc/div,``python3 benches/div.py``,ran,0,2.7,5.2,``e47805c 16522c6742e9``
   ss_fast_rc/vcm,``python3 benches/vcm.py``,ran,2,1.7,2.7,``2c3a22e 16522c6742e9``
   ss_fast_rc/cp,``python3 benches/cp.py``,ran,3,0.7,0.8,``406b3a2-dirty 16522c6742e9``
   ss_fast_rc/pfd,``python3 benches/pfd.py``,ran,0,1.2,2.4,``e47805c 16522c6742e9``
   ss_fast_rc/cal,``python3 benches/cal.py``,ran,2,3.5,6.9,``e47805c 16522c6742e9``
   ss_fast_rc/ring,``python3 benches/ring.py``,ran,1,1.3,2.1,``e47805c 16522c6742e9``
   ss_fast_rc/div,``python3 benches/div.py``,ran,0,2.7,5.0,``e47805c 16522c6742e9``

The runs took 86.6 CPU-minutes (user and system, ngspice included).

Figures
-------

Every figure that a bench printed is listed, from the schematic run CROSSING/BENCH. A limit
names its row, either the specification's or a project row of the sign-off configuration.
Where no row exists, the plan's figure for the block is used. Note these rules:

- A row bound to corners is held where the crossing's transistors are of one of them.
- The untrimmed calibration rows follow the passive spread instead, so each crossing is held
  to the row of the corner whose passives it uses.
- The pump current must be 72 µA/rscale within 7 %, because the plan holds Ip·R1 to 7 %.
- The multiplier's leak is held to the smaller of 180 nA and 0.25 % of the crossing's pump
  current.
- div2 must work to 1.2 times the ring's fmax at the same crossing, and divn to half that. A
  crossing whose ring did not run leaves these unjudged, which counts as missed.
- A figure with no limit is given for reference.

.. csv-table::
   :header: Crossing,Bench,Figure,Value,Limit,Verdict
   :widths: 12, 6, 18, 10, 40, 8

   slow_cold,vcm,(run),failed,the bench exited with 1,missed
   slow_cold,cp,(run),failed,the bench exited with 1,missed
   slow_cold,pfd,reset_ps,52.74,,
   slow_cold,pfd,tau_w_min_ps,64.7,at least 55 (plan),met
   slow_cold,pfd,tau_w_max_ps,66.29,at most 85 (plan),met
   slow_cold,pfd,tau_w_ps,65.5,,
   slow_cold,pfd,tau_w_lag_ps,66.29,,
   slow_cold,pfd,tau_w_lead_ps,64.7,,
   slow_cold,pfd,wrong_decisions,0,at most 0 (plan),met
   slow_cold,pfd,deadzone_ps,0,at most 0 (plan),met
   slow_cold,pfd,skew_ps,3.162,,
   slow_cold,pfd,net_p2_ps,0.7033,,
   slow_cold,pfd,net_m2_ps,-3.398,,
   slow_cold,pfd,net_p5_ps,3.804,,
   slow_cold,pfd,net_m5_ps,-6.401,,
   slow_cold,pfd,ref_delay_ps,30.04,,
   slow_cold,pfd,ref_rise_ps,10.02,,
   slow_cold,pfd,fd_slow_net_ps,1.013e+04,,
   slow_cold,pfd,fd_fast_net_ps,-1.141e+04,,
   slow_cold,cal,rc_error_pct,68.91,"-5 to 5 (specification, cal_trimmed)",missed
   slow_cold,cal,rc_error_nominal_pct,0.2106,,
   slow_cold,cal,untrimmed_pct,30.27,"25 to 35 (specification, cal_untrimmed_slow)",met
   slow_cold,cal,cal_fail,0,"at most 0 (project row, cal_fail)",met
   slow_cold,cal,zero_error_pct,82.02,,
   slow_cold,cal,untrimmed_zero_pct,37.72,,
   slow_cold,ring,fmin_ghz,1.98,"at most 3.4 (specification, range_low)",met
   slow_cold,ring,fmax_ghz,4.887,"at least 4.6 (specification, range_high)",met
   slow_cold,ring,overlap_min,0.8976,"at least 0.333 (specification, band_overlap)",met
   slow_cold,ring,start_ns,0.1592,at most 2 (plan),met
   slow_cold,ring,kv_ghz_per_v,3.422,2.19 to 3.81 (plan),met
   slow_cold,ring,lock_band,2,,
   slow_cold,ring,f_lock_ghz,4.043,,
   slow_cold,ring,kv_b2,3.422,,
   slow_cold,ring,kv_b3,3.335,,
   slow_cold,ring,kv_b4,3.252,,
   slow_cold,ring,power_mw,0.2502,,
   slow_cold,div,(run),failed,the bench exited with 1,missed
   fast_hot,vcm,c1_pf_code0,244.7,,
   fast_hot,vcm,c1_pf_code12,349.1,,
   fast_hot,vcm,c1_pf_code31,516.1,,
   fast_hot,vcm,c1_pf_mult0,17.3,,
   fast_hot,vcm,n_calsel_mult0,20.2,,
   fast_hot,vcm,n_code0,14.16,,
   fast_hot,vcm,n_code12,20.2,,
   fast_hot,vcm,n_code31,29.87,,
   fast_hot,vcm,rseries_ohm,457.2,,
   fast_hot,vcm,leak_na,336,"at most 180 (plan, 0.25 % of Ip)",missed
   fast_hot,vcm,leak_mult0_na,606,,
   fast_hot,vcm,vx_step_err_pct,1.591,,
   fast_hot,vcm,idd_ua,16.18,,
   fast_hot,vcm,r1_ohm_eff,2080,,
   fast_hot,vcm,preset_settle_ns,6.424,,
   fast_hot,vcm,vx_ring_mv,0.08526,,
   fast_hot,vcm,vx_settle_ns,0.865,,
   fast_hot,vcm,vcm_offset_ps,353,"-18 to 18 (project row, vcm_offset)",missed
   fast_hot,vcm,acq_c_err_pct,2.329,"-10 to 10 (project row, vcm_acquisition_c)",met
   fast_hot,vcm,switch_step_mv,2.027,"-5 to 5 (project row, vcm_switch_step)",met
   fast_hot,cp,iup_ua,88.5,"83.7 to 96.3 (plan, Ip*R1 within 7 %)",met
   fast_hot,cp,idn_ua,88.32,"83.7 to 96.3 (plan, Ip*R1 within 7 %)",met
   fast_hot,cp,match_pct,1.921,at most 2 (plan),met
   fast_hot,cp,match_pct_n14,2.048,at most 2 (plan),missed
   fast_hot,cp,match_pct_n18,1.796,at most 2 (plan),met
   fast_hot,cp,leak_na,134.8,,
   fast_hot,cp,idle_na,64.57,,
   fast_hot,cp,ip_ratio_n14,0.8721,,
   fast_hot,cp,ip_ratio_n18,1.129,,
   fast_hot,cp,q_up_fc,8.811,,
   fast_hot,cp,q_dn_fc,8.936,,
   fast_hot,cp,q_mismatch_pct,-1.407,,
   fast_hot,pfd,reset_ps,46.94,,
   fast_hot,pfd,tau_w_min_ps,75.39,at least 55 (plan),met
   fast_hot,pfd,tau_w_max_ps,75.84,at most 85 (plan),met
   fast_hot,pfd,tau_w_ps,75.62,,
   fast_hot,pfd,tau_w_lag_ps,75.84,,
   fast_hot,pfd,tau_w_lead_ps,75.39,,
   fast_hot,pfd,wrong_decisions,0,at most 0 (plan),met
   fast_hot,pfd,deadzone_ps,0,at most 0 (plan),met
   fast_hot,pfd,skew_ps,3.137,,
   fast_hot,pfd,net_p2_ps,1.998,,
   fast_hot,pfd,net_m2_ps,-2.187,,
   fast_hot,pfd,net_p5_ps,5.185,,
   fast_hot,pfd,net_m5_ps,-5.236,,
   fast_hot,pfd,ref_delay_ps,25.56,,
   fast_hot,pfd,ref_rise_ps,8.044,,
   fast_hot,pfd,fd_slow_net_ps,1.017e+04,,
   fast_hot,pfd,fd_fast_net_ps,-1.138e+04,,
   fast_hot,cal,rc_error_pct,36.3,"-5 to 5 (specification, cal_trimmed)",missed
   fast_hot,cal,rc_error_nominal_pct,5.79,,
   fast_hot,cal,untrimmed_pct,-27.28,"-35 to -25 (specification, cal_untrimmed_fast)",met
   fast_hot,cal,cal_fail,1,"at most 0 (project row, cal_fail)",missed
   fast_hot,cal,zero_error_pct,89.77,,
   fast_hot,cal,untrimmed_zero_pct,-7.734,,
   fast_hot,ring,fmin_ghz,2.394,"at most 3.4 (specification, range_low)",met
   fast_hot,ring,fmax_ghz,6.5,"at least 4.6 (specification, range_high)",met
   fast_hot,ring,overlap_min,0.7596,"at least 0.333 (specification, band_overlap)",met
   fast_hot,ring,start_ns,0.119,at most 2 (plan),met
   fast_hot,ring,kv_ghz_per_v,1.98,2.19 to 3.81 (plan),missed
   fast_hot,ring,lock_band,12,,
   fast_hot,ring,f_lock_ghz,4.046,,
   fast_hot,ring,kv_b11,2.031,,
   fast_hot,ring,kv_b12,1.98,,
   fast_hot,ring,kv_b13,1.932,,
   fast_hot,ring,power_mw,0.431,,
   fast_hot,div,div2_fmax_ghz,24,"at least 7.8 (plan, 1.2 times the ring's fmax)",met
   fast_hot,div,div2_fmin_ok,1,at least 1 (plan),met
   fast_hot,div,div2_cin_ff,0.134,,
   fast_hot,div,divn_fmax_ghz,14.76,"at least 3.9 (plan, 1.2 times the ring's fmax)",met
   fast_hot,div,ratio_errors,0,at most 0 (plan),met
   fast_hot,div,latency_ps,77.17,,
   fast_hot,div,reset_edges,2,,
   fast_hot,div,fb_high_ps,1506,,
   fast_hot,div,power_uw,11.63,,
   ff_slow_rc,vcm,c1_pf_code0,288.4,,
   ff_slow_rc,vcm,c1_pf_code12,416.6,,
   ff_slow_rc,vcm,c1_pf_code31,619.5,,
   ff_slow_rc,vcm,c1_pf_mult0,21.13,,
   ff_slow_rc,vcm,n_calsel_mult0,19.72,,
   ff_slow_rc,vcm,n_code0,13.65,,
   ff_slow_rc,vcm,n_code12,19.72,,
   ff_slow_rc,vcm,n_code31,29.33,,
   ff_slow_rc,vcm,rseries_ohm,61.55,,
   ff_slow_rc,vcm,leak_na,45.7,"at most 150 (plan, 0.25 % of Ip)",met
   ff_slow_rc,vcm,leak_mult0_na,2.616,,
   ff_slow_rc,vcm,vx_step_err_pct,-3.496,,
   ff_slow_rc,vcm,idd_ua,15.4,,
   ff_slow_rc,vcm,r1_ohm_eff,3057,,
   ff_slow_rc,vcm,preset_settle_ns,5.943,,
   ff_slow_rc,vcm,vx_ring_mv,0.06702,,
   ff_slow_rc,vcm,vx_settle_ns,0.375,,
   ff_slow_rc,vcm,vcm_offset_ps,1030,"-18 to 18 (project row, vcm_offset)",missed
   ff_slow_rc,vcm,acq_c_err_pct,0.1495,"-10 to 10 (project row, vcm_acquisition_c)",met
   ff_slow_rc,vcm,switch_step_mv,-0.3061,"-5 to 5 (project row, vcm_switch_step)",met
   ff_slow_rc,cp,iup_ua,59.87,"55.8 to 64.2 (plan, Ip*R1 within 7 %)",met
   ff_slow_rc,cp,idn_ua,59.84,"55.8 to 64.2 (plan, Ip*R1 within 7 %)",met
   ff_slow_rc,cp,match_pct,0.2342,at most 2 (plan),met
   ff_slow_rc,cp,match_pct_n14,0.2341,at most 2 (plan),met
   ff_slow_rc,cp,match_pct_n18,0.2342,at most 2 (plan),met
   ff_slow_rc,cp,leak_na,6.652,,
   ff_slow_rc,cp,idle_na,0.06912,,
   ff_slow_rc,cp,ip_ratio_n14,0.875,,
   ff_slow_rc,cp,ip_ratio_n18,1.125,,
   ff_slow_rc,cp,q_up_fc,5.966,,
   ff_slow_rc,cp,q_dn_fc,6.141,,
   ff_slow_rc,cp,q_mismatch_pct,-2.89,,
   ff_slow_rc,pfd,reset_ps,36.59,,
   ff_slow_rc,pfd,tau_w_min_ps,65.43,at least 55 (plan),met
   ff_slow_rc,pfd,tau_w_max_ps,65.62,at most 85 (plan),met
   ff_slow_rc,pfd,tau_w_ps,65.53,,
   ff_slow_rc,pfd,tau_w_lag_ps,65.62,,
   ff_slow_rc,pfd,tau_w_lead_ps,65.43,,
   ff_slow_rc,pfd,wrong_decisions,0,at most 0 (plan),met
   ff_slow_rc,pfd,deadzone_ps,0,at most 0 (plan),met
   ff_slow_rc,pfd,skew_ps,2.853,,
   ff_slow_rc,pfd,net_p2_ps,2.073,,
   ff_slow_rc,pfd,net_m2_ps,-2.076,,
   ff_slow_rc,pfd,net_p5_ps,5.302,,
   ff_slow_rc,pfd,net_m5_ps,-5.169,,
   ff_slow_rc,pfd,ref_delay_ps,20.81,,
   ff_slow_rc,pfd,ref_rise_ps,5.89,,
   ff_slow_rc,pfd,fd_slow_net_ps,1.021e+04,,
   ff_slow_rc,pfd,fd_fast_net_ps,-1.135e+04,,
   ff_slow_rc,cal,rc_error_pct,83.46,"-5 to 5 (specification, cal_trimmed)",missed
   ff_slow_rc,cal,rc_error_nominal_pct,0.1362,,
   ff_slow_rc,cal,untrimmed_pct,30.18,"25 to 35 (specification, cal_untrimmed_slow)",met
   ff_slow_rc,cal,cal_fail,0,"at most 0 (project row, cal_fail)",met
   ff_slow_rc,cal,zero_error_pct,95.55,,
   ff_slow_rc,cal,untrimmed_zero_pct,35.34,,
   ff_slow_rc,ring,fmin_ghz,1.669,"at most 3.4 (specification, range_low)",met
   ff_slow_rc,ring,fmax_ghz,5.887,"at least 4.6 (specification, range_high)",met
   ff_slow_rc,ring,overlap_min,0.8687,"at least 0.333 (specification, band_overlap)",met
   ff_slow_rc,ring,start_ns,0.1512,at most 2 (plan),met
   ff_slow_rc,ring,kv_ghz_per_v,3.8,2.19 to 3.81 (plan),met
   ff_slow_rc,ring,lock_band,5,,
   ff_slow_rc,ring,f_lock_ghz,4.031,,
   ff_slow_rc,ring,kv_b5,3.8,,
   ff_slow_rc,ring,kv_b6,3.671,,
   ff_slow_rc,ring,kv_b7,3.547,,
   ff_slow_rc,ring,power_mw,0.3918,,
   ff_slow_rc,div,div2_fmax_ghz,24,"at least 7.065 (plan, 1.2 times the ring's fmax)",met
   ff_slow_rc,div,div2_fmin_ok,1,at least 1 (plan),met
   ff_slow_rc,div,div2_cin_ff,0.1363,,
   ff_slow_rc,div,divn_fmax_ghz,16,"at least 3.532 (plan, 1.2 times the ring's fmax)",met
   ff_slow_rc,div,ratio_errors,0,at most 0 (plan),met
   ff_slow_rc,div,latency_ps,60.55,,
   ff_slow_rc,div,reset_edges,2,,
   ff_slow_rc,div,fb_high_ps,1505,,
   ff_slow_rc,div,power_uw,13.05,,
   ss_fast_rc,vcm,c1_pf_code0,240.7,,
   ss_fast_rc,vcm,c1_pf_code12,346.6,,
   ss_fast_rc,vcm,c1_pf_code31,514.8,,
   ss_fast_rc,vcm,c1_pf_mult0,17.3,,
   ss_fast_rc,vcm,n_calsel_mult0,20.06,,
   ss_fast_rc,vcm,n_code0,13.93,,
   ss_fast_rc,vcm,n_code12,20.06,,
   ss_fast_rc,vcm,n_code31,29.79,,
   ss_fast_rc,vcm,rseries_ohm,287.8,,
   ss_fast_rc,vcm,leak_na,302.6,"at most 180 (plan, 0.25 % of Ip)",missed
   ss_fast_rc,vcm,leak_mult0_na,519.7,,
   ss_fast_rc,vcm,vx_step_err_pct,1.546,,
   ss_fast_rc,vcm,idd_ua,15.78,,
   ss_fast_rc,vcm,r1_ohm_eff,2127,,
   ss_fast_rc,vcm,preset_settle_ns,10.09,,
   ss_fast_rc,vcm,vx_ring_mv,0.1372,,
   ss_fast_rc,vcm,vx_settle_ns,3.295,,
   ss_fast_rc,vcm,vcm_offset_ps,290.9,"-18 to 18 (project row, vcm_offset)",missed
   ss_fast_rc,vcm,acq_c_err_pct,3.763,"-10 to 10 (project row, vcm_acquisition_c)",met
   ss_fast_rc,vcm,switch_step_mv,1.158,"-5 to 5 (project row, vcm_switch_step)",met
   ss_fast_rc,cp,iup_ua,86.06,"83.7 to 96.3 (plan, Ip*R1 within 7 %)",met
   ss_fast_rc,cp,idn_ua,86.09,"83.7 to 96.3 (plan, Ip*R1 within 7 %)",met
   ss_fast_rc,cp,match_pct,7.457,at most 2 (plan),missed
   ss_fast_rc,cp,match_pct_n14,7.325,at most 2 (plan),missed
   ss_fast_rc,cp,match_pct_n18,7.586,at most 2 (plan),missed
   ss_fast_rc,cp,leak_na,87.17,,
   ss_fast_rc,cp,idle_na,78.88,,
   ss_fast_rc,cp,ip_ratio_n14,0.8738,,
   ss_fast_rc,cp,ip_ratio_n18,1.127,,
   ss_fast_rc,cp,q_up_fc,8.556,,
   ss_fast_rc,cp,q_dn_fc,8.684,,
   ss_fast_rc,cp,q_mismatch_pct,-1.491,,
   ss_fast_rc,pfd,reset_ps,62.97,,
   ss_fast_rc,pfd,tau_w_min_ps,77.45,at least 55 (plan),met
   ss_fast_rc,pfd,tau_w_max_ps,78.76,at most 85 (plan),met
   ss_fast_rc,pfd,tau_w_ps,78.1,,
   ss_fast_rc,pfd,tau_w_lag_ps,78.76,,
   ss_fast_rc,pfd,tau_w_lead_ps,77.45,,
   ss_fast_rc,pfd,wrong_decisions,0,at most 0 (plan),met
   ss_fast_rc,pfd,deadzone_ps,0,at most 0 (plan),met
   ss_fast_rc,pfd,skew_ps,3.38,,
   ss_fast_rc,pfd,net_p2_ps,0.9035,,
   ss_fast_rc,pfd,net_m2_ps,-3.178,,
   ss_fast_rc,pfd,net_p5_ps,4.108,,
   ss_fast_rc,pfd,net_m5_ps,-6.218,,
   ss_fast_rc,pfd,ref_delay_ps,33.96,,
   ss_fast_rc,pfd,ref_rise_ps,12.84,,
   ss_fast_rc,pfd,fd_slow_net_ps,1.01e+04,,
   ss_fast_rc,pfd,fd_fast_net_ps,-1.143e+04,,
   ss_fast_rc,cal,rc_error_pct,34.16,"-5 to 5 (specification, cal_trimmed)",missed
   ss_fast_rc,cal,rc_error_nominal_pct,7.249,,
   ss_fast_rc,cal,untrimmed_pct,-27.78,"-35 to -25 (specification, cal_untrimmed_fast)",met
   ss_fast_rc,cal,cal_fail,5,"at most 0 (project row, cal_fail)",missed
   ss_fast_rc,cal,zero_error_pct,67.81,,
   ss_fast_rc,cal,untrimmed_zero_pct,-12.79,,
   ss_fast_rc,ring,fmin_ghz,2.421,"at most 3.4 (specification, range_low)",met
   ss_fast_rc,ring,fmax_ghz,5.196,"at least 4.6 (specification, range_high)",met
   ss_fast_rc,ring,overlap_min,0.7612,"at least 0.333 (specification, band_overlap)",met
   ss_fast_rc,ring,start_ns,0.2937,at most 2 (plan),met
   ss_fast_rc,ring,kv_ghz_per_v,1.45,2.19 to 3.81 (plan),missed
   ss_fast_rc,ring,lock_band,8,,
   ss_fast_rc,ring,f_lock_ghz,4.007,,
   ss_fast_rc,ring,kv_b7,1.528,,
   ss_fast_rc,ring,kv_b8,1.45,,
   ss_fast_rc,ring,kv_b9,1.42,,
   ss_fast_rc,ring,power_mw,0.3352,,
   ss_fast_rc,div,div2_fmax_ghz,14.62,"at least 6.235 (plan, 1.2 times the ring's fmax)",met
   ss_fast_rc,div,div2_fmin_ok,1,at least 1 (plan),met
   ss_fast_rc,div,div2_cin_ff,0.1034,,
   ss_fast_rc,div,divn_fmax_ghz,10.41,"at least 3.118 (plan, 1.2 times the ring's fmax)",met
   ss_fast_rc,div,ratio_errors,0,at most 0 (plan),met
   ss_fast_rc,div,latency_ps,107.7,,
   ss_fast_rc,div,reset_edges,2,,
   ss_fast_rc,div,fb_high_ps,1507,,
   ss_fast_rc,div,power_uw,9.675,,

Failures
--------

These figures missed their limits:

- slow_cold/cal: rc_error_pct = 68.91, limit -5 to 5 (specification, cal_trimmed)
- fast_hot/vcm: leak_na = 336, limit at most 180 (plan, 0.25 % of Ip)
- fast_hot/vcm: vcm_offset_ps = 353, limit -18 to 18 (project row, vcm_offset)
- fast_hot/cp: match_pct_n14 = 2.048, limit at most 2 (plan)
- fast_hot/cal: rc_error_pct = 36.3, limit -5 to 5 (specification, cal_trimmed)
- fast_hot/cal: cal_fail = 1, limit at most 0 (project row, cal_fail)
- fast_hot/ring: kv_ghz_per_v = 1.98, limit 2.19 to 3.81 (plan)
- ff_slow_rc/vcm: vcm_offset_ps = 1030, limit -18 to 18 (project row, vcm_offset)
- ff_slow_rc/cal: rc_error_pct = 83.46, limit -5 to 5 (specification, cal_trimmed)
- ss_fast_rc/vcm: leak_na = 302.6, limit at most 180 (plan, 0.25 % of Ip)
- ss_fast_rc/vcm: vcm_offset_ps = 290.9, limit -18 to 18 (project row, vcm_offset)
- ss_fast_rc/cp: match_pct = 7.457, limit at most 2 (plan)
- ss_fast_rc/cp: match_pct_n14 = 7.325, limit at most 2 (plan)
- ss_fast_rc/cp: match_pct_n18 = 7.586, limit at most 2 (plan)
- ss_fast_rc/cal: rc_error_pct = 34.16, limit -5 to 5 (specification, cal_trimmed)
- ss_fast_rc/cal: cal_fail = 5, limit at most 0 (project row, cal_fail)
- ss_fast_rc/ring: kv_ghz_per_v = 1.45, limit 2.19 to 3.81 (plan)

slow_cold/vcm failed: the bench exited with 1. The last lines of its log:

::

   vcm bench failed: /work/main/build/crossings/slow_cold/vcm/vcm_ring/tran.log: Error: Transient op failed, timestep too small; Error: The operating point could not be simulated successfully.; doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "ibv"

slow_cold/cp failed: the bench exited with 1. The last lines of its log:

::

   charge a pulse: UP [5.8564 5.8573 5.8577] fC, DN [5.9932 5.9948 5.9954] fC
   cp bench failed: /work/main/build/crossings/slow_cold/cp/cp/dc_n14_up0_dn0_en0.log: Error: Transient op failed, timestep too small; Error: The operating point could not be simulated successfully.; doAnalyses: DC:  Timestep too small;  vctrl = 0: trouble with node "iref"

slow_cold/div failed: the bench exited with 1. The last lines of its log:

::

   div2: passes at 18.219 GHz
   divn: passes at 9.380 GHz
   divn: passes at 12.690 GHz
   code 00: 6 FB edges, 0 wrong and 0 missing periods, RSTN 256 ps before the next divn clock, first FB after 2 edges, latency 93.0 to 93.4 ps, 9 uW
   divn: fails at 14.345 GHz
   divn: fails at 13.517 GHz
   code 01: 6 FB edges, 0 wrong and 0 missing periods, RSTN 256 ps before the next divn clock, first FB after 2 edges, latency 93.0 to 93.3 ps, 9 uW
   divn: fails at 13.104 GHz
   divn: fails at 12.897 GHz
   code 10: 6 FB edges, 0 wrong and 0 missing periods, RSTN 256 ps before the next divn clock, first FB after 2 edges, latency 93.2 to 93.3 ps, 8 uW
   code 11: 6 FB edges, 0 wrong and 0 missing periods, RSTN 256 ps before the next divn clock, first FB after 2 edges, latency 93.0 to 93.3 ps, 9 uW
   div bench failed: /work/main/build/crossings/slow_cold/div/div/div2_cin.log: doAnalyses: TRAN:  Timestep too small; time = 1.96e-10, timestep = 2.5e-24: trouble with node "ckd"; run simulation(s) aborted
