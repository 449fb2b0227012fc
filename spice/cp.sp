* maklink low-mismatch charge pump

.subckt cp vdd vss up upb dn dnb cp_en ibias vctrl

* enable
Nenn enb cp_en vss vss nmos_lvt nfin=2 l=20n $ 2 fins: static, drives the precharge path switches
Nenp enb cp_en vdd vdd pmos_lvt nfin=2 l=20n $ 2 fins: static, drives the precharge path switches
Nenln enl enb vss vss nmos_lvt nfin=2 l=20n $ 2 fins: local copy of cp_en, keeps the switch gates off the input pin
Nenlp enl enb vdd vdd pmos_lvt nfin=2 l=20n $ 2 fins: local copy of cp_en

* tail bias
Nbiasdiode ibias ibias vss vss nmos_lvt nfin=96 l=160n $ 96 fins l=160n: as the tails, 0.34 V at 100 uA, 0.36 V at ss_cold
Nbiaspassn ibias cp_en nbias vss nmos_lvt nfin=2 l=20n $ 2 fins: with the MOS capacitor filters tail gate kicks
Nbiaspassp ibias enb nbias vdd pmos_lvt nfin=2 l=20n $ 2 fins: keeps the pass on where high codes leave the NMOS little Vgs at ss_cold
Nbiasoff nbias enb vss vss nmos_lvt nfin=2 l=20n $ 2 fins: shuts the tails when disabled
Nbiascap capn nbias vss vss nmos_lvt nfin=200 l=40n $ 200 fins, 20 fF: holds nbias against tail gate coupling

* up half
Nupsw vctrl up tailu vss nmos_lvt nfin=12 l=20n $ 12 fins: 50 mV at 100 uA, leaves the tail 0.15 V at vctrl 0.2 V
Nupoff offn upb tailu vss nmos_lvt nfin=12 l=20n $ 12 fins: same as the on side
Nuptail tailu nbias vss vss nmos_lvt nfin=96 l=160n $ 96 fins l=160n: 1:1 with the bias diode, wide for matching, long to keep the current per fin

* dn half
Ndnsw dnop dn taild vss nmos_lvt nfin=12 l=20n $ 12 fins: same as the up switch
Ndnoff offn dnb taild vss nmos_lvt nfin=12 l=20n $ 12 fins: same as the up switch
Ndntail taild nbias vss vss nmos_lvt nfin=96 l=160n $ 96 fins l=160n: same as the up tail

* dn symmetric load
Ndnload dnop dnop vdd vdd pmos_rvt nfin=2 l=40n $ 2 fins: under 20 uA at 0.535 V, so bp keeps control at the lowest code
Ndnbias dnop bp vdd vdd pmos_rvt nfin=16 l=40n $ 16 fins: 125 uA at 0.165 V Vsd at ss_cold, rvt l=40n for leakage

* dn output copy
Noutload vctrl dnop vdd vdd pmos_rvt nfin=2 l=40n $ 2 fins: copy of the diode load
Noutbias vctrl bpo vdd vdd pmos_rvt nfin=16 l=40n $ 16 fins: copy of the bp load, 10 nA off at ff_hot

* half-branch replica
Nreptail tailr ibias vss vss nmos_lvt nfin=48 l=160n $ 48 fins l=160n: half of a main tail
Nrepsw bp2 vdd tailr vss nmos_lvt nfin=6 l=20n $ 6 fins: half of a switch, always on
Nrepload bp2 bp2 vdd vdd pmos_rvt nfin=1 l=40n $ 1 fin: half of the diode load
Nrepbias bp2 bp vdd vdd pmos_rvt nfin=8 l=40n $ 8 fins: half of the bp load
Nbp2capn capn bp2 vss vss nmos_slvt nfin=500 l=40n $ 500 fins, 34 fF at 0.24 V: holds the replica node
Nbp2capp capp bp2 vdd vdd pmos_slvt nfin=500 l=40n $ 500 fins: keeps the capacitance at high vctrl

* replica amplifier, first stage
Nratail rtail ibias vss vss nmos_lvt nfin=4 l=160n $ 4 fins l=160n: 4 uA off the long diode
Nrainr rmir vctrl rtail vss nmos_slvt nfin=32 l=20n $ 32 fins: slvt for the 0.2 V common mode, wide for a small offset
Nraina ramp bp2 rtail vss nmos_slvt nfin=32 l=20n $ 32 fins: matches the other input
Nramir rmir rmir vdd vdd pmos_lvt nfin=8 l=160n $ 8 fins l=160n: gain, large for a small offset
Nraload ramp rmir vdd vdd pmos_lvt nfin=8 l=160n $ 8 fins l=160n: same as the mirror diode

