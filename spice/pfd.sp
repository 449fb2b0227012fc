* maklink tri-state phase-frequency detector

.subckt pfd vdd vss ref fb up upb dn dnb

* ref arm latch
* Reset clears arm, and it rearms only while ref is low, so a ref edge that
* came before the reset cannot set up again once the reset lets go.
Narmrn0 arm rst vss vss nmos_lvt nfin=1 l=20n      $ 1 fin: clears arm in a few ps
Narmrn1 arm ref armrs vss nmos_lvt nfin=1 l=20n    $ 1 fin: hold only
Narmrn2 armrs armb vss vss nmos_lvt nfin=1 l=20n   $ 1 fin: hold only
Narmrp0 armrp rst vdd vdd pmos_lvt nfin=1 l=20n    $ 1 fin: rearming has half a cycle
Narmrp1 arm ref armrp vdd pmos_lvt nfin=1 l=20n    $ 1 fin: rearming has half a cycle
Narmrp2 arm armb armrp vdd pmos_lvt nfin=1 l=20n   $ 1 fin: hold only
Narmrbn armb arm vss vss nmos_lvt nfin=1 l=20n     $ 1 fin: feedback only
Narmrbp armb arm vdd vdd pmos_lvt nfin=1 l=20n     $ 1 fin: feedback only

* fb arm latch
Narmfn0 arf rst vss vss nmos_lvt nfin=1 l=20n      $ 1 fin: as ref arm
Narmfn1 arf fb arfs vss nmos_lvt nfin=1 l=20n      $ 1 fin: as ref arm
Narmfn2 arfs arfb vss vss nmos_lvt nfin=1 l=20n    $ 1 fin: as ref arm
Narmfp0 arfp rst vdd vdd pmos_lvt nfin=1 l=20n     $ 1 fin: as ref arm
Narmfp1 arf fb arfp vdd pmos_lvt nfin=1 l=20n      $ 1 fin: as ref arm
Narmfp2 arf arfb arfp vdd pmos_lvt nfin=1 l=20n    $ 1 fin: as ref arm
Narmfbn arfb arf vss vss nmos_lvt nfin=1 l=20n     $ 1 fin: as ref arm
Narmfbp arfb arf vdd vdd pmos_lvt nfin=1 l=20n     $ 1 fin: as ref arm

* up latch, set by ref while armed
Nupsn0 upx ref upss vss nmos_lvt nfin=2 l=20n      $ 2 fins: three-high set stack
Nupsn1 upss arm upsr vss nmos_lvt nfin=2 l=20n     $ 2 fins: three-high set stack
Nupsn2 upsr rstn vss vss nmos_lvt nfin=2 l=20n     $ 2 fins: three-high set stack
Nuphn upx upkeep upsr vss nmos_lvt nfin=1 l=20n    $ 1 fin: hold only
Nuprp upx rstn vdd vdd pmos_lvt nfin=2 l=20n       $ 2 fins: clears up, inside the reset loop
Nupsp0 upsp ref vdd vdd pmos_lvt nfin=1 l=20n      $ 1 fin: hold only
Nupsp1 upsp arm vdd vdd pmos_lvt nfin=1 l=20n      $ 1 fin: hold only
Nuphp upx upkeep upsp vdd pmos_lvt nfin=1 l=20n    $ 1 fin: hold only
Nupkn upkeep upx vss vss nmos_lvt nfin=1 l=20n     $ 1 fin: feedback only
Nupkp upkeep upx vdd vdd pmos_lvt nfin=1 l=20n     $ 1 fin: feedback only

* dn latch, set by fb while armed
Ndnsn0 dnx fb dnss vss nmos_lvt nfin=2 l=20n       $ 2 fins: as up latch
Ndnsn1 dnss arf dnsr vss nmos_lvt nfin=2 l=20n     $ 2 fins: as up latch
Ndnsn2 dnsr rstn vss vss nmos_lvt nfin=2 l=20n     $ 2 fins: as up latch
Ndnhn dnx dnkeep dnsr vss nmos_lvt nfin=1 l=20n    $ 1 fin: as up latch
Ndnrp dnx rstn vdd vdd pmos_lvt nfin=2 l=20n       $ 2 fins: as up latch
Ndnsp0 dnsp fb vdd vdd pmos_lvt nfin=1 l=20n       $ 1 fin: as up latch
Ndnsp1 dnsp arf vdd vdd pmos_lvt nfin=1 l=20n      $ 1 fin: as up latch
Ndnhp dnx dnkeep dnsp vdd pmos_lvt nfin=1 l=20n    $ 1 fin: as up latch
Ndnkn dnkeep dnx vss vss nmos_lvt nfin=1 l=20n     $ 1 fin: as up latch
Ndnkp dnkeep dnx vdd vdd pmos_lvt nfin=1 l=20n     $ 1 fin: as up latch

