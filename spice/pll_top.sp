* maklink top level

.subckt pll_top vdd vss ref_in band0 band1 band2 band3 icp0 icp1 icp2 icp3 icp4 icp5
+ div_sel0 div_sel1 cp_en vf0 vf1 dcc_en clk_out cnt_clk start ring_en

* phase detector and pump
xpfd vdd vss ref_in fb up upb dn dnb pfd
xcp vdd vss up upb dn dnb cp_en ibias vctrl cp

* filter and bias
xfilter vdd vss vctrl vtap force forceb filter
xbias vdd vss icp0 icp1 icp2 icp3 icp4 icp5 vf0 vf1 ibias vtap force forceb bias

* ring supply, oscillator and divider
xvreg vdd vss vctrl ring_en start vring vreg
xvco vdd vss vring band0 band1 band2 band3 vco_out vco_outb start vco
xdiv vdd vss vco_out div_sel0 div_sel1 cnt_clk fb div

* duty-cycle corrector and output buffer
xdcc vdd vss vco_outb dcc_en clk_out dcc_out dcc
xoutbuf vdd vss dcc_out clk_out outbuf

* wire loads between blocks
cw_ref ref_in vss {1e-15*wire_scale}
cw_fb fb vss {1e-15*wire_scale}
cw_up up vss {1e-15*wire_scale}
cw_upb upb vss {1e-15*wire_scale}
cw_dn dn vss {1e-15*wire_scale}
cw_dnb dnb vss {1e-15*wire_scale}
cw_vco_out vco_out vss {1e-15*wire_scale}
cw_vco_outb vco_outb vss {1e-15*wire_scale}
cw_cnt_clk cnt_clk vss {1e-15*wire_scale}
cw_dcc_out dcc_out vss {1e-15*wire_scale}
cw_clk_out clk_out vss {1e-15*wire_scale}
cw_force force vss {1e-15*wire_scale}
cw_forceb forceb vss {1e-15*wire_scale}

* vctrl and bias lines run further
cw_vctrl vctrl vss {3e-15*wire_scale}
cw_ibias ibias vss {3e-15*wire_scale}
cw_vtap vtap vss {3e-15*wire_scale}
cw_vring vring vss {3e-15*wire_scale}
cw_ring_en ring_en vss {1e-15*wire_scale}

.ends pll_top