* replica amplifier, second stage
Nraout bp ramp vdd vdd pmos_lvt nfin=16 l=40n $ 16 fins: 8x the mirror, matches the 16 uA sink
Nrasink bp ibias vss vss nmos_lvt nfin=16 l=160n $ 16 fins l=160n: 16 uA, puts the bp pole above the loop crossover
* The series resistor puts a zero under the crossover. With 150 fF alone the loop crossed at
* 200 MHz with negative phase margin and rang after every DN pulse. The crossover moves with
* the code while this zero and the reservoirs' stay put, and with 10 kOhm the loop still rang
* 100 ns after a 5 mV step at code 24, so the zero sits at 12 MHz.
rrcomp ramp rzero {30e3*res_scale}
crcomp rzero bp {450e-15*cap_scale}
Nbpcapn capn bp vss vss nmos_lvt nfin=500 l=40n $ 500 fins: 14 fF at 0.19 V, more where bp sits higher
Nbpcapp capp bp vdd vdd pmos_lvt nfin=500 l=40n $ 500 fins, 50 fF: holds bp against the dnop swing through Ndnbias

* dnop mux
Ndnoppull dnop dn vdd vdd pmos_rvt nfin=4 l=20n $ 4 fins rvt: releases early on the dn rise and late on the fall, to match UP timing
Ndnoppassn dnop dn bp2rs vss nmos_slvt nfin=6 l=20n $ 6 fins slvt: conducts at mid-rail
Ndnoppassp dnop dnb bp2rs vdd pmos_slvt nfin=6 l=20n $ 6 fins slvt: conducts at mid-rail

* bpo switch
Nbpopull bpo dn vdd vdd pmos_rvt nfin=4 l=20n $ 4 fins rvt: same as the dnop mux
Nbpopassn bpo dn bprs vss nmos_slvt nfin=6 l=20n $ 6 fins slvt: same as the dnop mux
Nbpopassp bpo dnb bprs vdd pmos_slvt nfin=6 l=20n $ 6 fins slvt: same as the dnop mux

* precharge reservoirs
* The MUX and the bpo switch dump their precharge into these instead of into bp2 and bp. Switched
* straight onto bp, bpo lifted it by about 6 mV for the whole pulse and the DN copy ran 5 % low.
* The resistors keep the capacitors away from the replica loop's crossover. The average
* precharge current flows through them and lifts each reservoir above its source, which
* is why rbpr is only 2.5 kOhm: with 10 kOhm bpr settled 1.4 mV above bp at tt.
rbp2r bp2 bp2r {5e3*res_scale}
Nbp2rcapn capn bp2r vss vss nmos_slvt nfin=5000 l=40n $ 5000 fins: 0.34 pF at 0.24 V, absorbs the dnop precharge
Nbp2rcapp capp bp2r vdd vdd pmos_slvt nfin=5000 l=40n $ 5000 fins: keeps the capacitance up at high vctrl
rbpr bp bpr {2.5e3*res_scale}
Nbprcap capp bpr vdd vdd pmos_lvt nfin=20000 l=40n $ 20000 fins, 2 pF: the bpo swing moves it by under 1 mV

* disabled state
* cp_en low stops the main tails only. The replica and both amplifiers keep running, so bp and
* bp2 hold their levels and the pump is ready as soon as cp_en rises. The precharge paths open
* instead, so the pull-ups keep the DN copy off even with dn held high.
Nbp2rsn bp2rs enl bp2r vss nmos_lvt nfin=12 l=20n $ 12 fins: static, twice the MUX pass so it adds little resistance
Nbp2rsp bp2rs enb bp2r vdd pmos_lvt nfin=12 l=20n $ 12 fins: static, conducts at high vctrl
Nbprsn bprs enl bpr vss nmos_lvt nfin=12 l=20n $ 12 fins: static, twice the bpo pass so it adds little resistance
Nbprsp bprs enb bpr vdd pmos_lvt nfin=12 l=20n $ 12 fins: static, conducts where bp sits high
Ndnopen dnop cp_en vdd vdd pmos_lvt nfin=1 l=20n $ 1 fin: static
Nbpoen bpo cp_en vdd vdd pmos_lvt nfin=1 l=20n $ 1 fin: static

* offn buffer
Nobtail otail ibias vss vss nmos_lvt nfin=8 l=160n $ 8 fins l=160n: 8 uA off the long diode
Nobinr omir offn otail vss nmos_slvt nfin=4 l=20n $ 4 fins: slvt for the 0.2 V common mode
Nobina ogate vctrl otail vss nmos_slvt nfin=4 l=20n $ 4 fins: matches the other input
Nobmir omir omir vdd vdd pmos_lvt nfin=4 l=40n $ 4 fins l=40n: gain
Nobload ogate omir vdd vdd pmos_lvt nfin=4 l=40n $ 4 fins l=40n: gain
Nobout offn ogate vdd vdd pmos_lvt nfin=24 l=20n $ 24 fins: 200 uA at 0.165 V Vsd
Nobsink offn ibias vss vss nmos_lvt nfin=8 l=160n $ 8 fins l=160n, 8 uA: pulls offn back down after the overlap, when no tail draws from it
cocomp ogate offn {20e-15*cap_scale}

