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

   ``ea4d554-dirty``,``66ce28c0eabb``,none
   ``7170fdb``,``66ce28c0eabb``,none
   ``c13ce46-dirty``,``66ce28c0eabb``,none
   ``7170fdb-dirty``,``66ce28c0eabb``,none
   ``96b1fb9``,``66ce28c0eabb``,none
   ``96b1fb9-dirty``,``66ce28c0eabb``,none

The commit moved while the crossings ran, but the contents of spice/ were the same in every run.

Runs
----

.. csv-table::
   :header: Run,Command,Outcome,Figures missed,Wall (min),CPU (min),Circuits at start

   slow_cold/vcm,``python3 benches/vcm.py``,ran,1,1.7,3.3,``ea4d554-dirty 66ce28c0eabb``
   slow_cold/cp,``python3 benches/cp.py``,ran,0,0.7,1.3,``7170fdb 66ce28c0eabb``
   slow_cold/pfd,``python3 benches/pfd.py``,ran,0,1.4,2.7,``ea4d554-dirty 66ce28c0eabb``
   slow_cold/cal,``python3 benches/cal.py``,ran,1,4.6,8.5,``7170fdb-dirty 66ce28c0eabb``
   slow_cold/ring,``python3 benches/ring.py``,ran,0,1.1,1.7,``7170fdb 66ce28c0eabb``
   slow_cold/div,``python3 benches/div.py``,failed,1,2.6,4.7,``96b1fb9 66ce28c0eabb``
   fast_hot/vcm,``python3 benches/vcm.py``,ran,2,1.5,2.7,``ea4d554-dirty 66ce28c0eabb``
   fast_hot/cp,``python3 benches/cp.py``,ran,3,0.8,1.1,``7170fdb 66ce28c0eabb``
   fast_hot/pfd,``python3 benches/pfd.py``,ran,0,1.4,2.7,``c13ce46-dirty 66ce28c0eabb``
   fast_hot/cal,``python3 benches/cal.py``,ran,1,4.2,7.7,``7170fdb-dirty 66ce28c0eabb``
   fast_hot/ring,``python3 benches/ring.py``,ran,1,0.8,1.3,``7170fdb-dirty 66ce28c0eabb``
   fast_hot/div,``python3 benches/div.py``,ran,0,2.6,4.7,``96b1fb9 66ce28c0eabb``
   ff_slow_rc/vcm,``python3 benches/vcm.py``,ran,1,1.9,3.4,``ea4d554-dirty 66ce28c0eabb``
   ff_slow_rc/cp,``python3 benches/cp.py``,ran,0,0.7,1.3,``7170fdb 66ce28c0eabb``
   ff_slow_rc/pfd,``python3 benches/pfd.py``,ran,0,1.6,3.0,``ea4d554-dirty 66ce28c0eabb``
   ff_slow_rc/cal,``python3 benches/cal.py``,ran,1,4.4,8.1,``7170fdb-dirty 66ce28c0eabb``
   ff_slow_rc/ring,``python3 benches/ring.py``,ran,1,2.1,3.5,``7170fdb 66ce28c0eabb``
   ff_slow_rc/div,``python3 benches/div.py``,ran,0,2.6,5.1,``96b1fb9 66ce28c0eabb``
   ss_fast_rc/vcm,``python3 benches/vcm.py``,ran,2,1.5,2.6,``ea4d554-dirty 66ce28c0eabb``
   ss_fast_rc/cp,``python3 benches/cp.py``,ran,1,0.7,1.0,``7170fdb 66ce28c0eabb``
   ss_fast_rc/pfd,``python3 benches/pfd.py``,ran,0,1.4,2.4,``96b1fb9 66ce28c0eabb``
   ss_fast_rc/cal,``python3 benches/cal.py``,ran,1,4.3,7.8,``7170fdb-dirty 66ce28c0eabb``
   ss_fast_rc/ring,``python3 benches/ring.py``,ran,1,1.1,1.7,``7170fdb-dirty 66ce28c0eabb``
   ss_fast_rc/div,``python3 benches/div.py``,ran,0,2.7,4.7,``96b1fb9 66ce28c0eabb``

