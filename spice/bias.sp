* maklink bias: vdd/Rref reference, pump current DAC and vctrl force taps

.subckt bias vdd vss icp0 icp1 icp2 icp3 icp4 icp5 vf0 vf1 ibias vtap force forceb

* amplifier tail bias
rtail vdd vbn0 {300e3*res_scale}
Ntail0 vbn0 vbn0 vss vss nmos_lvt nfin=2 l=40n $ 1.5 uA diode, independent of the main loop so it always starts

* half-supply target
rtarget1 vdd target {500e3*res_scale}
rtarget0 target vss {500e3*res_scale}

* reference amplifier
Ntail tailn vbn0 vss vss nmos_lvt nfin=2 l=40n $ copies 1.5 uA
Nin1 load vr tailn vss nmos_slvt nfin=4 l=40n $ low Vt keeps the tail in saturation at 0.33 V input
Nin2 vbp target tailn vss nmos_slvt nfin=4 l=40n $ matches Nin1
Nload1 load load vdd vdd pmos_lvt nfin=2 l=40n $ diode near vbp so the pair is balanced
Nload2 vbp load vdd vdd pmos_lvt nfin=2 l=40n $ matches Nload1

* reference branch, four DAC units
Nref xref vbp vdd vdd pmos_lvt nfin=8 l=40n $ 4 units of 2 fins, 11.2 uA
Nrefc vr vcp xref vdd pmos_lvt nfin=8 l=40n $ same cascode as the DAC units
rref vr vss {30.97e3*res_scale}

* cascode bias
Nsense nsense vbp vdd vdd pmos_lvt nfin=2 l=40n $ one unit, drain left unregulated
Nsensed nsense nsense vss vss nmos_lvt nfin=2 l=40n $ NMOS diode for the cascode bias sink
Ncasd vcpd vcpd vdd vdd pmos_lvt nfin=2 l=40n $ unit diode, so vcp tracks the mirror Vgs
rcas vcpd vcp {36e3*res_scale}
Ncass vcp nsense vss vss nmos_lvt nfin=2 l=40n $ one unit through rcas, 0.1 V of mirror Vds

* code inputs
Nib0p bitb0 icp0 vdd vdd pmos_rvt nfin=1 l=20n $ minimum inverter
Nib0n bitb0 icp0 vss vss nmos_rvt nfin=1 l=20n $ minimum inverter
Nbt0p bit0 bitb0 vdd vdd pmos_rvt nfin=1 l=20n $ minimum inverter
Nbt0n bit0 bitb0 vss vss nmos_rvt nfin=1 l=20n $ minimum inverter
Nib1p bitb1 icp1 vdd vdd pmos_rvt nfin=1 l=20n $ minimum inverter
Nib1n bitb1 icp1 vss vss nmos_rvt nfin=1 l=20n $ minimum inverter
Nbt1p bit1 bitb1 vdd vdd pmos_rvt nfin=1 l=20n $ minimum inverter
Nbt1n bit1 bitb1 vss vss nmos_rvt nfin=1 l=20n $ minimum inverter
Nib2p bitb2 icp2 vdd vdd pmos_rvt nfin=1 l=20n $ minimum inverter
Nib2n bitb2 icp2 vss vss nmos_rvt nfin=1 l=20n $ minimum inverter
Nbt2p bit2 bitb2 vdd vdd pmos_rvt nfin=1 l=20n $ minimum inverter
Nbt2n bit2 bitb2 vss vss nmos_rvt nfin=1 l=20n $ minimum inverter
Nib3p bitb3 icp3 vdd vdd pmos_rvt nfin=1 l=20n $ minimum inverter
Nib3n bitb3 icp3 vss vss nmos_rvt nfin=1 l=20n $ minimum inverter
Nbt3p bit3 bitb3 vdd vdd pmos_rvt nfin=1 l=20n $ minimum inverter
Nbt3n bit3 bitb3 vss vss nmos_rvt nfin=1 l=20n $ minimum inverter
Nib4p bitb4 icp4 vdd vdd pmos_rvt nfin=1 l=20n $ minimum inverter
Nib4n bitb4 icp4 vss vss nmos_rvt nfin=1 l=20n $ minimum inverter
Nbt4p bit4 bitb4 vdd vdd pmos_rvt nfin=1 l=20n $ minimum inverter
Nbt4n bit4 bitb4 vss vss nmos_rvt nfin=1 l=20n $ minimum inverter
Nib5p bitb5 icp5 vdd vdd pmos_rvt nfin=1 l=20n $ minimum inverter
Nib5n bitb5 icp5 vss vss nmos_rvt nfin=1 l=20n $ minimum inverter
Nbt5p bit5 bitb5 vdd vdd pmos_rvt nfin=1 l=20n $ minimum inverter
Nbt5n bit5 bitb5 vss vss nmos_rvt nfin=1 l=20n $ minimum inverter

