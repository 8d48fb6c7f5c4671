gilbert_mixer input 1 dB compression, one tone at f_rf stepped from -22 to -2 dBm

* defaults for hand runs; signoff's corner parameters come later and win
.param vdd=1.8 f_rf=900e6 f_rf2=901e6 f_lo=880e6 v_lo=0.3 r_src=50 r_load=1000
.param f_if={f_rf-f_lo}

* levels, finer near the expected compression
.param p_s1_dbm=-22 p_s2_dbm=-18 p_s3_dbm=-14 p_s4_dbm=-10
.param p_s5_dbm=-8 p_s6_dbm=-6 p_s7_dbm=-4 p_s8_dbm=-2
.param v_s1={sqrt(2*50*1e-3*10**(p_s1_dbm/10))} v_s2={sqrt(2*50*1e-3*10**(p_s2_dbm/10))}
.param v_s3={sqrt(2*50*1e-3*10**(p_s3_dbm/10))} v_s4={sqrt(2*50*1e-3*10**(p_s4_dbm/10))}
.param v_s5={sqrt(2*50*1e-3*10**(p_s5_dbm/10))} v_s6={sqrt(2*50*1e-3*10**(p_s6_dbm/10))}
.param v_s7={sqrt(2*50*1e-3*10**(p_s7_dbm/10))} v_s8={sqrt(2*50*1e-3*10**(p_s8_dbm/10))}

* each level: settle, then a window of whole IF periods
* On the schematic at every corner, 100 and 200 ns of settling moved each
* level's gain by 0.002 dB or less against 50 ns, and so did a 100 ns window
* or a 10 ps step at tt.
.param t_step=40p t_settle=50n t_ramp=10n t_window={1/f_if}
.param t_level={t_settle+t_window}
.param t_start_s1={t_settle} t_stop_s1={t_level}
.param t_start_s2={t_level+t_settle} t_stop_s2={2*t_level}
.param t_start_s3={2*t_level+t_settle} t_stop_s3={3*t_level}
.param t_start_s4={3*t_level+t_settle} t_stop_s4={4*t_level}
.param t_start_s5={4*t_level+t_settle} t_stop_s5={5*t_level}
.param t_start_s6={5*t_level+t_settle} t_stop_s6={6*t_level}
.param t_start_s7={6*t_level+t_settle} t_stop_s7={7*t_level}
.param t_start_s8={7*t_level+t_settle} t_stop_s8={8*t_level}

Xdut vdd 0 rf lop lon ifp ifn ifo gilbert_mixer

Vvdd vdd 0 {vdd}

* RF source of r_src
* The input is high impedance, so the EMF is the pin amplitude; the gain
* is taken against the pin amplitude measured below. Each level ramps to
* the next at the end of its window.
Brf rfsrc 0 V=({v_s1}
+ +({v_s2}-{v_s1})*min(max((time-{t_stop_s1})/{t_ramp},0),1)
+ +({v_s3}-{v_s2})*min(max((time-{t_stop_s2})/{t_ramp},0),1)
+ +({v_s4}-{v_s3})*min(max((time-{t_stop_s3})/{t_ramp},0),1)
+ +({v_s5}-{v_s4})*min(max((time-{t_stop_s4})/{t_ramp},0),1)
+ +({v_s6}-{v_s5})*min(max((time-{t_stop_s5})/{t_ramp},0),1)
+ +({v_s7}-{v_s6})*min(max((time-{t_stop_s6})/{t_ramp},0),1)
+ +({v_s8}-{v_s7})*min(max((time-{t_stop_s7})/{t_ramp},0),1))
+ *sin(2*pi*{f_rf}*time)
Rsrc rfsrc rf {r_src}

* LO
Vlop lop 0 SIN(0 {v_lo} {f_lo})
Vlon lon 0 SIN(0 {-v_lo} {f_lo})

Rload ifp ifn {r_load}

* test probe on IFO: 1 Mohm and 10 pF, AC coupled
Cifo ifo ifo_probe 100n
Rprobe ifo_probe 0 1meg
Cprobe ifo_probe 0 10p

* single-bin DFT products
Bpin_cos dft_pin_cos 0 V=v(rf)*cos(2*pi*{f_rf}*time)
Bpin_sin dft_pin_sin 0 V=v(rf)*sin(2*pi*{f_rf}*time)
Bif_cos dft_if_cos 0 V=v(ifp,ifn)*cos(2*pi*{f_if}*time)
Bif_sin dft_if_sin 0 V=v(ifp,ifn)*sin(2*pi*{f_if}*time)

