gilbert_mixer conversion gain, one tone at f_rf and -30 dBm

* defaults for hand runs; signoff's corner parameters come later and win
.param vdd=1.8 f_rf=900e6 f_rf2=901e6 f_lo=880e6 v_lo=0.3 r_src=50 r_load=1000
.param p_rf_dbm=-30
.param v_rf={sqrt(2*50*1e-3*10**(p_rf_dbm/10))}
.param f_if={f_rf-f_lo}
.param t_settle=50n t_window={1/f_if}
.param t_start={t_settle} t_stop={t_settle+t_window}

Xdut vdd 0 rf lop lon ifp ifn ifo gilbert_mixer

* VDD is on from t = 0, so the operating point at t = 0 is the settled bias
* and MIM charge; the settle only lets the couplings' response to the tones
* starting at t = 0 die out.
Vvdd vdd 0 {vdd}

* RF source of r_src
* The input is high impedance, so the EMF is the -30 dBm pin amplitude;
* the gain is taken against the pin amplitude measured below.
Vrf rfsrc 0 SIN(0 {v_rf} {f_rf})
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
Bif_cos dft_if_cos 0 V=v(ifp,ifn)*cos(2*pi*{f_if}*time)
Bif_sin dft_if_sin 0 V=v(ifp,ifn)*sin(2*pi*{f_if}*time)
Brf_cos dft_rf_cos 0 V=v(rf)*cos(2*pi*{f_rf}*time)
Brf_sin dft_rf_sin 0 V=v(rf)*sin(2*pi*{f_rf}*time)

* The S2D's own gain: its differential output RFP - RFN, and the RF pair's
* gates GRF1 - GRF2 behind the couplings, each at f_rf against the pin.
* No row holds them; they set the tool's S2D prediction against the
* extraction (Gilbert mixer, After extraction).
Bs2d_cos dft_s2d_cos 0 V=v(xdut.rfp,xdut.rfn)*cos(2*pi*{f_rf}*time)
Bs2d_sin dft_s2d_sin 0 V=v(xdut.rfp,xdut.rfn)*sin(2*pi*{f_rf}*time)
Bgrf_cos dft_grf_cos 0 V=v(xdut.grf1,xdut.grf2)*cos(2*pi*{f_rf}*time)
Bgrf_sin dft_grf_sin 0 V=v(xdut.grf1,xdut.grf2)*sin(2*pi*{f_rf}*time)

* The run goes on past the window, because with KLU ngspice once stalled
* on a final time point that fell on the window's end.
.tran 10p {t_stop+4*10p} 0 10p

.meas tran if_cos integ v(dft_if_cos) from={t_start} to={t_stop}
.meas tran if_sin integ v(dft_if_sin) from={t_start} to={t_stop}
.meas tran rf_cos integ v(dft_rf_cos) from={t_start} to={t_stop}
.meas tran rf_sin integ v(dft_rf_sin) from={t_start} to={t_stop}
.meas tran if_mv param='2e3/t_window*sqrt(if_cos**2+if_sin**2)'
.meas tran rf_pin_mv param='2e3/t_window*sqrt(rf_cos**2+rf_sin**2)'
.meas tran gain_db param='20*log10(if_mv/rf_pin_mv)'
.meas tran s2d_cos integ v(dft_s2d_cos) from={t_start} to={t_stop}
.meas tran s2d_sin integ v(dft_s2d_sin) from={t_start} to={t_stop}
.meas tran grf_cos integ v(dft_grf_cos) from={t_start} to={t_stop}
.meas tran grf_sin integ v(dft_grf_sin) from={t_start} to={t_stop}
.meas tran s2d_gain_db param='20*log10(sqrt(s2d_cos**2+s2d_sin**2)/sqrt(rf_cos**2+rf_sin**2))'
.meas tran rf_gate_gain_db param='20*log10(sqrt(grf_cos**2+grf_sin**2)/sqrt(rf_cos**2+rf_sin**2))'
.meas tran idd_ma avg par('-1e3*i(Vvdd)') from={t_start} to={t_stop}

.control
set num_threads=1
.endc