* DAC branches
* A branch is switched at its cascode gate (vcp or vdd), so no switch sits in series with the output.
Npass0 cascode0 bit0 vcp vss nmos_rvt nfin=1 l=20n $ passes 0.3 V with a full gate
Nlift0 cascode0 bit0 vdd vdd pmos_rvt nfin=1 l=20n $ turns the cascode off
Nmir0 x0 vbp vdd vdd pmos_lvt nfin=2 l=40n $ unit, 2.8 uA
Ncas0 ibias cascode0 x0 vdd pmos_lvt nfin=2 l=40n $ unit cascode
Npass1 cascode1 bit1 vcp vss nmos_rvt nfin=1 l=20n $ passes 0.3 V with a full gate
Nlift1 cascode1 bit1 vdd vdd pmos_rvt nfin=1 l=20n $ turns the cascode off
Nmir1 x1 vbp vdd vdd pmos_lvt nfin=4 l=40n $ 2 units
Ncas1 ibias cascode1 x1 vdd pmos_lvt nfin=4 l=40n $ 2 units
Npass2 cascode2 bit2 vcp vss nmos_rvt nfin=1 l=20n $ passes 0.3 V with a full gate
Nlift2 cascode2 bit2 vdd vdd pmos_rvt nfin=1 l=20n $ turns the cascode off
Nmir2 x2 vbp vdd vdd pmos_lvt nfin=8 l=40n $ 4 units
Ncas2 ibias cascode2 x2 vdd pmos_lvt nfin=8 l=40n $ 4 units
Npass3 cascode3 bit3 vcp vss nmos_rvt nfin=1 l=20n $ passes 0.3 V with a full gate
Nlift3 cascode3 bit3 vdd vdd pmos_rvt nfin=1 l=20n $ turns the cascode off
Nmir3 x3 vbp vdd vdd pmos_lvt nfin=16 l=40n $ 8 units
Ncas3 ibias cascode3 x3 vdd pmos_lvt nfin=16 l=40n $ 8 units
Npass4 cascode4 bit4 vcp vss nmos_rvt nfin=2 l=20n $ larger cascode gate load
Nlift4 cascode4 bit4 vdd vdd pmos_rvt nfin=2 l=20n $ larger cascode gate load
Nmir4 x4 vbp vdd vdd pmos_lvt nfin=32 l=40n $ 16 units
Ncas4 ibias cascode4 x4 vdd pmos_lvt nfin=32 l=40n $ 16 units
Npass5 cascode5 bit5 vcp vss nmos_rvt nfin=2 l=20n $ larger cascode gate load
Nlift5 cascode5 bit5 vdd vdd pmos_rvt nfin=2 l=20n $ larger cascode gate load
Nmir5 x5 vbp vdd vdd pmos_lvt nfin=64 l=40n $ 32 units
Ncas5 ibias cascode5 x5 vdd pmos_lvt nfin=64 l=40n $ 32 units