* tstep = tmax = 40 ps, measured on 2026-12-26 on the RC-extracted netlist
* of commit 46a8903 (the run folders of its CI run, rerun by hand):
* ip1db_dbm read -2.4852 / -2.9287 / -3.0851 dBm at tt / ss_hot / ff_cold
* at 40 ps against -2.4900 / -2.9353 / -3.0868 dBm at 20 ps, within
* 0.007 dB, inside the 0.1 dB that a step must keep against half of it.
* The run goes on past the last window, because with KLU ngspice once
* stalled on a final time point that fell on the window's end.
.tran {t_step} {t_stop_s8+4*t_step} 0 {t_step}

.meas tran pin_s1_cos integ v(dft_pin_cos) from={t_start_s1} to={t_stop_s1}
.meas tran pin_s1_sin integ v(dft_pin_sin) from={t_start_s1} to={t_stop_s1}
.meas tran if_s1_cos integ v(dft_if_cos) from={t_start_s1} to={t_stop_s1}
.meas tran if_s1_sin integ v(dft_if_sin) from={t_start_s1} to={t_stop_s1}

.meas tran pin_s2_cos integ v(dft_pin_cos) from={t_start_s2} to={t_stop_s2}
.meas tran pin_s2_sin integ v(dft_pin_sin) from={t_start_s2} to={t_stop_s2}
.meas tran if_s2_cos integ v(dft_if_cos) from={t_start_s2} to={t_stop_s2}
.meas tran if_s2_sin integ v(dft_if_sin) from={t_start_s2} to={t_stop_s2}

.meas tran pin_s3_cos integ v(dft_pin_cos) from={t_start_s3} to={t_stop_s3}
.meas tran pin_s3_sin integ v(dft_pin_sin) from={t_start_s3} to={t_stop_s3}
.meas tran if_s3_cos integ v(dft_if_cos) from={t_start_s3} to={t_stop_s3}
.meas tran if_s3_sin integ v(dft_if_sin) from={t_start_s3} to={t_stop_s3}

.meas tran pin_s4_cos integ v(dft_pin_cos) from={t_start_s4} to={t_stop_s4}
.meas tran pin_s4_sin integ v(dft_pin_sin) from={t_start_s4} to={t_stop_s4}
.meas tran if_s4_cos integ v(dft_if_cos) from={t_start_s4} to={t_stop_s4}
.meas tran if_s4_sin integ v(dft_if_sin) from={t_start_s4} to={t_stop_s4}

.meas tran pin_s5_cos integ v(dft_pin_cos) from={t_start_s5} to={t_stop_s5}
.meas tran pin_s5_sin integ v(dft_pin_sin) from={t_start_s5} to={t_stop_s5}
.meas tran if_s5_cos integ v(dft_if_cos) from={t_start_s5} to={t_stop_s5}
.meas tran if_s5_sin integ v(dft_if_sin) from={t_start_s5} to={t_stop_s5}

.meas tran pin_s6_cos integ v(dft_pin_cos) from={t_start_s6} to={t_stop_s6}
.meas tran pin_s6_sin integ v(dft_pin_sin) from={t_start_s6} to={t_stop_s6}
.meas tran if_s6_cos integ v(dft_if_cos) from={t_start_s6} to={t_stop_s6}
.meas tran if_s6_sin integ v(dft_if_sin) from={t_start_s6} to={t_stop_s6}

.meas tran pin_s7_cos integ v(dft_pin_cos) from={t_start_s7} to={t_stop_s7}
.meas tran pin_s7_sin integ v(dft_pin_sin) from={t_start_s7} to={t_stop_s7}
.meas tran if_s7_cos integ v(dft_if_cos) from={t_start_s7} to={t_stop_s7}
.meas tran if_s7_sin integ v(dft_if_sin) from={t_start_s7} to={t_stop_s7}

.meas tran pin_s8_cos integ v(dft_pin_cos) from={t_start_s8} to={t_stop_s8}
.meas tran pin_s8_sin integ v(dft_pin_sin) from={t_start_s8} to={t_stop_s8}
.meas tran if_s8_cos integ v(dft_if_cos) from={t_start_s8} to={t_stop_s8}
.meas tran if_s8_sin integ v(dft_if_sin) from={t_start_s8} to={t_stop_s8}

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
.meas tran pin_s6_mv param='2e3/t_window*sqrt(pin_s6_cos**2+pin_s6_sin**2)'
.meas tran if_s6_mv param='2e3/t_window*sqrt(if_s6_cos**2+if_s6_sin**2)'
.meas tran pin_s7_mv param='2e3/t_window*sqrt(pin_s7_cos**2+pin_s7_sin**2)'
.meas tran if_s7_mv param='2e3/t_window*sqrt(if_s7_cos**2+if_s7_sin**2)'
.meas tran pin_s8_mv param='2e3/t_window*sqrt(pin_s8_cos**2+pin_s8_sin**2)'
.meas tran if_s8_mv param='2e3/t_window*sqrt(if_s8_cos**2+if_s8_sin**2)'

.control
set num_threads=1
.endc
