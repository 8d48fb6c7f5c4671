gilbert_mixer bias with the LO running, from a VDD ramp

* defaults for hand runs; signoff's corner parameters come later and win
.param vdd=1.8 f_rf=900e6 f_rf2=901e6 f_lo=880e6 v_lo=0.3 r_src=50 r_load=1000
.param t_ramp=20n t_settle=480n t_window=50n
.param t_start={t_ramp+t_settle} t_stop={t_ramp+t_settle+t_window}
.param i_probe=100u
* tail units of the D2S, as the sizing draws them
.param d2s_tail=7

Xdut vdd 0 rf lop lon ifp ifn ifo gilbert_mixer

* supply ramp from 0 V
Vvdd vdd 0 PWL(0 0 {t_ramp} {vdd})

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

* resistor probes
* At t = 0 the ramp holds VDD at 0 V and every device is off, so these
* sources push a known current into the resistors that hang from SREP, SB,
* the three divider taps, the IF nodes and the S2D's outputs. The operating point at t = 0 then
* gives each resistance as the circuit has it (corner, temperature, sample,
* wiring) whatever its size, and the sources are gone 10 ps later. The IF
* nodes take equal currents, so none flows through r_load or the loop's
* sense resistors.
Iprobe_srep 0 xdut.srep PWL(0 {i_probe} 10p 0)
Iprobe_sb 0 xdut.sb PWL(0 {i_probe} 10p 0)
Iprobe_vblo 0 xdut.vblo PWL(0 {i_probe} 10p 0)
Iprobe_cmr 0 xdut.cmr PWL(0 {i_probe} 10p 0)
Iprobe_ifp 0 ifp PWL(0 {i_probe} 10p 0)
Iprobe_ifn 0 ifn PWL(0 {i_probe} 10p 0)
Iprobe_rfp 0 xdut.rfp PWL(0 {i_probe} 10p 0)
Iprobe_rfn 0 xdut.rfn PWL(0 {i_probe} 10p 0)
Iprobe_vbs 0 xdut.vbs PWL(0 {i_probe} 10p 0)

* tstep = tmax = 50 ps, measured on 2026-12-26 on the RC-extracted netlist
* of commit 46a8903 (the run folders of its CI run, rerun by hand): idd_ma
* read 3.69294 mA at tt and 3.80097 mA at ss_hot at 50 ps against 3.69277
* and 3.80080 mA at 25 ps, under 0.01 % apart. ngspice took 201 and 206 s
* by hand at 50 ps, against 767 and 732 s at 25 ps in that CI run.
* The run goes on past the window, because with KLU ngspice once stalled
* on a final time point that fell on the window's end.
.tran 50p {t_stop+4*50p} 0 50p

.meas tran v_srep_probe find v(xdut.srep) at=0
.meas tran v_sb_probe find v(xdut.sb) at=0
.meas tran v_ifp_probe find v(ifp) at=0
.meas tran v_ifn_probe find v(ifn) at=0
.meas tran rrep_ohm param='v_srep_probe/i_probe'
.meas tran rref_ohm param='v_sb_probe/i_probe'
.meas tran v_vblo_probe find v(xdut.vblo) at=0
.meas tran v_cmr_probe find v(xdut.cmr) at=0
.meas tran rd1_ohm param='v_ifp_probe/i_probe'
.meas tran rd2_ohm param='v_ifn_probe/i_probe'
.meas tran v_rfp_probe find v(xdut.rfp) at=0
.meas tran v_rfn_probe find v(xdut.rfn) at=0
.meas tran v_vbs_probe find v(xdut.vbs) at=0
.meas tran rdi1_ohm param='v_rfp_probe/i_probe'
.meas tran rdi2_ohm param='v_rfn_probe/i_probe'

