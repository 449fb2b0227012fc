* maklink ring supply regulator, tuned by vctrl

.subckt vreg vdd vss vctrl en start vring

* enable
Nenn enb en vss vss nmos_rvt nfin=1 l=20n $ 1 fin: static
Nenp enb en vdd vdd pmos_rvt nfin=1 l=20n $ 1 fin: static

* PTAT core
* The core runs from vring, so its own line sensitivity only sees what the loop leaves on the rail.
* It also makes vring feed its own reference below the filter's corner, where the tuning gain
* rises to 1.3 to 1.8 times the gain that the loop and the controller's count see.
Ncore1 coren coren vss vss nmos_slvt nfin=4 l=40n $ 4 fins: unit, about 1.3 uA a fin keeps it in weak inversion
Ncore2 corep coren cores vss nmos_slvt nfin=32 l=40n $ 32 fins: eight units, n Ut ln 8 across the resistor
rcore cores vss {14e3*res_scale}
Ncoremp corep corep vring vring pmos_slvt nfin=8 l=40n $ 8 fins: 5 uA with the drain 0.1 V over the resistor at vring 0.40 V
Ncoremn coren corep vring vring pmos_slvt nfin=8 l=40n $ 8 fins: as the diode side
Ncoreoff coren enb vss vss nmos_lvt nfin=1 l=20n $ 1 fin: holds the core in its zero state when disabled

* start-up
* Until the core runs, detect stays high. It pulls the pass gate down, which brings vring up from
* 0 V even though the amplifier's cascodes sit on vring, and kicks the core out of its zero state.
* detect only falls below the pull-down's threshold once the core carries half its current, so a
* rail too low for the core can't hold.
rdetect vdd detect {100e3*res_scale}
Ndetect detect coren vss vss nmos_slvt nfin=8 l=40n $ 8 fins: two core units, 10 uA against 7 uA from the resistor
Nkick vring detect coren vss nmos_lvt nfin=1 l=20n $ 1 fin: only has to leave the zero state
Nstartup gate detect startup_mid vss nmos_rvt nfin=300 l=20n $ 300 fins: outpulls the amplifier's 1.35 mA mirror at the first ramp, rvt to keep its leakage off the gate
Nstartup_en startup_mid en vss vss nmos_slvt nfin=200 l=20n $ 200 fins: series with the pull-down

* reference
* Diode plus a PTAT drop, about 0.27 V at tt with +0.14 mV/K, so vring rises with temperature
* and takes out part of the ring's own slowdown.
Nrefsrc refraw corep vring vring pmos_slvt nfin=16 l=40n $ 16 fins: two core units, 11 uA
rref refraw refdiode {7.5e3*res_scale}
Nrefdiode refdiode refdiode vss vss nmos_slvt nfin=16 l=40n $ 16 fins: 0.7 uA a fin, near -0.3 mV/K with the PTAT current
* The filter (32 kHz) takes the reference's own noise off vring. It would take 5 us to charge
* through its resistor, and the reference branch's 11 uA alone would take 120 ns while the
* amplifier pulls vring down to a starved core, so a tenfold copy of the branch charges it while
* start is high or after a supply ramp (about 200 ns through the capacitor from vdd).
rfilter refraw vref {1e6*res_scale}
cfilter vref vss {5e-12*cap_scale}
Ncopysrc refcopy corep vring vring pmos_slvt nfin=160 l=40n $ 160 fins: ten branch units, 110 uA
rcopy refcopy copydiode {750*res_scale}
Ncopydiode copydiode copydiode vss vss nmos_slvt nfin=160 l=40n $ 160 fins: ten branch diodes
Nchargestart refcopy start vref vss nmos_slvt nfin=16 l=20n $ 16 fins: 5 pF in about 15 ns
cpoweron vdd poweron {200e-15*cap_scale}
rpoweron poweron vss {1e6*res_scale}
Nchargepoweron refcopy poweron vref vss nmos_slvt nfin=16 l=20n $ 16 fins: as the start switch

* cascode bias of the tuning mirror, referred to vdd
Ncasdiode cascp cascp vdd vdd pmos_lvt nfin=2 l=40n $ 2 fins: vdd less 0.36 V at 5 uA
Ncassink cascp coren vss vss nmos_slvt nfin=4 l=40n $ 4 fins: copy of the core

