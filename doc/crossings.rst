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

   ``8fb9427-dirty``,``a2540bea6f0d``,none
   ``5173cc6-dirty``,``a2540bea6f0d``,none
   ``3fa938c-dirty``,``e75f2985622d``,none
   ``5173cc6-dirty``,``e75f2985622d``,"``spice/div2load.sp``, ``spice/phbuf.sp``"

Note that the circuits changed while the crossings ran, so the runs do not all share one netlist.

Runs
----

.. csv-table::
   :header: Run,Command,Outcome,Figures missed,Wall (min),CPU (min),Circuits at start

   slow_cold/vcm,``python3 benches/vcm.py``,ran,1,0.7,1.4,``8fb9427-dirty a2540bea6f0d``
   slow_cold/cp,``python3 benches/cp.py``,failed,1,3.1,6.2,``8fb9427-dirty a2540bea6f0d``
   slow_cold/pfd,``python3 benches/pfd.py``,ran,0,2.0,3.7,``5173cc6-dirty a2540bea6f0d``
   slow_cold/cal,``python3 benches/cal.py``,ran,1,12.0,20.7,``3fa938c-dirty e75f2985622d``
   slow_cold/ring,,not run,,,,
   slow_cold/div,,not run,,,,
   fast_hot/vcm,``python3 benches/vcm.py``,ran,2,0.6,1.2,``8fb9427-dirty a2540bea6f0d``
   fast_hot/cp,``python3 benches/cp.py``,ran,1,0.8,1.0,``5173cc6-dirty a2540bea6f0d``
   fast_hot/pfd,``python3 benches/pfd.py``,ran,0,1.8,3.5,``5173cc6-dirty a2540bea6f0d``
   fast_hot/cal,``python3 benches/cal.py``,ran,2,13.3,24.1,``3fa938c-dirty e75f2985622d``
   fast_hot/ring,,not run,,,,
   fast_hot/div,,not run,,,,
   ff_slow_rc/vcm,``python3 benches/vcm.py``,failed,1,1.0,2.0,``8fb9427-dirty a2540bea6f0d``
   ff_slow_rc/cp,``python3 benches/cp.py``,ran,0,0.9,1.7,``5173cc6-dirty a2540bea6f0d``
   ff_slow_rc/pfd,``python3 benches/pfd.py``,ran,0,2.1,4.0,``5173cc6-dirty a2540bea6f0d``
   ff_slow_rc/cal,``python3 benches/cal.py``,failed,1,0.8,1.5,``3fa938c-dirty e75f2985622d``
   ff_slow_rc/ring,,not run,,,,
   ff_slow_rc/div,,not run,,,,
   ss_fast_rc/vcm,``python3 benches/vcm.py``,ran,2,0.7,1.3,``8fb9427-dirty a2540bea6f0d``
   ss_fast_rc/cp,``python3 benches/cp.py``,ran,3,0.9,1.0,``5173cc6-dirty a2540bea6f0d``
   ss_fast_rc/pfd,``python3 benches/pfd.py``,ran,0,1.6,3.1,``5173cc6-dirty e75f2985622d``
   ss_fast_rc/cal,,not run,,,,
   ss_fast_rc/ring,,not run,,,,
   ss_fast_rc/div,,not run,,,,