* force inputs
Nvf0ip vf0b vf0 vdd vdd pmos_rvt nfin=1 l=20n $ minimum inverter
Nvf0in vf0b vf0 vss vss nmos_rvt nfin=1 l=20n $ minimum inverter
Nvf0dp vf0d vf0b vdd vdd pmos_rvt nfin=2 l=20n $ drives three gates
Nvf0dn vf0d vf0b vss vss nmos_rvt nfin=2 l=20n $ drives three gates
Nvf1ip vf1b vf1 vdd vdd pmos_rvt nfin=1 l=20n $ minimum inverter
Nvf1in vf1b vf1 vss vss nmos_rvt nfin=1 l=20n $ minimum inverter
Nvf1dp vf1d vf1b vdd vdd pmos_rvt nfin=1 l=20n $ minimum inverter
Nvf1dn vf1d vf1b vss vss nmos_rvt nfin=1 l=20n $ minimum inverter

* force enable
Nidlep0 idlep vf0d vdd vdd pmos_rvt nfin=2 l=20n $ NOR, series pair
Nidlep1 idle vf1d idlep vdd pmos_rvt nfin=2 l=20n $ NOR, series pair
Nidlen0 idle vf0d vss vss nmos_rvt nfin=1 l=20n $ NOR
Nidlen1 idle vf1d vss vss nmos_rvt nfin=1 l=20n $ NOR
Nforcep force idle vdd vdd pmos_rvt nfin=2 l=20n $ drives the filter switches and the ladder footer
Nforcen force idle vss vss nmos_rvt nfin=2 l=20n $ drives the filter switches and the ladder footer
Nforcebp forceb force vdd vdd pmos_rvt nfin=4 l=20n $ drives the filter switches and the ladder header
Nforcebn forceb force vss vss nmos_rvt nfin=4 l=20n $ drives the filter switches and the ladder header

* tap select
* Tap 2 stays selected while idle, so vtap rests near mid-supply and the filter switches stay reverse biased.
Nsel1ap sel1b vf0d vdd vdd pmos_rvt nfin=1 l=20n $ NAND
Nsel1bp sel1b vf1b vdd vdd pmos_rvt nfin=1 l=20n $ NAND
Nsel1an sel1b vf0d sel1m vss nmos_rvt nfin=2 l=20n $ NAND, series pair
Nsel1bn sel1m vf1b vss vss nmos_rvt nfin=2 l=20n $ NAND, series pair
Nsel1p sel1 sel1b vdd vdd pmos_rvt nfin=2 l=20n $ drives the tap 1 switch
Nsel1n sel1 sel1b vss vss nmos_rvt nfin=2 l=20n $ drives the tap 1 switch
Nsel3ap sel3b vf0d vdd vdd pmos_rvt nfin=1 l=20n $ NAND
Nsel3bp sel3b vf1d vdd vdd pmos_rvt nfin=1 l=20n $ NAND
Nsel3an sel3b vf0d sel3m vss nmos_rvt nfin=2 l=20n $ NAND, series pair
Nsel3bn sel3m vf1d vss vss nmos_rvt nfin=2 l=20n $ NAND, series pair
Nsel3p sel3 sel3b vdd vdd pmos_rvt nfin=2 l=20n $ drives the tap 3 switch
Nsel3n sel3 sel3b vss vss nmos_rvt nfin=2 l=20n $ drives the tap 3 switch

* tap ladder
* The idle resistors keep a few uA through the ladder with the header and footer off, which holds the taps at mid-supply.
ridletop vdd ladtop {100e3*res_scale}
Nheader ladtop forceb vdd vdd pmos_lvt nfin=64 l=20n $ about 115 ohm, counted in rtap3
rtap3 ladtop tap3 {466*res_scale}
rtap23 tap3 tap2 {232.5*res_scale}
rtap12 tap2 tap1 {232.5*res_scale}
rtap1 tap1 ladbot {469*res_scale}
Nfooter ladbot force vss vss nmos_lvt nfin=48 l=20n $ about 110 ohm, counted in rtap1
ridlebot ladbot vss {100e3*res_scale}

