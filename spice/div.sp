* maklink feedback divider: TSPC /2 and a /7-/8-/9 shift counter

.subckt div vdd vss clk sel0 sel1 cnt_clk fb

* TSPC divide-by-2
* In every output stage the clock NMOS sits at the output. With it at the foot, the floating
* output shares charge with the stack node while the clock is low and loses half its swing.
Nhalf_xp  half_xs   half      vdd      vdd pmos_lvt nfin=2 l=20n  $ 2 fins: two PMOS in series
Nhalf_xc  half_x    clk       half_xs  vdd pmos_lvt nfin=2 l=20n  $ 2 fins: matches the data PMOS
Nhalf_xn  half_x    half      vss      vss nmos_lvt nfin=1 l=20n  $ 1 fin: single NMOS against a 2-high PMOS stack
Nhalf_yp  half_y    clk       vdd      vdd pmos_lvt nfin=1 l=20n  $ 1 fin: precharge has the whole low phase
Nhalf_yn  half_y    half_x    half_ys  vss nmos_lvt nfin=2 l=20n  $ 2 fins: evaluate within 40 ps at 7.8 GHz
Nhalf_yc  half_ys   clk       vss      vss nmos_lvt nfin=2 l=20n  $ 2 fins: evaluate foot
Nhalf_qp  half      half_y    vdd      vdd pmos_lvt nfin=2 l=20n  $ 2 fins: drives its own input and two inverters
Nhalf_qn  half_qs   half_y    vss      vss nmos_lvt nfin=1 l=20n  $ 1 fin: weak so the output glitch stays small
Nhalf_qc  half      clk       half_qs  vss nmos_lvt nfin=1 l=20n  $ 1 fin: matches the data NMOS

* Divided clock buffers
Nhalfb_p  half_b    half      vdd      vdd pmos_lvt nfin=1 l=20n  $ 1 fin: light load on the dynamic node
Nhalfb_n  half_b    half      vss      vss nmos_lvt nfin=1 l=20n  $ 1 fin: light load on the dynamic node
Ncount_p  count_clk half_b    vdd      vdd pmos_lvt nfin=3 l=20n  $ 3 fins: clocks 20 gates of the counter
Ncount_n  count_clk half_b    vss      vss nmos_lvt nfin=3 l=20n  $ 3 fins: clocks 20 gates of the counter
Ncnt_p    cnt_clk   half_b    vdd      vdd pmos_lvt nfin=2 l=20n  $ 2 fins: INVx1 input and 1 fF of wire
Ncnt_n    cnt_clk   half_b    vss      vss nmos_lvt nfin=2 l=20n  $ 2 fins: INVx1 input and 1 fF of wire

* Select decode
Nsel1b_p  sel1_b    sel1      vdd      vdd pmos_rvt nfin=1 l=20n  $ 1 fin: select lines are static
Nsel1b_n  sel1_b    sel1      vss      vss nmos_rvt nfin=1 l=20n  $ 1 fin: select lines are static
Nsel7_pa  sel7_s    sel0      vdd      vdd pmos_rvt nfin=1 l=20n  $ 1 fin: select lines are static
Nsel7_pb  sel7      sel1      sel7_s   vdd pmos_rvt nfin=1 l=20n  $ 1 fin: select lines are static
Nsel7_na  sel7      sel0      vss      vss nmos_rvt nfin=1 l=20n  $ 1 fin: select lines are static
Nsel7_nb  sel7      sel1      vss      vss nmos_rvt nfin=1 l=20n  $ 1 fin: select lines are static
Nsel9_pa  sel9_s    sel0      vdd      vdd pmos_rvt nfin=1 l=20n  $ 1 fin: select lines are static
Nsel9_pb  sel9      sel1_b    sel9_s   vdd pmos_rvt nfin=1 l=20n  $ 1 fin: select lines are static
Nsel9_na  sel9      sel0      vss      vss nmos_rvt nfin=1 l=20n  $ 1 fin: select lines are static
Nsel9_nb  sel9      sel1_b    vss      vss nmos_rvt nfin=1 l=20n  $ 1 fin: select lines are static