The runs took 87.2 CPU-minutes (user and system, ngspice included).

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

   slow_cold,vcm,c1_pf_code0,224.5,,
   slow_cold,vcm,c1_pf_code12,416.9,,
   slow_cold,vcm,c1_pf_code31,721.5,,
   slow_cold,vcm,c1_pf_mult0,21.21,,
   slow_cold,vcm,n_calsel_mult0,19.74,,
   slow_cold,vcm,n_code0,10.63,,
   slow_cold,vcm,n_code12,19.74,,
   slow_cold,vcm,n_code31,34.16,,
   slow_cold,vcm,rseries_ohm,60.12,,
   slow_cold,vcm,leak_na,55.45,"at most 150 (plan, 0.25 % of Ip)",met
   slow_cold,vcm,leak_mult0_na,0.8149,,
   slow_cold,vcm,vx_step_err_pct,-4.918,,
   slow_cold,vcm,idd_ua,15.16,,
   slow_cold,vcm,r1_ohm_eff,3110,,
   slow_cold,vcm,preset_settle_ns,11.02,,
   slow_cold,vcm,vx_ring_mv,0.02067,,
   slow_cold,vcm,vx_settle_ns,0.385,,
   slow_cold,vcm,vcm_offset_ps,1181,"-18 to 18 (project row, vcm_offset)",missed
   slow_cold,vcm,acq_c_err_pct,-4.554,"-10 to 10 (project row, vcm_acquisition_c)",met
   slow_cold,vcm,switch_step_mv,0.4386,"-5 to 5 (project row, vcm_switch_step)",met
   slow_cold,cp,iup_ua,57,"55.8 to 64.2 (plan, Ip*R1 within 7 %)",met
   slow_cold,cp,idn_ua,56.98,"55.8 to 64.2 (plan, Ip*R1 within 7 %)",met
   slow_cold,cp,match_pct,0.988,at most 2 (plan),met
   slow_cold,cp,match_pct_n14,0.9881,at most 2 (plan),met
   slow_cold,cp,match_pct_n18,0.9879,at most 2 (plan),met
   slow_cold,cp,leak_na,0.4047,,
   slow_cold,cp,idle_na,0.03274,,
   slow_cold,cp,ip_ratio_n14,0.875,,
   slow_cold,cp,ip_ratio_n18,1.125,,
   slow_cold,cp,q_up_fc,5.699,,
   slow_cold,cp,q_dn_fc,5.741,,
   slow_cold,cp,q_mismatch_pct,-0.7302,,
   slow_cold,cp,iref_error_pct,-4.036,-7 to 7 (plan),met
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
   slow_cold,cal,rc_error_pct,77.59,"-5 to 5 (specification, cal_trimmed)",missed
   slow_cold,cal,rc_error_nominal_pct,0.2141,,
   slow_cold,cal,untrimmed_pct,30.28,"25 to 35 (specification, cal_untrimmed_slow)",met
   slow_cold,cal,cal_fail,0,"at most 0 (project row, cal_fail)",met
   slow_cold,cal,code_margin,4,,
   slow_cold,cal,zero_error_pct,91,,
   slow_cold,cal,untrimmed_zero_pct,37.72,,
   slow_cold,cal,hold_margin_ps,67.96,"at least 20 (project row, cal_hold_margin)",met
   slow_cold,ring,fmin_ghz,2.04,"at most 3.4 (specification, range_low)",met
   slow_cold,ring,fmax_ghz,5.022,"at least 4.6 (specification, range_high)",met
   slow_cold,ring,overlap_min,0.8981,"at least 0.333 (specification, band_overlap)",met
   slow_cold,ring,start_ns,0.141,at most 2 (plan),met
   slow_cold,ring,kv_ghz_per_v,3.34,2.19 to 3.81 (plan),met
   slow_cold,ring,lock_band,4,,
   slow_cold,ring,f_lock_ghz,3.951,,
   slow_cold,ring,kv_b3,3.424,,
   slow_cold,ring,kv_b4,3.34,,
   slow_cold,ring,kv_b5,3.259,,
   slow_cold,ring,power_mw,0.5814,,
   slow_cold,div,(run),failed,the bench exited with 1,missed
   fast_hot,vcm,c1_pf_code0,192,,
   fast_hot,vcm,c1_pf_code12,349.7,,
   fast_hot,vcm,c1_pf_code31,600.7,,
   fast_hot,vcm,c1_pf_mult0,17.3,,
   fast_hot,vcm,n_calsel_mult0,20.24,,
   fast_hot,vcm,n_code0,11.11,,
   fast_hot,vcm,n_code12,20.24,,
   fast_hot,vcm,n_code31,34.76,,
   fast_hot,vcm,rseries_ohm,456.5,,
   fast_hot,vcm,leak_na,438.8,"at most 180 (plan, 0.25 % of Ip)",missed
   fast_hot,vcm,leak_mult0_na,765.9,,
   fast_hot,vcm,vx_step_err_pct,1.501,,
   fast_hot,vcm,idd_ua,16.36,,
   fast_hot,vcm,r1_ohm_eff,2080,,
   fast_hot,vcm,preset_settle_ns,6.424,,
   fast_hot,vcm,vx_ring_mv,0.08,,
   fast_hot,vcm,vx_settle_ns,0.985,,
   fast_hot,vcm,vcm_offset_ps,522.4,"-18 to 18 (project row, vcm_offset)",missed
   fast_hot,vcm,acq_c_err_pct,2.997,"-10 to 10 (project row, vcm_acquisition_c)",met
   fast_hot,vcm,switch_step_mv,2.126,"-5 to 5 (project row, vcm_switch_step)",met
   fast_hot,cp,iup_ua,90.81,"83.7 to 96.3 (plan, Ip*R1 within 7 %)",met
   fast_hot,cp,idn_ua,90.58,"83.7 to 96.3 (plan, Ip*R1 within 7 %)",met
   fast_hot,cp,match_pct,2.616,at most 2 (plan),missed
   fast_hot,cp,match_pct_n14,2.756,at most 2 (plan),missed
   fast_hot,cp,match_pct_n18,2.489,at most 2 (plan),missed
   fast_hot,cp,leak_na,619.2,,
   fast_hot,cp,idle_na,63.64,,
   fast_hot,cp,ip_ratio_n14,0.8752,,
   fast_hot,cp,ip_ratio_n18,1.125,,
   fast_hot,cp,q_up_fc,9.069,,
   fast_hot,cp,q_dn_fc,9.111,,
   fast_hot,cp,q_mismatch_pct,-0.467,,
   fast_hot,cp,iref_error_pct,1.95,-7 to 7 (plan),met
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
   fast_hot,cal,rc_error_pct,47.91,"-5 to 5 (specification, cal_trimmed)",missed
   fast_hot,cal,rc_error_nominal_pct,0.48,,
   fast_hot,cal,untrimmed_pct,-27.14,"-35 to -25 (specification, cal_untrimmed_fast)",met
   fast_hot,cal,cal_fail,0,"at most 0 (project row, cal_fail)",met
   fast_hot,cal,code_margin,6,,
   fast_hot,cal,zero_error_pct,101.9,,
   fast_hot,cal,untrimmed_zero_pct,-7.586,,
   fast_hot,cal,hold_margin_ps,29.53,"at least 20 (project row, cal_hold_margin)",met
   fast_hot,ring,fmin_ghz,2.379,"at most 3.4 (specification, range_low)",met
   fast_hot,ring,fmax_ghz,6.52,"at least 4.6 (specification, range_high)",met
   fast_hot,ring,overlap_min,0.7734,"at least 0.333 (specification, band_overlap)",met
   fast_hot,ring,start_ns,0.1185,at most 2 (plan),met
   fast_hot,ring,kv_ghz_per_v,2.099,2.19 to 3.81 (plan),missed
   fast_hot,ring,lock_band,12,,
   fast_hot,ring,f_lock_ghz,4.046,,
   fast_hot,ring,kv_b11,2.152,,
   fast_hot,ring,kv_b12,2.099,,
   fast_hot,ring,kv_b13,2.047,,
   fast_hot,ring,power_mw,0.9947,,
   fast_hot,div,div2_fmax_ghz,24,"at least 7.824 (plan, 1.2 times the ring's fmax)",met
   fast_hot,div,div2_fmin_ok,1,at least 1 (plan),met
   fast_hot,div,div2_cin_ff,0.134,,
   fast_hot,div,divn_fmax_ghz,14.76,"at least 3.912 (plan, 1.2 times the ring's fmax)",met
   fast_hot,div,ratio_errors,0,at most 0 (plan),met
   fast_hot,div,latency_ps,77.17,,
   fast_hot,div,reset_edges,2,,
   fast_hot,div,fb_high_ps,1506,,
   fast_hot,div,power_uw,11.63,,
   ff_slow_rc,vcm,c1_pf_code0,224.3,,
   ff_slow_rc,vcm,c1_pf_code12,416.6,,
   ff_slow_rc,vcm,c1_pf_code31,721,,
   ff_slow_rc,vcm,c1_pf_mult0,21.13,,
   ff_slow_rc,vcm,n_calsel_mult0,19.72,,
   ff_slow_rc,vcm,n_code0,10.62,,
   ff_slow_rc,vcm,n_code12,19.72,,
   ff_slow_rc,vcm,n_code31,34.14,,
   ff_slow_rc,vcm,rseries_ohm,61.55,,
   ff_slow_rc,vcm,leak_na,45.59,"at most 150 (plan, 0.25 % of Ip)",met
   ff_slow_rc,vcm,leak_mult0_na,3.188,,
   ff_slow_rc,vcm,vx_step_err_pct,-3.475,,
   ff_slow_rc,vcm,idd_ua,15.4,,
   ff_slow_rc,vcm,r1_ohm_eff,3057,,
   ff_slow_rc,vcm,preset_settle_ns,5.943,,
   ff_slow_rc,vcm,vx_ring_mv,0.08641,,
   ff_slow_rc,vcm,vx_settle_ns,0.905,,
   ff_slow_rc,vcm,vcm_offset_ps,1496,"-18 to 18 (project row, vcm_offset)",missed
   ff_slow_rc,vcm,acq_c_err_pct,0.155,"-10 to 10 (project row, vcm_acquisition_c)",met
   ff_slow_rc,vcm,switch_step_mv,-0.3064,"-5 to 5 (project row, vcm_switch_step)",met
   ff_slow_rc,cp,iup_ua,60.18,"55.8 to 64.2 (plan, Ip*R1 within 7 %)",met
   ff_slow_rc,cp,idn_ua,60.13,"55.8 to 64.2 (plan, Ip*R1 within 7 %)",met
   ff_slow_rc,cp,match_pct,0.2757,at most 2 (plan),met
   ff_slow_rc,cp,match_pct_n14,0.2755,at most 2 (plan),met
   ff_slow_rc,cp,match_pct_n18,0.2758,at most 2 (plan),met
   ff_slow_rc,cp,leak_na,0.9117,,
   ff_slow_rc,cp,idle_na,0.06912,,
   ff_slow_rc,cp,ip_ratio_n14,0.875,,
   ff_slow_rc,cp,ip_ratio_n18,1.125,,
   ff_slow_rc,cp,q_up_fc,6.022,,
   ff_slow_rc,cp,q_dn_fc,6.083,,
   ff_slow_rc,cp,q_mismatch_pct,-0.9986,,
   ff_slow_rc,cp,iref_error_pct,0.7764,-7 to 7 (plan),met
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
   ff_slow_rc,cal,rc_error_pct,90.65,"-5 to 5 (specification, cal_trimmed)",missed
   ff_slow_rc,cal,rc_error_nominal_pct,0.1388,,
   ff_slow_rc,cal,untrimmed_pct,30.18,"25 to 35 (specification, cal_untrimmed_slow)",met
   ff_slow_rc,cal,cal_fail,0,"at most 0 (project row, cal_fail)",met
   ff_slow_rc,cal,code_margin,3,,
   ff_slow_rc,cal,zero_error_pct,102.9,,
   ff_slow_rc,cal,untrimmed_zero_pct,35.34,,
   ff_slow_rc,cal,hold_margin_ps,91.72,"at least 20 (project row, cal_hold_margin)",met
   ff_slow_rc,ring,fmin_ghz,1.584,"at most 3.4 (specification, range_low)",met
   ff_slow_rc,ring,fmax_ghz,5.836,"at least 4.6 (specification, range_high)",met
   ff_slow_rc,ring,overlap_min,0.8849,"at least 0.333 (specification, band_overlap)",met
   ff_slow_rc,ring,start_ns,0.1538,at most 2 (plan),met
   ff_slow_rc,ring,kv_ghz_per_v,4.346,2.19 to 3.81 (plan),missed
   ff_slow_rc,ring,lock_band,4,,
   ff_slow_rc,ring,f_lock_ghz,4.078,,
   ff_slow_rc,ring,kv_b4,4.346,,
   ff_slow_rc,ring,kv_b5,4.191,,
   ff_slow_rc,ring,kv_b6,4.046,,
   ff_slow_rc,ring,power_mw,0.8023,,
   ff_slow_rc,div,div2_fmax_ghz,24,"at least 7.003 (plan, 1.2 times the ring's fmax)",met
   ff_slow_rc,div,div2_fmin_ok,1,at least 1 (plan),met
   ff_slow_rc,div,div2_cin_ff,0.1363,,
   ff_slow_rc,div,divn_fmax_ghz,16,"at least 3.502 (plan, 1.2 times the ring's fmax)",met
   ff_slow_rc,div,ratio_errors,0,at most 0 (plan),met
   ff_slow_rc,div,latency_ps,60.55,,
   ff_slow_rc,div,reset_edges,2,,
   ff_slow_rc,div,fb_high_ps,1505,,
   ff_slow_rc,div,power_uw,13.05,,
   ss_fast_rc,vcm,c1_pf_code0,187.6,,
   ss_fast_rc,vcm,c1_pf_code12,346.8,,
   ss_fast_rc,vcm,c1_pf_code31,599.2,,
   ss_fast_rc,vcm,c1_pf_mult0,17.3,,
   ss_fast_rc,vcm,n_calsel_mult0,20.07,,
   ss_fast_rc,vcm,n_code0,10.86,,
   ss_fast_rc,vcm,n_code12,20.07,,
   ss_fast_rc,vcm,n_code31,34.67,,
   ss_fast_rc,vcm,rseries_ohm,287.7,,
   ss_fast_rc,vcm,leak_na,392.2,"at most 180 (plan, 0.25 % of Ip)",missed
   ss_fast_rc,vcm,leak_mult0_na,647.5,,
   ss_fast_rc,vcm,vx_step_err_pct,1.44,,
   ss_fast_rc,vcm,idd_ua,15.9,,
   ss_fast_rc,vcm,r1_ohm_eff,2127,,
   ss_fast_rc,vcm,preset_settle_ns,10.09,,
   ss_fast_rc,vcm,vx_ring_mv,0.1288,,
   ss_fast_rc,vcm,vx_settle_ns,3.315,,
   ss_fast_rc,vcm,vcm_offset_ps,437.7,"-18 to 18 (project row, vcm_offset)",missed
   ss_fast_rc,vcm,acq_c_err_pct,4.674,"-10 to 10 (project row, vcm_acquisition_c)",met
   ss_fast_rc,vcm,switch_step_mv,1.283,"-5 to 5 (project row, vcm_switch_step)",met
   ss_fast_rc,cp,iup_ua,85.66,"83.7 to 96.3 (plan, Ip*R1 within 7 %)",met
   ss_fast_rc,cp,idn_ua,85.56,"83.7 to 96.3 (plan, Ip*R1 within 7 %)",met
   ss_fast_rc,cp,match_pct,1.969,at most 2 (plan),met
   ss_fast_rc,cp,match_pct_n14,1.854,at most 2 (plan),met
   ss_fast_rc,cp,match_pct_n18,2.074,at most 2 (plan),missed
   ss_fast_rc,cp,leak_na,424.7,,
   ss_fast_rc,cp,idle_na,79.04,,
   ss_fast_rc,cp,ip_ratio_n14,0.8752,,
   ss_fast_rc,cp,ip_ratio_n18,1.125,,
   ss_fast_rc,cp,q_up_fc,8.544,,
   ss_fast_rc,cp,q_dn_fc,8.618,,
   ss_fast_rc,cp,q_mismatch_pct,-0.861,,
   ss_fast_rc,cp,iref_error_pct,-3.285,-7 to 7 (plan),met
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
   ss_fast_rc,cal,rc_error_pct,53,"-5 to 5 (specification, cal_trimmed)",missed
   ss_fast_rc,cal,rc_error_nominal_pct,11.05,,
   ss_fast_rc,cal,untrimmed_pct,-27.75,"-35 to -25 (specification, cal_untrimmed_fast)",met
   ss_fast_rc,cal,cal_fail,0,"at most 0 (project row, cal_fail)",met
   ss_fast_rc,cal,code_margin,3,,
   ss_fast_rc,cal,zero_error_pct,87.87,,
   ss_fast_rc,cal,untrimmed_zero_pct,-12.75,,
   ss_fast_rc,cal,hold_margin_ps,25.42,"at least 20 (project row, cal_hold_margin)",met
   ss_fast_rc,ring,fmin_ghz,2.472,"at most 3.4 (specification, range_low)",met
   ss_fast_rc,ring,fmax_ghz,5.27,"at least 4.6 (specification, range_high)",met
   ss_fast_rc,ring,overlap_min,0.7467,"at least 0.333 (specification, band_overlap)",met
   ss_fast_rc,ring,start_ns,0.125,at most 2 (plan),met
   ss_fast_rc,ring,kv_ghz_per_v,1.37,2.19 to 3.81 (plan),missed
   ss_fast_rc,ring,lock_band,9,,
   ss_fast_rc,ring,f_lock_ghz,3.981,,
   ss_fast_rc,ring,kv_b8,1.4,,
   ss_fast_rc,ring,kv_b9,1.37,,
   ss_fast_rc,ring,kv_b10,1.342,,
   ss_fast_rc,ring,power_mw,0.8247,,
   ss_fast_rc,div,div2_fmax_ghz,14.62,"at least 6.325 (plan, 1.2 times the ring's fmax)",met
   ss_fast_rc,div,div2_fmin_ok,1,at least 1 (plan),met
   ss_fast_rc,div,div2_cin_ff,0.1034,,
   ss_fast_rc,div,divn_fmax_ghz,10.41,"at least 3.162 (plan, 1.2 times the ring's fmax)",met
   ss_fast_rc,div,ratio_errors,0,at most 0 (plan),met
   ss_fast_rc,div,latency_ps,107.7,,
   ss_fast_rc,div,reset_edges,2,,
   ss_fast_rc,div,fb_high_ps,1507,,
   ss_fast_rc,div,power_uw,9.675,,

