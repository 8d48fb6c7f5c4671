gilbert_mixer two-tone intermodulation, tones at f_rf and f_rf2, -35 dBm a tone and then -30 dBm

* defaults for hand runs; signoff's corner parameters come later and win
.param vdd=1.8 f_rf=900e6 f_rf2=901e6 f_lo=880e6 v_lo=0.3 r_src=50 r_load=1000
.param p_a_dbm=-35 p_b_dbm=-30
.param v_a={sqrt(2*50*1e-3*10**(p_a_dbm/10))} v_b={sqrt(2*50*1e-3*10**(p_b_dbm/10))}
.param f_fund1={f_rf-f_lo} f_fund2={f_rf2-f_lo}
.param f_im3low={2*f_rf-f_rf2-f_lo} f_im3high={2*f_rf2-f_rf-f_lo}
.param t_step=40p t_settle=200n t_ramp=10n t_window={1/(f_rf2-f_rf)}
.param t_start_a={t_settle} t_stop_a={t_settle+t_window}
.param t_switch={t_stop_a} t_start_b={t_switch+t_settle} t_stop_b={t_start_b+t_window}

* Both levels run on one mixer, one window after the other. Two mixers in
* one deck, one at each level, took about five times the Newton iterations
* a time point under KLU on the RC-extracted netlist (1682 s against 252 s
* at tt) and read level a 0.8 dB lower.
Xdut vdd 0 rf lop lon ifp ifn ifo gilbert_mixer

* VDD is on from t = 0, so the bias starts settled. What settles is the
* couplings' response to the tones starting at t = 0 and to the ramp, whose
* tail leaks into every bin of the window. On the schematic at tt (20 ps
* step), iip3_dbm read 9.49 and 9.45 dBm with a settle of 100 and 200 ns,
* and 50 ns gave an IM3 slope of 3.57 at tt. At ss_hot it read 5.55, 5.91
* and 5.91 dBm with 100, 200 and 400 ns, so we settle 200 ns.
Vvdd vdd 0 {vdd}

* two-tone RF source of r_src
* The input is high impedance, so each tone's EMF is its pin amplitude;
* the intercept is taken against the pin amplitudes measured below. The
* tones start at level a and ramp to level b after window a.
Brf rfsrc 0 V=({v_a}+({v_b}-{v_a})*min(max((time-{t_switch})/{t_ramp},0),1))
+ *(sin(2*pi*{f_rf}*time)+sin(2*pi*{f_rf2}*time))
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
Bpin1_cos dft_pin1_cos 0 V=v(rf)*cos(2*pi*{f_rf}*time)
Bpin1_sin dft_pin1_sin 0 V=v(rf)*sin(2*pi*{f_rf}*time)
Bpin2_cos dft_pin2_cos 0 V=v(rf)*cos(2*pi*{f_rf2}*time)
Bpin2_sin dft_pin2_sin 0 V=v(rf)*sin(2*pi*{f_rf2}*time)
Bfund1_cos dft_fund1_cos 0 V=v(ifp,ifn)*cos(2*pi*{f_fund1}*time)
Bfund1_sin dft_fund1_sin 0 V=v(ifp,ifn)*sin(2*pi*{f_fund1}*time)
Bfund2_cos dft_fund2_cos 0 V=v(ifp,ifn)*cos(2*pi*{f_fund2}*time)
Bfund2_sin dft_fund2_sin 0 V=v(ifp,ifn)*sin(2*pi*{f_fund2}*time)
Bim3low_cos dft_im3low_cos 0 V=v(ifp,ifn)*cos(2*pi*{f_im3low}*time)
Bim3low_sin dft_im3low_sin 0 V=v(ifp,ifn)*sin(2*pi*{f_im3low}*time)
Bim3high_cos dft_im3high_cos 0 V=v(ifp,ifn)*cos(2*pi*{f_im3high}*time)
Bim3high_sin dft_im3high_sin 0 V=v(ifp,ifn)*sin(2*pi*{f_im3high}*time)

* tstep = tmax = 40 ps, settle 200 ns. On 2026-12-25, on the schematic at
* tt, iip3_dbm read 9.450, 9.455 and 9.494 dBm at 40, 20 and 10 ps, and on
* the RC-extracted netlist of the core at tt 9.785 and 9.871 dBm at 20 and
* 10 ps. On 2026-12-26, on the RC-extracted netlist of commit 46a8903 (the
* run folders of its CI run, rerun by hand), iip3_dbm read 6.882 / 6.502 /
* 6.433 dBm at tt / ss_hot / ff_cold at 40 ps against 6.879 / 6.515 /
* 6.461 dBm at 20 ps, within 0.03 dB; the -35 dBm level alone, whose IM3
* of about 0.8 uV lies near ngspice's vntol of 1 uV, moved by -0.103 /
* -0.077 / -0.099 dB, and the IM3 slope by 0.03 to 0.04. A 20 ps run took
* 38 to 65 minutes in that CI run, a 40 ps run 20 to 32 minutes by hand.
* The ideal stand-in of the unit tests misses its hand values at 40 ps
* (tests/twotone.test, ideal-tones and ideal-intercepts, listed misses).
* The run goes on past the window, because with KLU ngspice once stalled
* on a final time point that fell on the window's end.
.tran {t_step} {t_stop_b+4*t_step} 0 {t_step}