* error amplifier
* The load diode is a 3:8 copy of the pass device at the same current density, so a balanced
* pair sets about the ring's current, and the gate tracks vdd through the diodes. The pair and
* the divider run at low impedance, because their noise reaches vring at 19 MHz/mV.
Ntail tail coren tail_en vss nmos_slvt nfin=1000 l=40n $ 1000 fins: 250 core units, 1.35 mA, for the pair's noise
Ntail_en tail_en en vss vss nmos_slvt nfin=1000 l=20n $ 1000 fins: 10 mV at full tail current
Ninref casref vref tail vss nmos_slvt nfin=640 l=20n $ 640 fins: gm near 20 mS, 1.4 nV/sqrt(Hz) each, tail 0.1 V above ground
Ninfb casfb feedback tail vss nmos_slvt nfin=640 l=20n $ 640 fins: matches the reference side
Ncasref gate vring casref vss nmos_slvt nfin=640 l=20n $ 640 fins: holds the pair's drains, so the gate only sees vdd
Ncasfb loaddiode vring casfb vss nmos_slvt nfin=640 l=20n $ 640 fins: as the reference side
Nloaddiode loaddiode loaddiode vdd vdd pmos_slvt nfin=750 l=20n $ 750 fins: 3/8 of the pass device
Nloadmirror gate loaddiode vdd vdd pmos_slvt nfin=750 l=20n $ 750 fins: as the diode
rgain gate loaddiode {6000*res_scale}

* pass device
Npass vring gate vdd vdd pmos_slvt nfin=2000 l=20n $ 2000 fins: 3.5 mA with 0.17 V across it at ss_hot
Npassoff gate en vdd vdd pmos_lvt nfin=8 l=20n $ 8 fins: shuts the pass device when disabled

* feedback divider
* Tuning current enters between the two lower resistors, so vring = vref (r1 + r2) / r2 - itune r1 rtap / r2.
rtop vring feedback {362*res_scale}
rmid feedback tune {209*res_scale}
rbottom tune vss {341*res_scale}

* tuning, upper half
Ntunen tunend vctrl tunens vss nmos_slvt nfin=96 l=40n $ 96 fins: degenerated by 1150 Ohm, gives the gain from 0.3 to 0.5 V
rtunen tunens vss {1150*res_scale}
Ntunendiode tunend tunend vdd vdd pmos_slvt nfin=192 l=40n $ 192 fins: drain of the NMOS 0.45 V up at 240 uA
Ntunenmirror tunenc tunend vdd vdd pmos_slvt nfin=192 l=40n $ 192 fins: as the diode
Ntunencas tune cascp tunenc vdd pmos_slvt nfin=192 l=40n $ 192 fins: keeps vdd off the injected current

* tuning, lower half
Ntunep tunepd vctrl tuneps vring pmos_slvt nfin=24 l=40n $ 24 fins: degenerated by 2.3 kOhm, gives the gain from 0.2 to 0.3 V
rtunep vring tuneps {2300*res_scale}
Ntunepdiode tunepd tunepd vss vss nmos_slvt nfin=192 l=40n $ 192 fins: mirror input
Ntunepmirror tune tunepd vss vss nmos_slvt nfin=192 l=40n $ 192 fins: sinks the same current from tune

* rail capacitor
* The rail pole dominates the loop. The series resistor's zero sits near the gate pole and keeps
* the margin at the cold corners, where the loop crosses highest.
Nrailcap railcap vring railcap railcap nmos_slvt nfin=800000 l=20n $ 800000 fins, about 60 pF
rrailcap railcap vss {3*res_scale}

* wire loads
cwenb enb vss {0.15e-15*wire_scale}
cwcoren coren vss {0.15e-15*wire_scale}
cwcorep corep vss {0.15e-15*wire_scale}
cwcores cores vss {0.15e-15*wire_scale}
cwdetect detect vss {0.15e-15*wire_scale}
cwstartup_mid startup_mid vss {0.15e-15*wire_scale}
cwpoweron poweron vss {0.15e-15*wire_scale}
cwrefcopy refcopy vss {0.15e-15*wire_scale}
cwcopydiode copydiode vss {0.15e-15*wire_scale}
cwrefraw refraw vss {0.15e-15*wire_scale}
cwrefdiode refdiode vss {0.15e-15*wire_scale}
cwvref vref vss {0.15e-15*wire_scale}
cwcascp cascp vss {0.15e-15*wire_scale}
cwtail tail vss {0.15e-15*wire_scale}
cwtail_en tail_en vss {0.15e-15*wire_scale}
cwcasref casref vss {0.15e-15*wire_scale}
cwcasfb casfb vss {0.15e-15*wire_scale}
cwgate gate vss {0.15e-15*wire_scale}
cwloaddiode loaddiode vss {0.15e-15*wire_scale}
cwfeedback feedback vss {0.15e-15*wire_scale}
cwtune tune vss {0.15e-15*wire_scale}
cwtunend tunend vss {0.15e-15*wire_scale}
cwtunens tunens vss {0.15e-15*wire_scale}
cwtunenc tunenc vss {0.15e-15*wire_scale}
cwtunepd tunepd vss {0.15e-15*wire_scale}
cwtuneps tuneps vss {0.15e-15*wire_scale}

.ends vreg