* up phase split
Nupin uptrue upx vss vss nmos_lvt nfin=4 l=20n     $ 4 fins: delay equal to the pass gate
Nupip uptrue upx vdd vdd pmos_lvt nfin=4 l=20n     $ 4 fins: delay equal to the pass gate
Nuptn upx vdd upcomp vss nmos_lvt nfin=4 l=20n     $ 4 fins: pass gate always on
Nuptp upx vss upcomp vdd pmos_lvt nfin=4 l=20n     $ 4 fins: pass gate always on
Nupcn0 uptrue upcomp vss vss nmos_lvt nfin=1 l=40n $ long gate: weak, only aligns the crossings
Nupcp0 uptrue upcomp vdd vdd pmos_lvt nfin=1 l=40n $ long gate: weak, only aligns the crossings
Nupcn1 upcomp uptrue vss vss nmos_lvt nfin=1 l=40n $ long gate: weak, only aligns the crossings
Nupcp1 upcomp uptrue vdd vdd pmos_lvt nfin=1 l=40n $ long gate: weak, only aligns the crossings

* dn phase split
Ndnin dntrue dnx vss vss nmos_lvt nfin=4 l=20n     $ 4 fins: as up split
Ndnip dntrue dnx vdd vdd pmos_lvt nfin=4 l=20n     $ 4 fins: as up split
Ndntn dnx vdd dncomp vss nmos_lvt nfin=4 l=20n     $ 4 fins: as up split
Ndntp dnx vss dncomp vdd pmos_lvt nfin=4 l=20n     $ 4 fins: as up split
Ndncn0 dntrue dncomp vss vss nmos_lvt nfin=1 l=40n $ long gate: as up split
Ndncp0 dntrue dncomp vdd vdd pmos_lvt nfin=1 l=40n $ long gate: as up split
Ndncn1 dncomp dntrue vss vss nmos_lvt nfin=1 l=40n $ long gate: as up split
Ndncp1 dncomp dntrue vdd vdd pmos_lvt nfin=1 l=40n $ long gate: as up split

* output drivers
Nupon up upcomp vss vss nmos_lvt nfin=6 l=20n      $ 6 fins: 4 fF of pump gates and wire in about 10 ps
Nupop up upcomp vdd vdd pmos_lvt nfin=6 l=20n      $ 6 fins: 4 fF of pump gates and wire in about 10 ps
Nupbn upb uptrue vss vss nmos_lvt nfin=6 l=20n      $ 6 fins: 4 fF of pump gates and wire in about 10 ps
Nupbp upb uptrue vdd vdd pmos_lvt nfin=6 l=20n      $ 6 fins: 4 fF of pump gates and wire in about 10 ps
Ndnon dn dncomp vss vss nmos_lvt nfin=6 l=20n      $ 6 fins: 4 fF of pump gates and wire in about 10 ps
Ndnop dn dncomp vdd vdd pmos_lvt nfin=6 l=20n      $ 6 fins: 4 fF of pump gates and wire in about 10 ps
Ndnbn dnb dntrue vss vss nmos_lvt nfin=6 l=20n      $ 6 fins: 4 fF of pump gates and wire in about 10 ps
Ndnbp dnb dntrue vdd vdd pmos_lvt nfin=6 l=20n      $ 6 fins: 4 fF of pump gates and wire in about 10 ps

* reset when up and dn are both high
Nrsn0 rstb up rsts vss nmos_lvt nfin=1 l=20n       $ 1 fin: slow on purpose, part of the reset delay
Nrsn1 rsts dn vss vss nmos_lvt nfin=1 l=20n        $ 1 fin: slow on purpose, part of the reset delay
Nrsp0 rstb up vdd vdd pmos_lvt nfin=1 l=20n        $ 1 fin: releases reset
Nrsp1 rstb dn vdd vdd pmos_lvt nfin=1 l=20n        $ 1 fin: releases reset