Failures
--------

These figures missed their limits:

- slow_cold/vcm: vcm_offset_ps = 1181, limit -18 to 18 (project row, vcm_offset)
- slow_cold/cal: rc_error_pct = 77.59, limit -5 to 5 (specification, cal_trimmed)
- fast_hot/vcm: leak_na = 438.8, limit at most 180 (plan, 0.25 % of Ip)
- fast_hot/vcm: vcm_offset_ps = 522.4, limit -18 to 18 (project row, vcm_offset)
- fast_hot/cp: match_pct = 2.616, limit at most 2 (plan)
- fast_hot/cp: match_pct_n14 = 2.756, limit at most 2 (plan)
- fast_hot/cp: match_pct_n18 = 2.489, limit at most 2 (plan)
- fast_hot/cal: rc_error_pct = 47.91, limit -5 to 5 (specification, cal_trimmed)
- fast_hot/ring: kv_ghz_per_v = 2.099, limit 2.19 to 3.81 (plan)
- ff_slow_rc/vcm: vcm_offset_ps = 1496, limit -18 to 18 (project row, vcm_offset)
- ff_slow_rc/cal: rc_error_pct = 90.65, limit -5 to 5 (specification, cal_trimmed)
- ff_slow_rc/ring: kv_ghz_per_v = 4.346, limit 2.19 to 3.81 (plan)
- ss_fast_rc/vcm: leak_na = 392.2, limit at most 180 (plan, 0.25 % of Ip)
- ss_fast_rc/vcm: vcm_offset_ps = 437.7, limit -18 to 18 (project row, vcm_offset)
- ss_fast_rc/cp: match_pct_n18 = 2.074, limit at most 2 (plan)
- ss_fast_rc/cal: rc_error_pct = 53, limit -5 to 5 (specification, cal_trimmed)
- ss_fast_rc/ring: kv_ghz_per_v = 1.37, limit 2.19 to 3.81 (plan)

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
