* dpath: direct charging path VRECT -> VSTOR for cold start, cut once the converter runs

.subckt dpath VRECT VSTOR VHI CUT VSS

* Cut switch: pmos VRECT -> dm, well on VHI. 60 um: about 0.025 V at 200 uA with 2.3 V of
* gate drive (slow_cold); off, it leaks about 1 nA at 3 V, fast_hot.
XCUT dm CG VRECT VHI sg13_hv_pmos w=60u l=0.4u ng=6
* Blocking diode: pmos dm -> VSTOR, gate on VSTOR, well on VHI (no forward body bias, unlike
* the ZCS, so it drops about |Vtp|). Width buys weak inversion: at slow_cold, 200 uA, the path
* drops 0.90 V with 200 um, 0.80 V with 800 um, 0.77 V with 1600 um; 2400 um keeps margin.
XDI VSTOR VSTOR dm VHI sg13_hv_pmos w=2400u l=0.4u ng=240

* Storage-domain inverter for the shifter's second input; 1u/1u, it drives one 2 um gate.
XIP cutb CUT VSTOR VSTOR sg13_hv_pmos w=1u l=0.4u
XIN cutb CUT VSS VSS sg13_hv_nmos w=1u l=0.45u

* Level shifter into the VHI domain (CG high = cut).
* pull-downs 2 um against 0.5u/0.8u pull-ups: the nmos wins at 1.15 V of gate drive with VHI
* at 2.4 V
XN1 ca CUT VSS VSS sg13_hv_nmos w=2u l=0.45u
XN2 CG cutb VSS VSS sg13_hv_nmos w=2u l=0.45u
XP1 ca CG VHI VHI sg13_hv_pmos w=0.5u l=0.8u
XP2 CG ca VHI VHI sg13_hv_pmos w=0.5u l=0.8u

* Power-up default "not cut". q is VHI while storage is below an nmos threshold; XLK then
* holds CG low. q's pmos is 0.5u/10u: tens of nA at most, from VHI, when VRECT exceeds storage.
XQP q VSTOR VHI VHI sg13_hv_pmos w=0.5u l=10u
* 1 um nmos: 40x the pmos's W/L, so q stays low whenever storage is up
XQN q VSTOR VSS VSS sg13_hv_nmos w=1u l=0.45u
* 2 um: beats XP2 alone at power-up; off whenever storage is up
XLK CG q VSS VSS sg13_hv_nmos w=2u l=0.45u
* Below about 0.7 V the detector is subthreshold: 50 fF from ca to VHI makes ca follow a rising
* VHI (XP2 stays off), and a 1 um keeper with its gate on ca holds CG low.
XCA ca VHI cap_cmim w=6u l=6u
XK2 CG ca VSS VSS sg13_hv_nmos w=1u l=0.45u

.ends dpath