The runs took 76.3 CPU-minutes (user and system, ngspice included).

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

   slow_cold,vcm,c1_pf_code0,288.5,,
   slow_cold,vcm,c1_pf_code12,416.8,,
   slow_cold,vcm,c1_pf_code31,619.8,,
   slow_cold,vcm,c1_pf_mult0,21.37,,
   slow_cold,vcm,n_calsel_mult0,19.73,,
   slow_cold,vcm,n_code0,13.66,,
   slow_cold,vcm,n_code12,19.73,,
   slow_cold,vcm,n_code31,29.35,,
   slow_cold,vcm,rseries_ohm,60.1,,
   slow_cold,vcm,leak_na,56.53,"at most 150 (plan, 0.25 % of Ip)",met
   slow_cold,vcm,leak_mult0_na,0.6746,,
   slow_cold,vcm,vx_step_err_pct,-4.705,,
   slow_cold,vcm,idd_ua,15.16,,
   slow_cold,vcm,r1_ohm_eff,3110,,
   slow_cold,vcm,preset_settle_ns,11.02,,
   slow_cold,vcm,vx_ring_mv,0.01623,,
   slow_cold,vcm,vx_settle_ns,0.365,,
   slow_cold,vcm,vcm_offset_ps,965.3,"-18 to 18 (project row, vcm_offset)",missed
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
   slow_cold,cal,rc_error_pct,76.75,"-5 to 5 (specification, cal_trimmed)",missed
   slow_cold,cal,rc_error_nominal_pct,0.1806,,
   slow_cold,cal,untrimmed_pct,30.23,"25 to 35 (specification, cal_untrimmed_slow)",met
   slow_cold,cal,cal_fail,0,"at most 0 (project row, cal_fail)",met
   slow_cold,cal,zero_error_pct,90.13,,
   slow_cold,cal,untrimmed_zero_pct,37.67,,
   fast_hot,vcm,c1_pf_code0,244.6,,
   fast_hot,vcm,c1_pf_code12,348.9,,
   fast_hot,vcm,c1_pf_code31,515.9,,
   fast_hot,vcm,c1_pf_mult0,22.87,,
   fast_hot,vcm,n_calsel_mult0,20.19,,
   fast_hot,vcm,n_code0,14.15,,
   fast_hot,vcm,n_code12,20.19,,
   fast_hot,vcm,n_code31,29.85,,
   fast_hot,vcm,rseries_ohm,455.5,,
   fast_hot,vcm,leak_na,343,"at most 180 (plan, 0.25 % of Ip)",missed
   fast_hot,vcm,leak_mult0_na,667.6,,
   fast_hot,vcm,vx_step_err_pct,1.599,,
   fast_hot,vcm,idd_ua,16.1,,
   fast_hot,vcm,r1_ohm_eff,2080,,
   fast_hot,vcm,preset_settle_ns,6.424,,
   fast_hot,vcm,vx_ring_mv,0.07379,,
   fast_hot,vcm,vx_settle_ns,0.845,,
   fast_hot,vcm,vcm_offset_ps,431.3,"-18 to 18 (project row, vcm_offset)",missed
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
   fast_hot,cal,rc_error_pct,38.69,"-5 to 5 (specification, cal_trimmed)",missed
   fast_hot,cal,rc_error_nominal_pct,5.739,,
   fast_hot,cal,untrimmed_pct,-27.32,"-35 to -25 (specification, cal_untrimmed_fast)",met
   fast_hot,cal,cal_fail,1,"at most 0 (project row, cal_fail)",missed
   fast_hot,cal,zero_error_pct,91.86,,
   fast_hot,cal,untrimmed_zero_pct,-7.844,,
   ff_slow_rc,vcm,(run),failed,the bench exited with 1,missed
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
   ff_slow_rc,cal,(run),failed,stopped before it finished,missed
   ss_fast_rc,vcm,c1_pf_code0,240.6,,
   ss_fast_rc,vcm,c1_pf_code12,346.4,,
   ss_fast_rc,vcm,c1_pf_code31,514.5,,
   ss_fast_rc,vcm,c1_pf_mult0,18.93,,
   ss_fast_rc,vcm,n_calsel_mult0,20.05,,
   ss_fast_rc,vcm,n_code0,13.92,,
   ss_fast_rc,vcm,n_code12,20.05,,
   ss_fast_rc,vcm,n_code31,29.77,,
   ss_fast_rc,vcm,rseries_ohm,287.4,,
   ss_fast_rc,vcm,leak_na,299.4,"at most 180 (plan, 0.25 % of Ip)",missed
   ss_fast_rc,vcm,leak_mult0_na,531.4,,
   ss_fast_rc,vcm,vx_step_err_pct,1.497,,
   ss_fast_rc,vcm,idd_ua,15.73,,
   ss_fast_rc,vcm,r1_ohm_eff,2127,,
   ss_fast_rc,vcm,preset_settle_ns,10.09,,
   ss_fast_rc,vcm,vx_ring_mv,0.1244,,
   ss_fast_rc,vcm,vx_settle_ns,2.905,,
   ss_fast_rc,vcm,vcm_offset_ps,360.7,"-18 to 18 (project row, vcm_offset)",missed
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

