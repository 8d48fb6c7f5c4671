gilbert_mixer IF bandwidth, LO at f_lo, one tone at -30 dBm stepped for IF of 20, 100, 200, 300 and 400 MHz

* defaults for hand runs; signoff's corner parameters come later and win
.param vdd=1.8 f_rf=900e6 f_rf2=901e6 f_lo=880e6 v_lo=0.3 r_src=50 r_load=1000
.param p_rf_dbm=-30
.param v_rf={sqrt(2*50*1e-3*10**(p_rf_dbm/10))}

* IF of each step, and the RF above the LO that gives it
.param f_if_s1=20e6 f_if_s2=100e6 f_if_s3=200e6 f_if_s4=300e6 f_if_s5=400e6
.param f_rf_s1={f_lo+f_if_s1} f_rf_s2={f_lo+f_if_s2} f_rf_s3={f_lo+f_if_s3}
.param f_rf_s4={f_lo+f_if_s4} f_rf_s5={f_lo+f_if_s5}

* each step: settle, then a window of whole periods of every tone (20 MHz bin)
* On the schematic 100 ns of settling (tt, ss_hot) and a 10 ps step (tt)
* moved each step's gain by 0.002 dB or less.
.param t_step=40p t_settle=50n t_ramp=10n t_window=50n
.param t_level={t_settle+t_window}
.param t_start_s1={t_settle} t_stop_s1={t_level}
.param t_start_s2={t_level+t_settle} t_stop_s2={2*t_level}
.param t_start_s3={2*t_level+t_settle} t_stop_s3={3*t_level}
.param t_start_s4={3*t_level+t_settle} t_stop_s4={4*t_level}
.param t_start_s5={4*t_level+t_settle} t_stop_s5={5*t_level}

Xdut vdd 0 rf lop lon ifp ifn ifo gilbert_mixer

Vvdd vdd 0 {vdd}

* RF source of r_src
* The input is high impedance, so the EMF is the pin amplitude; the gain
* is taken against the pin amplitude measured below. At the end of each
* window the tone fades into the next step's over t_ramp.
Brf rfsrc 0 V={v_rf}*(
+ (1-min(max((time-{t_stop_s1})/{t_ramp},0),1))*sin(2*pi*{f_rf_s1}*time)
+ +(min(max((time-{t_stop_s1})/{t_ramp},0),1)-min(max((time-{t_stop_s2})/{t_ramp},0),1))*sin(2*pi*{f_rf_s2}*time)
+ +(min(max((time-{t_stop_s2})/{t_ramp},0),1)-min(max((time-{t_stop_s3})/{t_ramp},0),1))*sin(2*pi*{f_rf_s3}*time)
+ +(min(max((time-{t_stop_s3})/{t_ramp},0),1)-min(max((time-{t_stop_s4})/{t_ramp},0),1))*sin(2*pi*{f_rf_s4}*time)
+ +min(max((time-{t_stop_s4})/{t_ramp},0),1)*sin(2*pi*{f_rf_s5}*time))
Rsrc rfsrc rf {r_src}

* LO
Vlop lop 0 SIN(0 {v_lo} {f_lo})
Vlon lon 0 SIN(0 {-v_lo} {f_lo})

Rload ifp ifn {r_load}

* test probe on IFO: 1 Mohm and 10 pF, AC coupled
Cifo ifo ifo_probe 100n
Rprobe ifo_probe 0 1meg
Cprobe ifo_probe 0 10p

* single-bin DFT products of each step
Bpin_s1_cos dft_pin_s1_cos 0 V=v(rf)*cos(2*pi*{f_rf_s1}*time)
Bpin_s1_sin dft_pin_s1_sin 0 V=v(rf)*sin(2*pi*{f_rf_s1}*time)
Bif_s1_cos dft_if_s1_cos 0 V=v(ifp,ifn)*cos(2*pi*{f_if_s1}*time)
Bif_s1_sin dft_if_s1_sin 0 V=v(ifp,ifn)*sin(2*pi*{f_if_s1}*time)
Bpin_s2_cos dft_pin_s2_cos 0 V=v(rf)*cos(2*pi*{f_rf_s2}*time)
Bpin_s2_sin dft_pin_s2_sin 0 V=v(rf)*sin(2*pi*{f_rf_s2}*time)
Bif_s2_cos dft_if_s2_cos 0 V=v(ifp,ifn)*cos(2*pi*{f_if_s2}*time)
Bif_s2_sin dft_if_s2_sin 0 V=v(ifp,ifn)*sin(2*pi*{f_if_s2}*time)
Bpin_s3_cos dft_pin_s3_cos 0 V=v(rf)*cos(2*pi*{f_rf_s3}*time)
Bpin_s3_sin dft_pin_s3_sin 0 V=v(rf)*sin(2*pi*{f_rf_s3}*time)
Bif_s3_cos dft_if_s3_cos 0 V=v(ifp,ifn)*cos(2*pi*{f_if_s3}*time)
Bif_s3_sin dft_if_s3_sin 0 V=v(ifp,ifn)*sin(2*pi*{f_if_s3}*time)
Bpin_s4_cos dft_pin_s4_cos 0 V=v(rf)*cos(2*pi*{f_rf_s4}*time)
Bpin_s4_sin dft_pin_s4_sin 0 V=v(rf)*sin(2*pi*{f_rf_s4}*time)
Bif_s4_cos dft_if_s4_cos 0 V=v(ifp,ifn)*cos(2*pi*{f_if_s4}*time)
Bif_s4_sin dft_if_s4_sin 0 V=v(ifp,ifn)*sin(2*pi*{f_if_s4}*time)
Bpin_s5_cos dft_pin_s5_cos 0 V=v(rf)*cos(2*pi*{f_rf_s5}*time)
Bpin_s5_sin dft_pin_s5_sin 0 V=v(rf)*sin(2*pi*{f_rf_s5}*time)
Bif_s5_cos dft_if_s5_cos 0 V=v(ifp,ifn)*cos(2*pi*{f_if_s5}*time)
Bif_s5_sin dft_if_s5_sin 0 V=v(ifp,ifn)*sin(2*pi*{f_if_s5}*time)

