gilbert_mixer reference start-up, LO off

* defaults for hand runs; signoff's corner parameters come later and win
.param vdd=1.8 f_rf=900e6 f_rf2=901e6 f_lo=880e6 v_lo=0.3 r_src=50 r_load=1000
.param t_ramp=10m t_hold=200u t_forced=10u
.param t_stop={t_ramp+t_hold}
.param i_probe=100u

* (a) slow VDD ramp from 0 V
Xramp vdd_ramp 0 rf_ramp 0 0 ifp_ramp ifn_ramp ifo_ramp gilbert_mixer
Vvdd_ramp vdd_ramp 0 PWL(0 0 {t_ramp} {vdd})
Rrf_ramp rf_ramp 0 {r_src}
Rload_ramp ifp_ramp ifn_ramp {r_load}
Rprobe_ramp ifo_ramp 0 1meg

* (b) VDD on from t = 0 with the reference held at zero current
* .ic without uic clamps VN and VP only for the operating point at t = 0,
* which also reaches the other pieces of an "rc" net; the transient then
* shows whether the start-up branch pulls the reference out of that state.
Xforced vdd_forced 0 rf_forced 0 0 ifp_forced ifn_forced ifo_forced gilbert_mixer
Vvdd_forced vdd_forced 0 {vdd}
Rrf_forced rf_forced 0 {r_src}
Rload_forced ifp_forced ifn_forced {r_load}
Rprobe_forced ifo_forced 0 1meg
.ic v(xforced.vn)=0 v(xforced.vp)={vdd}

* reference resistor probe
* At t = 0 the ramp holds its VDD at 0 V and every device of Xramp is off,
* so this source pushes a known current into the reference resistor alone;
* the operating point then gives RREF at this corner whatever its size.
Iprobe_sb 0 xramp.sb PWL(0 {i_probe} 10p 0)

.tran 1u {t_stop} 0 10u

.meas tran v_sb_probe find v(xramp.sb) at=0
.meas tran rref_ohm param='v_sb_probe/i_probe'
.meas tran vsb_ramp_v find v(xramp.sb) at={t_stop}
.meas tran vsb_forced_v find v(xforced.sb) at={t_forced}
.meas tran iref_ramp_ua param='1e6*vsb_ramp_v/rref_ohm'
.meas tran iref_forced_ua param='1e6*vsb_forced_v/rref_ohm'
.meas tran vbrf_ramp_v find v(xramp.vbrf) at={t_stop}
.meas tran vbrf_forced_v find v(xforced.vbrf) at={t_forced}

* IF common mode against the loop's reference tap
.meas tran v_if_cm_ramp find par('(v(ifp_ramp)+v(ifn_ramp))/2') at={t_stop}
.meas tran v_cmr_ramp find v(xramp.cmr) at={t_stop}
.meas tran if_cm_error_ramp_mv param='1e3*(v_if_cm_ramp-v_cmr_ramp)'
.meas tran v_if_cm_forced find par('(v(ifp_forced)+v(ifn_forced))/2') at={t_forced}
.meas tran v_cmr_forced find v(xforced.cmr) at={t_forced}
.meas tran if_cm_error_forced_mv param='1e3*(v_if_cm_forced-v_cmr_forced)'

.control
set num_threads=1
.endc