* tap switches
Ntg1n vtap sel1 tap1 vss nmos_lvt nfin=96 l=20n $ 100 ohm with the PMOS at 0.25 V
Ntg1p vtap sel1b tap1 vdd pmos_lvt nfin=96 l=20n $ 100 ohm with the NMOS at 0.25 V
Ntg2n vtap vf0b tap2 vss nmos_lvt nfin=96 l=20n $ 100 ohm with the PMOS at 0.35 V
Ntg2p vtap vf0d tap2 vdd pmos_lvt nfin=96 l=20n $ 100 ohm with the NMOS at 0.35 V
Ntg3n vtap sel3 tap3 vss nmos_lvt nfin=96 l=20n $ 100 ohm with the PMOS at 0.45 V
Ntg3p vtap sel3b tap3 vdd pmos_lvt nfin=96 l=20n $ 100 ohm with the NMOS at 0.45 V

* wire loads
cw_vbn0 vbn0 vss {0.15e-15*wire_scale}
cw_target target vss {0.15e-15*wire_scale}
cw_tailn tailn vss {0.15e-15*wire_scale}
cw_load load vss {0.15e-15*wire_scale}
cw_vbp vbp vss {0.15e-15*wire_scale}
cw_vr vr vss {0.15e-15*wire_scale}
cw_xref xref vss {0.15e-15*wire_scale}
cw_nsense nsense vss {0.15e-15*wire_scale}
cw_vcpd vcpd vss {0.15e-15*wire_scale}
cw_vcp vcp vss {0.15e-15*wire_scale}
cw_bitb0 bitb0 vss {0.15e-15*wire_scale}
cw_bitb1 bitb1 vss {0.15e-15*wire_scale}
cw_bitb2 bitb2 vss {0.15e-15*wire_scale}
cw_bitb3 bitb3 vss {0.15e-15*wire_scale}
cw_bitb4 bitb4 vss {0.15e-15*wire_scale}
cw_bitb5 bitb5 vss {0.15e-15*wire_scale}
cw_bit0 bit0 vss {0.15e-15*wire_scale}
cw_bit1 bit1 vss {0.15e-15*wire_scale}
cw_bit2 bit2 vss {0.15e-15*wire_scale}
cw_bit3 bit3 vss {0.15e-15*wire_scale}
cw_bit4 bit4 vss {0.15e-15*wire_scale}
cw_bit5 bit5 vss {0.15e-15*wire_scale}
cw_cascode0 cascode0 vss {0.15e-15*wire_scale}
cw_cascode1 cascode1 vss {0.15e-15*wire_scale}
cw_cascode2 cascode2 vss {0.15e-15*wire_scale}
cw_cascode3 cascode3 vss {0.15e-15*wire_scale}
cw_cascode4 cascode4 vss {0.15e-15*wire_scale}
cw_cascode5 cascode5 vss {0.15e-15*wire_scale}
cw_x0 x0 vss {0.15e-15*wire_scale}
cw_x1 x1 vss {0.15e-15*wire_scale}
cw_x2 x2 vss {0.15e-15*wire_scale}
cw_x3 x3 vss {0.15e-15*wire_scale}
cw_x4 x4 vss {0.15e-15*wire_scale}
cw_x5 x5 vss {0.15e-15*wire_scale}
cw_vf0b vf0b vss {0.15e-15*wire_scale}
cw_vf0d vf0d vss {0.15e-15*wire_scale}
cw_vf1b vf1b vss {0.15e-15*wire_scale}
cw_vf1d vf1d vss {0.15e-15*wire_scale}
cw_idlep idlep vss {0.15e-15*wire_scale}
cw_idle idle vss {0.15e-15*wire_scale}
cw_sel1b sel1b vss {0.15e-15*wire_scale}
cw_sel1m sel1m vss {0.15e-15*wire_scale}
cw_sel1 sel1 vss {0.15e-15*wire_scale}
cw_sel3b sel3b vss {0.15e-15*wire_scale}
cw_sel3m sel3m vss {0.15e-15*wire_scale}
cw_sel3 sel3 vss {0.15e-15*wire_scale}
cw_ladtop ladtop vss {0.15e-15*wire_scale}
cw_tap3 tap3 vss {0.15e-15*wire_scale}
cw_tap2 tap2 vss {0.15e-15*wire_scale}
cw_tap1 tap1 vss {0.15e-15*wire_scale}
cw_ladbot ladbot vss {0.15e-15*wire_scale}

.ends bias