* tstep = tmax = 40 ps, measured on 2026-12-26 on the RC-extracted netlist
* of commit 46a8903 (the run folders of its CI run, rerun by hand): bw_mhz
* read 152.00 / 131.99 / 182.90 MHz at tt / ss_hot / ff_cold at 40 ps
* against 152.23 / 132.17 / 183.21 MHz at 20 ps, within 0.2 %; at 400 MHz
* IF the RF tone at 1.28 GHz still has about 20 points a cycle.
* The run goes on past the last window, because with KLU ngspice once
* stalled on a final time point that fell on the window's end.
.tran {t_step} {t_stop_s5+4*t_step} 0 {t_step}

.meas tran pin_s1_cos integ v(dft_pin_s1_cos) from={t_start_s1} to={t_stop_s1}
.meas tran pin_s1_sin integ v(dft_pin_s1_sin) from={t_start_s1} to={t_stop_s1}
.meas tran if_s1_cos integ v(dft_if_s1_cos) from={t_start_s1} to={t_stop_s1}
.meas tran if_s1_sin integ v(dft_if_s1_sin) from={t_start_s1} to={t_stop_s1}

.meas tran pin_s2_cos integ v(dft_pin_s2_cos) from={t_start_s2} to={t_stop_s2}
.meas tran pin_s2_sin integ v(dft_pin_s2_sin) from={t_start_s2} to={t_stop_s2}
.meas tran if_s2_cos integ v(dft_if_s2_cos) from={t_start_s2} to={t_stop_s2}
.meas tran if_s2_sin integ v(dft_if_s2_sin) from={t_start_s2} to={t_stop_s2}

.meas tran pin_s3_cos integ v(dft_pin_s3_cos) from={t_start_s3} to={t_stop_s3}
.meas tran pin_s3_sin integ v(dft_pin_s3_sin) from={t_start_s3} to={t_stop_s3}
.meas tran if_s3_cos integ v(dft_if_s3_cos) from={t_start_s3} to={t_stop_s3}
.meas tran if_s3_sin integ v(dft_if_s3_sin) from={t_start_s3} to={t_stop_s3}

.meas tran pin_s4_cos integ v(dft_pin_s4_cos) from={t_start_s4} to={t_stop_s4}
.meas tran pin_s4_sin integ v(dft_pin_s4_sin) from={t_start_s4} to={t_stop_s4}
.meas tran if_s4_cos integ v(dft_if_s4_cos) from={t_start_s4} to={t_stop_s4}
.meas tran if_s4_sin integ v(dft_if_s4_sin) from={t_start_s4} to={t_stop_s4}

.meas tran pin_s5_cos integ v(dft_pin_s5_cos) from={t_start_s5} to={t_stop_s5}
.meas tran pin_s5_sin integ v(dft_pin_s5_sin) from={t_start_s5} to={t_stop_s5}
.meas tran if_s5_cos integ v(dft_if_s5_cos) from={t_start_s5} to={t_stop_s5}
.meas tran if_s5_sin integ v(dft_if_s5_sin) from={t_start_s5} to={t_stop_s5}

* IF of each step, MHz
.meas tran if_s1_mhz param='f_if_s1/1e6'
.meas tran if_s2_mhz param='f_if_s2/1e6'
.meas tran if_s3_mhz param='f_if_s3/1e6'
.meas tran if_s4_mhz param='f_if_s4/1e6'
.meas tran if_s5_mhz param='f_if_s5/1e6'

* tone amplitudes, mV peak
.meas tran pin_s1_mv param='2e3/t_window*sqrt(pin_s1_cos**2+pin_s1_sin**2)'
.meas tran if_s1_mv param='2e3/t_window*sqrt(if_s1_cos**2+if_s1_sin**2)'
.meas tran pin_s2_mv param='2e3/t_window*sqrt(pin_s2_cos**2+pin_s2_sin**2)'
.meas tran if_s2_mv param='2e3/t_window*sqrt(if_s2_cos**2+if_s2_sin**2)'
.meas tran pin_s3_mv param='2e3/t_window*sqrt(pin_s3_cos**2+pin_s3_sin**2)'
.meas tran if_s3_mv param='2e3/t_window*sqrt(if_s3_cos**2+if_s3_sin**2)'
.meas tran pin_s4_mv param='2e3/t_window*sqrt(pin_s4_cos**2+pin_s4_sin**2)'
.meas tran if_s4_mv param='2e3/t_window*sqrt(if_s4_cos**2+if_s4_sin**2)'
.meas tran pin_s5_mv param='2e3/t_window*sqrt(pin_s5_cos**2+pin_s5_sin**2)'
.meas tran if_s5_mv param='2e3/t_window*sqrt(if_s5_cos**2+if_s5_sin**2)'

.control
set num_threads=1
.endc