* dummy reset gate on upb and dnb
Nrdn0 rdum upb rdums vss nmos_lvt nfin=1 l=20n     $ 1 fin: same load as the reset gate
Nrdn1 rdums dnb vss vss nmos_lvt nfin=1 l=20n      $ 1 fin: same load as the reset gate
Nrdp0 rdum upb vdd vdd pmos_lvt nfin=1 l=20n       $ 1 fin: same load as the reset gate
Nrdp1 rdum dnb vdd vdd pmos_lvt nfin=1 l=20n       $ 1 fin: same load as the reset gate
Nrdln rdumo rdum vss vss nmos_lvt nfin=1 l=20n     $ 1 fin: same gate as the first delay stage
Nrdlp rdumo rdum vdd vdd pmos_lvt nfin=1 l=20n     $ 1 fin: same gate as the first delay stage

* reset delay
Nrd1n rd1 rstb vss vss nmos_lvt nfin=1 l=20n       $ 1 fin: delay stage for the dead-zone margin
Nrd1p rd1 rstb vdd vdd pmos_lvt nfin=1 l=20n       $ 1 fin: delay stage for the dead-zone margin
Nrd2n rd2 rd1 vss vss nmos_lvt nfin=1 l=20n        $ 1 fin: delay stage for the dead-zone margin
Nrd2p rd2 rd1 vdd vdd pmos_lvt nfin=1 l=20n        $ 1 fin: delay stage for the dead-zone margin
Nrd3n rd3 rd2 vss vss nmos_lvt nfin=1 l=20n        $ 1 fin: delay stage for the dead-zone margin
Nrd3p rd3 rd2 vdd vdd pmos_lvt nfin=1 l=20n        $ 1 fin: delay stage for the dead-zone margin
Nrd4n rstn rd3 vss vss nmos_lvt nfin=2 l=20n       $ 2 fins: drives both latches and the arm reset
Nrd4p rstn rd3 vdd vdd pmos_lvt nfin=2 l=20n       $ 2 fins: drives both latches and the arm reset
Nrd5n rst rstn vss vss nmos_lvt nfin=2 l=20n       $ 2 fins: drives four arm latch gates
Nrd5p rst rstn vdd vdd pmos_lvt nfin=2 l=20n       $ 2 fins: drives four arm latch gates

* wire load
carm arm vss {0.15e-15*wire_scale}
carmrs armrs vss {0.15e-15*wire_scale}
carmrp armrp vss {0.15e-15*wire_scale}
carmb armb vss {0.15e-15*wire_scale}
carf arf vss {0.15e-15*wire_scale}
carfs arfs vss {0.15e-15*wire_scale}
carfp arfp vss {0.15e-15*wire_scale}
carfb arfb vss {0.15e-15*wire_scale}
cupx upx vss {0.15e-15*wire_scale}
cupss upss vss {0.15e-15*wire_scale}
cupsr upsr vss {0.15e-15*wire_scale}
cupsp upsp vss {0.15e-15*wire_scale}
cupkeep upkeep vss {0.15e-15*wire_scale}
cdnx dnx vss {0.15e-15*wire_scale}
cdnss dnss vss {0.15e-15*wire_scale}
cdnsr dnsr vss {0.15e-15*wire_scale}
cdnsp dnsp vss {0.15e-15*wire_scale}
cdnkeep dnkeep vss {0.15e-15*wire_scale}
cuptrue uptrue vss {0.15e-15*wire_scale}
cupcomp upcomp vss {0.15e-15*wire_scale}
cdntrue dntrue vss {0.15e-15*wire_scale}
cdncomp dncomp vss {0.15e-15*wire_scale}
crstb rstb vss {0.15e-15*wire_scale}
crsts rsts vss {0.15e-15*wire_scale}
crdum rdum vss {0.15e-15*wire_scale}
crdums rdums vss {0.15e-15*wire_scale}
crdumo rdumo vss {0.15e-15*wire_scale}
crd1 rd1 vss {0.15e-15*wire_scale}
crd2 rd2 vss {0.15e-15*wire_scale}
crd3 rd3 vss {0.15e-15*wire_scale}
crstn rstn vss {0.15e-15*wire_scale}
crst rst vss {0.15e-15*wire_scale}

.ends pfd