* window means
.meas tran idd_ma avg par('-1e3*i(Vvdd)') from={t_start} to={t_stop}
.meas tran vg_rf1_v avg v(xdut.grf1) from={t_start} to={t_stop}
.meas tran vg_rf2_v avg v(xdut.grf2) from={t_start} to={t_stop}
.meas tran vbrf_v avg v(xdut.vbrf) from={t_start} to={t_stop}
.meas tran vblo_v avg v(xdut.vblo) from={t_start} to={t_stop}
.meas tran vs_rf1_v avg v(xdut.sr1) from={t_start} to={t_stop}
.meas tran vs_rf2_v avg v(xdut.sr2) from={t_start} to={t_stop}
.meas tran vqs1_v avg v(xdut.qs1) from={t_start} to={t_stop}
.meas tran vqs2_v avg v(xdut.qs2) from={t_start} to={t_stop}
.meas tran vifp_v avg v(ifp) from={t_start} to={t_stop}
.meas tran vifn_v avg v(ifn) from={t_start} to={t_stop}
.meas tran vsrep_v avg v(xdut.srep) from={t_start} to={t_stop}
.meas tran vsb_v avg v(xdut.sb) from={t_start} to={t_stop}
.meas tran vdd_v avg v(vdd) from={t_start} to={t_stop}
.meas tran vcms_v avg v(xdut.cms) from={t_start} to={t_stop}
.meas tran vcmr_v avg v(xdut.cmr) from={t_start} to={t_stop}
.meas tran vcmg_v avg v(xdut.cmg) from={t_start} to={t_stop}

* S2D and D2S
.meas tran vbs_v avg v(xdut.vbs) from={t_start} to={t_stop}
.meas tran vgi1_v avg v(xdut.gi1) from={t_start} to={t_stop}
.meas tran vsi1_v avg v(xdut.si1) from={t_start} to={t_stop}
.meas tran vti_v avg v(xdut.ti) from={t_start} to={t_stop}
.meas tran vrfp_v avg v(xdut.rfp) from={t_start} to={t_stop}
.meas tran vrfn_v avg v(xdut.rfn) from={t_start} to={t_stop}
.meas tran vto_v avg v(xdut.to) from={t_start} to={t_stop}
.meas tran vdo_v avg v(xdut.do) from={t_start} to={t_stop}
.meas tran vifo_v avg v(ifo) from={t_start} to={t_stop}

* IF common-mode loop
.meas tran vcmd_v avg v(xdut.cmd) from={t_start} to={t_stop}
.meas tran vcmt_v avg v(xdut.cmt) from={t_start} to={t_stop}
.meas tran vif_cm_pp_mv pp par('500*(v(ifp)+v(ifn))') from={t_start} to={t_stop}

* branch currents
.meas tran i_rep_ua param='1e6*vsrep_v/rrep_ohm'
.meas tran i_ref_ua param='1e6*vsb_v/rref_ohm'
.meas tran i_load_p_ma param='1e3*(vdd_v-vifp_v)/rd1_ohm'
.meas tran i_load_n_ma param='1e3*(vdd_v-vifn_v)/rd2_ohm'
* Each divider's tap over VDD gives its ratio, and with the probed
* resistance of its two halves in parallel, its current.
.meas tran f_lo_div param='vblo_v/vdd_v'
.meas tran f_cm_div param='vcmr_v/vdd_v'
.meas tran f_s2d_div param='vbs_v/vdd_v'
.meas tran i_lo_div_ua param='1e6*vdd_v*f_lo_div*(1-f_lo_div)*i_probe/v_vblo_probe'
.meas tran i_cm_div_ua param='1e6*vdd_v*f_cm_div*(1-f_cm_div)*i_probe/v_cmr_probe'
.meas tran i_s2d_div_ua param='1e6*vdd_v*f_s2d_div*(1-f_s2d_div)*i_probe/v_vbs_probe'
.meas tran i_s2d_ma param='1e3*((vdd_v-vrfp_v)/rdi1_ohm+(vdd_v-vrfn_v)/rdi2_ohm)'
* The RF pair's current is what is left of the supply current after the
* reference's two legs, the amplifier's tail (a copy of one leg), the
* replica, the three dividers and the S2D. The start-up branch's few uA
* stay in it, and so does the D2S, whose current no probe reaches: its
* tail is a copy of d2s_tail reference legs, taken out as such.
* The RC netlist's SR1 and SR2 are one unit's source terminal, so no
* figure of one RF device is measured.
.meas tran i_core_ma param='idd_ma-i_s2d_ma-1e-3*((3+d2s_tail)*i_ref_ua+i_rep_ua+i_lo_div_ua+i_cm_div_ua+i_s2d_div_ua)'
.meas tran i_loads_ma param='i_load_p_ma+i_load_n_ma'
.meas tran i_sources_ma param='i_core_ma-i_loads_ma'
.meas tran v_if_cm param='(vifp_v+vifn_v)/2'
.meas tran v_quad_ds param='v_if_cm-(vqs1_v+vqs2_v)/2'

.control
set num_threads=1
.endc