* Feedback terms
* Stage 0 takes the complement of the next state, because the TSPC flop inverts:
* next_b = q3 + sel7*q2 + sel0*q1b*q2 + sel9*q1b*q4. The q1b terms break the lock-up loops
* of a plain twisted-ring counter, so every one of the 32 states joins the count cycle within
* 10 clocks.
Nn7_pa    n7        sel7      vdd      vdd pmos_lvt nfin=1 l=20n  $ 1 fin: NAND2 pull-up
Nn7_pb    n7        q2        vdd      vdd pmos_lvt nfin=1 l=20n  $ 1 fin: NAND2 pull-up
Nn7_na    n7        q2        n7_s     vss nmos_lvt nfin=2 l=20n  $ 2 fins: two in series
Nn7_nb    n7_s      sel7      vss      vss nmos_lvt nfin=2 l=20n  $ 2 fins: two in series
Nn8_pa    n8        sel0      vdd      vdd pmos_lvt nfin=1 l=20n  $ 1 fin: NAND3 pull-up
Nn8_pb    n8        q1b       vdd      vdd pmos_lvt nfin=1 l=20n  $ 1 fin: NAND3 pull-up
Nn8_pc    n8        q2        vdd      vdd pmos_lvt nfin=1 l=20n  $ 1 fin: NAND3 pull-up
Nn8_na    n8        q2        n8_s1    vss nmos_lvt nfin=2 l=20n  $ 2 fins: three in series
Nn8_nb    n8_s1     q1b       n8_s2    vss nmos_lvt nfin=2 l=20n  $ 2 fins: three in series
Nn8_nc    n8_s2     sel0      vss      vss nmos_lvt nfin=2 l=20n  $ 2 fins: three in series
Nn9_pa    n9        sel9      vdd      vdd pmos_lvt nfin=1 l=20n  $ 1 fin: NAND3 pull-up
Nn9_pb    n9        q1b       vdd      vdd pmos_lvt nfin=1 l=20n  $ 1 fin: NAND3 pull-up
Nn9_pc    n9        q4        vdd      vdd pmos_lvt nfin=1 l=20n  $ 1 fin: NAND3 pull-up
Nn9_na    n9        q4        n9_s1    vss nmos_lvt nfin=2 l=20n  $ 2 fins: three in series
Nn9_nb    n9_s1     q1b       n9_s2    vss nmos_lvt nfin=2 l=20n  $ 2 fins: three in series
Nn9_nc    n9_s2     sel9      vss      vss nmos_lvt nfin=2 l=20n  $ 2 fins: three in series
Nnext_pa  next_b    q3b       vdd      vdd pmos_lvt nfin=1 l=20n  $ 1 fin: NAND4 pull-up
Nnext_pb  next_b    n7        vdd      vdd pmos_lvt nfin=1 l=20n  $ 1 fin: NAND4 pull-up
Nnext_pc  next_b    n8        vdd      vdd pmos_lvt nfin=1 l=20n  $ 1 fin: NAND4 pull-up
Nnext_pd  next_b    n9        vdd      vdd pmos_lvt nfin=1 l=20n  $ 1 fin: NAND4 pull-up
Nnext_na  next_b    q3b       next_s1  vss nmos_lvt nfin=2 l=20n  $ 2 fins: four in series
Nnext_nb  next_s1   n7        next_s2  vss nmos_lvt nfin=2 l=20n  $ 2 fins: four in series
Nnext_nc  next_s2   n8        next_s3  vss nmos_lvt nfin=2 l=20n  $ 2 fins: four in series
Nnext_nd  next_s3   n9        vss      vss nmos_lvt nfin=2 l=20n  $ 2 fins: four in series