.meas tran pin1_a_cos integ v(dft_pin1_cos) from={t_start_a} to={t_stop_a}
.meas tran pin1_a_sin integ v(dft_pin1_sin) from={t_start_a} to={t_stop_a}
.meas tran pin2_a_cos integ v(dft_pin2_cos) from={t_start_a} to={t_stop_a}
.meas tran pin2_a_sin integ v(dft_pin2_sin) from={t_start_a} to={t_stop_a}
.meas tran fund1_a_cos integ v(dft_fund1_cos) from={t_start_a} to={t_stop_a}
.meas tran fund1_a_sin integ v(dft_fund1_sin) from={t_start_a} to={t_stop_a}
.meas tran fund2_a_cos integ v(dft_fund2_cos) from={t_start_a} to={t_stop_a}
.meas tran fund2_a_sin integ v(dft_fund2_sin) from={t_start_a} to={t_stop_a}
.meas tran im3low_a_cos integ v(dft_im3low_cos) from={t_start_a} to={t_stop_a}
.meas tran im3low_a_sin integ v(dft_im3low_sin) from={t_start_a} to={t_stop_a}
.meas tran im3high_a_cos integ v(dft_im3high_cos) from={t_start_a} to={t_stop_a}
.meas tran im3high_a_sin integ v(dft_im3high_sin) from={t_start_a} to={t_stop_a}

.meas tran pin1_b_cos integ v(dft_pin1_cos) from={t_start_b} to={t_stop_b}
.meas tran pin1_b_sin integ v(dft_pin1_sin) from={t_start_b} to={t_stop_b}
.meas tran pin2_b_cos integ v(dft_pin2_cos) from={t_start_b} to={t_stop_b}
.meas tran pin2_b_sin integ v(dft_pin2_sin) from={t_start_b} to={t_stop_b}
.meas tran fund1_b_cos integ v(dft_fund1_cos) from={t_start_b} to={t_stop_b}
.meas tran fund1_b_sin integ v(dft_fund1_sin) from={t_start_b} to={t_stop_b}
.meas tran fund2_b_cos integ v(dft_fund2_cos) from={t_start_b} to={t_stop_b}
.meas tran fund2_b_sin integ v(dft_fund2_sin) from={t_start_b} to={t_stop_b}
.meas tran im3low_b_cos integ v(dft_im3low_cos) from={t_start_b} to={t_stop_b}
.meas tran im3low_b_sin integ v(dft_im3low_sin) from={t_start_b} to={t_stop_b}
.meas tran im3high_b_cos integ v(dft_im3high_cos) from={t_start_b} to={t_stop_b}
.meas tran im3high_b_sin integ v(dft_im3high_sin) from={t_start_b} to={t_stop_b}

* tone amplitudes, mV peak
.meas tran pin1_a_mv param='2e3/t_window*sqrt(pin1_a_cos**2+pin1_a_sin**2)'
.meas tran pin2_a_mv param='2e3/t_window*sqrt(pin2_a_cos**2+pin2_a_sin**2)'
.meas tran fund1_a_mv param='2e3/t_window*sqrt(fund1_a_cos**2+fund1_a_sin**2)'
.meas tran fund2_a_mv param='2e3/t_window*sqrt(fund2_a_cos**2+fund2_a_sin**2)'
.meas tran im3low_a_mv param='2e3/t_window*sqrt(im3low_a_cos**2+im3low_a_sin**2)'
.meas tran im3high_a_mv param='2e3/t_window*sqrt(im3high_a_cos**2+im3high_a_sin**2)'

.meas tran pin1_b_mv param='2e3/t_window*sqrt(pin1_b_cos**2+pin1_b_sin**2)'
.meas tran pin2_b_mv param='2e3/t_window*sqrt(pin2_b_cos**2+pin2_b_sin**2)'
.meas tran fund1_b_mv param='2e3/t_window*sqrt(fund1_b_cos**2+fund1_b_sin**2)'
.meas tran fund2_b_mv param='2e3/t_window*sqrt(fund2_b_cos**2+fund2_b_sin**2)'
.meas tran im3low_b_mv param='2e3/t_window*sqrt(im3low_b_cos**2+im3low_b_sin**2)'
.meas tran im3high_b_mv param='2e3/t_window*sqrt(im3high_b_cos**2+im3high_b_sin**2)'

.control
set num_threads=1
.endc
