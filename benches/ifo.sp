gilbert_mixer test output IFO into a 1 Mohm, 10 pF probe, one tone at f_rf

* defaults for hand runs; signoff's corner parameters come later and win
.param vdd=1.8 f_rf=900e6 f_rf2=901e6 f_lo=880e6 v_lo=0.3 r_src=50 r_load=1000
.param p_small_dbm=-30 p_large_dbm=-10
.param v_small={sqrt(2*50*1e-3*10**(p_small_dbm/10))}
.param v_large={sqrt(2*50*1e-3*10**(p_large_dbm/10))}
.param f_if={f_rf-f_lo}
* IFO's DC level is still falling at 50 ns and settles over a few hundred ns,
* so this window reads the D2S's gain into the probe high
.param t_settle=50n t_window={1/f_if}
.param t_start={t_settle} t_stop={t_settle+t_window}

* one copy at -30 dBm for the gain, one at -10 dBm for the swing
Xsmall vdd 0 rf_small lop lon ifp_small ifn_small ifo_small gilbert_mixer
Xlarge vdd 0 rf_large lop lon ifp_large ifn_large ifo_large gilbert_mixer

Vvdd vdd 0 {vdd}

Vrf_small rfsrc_small 0 SIN(0 {v_small} {f_rf})
Rsrc_small rfsrc_small rf_small {r_src}
Vrf_large rfsrc_large 0 SIN(0 {v_large} {f_rf})
Rsrc_large rfsrc_large rf_large {r_src}

* LO
Vlop lop 0 SIN(0 {v_lo} {f_lo})
Vlon lon 0 SIN(0 {-v_lo} {f_lo})

Rload_small ifp_small ifn_small {r_load}
Rload_large ifp_large ifn_large {r_load}

* probes on IFO: 1 Mohm and 10 pF, AC coupled
Cifo_small ifo_small probe_small 100n
Rprobe_small probe_small 0 1meg
Cprobe_small probe_small 0 10p
Cifo_large ifo_large probe_large 100n
Rprobe_large probe_large 0 1meg
Cprobe_large probe_large 0 10p

* single-bin DFT products
Bo_small_cos dft_o_small_cos 0 V=v(probe_small)*cos(2*pi*{f_if}*time)
Bo_small_sin dft_o_small_sin 0 V=v(probe_small)*sin(2*pi*{f_if}*time)
Bif_small_cos dft_if_small_cos 0 V=v(ifp_small,ifn_small)*cos(2*pi*{f_if}*time)
Bif_small_sin dft_if_small_sin 0 V=v(ifp_small,ifn_small)*sin(2*pi*{f_if}*time)
Brf_small_cos dft_rf_small_cos 0 V=v(rf_small)*cos(2*pi*{f_rf}*time)
Brf_small_sin dft_rf_small_sin 0 V=v(rf_small)*sin(2*pi*{f_rf}*time)
Bo_large_cos dft_o_large_cos 0 V=v(probe_large)*cos(2*pi*{f_if}*time)
Bo_large_sin dft_o_large_sin 0 V=v(probe_large)*sin(2*pi*{f_if}*time)
Bo2_large_cos dft_o2_large_cos 0 V=v(probe_large)*cos(4*pi*{f_if}*time)
Bo2_large_sin dft_o2_large_sin 0 V=v(probe_large)*sin(4*pi*{f_if}*time)
Brf_large_cos dft_rf_large_cos 0 V=v(rf_large)*cos(2*pi*{f_rf}*time)
Brf_large_sin dft_rf_large_sin 0 V=v(rf_large)*sin(2*pi*{f_rf}*time)

* The run goes on past the window, because with KLU ngspice once stalled
* on a final time point that fell on the window's end.
.tran 10p {t_stop+4*10p} 0 10p

.meas tran o_small_cos integ v(dft_o_small_cos) from={t_start} to={t_stop}
.meas tran o_small_sin integ v(dft_o_small_sin) from={t_start} to={t_stop}
.meas tran if_small_cos integ v(dft_if_small_cos) from={t_start} to={t_stop}
.meas tran if_small_sin integ v(dft_if_small_sin) from={t_start} to={t_stop}
.meas tran rf_small_cos integ v(dft_rf_small_cos) from={t_start} to={t_stop}
.meas tran rf_small_sin integ v(dft_rf_small_sin) from={t_start} to={t_stop}
.meas tran o_large_cos integ v(dft_o_large_cos) from={t_start} to={t_stop}
.meas tran o_large_sin integ v(dft_o_large_sin) from={t_start} to={t_stop}
.meas tran o2_large_cos integ v(dft_o2_large_cos) from={t_start} to={t_stop}
.meas tran o2_large_sin integ v(dft_o2_large_sin) from={t_start} to={t_stop}
.meas tran rf_large_cos integ v(dft_rf_large_cos) from={t_start} to={t_stop}
.meas tran rf_large_sin integ v(dft_rf_large_sin) from={t_start} to={t_stop}

.meas tran ifo_small_mv param='2e3/t_window*sqrt(o_small_cos**2+o_small_sin**2)'
.meas tran if_small_mv param='2e3/t_window*sqrt(if_small_cos**2+if_small_sin**2)'
.meas tran pin_small_mv param='2e3/t_window*sqrt(rf_small_cos**2+rf_small_sin**2)'
.meas tran ifo_large_mv param='2e3/t_window*sqrt(o_large_cos**2+o_large_sin**2)'
.meas tran ifo2_large_mv param='2e3/t_window*sqrt(o2_large_cos**2+o2_large_sin**2)'
.meas tran pin_large_mv param='2e3/t_window*sqrt(rf_large_cos**2+rf_large_sin**2)'

* gain from the RF pin to the probe, the D2S's own gain from the
* differential IF, and at -10 dBm the probe's amplitude and its second
* harmonic under the fundamental
.meas tran gain_db param='20*log10(ifo_small_mv/pin_small_mv)'
.meas tran d2s_gain_db param='20*log10(ifo_small_mv/if_small_mv)'
.meas tran swing_mv param='ifo_large_mv'
.meas tran hd2_dbc param='20*log10(ifo2_large_mv/ifo_large_mv)'
.meas tran vifo_v avg v(ifo_small) from={t_start} to={t_stop}

.control
set num_threads=1
.endc
