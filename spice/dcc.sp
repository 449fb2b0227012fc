* duty-cycle corrector

.subckt dcc vdd vss in dcc_en sense out

* edge-delay stage
* A higher trim advances the rising edge of out and delays its falling edge, so it raises the duty.
Nhead_trim head trim vdd vdd pmos_lvt nfin=10 l=20n $ 10 fins: slows the fall of out near trim = vdd
Nhead_fixed1 head vss head_mid vdd pmos_rvt nfin=1 l=40n $ 80 nm stack: sets the high end of the trim range
Nhead_fixed2 head_mid vss vdd vdd pmos_rvt nfin=1 l=40n $ second half of the 80 nm stack
Nup slow in head vdd pmos_lvt nfin=4 l=20n $ 4 fins: drops little of the head current
Ndown slow in foot vss nmos_lvt nfin=4 l=20n $ 4 fins: drops little of the foot current
Nfoot_trim foot trim vss vss nmos_lvt nfin=6 l=20n $ 6 fins: balances the PMOS head at trim = vdd/2
Nfoot_fixed1 foot vdd foot_mid vss nmos_rvt nfin=1 l=40n $ 120 nm stack: sets the low end of the trim range
Nfoot_fixed2 foot_mid vdd foot_low vss nmos_rvt nfin=1 l=40n $ second part of the 120 nm stack
Nfoot_fixed3 foot_low vdd vss vss nmos_rvt nfin=1 l=40n $ third part of the 120 nm stack
Nrestore_p out slow vdd vdd pmos_lvt nfin=8 l=20n $ 8 fins: load on slow sets the trim range, drives 1 fF wire
Nrestore_n out slow vss vss nmos_lvt nfin=6 l=20n $ 6 fins: matched to the PMOS for equal edges

* complement of the pin
Nflip_p sense_bar sense vdd vdd pmos_lvt nfin=5 l=20n $ 5 fins: trip point near vdd/2 with the NMOS
Nflip_n sense_bar sense vss vss nmos_lvt nfin=4 l=20n $ 4 fins: sharp edges into 100 kOhm, 0.5 fF on the pin

* duty detector
r_true sense average_true {100e3*res_scale}
c_true average_true vss {20e-15*cap_scale}
r_bar sense_bar average_bar {100e3*res_scale}
c_bar average_bar vss {20e-15*cap_scale}

* bias and enable
r_bias vdd bias_n {200e3*res_scale}
Nbias_diode bias_n bias_n vss vss nmos_lvt nfin=2 l=40n $ 2 fins: 2 uA from 200 kOhm
Nenable_p enable_bar dcc_en vdd vdd pmos_lvt nfin=1 l=20n $ minimum: static control
Nenable_n enable_bar dcc_en vss vss nmos_lvt nfin=1 l=20n $ minimum: static control
Nbias_off bias_n enable_bar vss vss nmos_lvt nfin=1 l=20n $ 1 fin: sinks the 3.5 uA of r_bias when off

* integrator first stage
Ntail tail bias_n vss vss nmos_lvt nfin=2 l=40n $ 2 fins: 2 uA, mirrors the bias diode
Npair_true mirror average_true tail vss nmos_slvt nfin=32 l=40n $ 32 fins: 2.5 mV sigma offset, SLVT for headroom at vdd/2
Npair_bar first average_bar tail vss nmos_slvt nfin=32 l=40n $ 32 fins: matched to the other side
Nload_diode mirror mirror vdd vdd pmos_lvt nfin=8 l=40n $ 8 fins at 40 nm: low gm keeps its offset small
Nload_out first mirror vdd vdd pmos_lvt nfin=8 l=40n $ matched to the diode
Nfirst_off first dcc_en vdd vdd pmos_lvt nfin=1 l=20n $ 1 fin: turns the second stage off when disabled

* integrator second stage
Nsecond_p trim first vdd vdd pmos_lvt nfin=32 l=40n $ 32 fins: 4 uA at the mirror voltage
Nsecond_n trim bias_n vss vss nmos_lvt nfin=4 l=40n $ 4 fins: 4 uA, twice the tail so the trim slews both ways

* About 1/gm of the second stage in series with the integrating capacitor. Without it the
* Miller zero sits near the loop's crossover and the trim rings for tens of nanoseconds.
c_integrate first zero {240e-15*cap_scale}
r_zero zero trim {10e3*res_scale}

* mid-range hold
r_mid_top vdd mid {200e3*res_scale}
r_mid_bottom mid vss {200e3*res_scale}
Nhold_n trim enable_bar mid vss nmos_lvt nfin=2 l=20n $ 2 fins: holds trim against the off integrator
Nhold_p trim dcc_en mid vdd pmos_lvt nfin=2 l=20n $ 2 fins: passes mid-supply with the NMOS

* wire loads
cw_head head vss {0.15e-15*wire_scale}
cw_head_mid head_mid vss {0.15e-15*wire_scale}
cw_slow slow vss {0.15e-15*wire_scale}
cw_foot foot vss {0.15e-15*wire_scale}
cw_foot_mid foot_mid vss {0.15e-15*wire_scale}
cw_foot_low foot_low vss {0.15e-15*wire_scale}
cw_sense_bar sense_bar vss {0.15e-15*wire_scale}
cw_average_true average_true vss {0.15e-15*wire_scale}
cw_average_bar average_bar vss {0.15e-15*wire_scale}
cw_bias_n bias_n vss {0.15e-15*wire_scale}
cw_enable_bar enable_bar vss {0.15e-15*wire_scale}
cw_tail tail vss {0.15e-15*wire_scale}
cw_mirror mirror vss {0.15e-15*wire_scale}
cw_first first vss {0.15e-15*wire_scale}
cw_trim trim vss {0.15e-15*wire_scale}
cw_zero zero vss {0.15e-15*wire_scale}
cw_mid mid vss {0.15e-15*wire_scale}

.ends dcc
