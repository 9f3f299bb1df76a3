* pstage: power stage of the three-switch buck-boost (DCM)

.subckt pstage VRECT LX1 LX2 VSTOR GHS GLS1 GLS2 GDM VSS

* High side: pmos VRECT-LX1, well on VRECT (a well on VHI would add 0.3-0.4 V of threshold
* at 30 % duty and 3.0 V storage). 1200 um: 35 Ohm at VRECT 1.0 V slow_cold, 7.4 Ohm at
* 1.74 V tt; gate about 2 pF, charged from VRECT by drv's final stage (3.7 pC a cycle at 1.7 V).
* 840 um lost 10.5 uW (tt, averaged over the sine) against the 20 uW of all three switches.
XHS LX1 GHS VRECT VRECT sg13_hv_pmos w=1200u l=0.4u ng=120

* LS1: free-wheel switch LX1-VSS during the off-phase. 180 um: 18 Ohm at 1.5 V gate drive (tt),
* 0.77 pC a cycle at 2.0 V with its Miller share.
XLS1 LX1 GLS1 VSS VSS sg13_hv_nmos w=180u l=0.45u ng=18

* LS2: charge switch LX2-VSS, two nmos in series because LX2 reaches storage plus the ZCS drop
* (3.7 V at 3.0 V storage), past one device's 3.3 V rating. The upper device's gate sits on
* VSTOR (no switching charge from storage), so it is the wider one: 400 um, 8.2 Ohm.
XLS2U LX2 VSTOR LS2M VSS sg13_hv_nmos w=400u l=0.45u ng=40
* Lower, switched device: 300 um, 10.9 Ohm at 1.5 V (19.1 Ohm for the pair), 1.6 pC a cycle at
* 2.0 V with its Miller share.
XLS2L LS2M GLS2 VSS VSS sg13_hv_nmos w=300u l=0.45u ng=30

* ZCS: diode-connected pmos LX2-VSTOR, gate and well on VSTOR. 1000 um: 3.5 mA at a 0.58 V drop
* (tt). Wider buys little drop loss (at the 1.74 V peak, 2.0 V storage: 1000 um 112 uW,
* 1600 um 109 uW, 2400 um 102 uW) and costs power-down leakage (off, Vgs 0, 3 V at ff 85 C:
* 2.1 nA per 100 um, the largest leak of the stage) and LX2 capacitance, which the ring dumps.
* Its source-well junction, forward-biased by the drop, carries under 0.01 % of the ZCS
* current at 0.5-0.6 V (tt, ss -40 C, ff 85 C), far inside the 2 % of review R9.
XZCS VSTOR VSTOR LX2 VSTOR sg13_hv_pmos w=1000u l=0.4u ng=100

* Damper across L: LX2 - DMU (gate VSTOR) - DML (gate GDM) - rppd - LX1. Cascoded like LS2, since
* LX2 reaches storage plus the ZCS drop; the rppd on LX1's side degenerates DML when LX1 dips
* below VSS at HS off, so the open damper passes little there. About 0.27 kOhm in all at 3.0 V
* storage (0.37 at 1.5 V): LX2's whole tank (about 7 pF with the inductor's winding) rings with up
* to V sqrt(C/L) = 0.7 mA, and LX2 must stay above -0.3 V; far below critical damping (2 kOhm),
* so LX2 settles in a few ns with no ring.
* upper: gate on VSTOR, 40 um: about 30 Ohm at 3.0 V
XDMU LX2 VSTOR DMB VSS sg13_hv_nmos w=40u l=0.45u ng=4
* lower, switched: 40 um, 0.15 pC a cycle from storage at 2.0 V
XDML DMB GDM DMR VSS sg13_hv_nmos w=40u l=0.45u ng=4
* 2 um wide for the mA-level peak as it closes on a high LX2; 0.65 squares + contacts: 0.20 kOhm
XRDM DMR LX1 VSS rppd w=2u l=1.3u
.ends pstage