* Count stage 0
N0_xp     q0_xs     next_b    vdd      vdd pmos_lvt nfin=2 l=20n  $ 2 fins: two PMOS in series
N0_xc     q0_x      count_clk q0_xs    vdd pmos_lvt nfin=2 l=20n  $ 2 fins: matches the data PMOS
N0_xn     q0_x      next_b    vss      vss nmos_lvt nfin=1 l=20n  $ 1 fin: single NMOS
N0_yp     q0_y      count_clk vdd      vdd pmos_lvt nfin=1 l=20n  $ 1 fin: precharge
N0_yn     q0_y      q0_x      q0_ys    vss nmos_lvt nfin=2 l=20n  $ 2 fins: fast evaluate
N0_yc     q0_ys     count_clk vss      vss nmos_lvt nfin=2 l=20n  $ 2 fins: evaluate foot
N0_qp     q0        q0_y      vdd      vdd pmos_lvt nfin=1 l=20n  $ 1 fin: drives one inverter
N0_qn     q0_qs     q0_y      vss      vss nmos_lvt nfin=1 l=20n  $ 1 fin: weak so the output glitch stays small
N0_qc     q0        count_clk q0_qs    vss nmos_lvt nfin=1 l=20n  $ 1 fin: matches the data NMOS
N0_bp     q0b       q0        vdd      vdd pmos_lvt nfin=1 l=20n  $ 1 fin: one flop input
N0_bn     q0b       q0        vss      vss nmos_lvt nfin=1 l=20n  $ 1 fin: one flop input

* Count stage 1
N1_xp     q1_xs     q0b       vdd      vdd pmos_lvt nfin=2 l=20n  $ 2 fins: two PMOS in series
N1_xc     q1_x      count_clk q1_xs    vdd pmos_lvt nfin=2 l=20n  $ 2 fins: matches the data PMOS
N1_xn     q1_x      q0b       vss      vss nmos_lvt nfin=1 l=20n  $ 1 fin: single NMOS
N1_yp     q1_y      count_clk vdd      vdd pmos_lvt nfin=1 l=20n  $ 1 fin: precharge
N1_yn     q1_y      q1_x      q1_ys    vss nmos_lvt nfin=2 l=20n  $ 2 fins: fast evaluate
N1_yc     q1_ys     count_clk vss      vss nmos_lvt nfin=2 l=20n  $ 2 fins: evaluate foot
N1_qp     q1        q1_y      vdd      vdd pmos_lvt nfin=1 l=20n  $ 1 fin: drives one inverter
N1_qn     q1_qs     q1_y      vss      vss nmos_lvt nfin=1 l=20n  $ 1 fin: weak so the output glitch stays small
N1_qc     q1        count_clk q1_qs    vss nmos_lvt nfin=1 l=20n  $ 1 fin: matches the data NMOS
N1_bp     q1b       q1        vdd      vdd pmos_lvt nfin=2 l=20n  $ 2 fins: one flop and two NAND3 inputs
N1_bn     q1b       q1        vss      vss nmos_lvt nfin=2 l=20n  $ 2 fins: one flop and two NAND3 inputs

* Count stage 2
N2_xp     q2_xs     q1b       vdd      vdd pmos_lvt nfin=2 l=20n  $ 2 fins: two PMOS in series
N2_xc     q2_x      count_clk q2_xs    vdd pmos_lvt nfin=2 l=20n  $ 2 fins: matches the data PMOS
N2_xn     q2_x      q1b       vss      vss nmos_lvt nfin=1 l=20n  $ 1 fin: single NMOS
N2_yp     q2_y      count_clk vdd      vdd pmos_lvt nfin=1 l=20n  $ 1 fin: precharge
N2_yn     q2_y      q2_x      q2_ys    vss nmos_lvt nfin=2 l=20n  $ 2 fins: fast evaluate
N2_yc     q2_ys     count_clk vss      vss nmos_lvt nfin=2 l=20n  $ 2 fins: evaluate foot
N2_qp     q2_d      q2_y      vdd      vdd pmos_lvt nfin=1 l=20n  $ 1 fin: drives one inverter
N2_qn     q2_qs     q2_y      vss      vss nmos_lvt nfin=1 l=20n  $ 1 fin: weak so the output glitch stays small
N2_qc     q2_d      count_clk q2_qs    vss nmos_lvt nfin=1 l=20n  $ 1 fin: matches the data NMOS
N2_bp     q2b       q2_d      vdd      vdd pmos_lvt nfin=1 l=20n  $ 1 fin: one flop input and one inverter
N2_bn     q2b       q2_d      vss      vss nmos_lvt nfin=1 l=20n  $ 1 fin: one flop input and one inverter
N2_tp     q2        q2b       vdd      vdd pmos_lvt nfin=1 l=20n  $ 1 fin: NAND2 and NAND3 inputs
N2_tn     q2        q2b       vss      vss nmos_lvt nfin=1 l=20n  $ 1 fin: NAND2 and NAND3 inputs

