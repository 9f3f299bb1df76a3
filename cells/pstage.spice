* pstage: power stage of the three-switch buck-boost (DCM)
*
* Ports: VRECT  rectified piezo voltage, source of the high side (0 to 2.41 V)
*        LX1    inductor node 1 (HS drain, LS1 drain)
*        LX2    inductor node 2 (LS2 drain, ZCS source)
*        VSTOR  storage, 1.5 to 3.0 V in use (ZCS drain, gate and well; LS2 cascode gate)
*        GHS    HS gate, from drv; low = on, off level VRECT (drv's final HS stage sits on VRECT)
*        GLS1   LS1 gate, from drv; high = on (VSS..VSTOR)
*        GLS2   LS2 gate, from drv; high = on (VSS..VSTOR)
*        GDM    damper gate, from drv; high = on (VSS..VSTOR): closed from the end of the discharge
*               to the next CLK fall
*        VSS    ground
*
* CLK low (on-phase, 200 ns): HS and LS2 charge the 100 uH inductor from VRECT to
* Ipk = V D T / L (3.5 mA at a 1.74 V piezo peak). CLK high: LS1 holds LX1 at VSS and the
* inductor empties through the ZCS into storage (about 0.13 us). LX2 would then ring (about 2 pF
* on LX2 against the 100 uH, 80-105 ns a period) down to -0.4 to -0.6 V, LS2's drain junction,
* which put 3.4-3.6 V on the ZCS's gate-source and the upper LS2's gate-drain at 3.0 V storage
* (review R15). The damper across L (switch and rppd, LX2 to LX1; LX1 sits at VSS through LS1)
* is closed by drv's end-of-discharge detector on LX2's first fall and opened at CLK fall, so LX2
* settles near VSS instead (design notes, pstage 4).
*
* Measured at tt, 20 %, storage held at 2.0 V, VRECT held at levels from 0.5 to 1.74 V and the
* losses averaged over a 1.74 V sine (drv driving, CLK 1 MHz): HS 5.8 uW, LS1 4.9 uW (with
* its dead-time junction conduction), LS2 6.3 uW: 17.0 uW of the 20; ZCS 56 uW of the 70;
* inductor 18.6 uW.
*
* Budget at tt (20 %, storage 2.0 V): switch conduction 20 uW, ZCS drop 70 uW, LX2 ring 20 uW;
* LS1 and LS2 <= 20 Ohm at 1.5 V gate drive; gate charge drawn from storage <= 3 pC a cycle.
* Sizing data (10 um devices, Vds 0.1 V): nmos l=0.45u 3260 Ohm.um at Vgs 1.5 V (tt 27 C),
* 2150 Ohm.um at 2.0 V; pmos l=0.4u 27600 Ohm.um at Vgs 1.0 V (tt), 41700 Ohm.um at 1.0 V
* (ss -40 C), 8900 Ohm.um at 1.7 V (tt). Gate charge at a 2.0 V swing: nmos 3.65 fC/um,
* pmos 3.2 fC/um.
*
* Conduction against gate loss (tt, 20 %, averaged over the piezo sine, I^2 R over a ramp):
* HS loses about 6700 uW.um / W in conduction and 2.1 nW/um in gate charge drawn from VRECT
* (not from storage), so its optimum is wide (about 1800 um); 1200 um keeps it at 35 Ohm at
* VRECT = 1.0 V slow_cold (+3.5 % on Rin at 30 % duty) and 7.4 Ohm at 1.74 V tt. LS1 and
* LS2's switched half sit at their 20 Ohm bound (their optimum against storage-side gate
* charge is 235 um and 410 um).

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