* equal gate loads on up, upb, dn and dnb
Ndumupn1 dumn up offn vss nmos_slvt nfin=6 l=20n $ 6 fins: as the dnop pass n
Ndumupn2 dumn up offn vss nmos_slvt nfin=6 l=20n $ 6 fins: as the bpo pass n
Ndumupr1 dump up vdd vdd pmos_rvt nfin=4 l=20n $ 4 fins: as the dnop pull-up
Ndumupr2 dump up vdd vdd pmos_rvt nfin=4 l=20n $ 4 fins: as the bpo pull-up
Ndumupp1 dump up vdd vdd pmos_slvt nfin=6 l=20n $ 6 fins: as the dnop pass p
Ndumupp2 dump up vdd vdd pmos_slvt nfin=6 l=20n $ 6 fins: as the bpo pass p
Ndumupbn1 dumn upb offn vss nmos_slvt nfin=6 l=20n $ 6 fins: as the dnop pass n
Ndumupbn2 dumn upb offn vss nmos_slvt nfin=6 l=20n $ 6 fins: as the bpo pass n
Ndumupbr1 dump upb vdd vdd pmos_rvt nfin=4 l=20n $ 4 fins: as the dnop pull-up
Ndumupbr2 dump upb vdd vdd pmos_rvt nfin=4 l=20n $ 4 fins: as the bpo pull-up
Ndumupbp1 dumpo upb offn vdd pmos_slvt nfin=6 l=20n $ 6 fins on offn: as the dnop pass p, whose channel sits near bp2
Ndumupbp2 dumpo upb offn vdd pmos_slvt nfin=6 l=20n $ 6 fins on offn: as the bpo pass p, whose channel sits near bp
Ndumdnp1 dump dn vdd vdd pmos_slvt nfin=6 l=20n $ 6 fins: as the dnop pass p
Ndumdnp2 dump dn vdd vdd pmos_slvt nfin=6 l=20n $ 6 fins: as the bpo pass p
Ndumdnbn1 dumn dnb offn vss nmos_slvt nfin=6 l=20n $ 6 fins: as the dnop pass n
Ndumdnbn2 dumn dnb offn vss nmos_slvt nfin=6 l=20n $ 6 fins: as the bpo pass n
Ndumdnbr1 dump dnb vdd vdd pmos_rvt nfin=4 l=20n $ 4 fins: as the dnop pull-up
Ndumdnbr2 dump dnb vdd vdd pmos_rvt nfin=4 l=20n $ 4 fins: as the bpo pull-up

* drain ties
* MOS capacitors and dummies take their drain through a resistor, because ngspice finds the
* OSDI device singular at the operating point when its drain and source share a node.
rcapn capn vss {1e6*res_scale}
rcapp capp vdd {1e6*res_scale}
rdumn dumn offn {1e6*res_scale}
rdump dump vdd {1e6*res_scale}
rdumpo dumpo offn {1e6*res_scale}

* wire loads
cwenb enb vss {0.15e-15*wire_scale}
cwenl enl vss {0.15e-15*wire_scale}
cwnbias nbias vss {0.15e-15*wire_scale}
cwtailu tailu vss {0.15e-15*wire_scale}
cwtaild taild vss {0.15e-15*wire_scale}
cwoffn offn vss {0.15e-15*wire_scale}
cwdnop dnop vss {0.15e-15*wire_scale}
cwbp bp vss {0.15e-15*wire_scale}
cwbpo bpo vss {0.15e-15*wire_scale}
cwbp2 bp2 vss {0.15e-15*wire_scale}
cwbp2r bp2r vss {0.15e-15*wire_scale}
cwbpr bpr vss {0.15e-15*wire_scale}
cwbp2rs bp2rs vss {0.15e-15*wire_scale}
cwbprs bprs vss {0.15e-15*wire_scale}
cwrzero rzero vss {0.15e-15*wire_scale}
cwtailr tailr vss {0.15e-15*wire_scale}
cwrtail rtail vss {0.15e-15*wire_scale}
cwrmir rmir vss {0.15e-15*wire_scale}
cwramp ramp vss {0.15e-15*wire_scale}
cwotail otail vss {0.15e-15*wire_scale}
cwomir omir vss {0.15e-15*wire_scale}
cwogate ogate vss {0.15e-15*wire_scale}
cwcapn capn vss {0.15e-15*wire_scale}
cwcapp capp vss {0.15e-15*wire_scale}
cwdumn dumn vss {0.15e-15*wire_scale}
cwdump dump vss {0.15e-15*wire_scale}
cwdumpo dumpo vss {0.15e-15*wire_scale}

.ends cp