* Count stage 3
N3_xp     q3_xs     q2b       vdd      vdd pmos_lvt nfin=2 l=20n  $ 2 fins: two PMOS in series
N3_xc     q3_x      count_clk q3_xs    vdd pmos_lvt nfin=2 l=20n  $ 2 fins: matches the data PMOS
N3_xn     q3_x      q2b       vss      vss nmos_lvt nfin=1 l=20n  $ 1 fin: single NMOS
N3_yp     q3_y      count_clk vdd      vdd pmos_lvt nfin=1 l=20n  $ 1 fin: precharge
N3_yn     q3_y      q3_x      q3_ys    vss nmos_lvt nfin=2 l=20n  $ 2 fins: fast evaluate
N3_yc     q3_ys     count_clk vss      vss nmos_lvt nfin=2 l=20n  $ 2 fins: evaluate foot
N3_qp     q3        q3_y      vdd      vdd pmos_lvt nfin=1 l=20n  $ 1 fin: drives one inverter
N3_qn     q3_qs     q3_y      vss      vss nmos_lvt nfin=1 l=20n  $ 1 fin: weak so the output glitch stays small
N3_qc     q3        count_clk q3_qs    vss nmos_lvt nfin=1 l=20n  $ 1 fin: matches the data NMOS
N3_bp     q3b       q3        vdd      vdd pmos_lvt nfin=1 l=20n  $ 1 fin: one flop and one NAND4 input
N3_bn     q3b       q3        vss      vss nmos_lvt nfin=1 l=20n  $ 1 fin: one flop and one NAND4 input

* Count stage 4
N4_xp     q4_xs     q3b       vdd      vdd pmos_lvt nfin=2 l=20n  $ 2 fins: two PMOS in series
N4_xc     q4_x      count_clk q4_xs    vdd pmos_lvt nfin=2 l=20n  $ 2 fins: matches the data PMOS
N4_xn     q4_x      q3b       vss      vss nmos_lvt nfin=1 l=20n  $ 1 fin: single NMOS
N4_yp     q4_y      count_clk vdd      vdd pmos_lvt nfin=1 l=20n  $ 1 fin: precharge
N4_yn     q4_y      q4_x      q4_ys    vss nmos_lvt nfin=2 l=20n  $ 2 fins: fast evaluate
N4_yc     q4_ys     count_clk vss      vss nmos_lvt nfin=2 l=20n  $ 2 fins: evaluate foot
N4_qp     q4_d      q4_y      vdd      vdd pmos_lvt nfin=1 l=20n  $ 1 fin: drives one inverter
N4_qn     q4_qs     q4_y      vss      vss nmos_lvt nfin=1 l=20n  $ 1 fin: weak so the output glitch stays small
N4_qc     q4_d      count_clk q4_qs    vss nmos_lvt nfin=1 l=20n  $ 1 fin: matches the data NMOS
N4_bp     q4b       q4_d      vdd      vdd pmos_lvt nfin=1 l=20n  $ 1 fin: two inverters
N4_bn     q4b       q4_d      vss      vss nmos_lvt nfin=1 l=20n  $ 1 fin: two inverters
N4_tp     q4        q4b       vdd      vdd pmos_lvt nfin=1 l=20n  $ 1 fin: one NAND3 input
N4_tn     q4        q4b       vss      vss nmos_lvt nfin=1 l=20n  $ 1 fin: one NAND3 input

* Output buffer
Nfb_p     fb        q4b       vdd      vdd pmos_lvt nfin=2 l=20n  $ 2 fins: INVx1 input and 1 fF of wire
Nfb_n     fb        q4b       vss      vss nmos_lvt nfin=2 l=20n  $ 2 fins: INVx1 input and 1 fF of wire

