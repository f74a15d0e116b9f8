.subckt cuyclock_top ref_in run en pre cal band3 band2 band1 band0 n4 n3 n2 n1 n0 g2 g1 g0 m2 m1 m0 s1 s0
+ gate_en rst code6 code5 code4 code3 code2 code1 code0 code_half swap cmp_clk clk_out div pclk dec slip vctrl vdd vss

* bias and reference path
Xbias run iunit ibias vpre vcal vdd vss bias_beta
Xpfd ref_in div en up upb dn dnb slip vdd vss pfd
Xpump up upb dn dnb n4 n3 n2 n1 n0 g2 g1 g0 pre cal vpre vcal iunit ibias vctrl vdd vss charge_pump
Xfilter vctrl vdd pre vdd vss loop_filter

* oscillator and divider
Xring vctrl band3 band2 band1 band0 run ring vdd vss ring_vco
Xpre ring mc pclk vdd vss prescaler45
Xswallow pclk m2 m1 m0 s1 s0 mc div vdd vss pulse_swallow

* output path and corrector
Xdcc ring code6 code5 code4 code3 code2 code1 code0 code_half dclk vdd vss dcc_delay
Xout dclk gate_en rst clk_out rep repb vdd vss out_buffer
Xdetect rep repb vp vn vdd vss duty_detector
Xcmp vp vn swap cmp_clk dec vdd vss chop_comparator

* wire loads between blocks
Cw_iunit iunit vss {cwire}
Cw_ibias ibias vss {cwire}
Cw_vpre vpre vss {cwire}
Cw_vcal vcal vss {cwire}
Cw_up up vss {cwire}
Cw_upb upb vss {cwire}
Cw_dn dn vss {cwire}
Cw_dnb dnb vss {cwire}
Cw_vctrl vctrl vss {cwire}
Cw_ring ring vss {cwire_fast}
Cw_mc mc vss {cwire_fast}
Cw_pclk pclk vss {cwire_fast}
Cw_div div vss {cwire}
Cw_slip slip vss {cwire}
Cw_dclk dclk vss {cwire}
Cw_rep rep vss {cwire}
Cw_repb repb vss {cwire}
Cw_vp vp vss {cwire}
Cw_vn vn vss {cwire}
.ends cuyclock_top