Failures
--------

These figures missed their limits:

- slow_cold/vcm: vcm_offset_ps = 965.3, limit -18 to 18 (project row, vcm_offset)
- slow_cold/cal: rc_error_pct = 76.75, limit -5 to 5 (specification, cal_trimmed)
- fast_hot/vcm: leak_na = 343, limit at most 180 (plan, 0.25 % of Ip)
- fast_hot/vcm: vcm_offset_ps = 431.3, limit -18 to 18 (project row, vcm_offset)
- fast_hot/cp: match_pct_n14 = 2.048, limit at most 2 (plan)
- fast_hot/cal: rc_error_pct = 38.69, limit -5 to 5 (specification, cal_trimmed)
- fast_hot/cal: cal_fail = 1, limit at most 0 (project row, cal_fail)
- ss_fast_rc/vcm: leak_na = 299.4, limit at most 180 (plan, 0.25 % of Ip)
- ss_fast_rc/vcm: vcm_offset_ps = 360.7, limit -18 to 18 (project row, vcm_offset)
- ss_fast_rc/cp: match_pct = 7.457, limit at most 2 (plan)
- ss_fast_rc/cp: match_pct_n14 = 7.325, limit at most 2 (plan)
- ss_fast_rc/cp: match_pct_n18 = 7.586, limit at most 2 (plan)

slow_cold/cp failed: the bench exited with 1. The last lines of its log:

::

   charge a pulse: UP [5.8564 5.8573 5.8577] fC, DN [5.9932 5.9948 5.9954] fC
   cp bench failed: /work/main/build/crossings/slow_cold/cp/cp/dc_n14_up0_dn0_en0.log: Error: Transient op failed, timestep too small; Error: The operating point could not be simulated successfully.; doAnalyses: DC:  Timestep too small;  vctrl = 0: trouble with node "iref"

ff_slow_rc/vcm failed: the bench exited with 1. The last lines of its log:

::

   vcm bench failed: /work/main/build/crossings/ff_slow_rc/vcm/vcm_ac_mult0/ac.log: Error: Transient op failed, timestep too small; Error: The operating point could not be simulated successfully.; doAnalyses: AC:  Timestep too small; frequency = 0: trouble with node "ibv"

ff_slow_rc/cal failed: stopped before it finished. The last lines of its log:

::

   cal bench at ff at -40 C: calramp and sacomp with rtl/cal.sv in d_cosim (Icarus), nominal and seeds 1, 2, 3, 4, 5 with delvtrand of 10 mV one sigma on every transistor instance
   the vcm's sense share has no route into calramp yet, so both searches trim the replica bank; C1 is taken from the loop's own vcm at the final loop code
   seed1: /work/main/build/crossings/ff_slow_rc/cal/cal_seed1/cosim.log: doAnalyses: TRAN:  Timestep too small; time = 2.05322e-08, timestep = 5e-24: cause unrecorded.; run simulation(s) aborted; repeated at 2 ps


These runs did not take place: slow_cold/ring, slow_cold/div, fast_hot/ring, fast_hot/div, ff_slow_rc/ring, ff_slow_rc/div, ss_fast_rc/cal, ss_fast_rc/ring, ss_fast_rc/div.