* Wire loads
chalf_xs   half_xs   vss {0.15e-15*wire_scale}
chalf_x    half_x    vss {0.15e-15*wire_scale}
chalf_y    half_y    vss {0.15e-15*wire_scale}
chalf_ys   half_ys   vss {0.15e-15*wire_scale}
chalf      half      vss {0.15e-15*wire_scale}
chalf_qs   half_qs   vss {0.15e-15*wire_scale}
chalf_b    half_b    vss {0.15e-15*wire_scale}
ccount_clk count_clk vss {0.15e-15*wire_scale}
csel1_b    sel1_b    vss {0.15e-15*wire_scale}
csel7_s    sel7_s    vss {0.15e-15*wire_scale}
csel7      sel7      vss {0.15e-15*wire_scale}
csel9_s    sel9_s    vss {0.15e-15*wire_scale}
csel9      sel9      vss {0.15e-15*wire_scale}
cn7        n7        vss {0.15e-15*wire_scale}
cn7_s      n7_s      vss {0.15e-15*wire_scale}
cn8        n8        vss {0.15e-15*wire_scale}
cn8_s1     n8_s1     vss {0.15e-15*wire_scale}
cn8_s2     n8_s2     vss {0.15e-15*wire_scale}
cn9        n9        vss {0.15e-15*wire_scale}
cn9_s1     n9_s1     vss {0.15e-15*wire_scale}
cn9_s2     n9_s2     vss {0.15e-15*wire_scale}
cnext_b    next_b    vss {0.15e-15*wire_scale}
cnext_s1   next_s1   vss {0.15e-15*wire_scale}
cnext_s2   next_s2   vss {0.15e-15*wire_scale}
cnext_s3   next_s3   vss {0.15e-15*wire_scale}
cq0_xs     q0_xs     vss {0.15e-15*wire_scale}
cq0_x      q0_x      vss {0.15e-15*wire_scale}
cq0_y      q0_y      vss {0.15e-15*wire_scale}
cq0_ys     q0_ys     vss {0.15e-15*wire_scale}
cq0        q0        vss {0.15e-15*wire_scale}
cq0_qs     q0_qs     vss {0.15e-15*wire_scale}
cq0b       q0b       vss {0.15e-15*wire_scale}
cq1_xs     q1_xs     vss {0.15e-15*wire_scale}
cq1_x      q1_x      vss {0.15e-15*wire_scale}
cq1_y      q1_y      vss {0.15e-15*wire_scale}
cq1_ys     q1_ys     vss {0.15e-15*wire_scale}
cq1        q1        vss {0.15e-15*wire_scale}
cq1_qs     q1_qs     vss {0.15e-15*wire_scale}
cq1b       q1b       vss {0.15e-15*wire_scale}
cq2_xs     q2_xs     vss {0.15e-15*wire_scale}
cq2_x      q2_x      vss {0.15e-15*wire_scale}
cq2_y      q2_y      vss {0.15e-15*wire_scale}
cq2_ys     q2_ys     vss {0.15e-15*wire_scale}
cq2_d      q2_d      vss {0.15e-15*wire_scale}
cq2_qs     q2_qs     vss {0.15e-15*wire_scale}
cq2b       q2b       vss {0.15e-15*wire_scale}
cq2        q2        vss {0.15e-15*wire_scale}
cq3_xs     q3_xs     vss {0.15e-15*wire_scale}
cq3_x      q3_x      vss {0.15e-15*wire_scale}
cq3_y      q3_y      vss {0.15e-15*wire_scale}
cq3_ys     q3_ys     vss {0.15e-15*wire_scale}
cq3        q3        vss {0.15e-15*wire_scale}
cq3_qs     q3_qs     vss {0.15e-15*wire_scale}
cq3b       q3b       vss {0.15e-15*wire_scale}
cq4_xs     q4_xs     vss {0.15e-15*wire_scale}
cq4_x      q4_x      vss {0.15e-15*wire_scale}
cq4_y      q4_y      vss {0.15e-15*wire_scale}
cq4_ys     q4_ys     vss {0.15e-15*wire_scale}
cq4_d      q4_d      vss {0.15e-15*wire_scale}
cq4_qs     q4_qs     vss {0.15e-15*wire_scale}
cq4b       q4b       vss {0.15e-15*wire_scale}
cq4        q4        vss {0.15e-15*wire_scale}

.ends div
