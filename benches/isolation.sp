gilbert_mixer LO to IF isolation, LO only, RF port terminated

* defaults for hand runs; signoff's corner parameters come later and win
.param vdd=1.8 f_rf=900e6 f_rf2=901e6 f_lo=880e6 v_lo=0.3 r_src=50 r_load=1000
.param t_settle=15n t_window={10/f_lo}
.param t_start={t_settle} t_stop={t_settle+t_window}

Xdut vdd 0 rf lop lon ifp ifn ifo gilbert_mixer

* VDD is on from t = 0, so the operating point at t = 0 is the settled bias
* and MIM charge; the settle only covers the LO couplings' response to the
* LO starting at t = 0.
Vvdd vdd 0 {vdd}

* RF port terminated in r_src
Vrf rfsrc 0 0
Rsrc rfsrc rf {r_src}

* LO
Vlop lop 0 SIN(0 {v_lo} {f_lo})
Vlon lon 0 SIN(0 {-v_lo} {f_lo})

Rload ifp ifn {r_load}

* test probe on IFO: 1 Mohm and 10 pF, AC coupled
Cifo ifo ifo_probe 100n
Rprobe ifo_probe 0 1meg
Cprobe ifo_probe 0 10p

* single-bin DFT products at f_lo
Bif_cos dft_if_cos 0 V=v(ifp,ifn)*cos(2*pi*{f_lo}*time)
Bif_sin dft_if_sin 0 V=v(ifp,ifn)*sin(2*pi*{f_lo}*time)

* tstep = tmax = 40 ps, measured on 2026-12-26 on the RC-extracted netlist
* of commit 46a8903 (the run folders of its CI run, rerun by hand): lo_if_db
* of sample 8 read 39.538 / 41.289 / 37.854 dB at tt / ss_hot / ff_cold at
* 40 ps against 39.496 / 41.242 / 37.818 dB at 20 ps, and 37.809 dB at
* ff_cold at 10 ps; under the half-width quad fault, ff_cold samples 21 and
* 8 read 35.162 and 35.257 dB at 40 ps against 35.141 and 35.238 dB at
* 20 ps. Every pair lies within 0.05 dB, inside the 0.1 dB that a step must
* keep against half of it. By hand ngspice took 17 to 28 s a run at 40 ps
* against 25 to 48 s at 20 ps.
* The run goes on past the window, because with KLU ngspice once stalled
* on a final time point that fell on the window's end.
.tran 40p {t_stop+4*40p} 0 40p

.meas tran if_cos integ v(dft_if_cos) from={t_start} to={t_stop}
.meas tran if_sin integ v(dft_if_sin) from={t_start} to={t_stop}
.meas tran if_lo_mv param='2e3/t_window*sqrt(if_cos**2+if_sin**2)'
.meas tran lo_if_db param='20*log10(2e3*v_lo/if_lo_mv)'
.meas tran if_dc_mv avg par('1e3*v(ifp,ifn)') from={t_start} to={t_stop}

.control
set num_threads=1
.endc
