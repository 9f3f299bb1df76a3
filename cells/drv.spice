* drv: gate drivers of the power stage, dead time, and the VHI rail
*
* Ports: CLK    clock from osc, VSS..VSTOR; low = on-phase (HS and LS2 on)
*        EN     enable from pgood, VSS..VSTOR; low = HS, LS1 and LS2 off
*        VSTOR  storage, the supply of the control (1.5 to 3.0 V in use, 0 V at cold start)
*        VRECT  rectified piezo voltage (0 to 2.41 V); supply of the final HS stage
*        VHI    output: max(VRECT, VSTOR) for dpath (wells, cut level); nothing in drv draws on it
*        GHS    HS gate: VSS when on, VRECT when off
*        GLS1   LS1 gate: VSTOR when on
*        GLS2   LS2 gate (switched half): VSTOR when on
*        VSS    ground
*
* Budget: <= 5 uA from storage at tt, 2.0 V, gate charge included; on-time at the switches
* (HS and LS2 both on) = CLK low within +-4 ns over storage 1.5-3.0 V; break-before-make
* between HS and LS1; HS off with GHS within 0.1 V of VRECT or above whenever it is meant off.
*
* Timing. ON = (not CLK) and EN runs down a line of four equal delay units, taps ON0..ON4, each
* unit d long on both edges; EN gates every output:
*   LS1 on        = EN and not (ON0 or ON4)   off at once on CLK fall, on 4d after CLK rise
*   HS pull-down  = ON1 or ON3                HS on d after CLK fall, off from 3d after CLK rise
*   LS2 on        = ON2                       on 2d after CLK fall, off 2d after CLK rise
* so LS2 is the timing master (HS is on before it and off after it), and its window is CLK low
* delayed by 2d on both edges: the on-time depends neither on d nor on storage, only on how
* well the two edges of the line and of the LS2 driver match. Each unit is a pair of identical
* long-channel inverters, so a rising and a falling edge each pass one rise and one fall of the
* same two stages: the unit delays both edges alike at any storage level (bench drv_ontime:
* on-time shift 0.1-0.25 ns over storage 1.5-3.0 V at tt, slow_cold, fast_hot). d itself follows
* storage as an inverter delay does: the dead times are about 1.0-1.5 ns at 3.0 V and 3.2-5.0 ns
* at 1.5 V over the three corners (same bench). A first cut used IB-starved units (two starved
* inverters, detectors and inverters, 24 stages an edge) whose d moved only 20 % with storage;
* it made the whole-circuit benches three times slower to simulate (docs/design-notes.md).
*
* HS off level (review R5). HS's final stage sits on VRECT: a pmos pull-up from VRECT whose
* gate is the output of a level shifter supplied by VRECT too, an nmos
* pull-down driven from the storage domain, and an nmos from VRECT, also driven from the
* storage domain, that holds GHS at VRECT where VRECT is below the pmos's threshold (near the
* piezo's zero crossings). So the off level of GHS is VRECT at every point of the piezo
* period, whether VRECT is above or below storage, and the HS gate charge comes from VRECT,
* not from storage. The pull-up is released at ON0 (before the pull-down acts at ON1) and
* comes back after the pull-down lets go at ON3, so the two never fight.
* VHI is then needed only by dpath (wells and a static cut level), which draws no switching
* charge from it, so a passive cross-coupled selector with a hold capacitor serves: where it
* floats (VRECT within a threshold of storage) only leakage loads it. An active selector was
* not chosen: it needs a comparator over 0-3 V of common mode with its own supply at cold
* start, and HS's off level would still depend on it.
*
* Cold start (VSTOR 0 V, VRECT up): a detector supplied by VRECT sees storage missing and
* forces the VRECT-side level shifter to "pull-up on", so GHS = VRECT by construction; the
* storage-domain pull-downs and LS1, LS2's drivers have no supply and stay off.

* ---- building blocks (names prefixed drv_) ----

* Inverter; pmos well on its supply; sizes set per instance (default 1u/2u: minimum-area logic,
* about equal rise and fall).
.subckt drv_inv A Y VP VN wn=1u wp=2u lnn=0.45u
XP Y A VP VP sg13_hv_pmos w={wp} l=0.4u
XN Y A VN VN sg13_hv_nmos w={wn} l={lnn}
.ends drv_inv

* Two-input NAND, three-input NOR: logic loads of a few fF, so near-minimum devices, series devices
* doubled or tripled in width to keep rise and fall near an inverter's.
.subckt drv_nand2 A B Y VP VN
XPA Y A VP VP sg13_hv_pmos w=2u l=0.4u
XPB Y B VP VP sg13_hv_pmos w=2u l=0.4u
XNA Y A m VN sg13_hv_nmos w=2u l=0.45u
XNB m B VN VN sg13_hv_nmos w=2u l=0.45u
.ends drv_nand2

.subckt drv_nor3 A B C Y VP VN
XPA m1 A VP VP sg13_hv_pmos w=6u l=0.4u
XPB m2 B m1 VP sg13_hv_pmos w=6u l=0.4u
XPC Y C m2 VP sg13_hv_pmos w=6u l=0.4u
XNA Y A VN VN sg13_hv_nmos w=1u l=0.45u
XNB Y B VN VN sg13_hv_nmos w=1u l=0.45u
XNC Y C VN VN sg13_hv_nmos w=1u l=0.45u
.ends drv_nor3

* Y = not ((A or B) and C): pmos A-B in series, beside C; nmos A, B in parallel, under C.
.subckt drv_oai21 A B C Y VP VN
XPA m A VP VP sg13_hv_pmos w=4u l=0.4u
XPB Y B m VP sg13_hv_pmos w=4u l=0.4u
XPC Y C VP VP sg13_hv_pmos w=2u l=0.4u
XNA Y A n VN sg13_hv_nmos w=2u l=0.45u
XNB Y B n VN sg13_hv_nmos w=2u l=0.45u
XNC n C VN VN sg13_hv_nmos w=2u l=0.45u
.ends drv_oai21

* Delay unit: two identical inverters. Identical stages make the two edges equal (each edge
* passes one rise and one fall of the same pair); pmos twice the nmos width for near-equal rise and
* fall. The 2 um channels set d without a bias current: 1.2 um gave dead times of 0.1-0.3 ns at
* 3.0 V in exploratory drv_ontime runs (too little against HS's ~1 ns gate edge), 2 um gives 1.0-1.5 ns at 3.0 V and 3.2-5.0 ns
* at 1.5 V (bench drv_ontime, tt, slow_cold, fast_hot).
.subckt drv_dly A Y VP VN
XP1 n1 A VP VP sg13_hv_pmos w=2u l=2u
XN1 n1 A VN VN sg13_hv_nmos w=1u l=2u
XP2 Y n1 VP VP sg13_hv_pmos w=2u l=2u
XN2 Y n1 VN VN sg13_hv_nmos w=1u l=2u
.ends drv_dly

* ---- the driver ----
.subckt drv CLK EN VSTOR VRECT VHI GHS GLS1 GLS2 VSS

* Input: CLK arrives through the osc's output stage; a small inverter loads it lightly.
XI0 CLK clkb VSTOR VSS drv_inv wn=1u wp=2u
* EN through 1u/2u too; the NAND and inverter make ON = (not CLK) and EN for the line
XI1 EN enb VSTOR VSS drv_inv wn=1u wp=2u
XNA clkb EN onb VSTOR VSS drv_nand2
XI2 onb on0 VSTOR VSS drv_inv wn=1u wp=2u

* Delay line, four equal units (identical instances so that every tap has the same d).
XD1 on0 on1 VSTOR VSS drv_dly
XD2 on1 on2 VSTOR VSS drv_dly
XD3 on2 on3 VSTOR VSS drv_dly
XD4 on3 on4 VSTOR VSS drv_dly

* LS2: the timing master, ON2 through a NAND with EN and an inverter. EN gates every output
* here, not only ON0, so that no output acts while the line settles after EN changes.
* 2u/2u NAND: the same rise and fall as the 1.5u/4u inverter it replaced, to within 0.3 ns
XL2A on2 EN l2b VSTOR VSS drv_nand2
* final: 6u/15u against LS2's 0.55 pF, edges about 1 ns at 1.5 V
XL2B l2b GLS2 VSTOR VSS drv_inv wn=6u wp=15u

* LS1: on only with EN and while ON0 and ON4 are both low.
* NOR3 and a 1u/2.5u inverter (fan-out about 4 into the final)
XO3 on0 on4 enb l1 VSTOR VSS drv_nor3
XL1A l1 l1b VSTOR VSS drv_inv wn=1u wp=2.5u
* final: 4u/5u against LS1's 0.33 pF; off in about 1 ns, on in about 2 ns at 1.5 V. A faster turn-on
* (10 um) steps LX1 from VRECT to VSS in 0.2 ns where VRECT is too low for HS to have carried
* current (0.5 V), and HS's gate-drain capacitance kicks GHS 0.13 V below VRECT (slow_cold).
XL1B l1b GLS1 VSTOR VSS drv_inv wn=4u wp=5u

* HS pull-down command, storage domain: on while (ON1 or ON3) and EN.
XO1 on1 on3 EN hsb VSTOR VSS drv_oai21
* 2u/5u drives the 14 um pull-down's 25 fF in a fraction of a ns
XO2 hsb hs VSTOR VSS drv_inv wn=2u wp=5u
* HS pull-up release, storage domain: released while (ON0 or ON3) and EN (a window that starts
* before and ends with the pull-down's); fpr high = pull-up on.
* fpr drives XN2 and XFT (about 45 fF): the OAI21's 2 um pull-ups; fpo only drives XN1 (1u/2u)
XO4 on0 on3 EN fpr VSTOR VSS drv_oai21
XO5 fpr fpo VSTOR VSS drv_inv wn=1u wp=2u
* Level shifter, storage domain -> VRECT domain; its output lsy is the pull-up's gate
* (high = pull-up released). XN2 pulls lsy down directly, so HS turns off one nmos after the
* command; XP2 releases the pull-up at ON0, a whole unit before the pull-down acts.
* XN1, XN2: 4 um, win against the 1 and 3 um pull-ups at 1.5 V gate drive with VRECT at 2.4 V
XN1 lsa fpo VSS VSS sg13_hv_nmos w=4u l=0.45u
XN2 lsy fpr VSS VSS sg13_hv_nmos w=4u l=0.45u
* XP1: 1 um, only holds lsa; XP2: 3 um, lifts the pull-up's 130 fF gate in about 1.5 ns
XP1 lsa lsy VRECT VRECT sg13_hv_pmos w=1u l=0.4u
XP2 lsy lsa VRECT VRECT sg13_hv_pmos w=3u l=0.4u
* Cold-start default: with storage below an nmos threshold, q = VRECT and XLK holds lsy low
* (pull-up on, HS off). q's pmos is 0.5u/10u: tens of nA at most when VRECT exceeds storage.
XQP q VSTOR VRECT VRECT sg13_hv_pmos w=0.5u l=10u
* 1 um nmos: 40x the pmos's W/L, so q stays low whenever storage is up
XQN q VSTOR VSS VSS sg13_hv_nmos w=1u l=0.45u
* 4 um: beats XP2 if the latch powers up the wrong way; off whenever storage is up
XLK lsy q VSS VSS sg13_hv_nmos w=4u l=0.45u
* Below about 0.75 V of VRECT the detector and latch are subthreshold: 75 fF from lsa to VRECT
* makes lsa follow a rising VRECT, so XP2 stays off and the latch leans to lsy low (pull-up
* on). Costs 0.13 pC a cycle from VRECT at 1.7 V.
XCL lsa VRECT cap_cmim w=7u l=7u
* nmos keeper on lsy, gate lsa: with lsa following VRECT it holds lsy (and the pull-up's gate,
* which couples to VRECT through its 130 fF) low from VRECT 0.35 V up; in switching it only
* helps XN2, and XP2 lifts lsy once XN1 has pulled lsa down. 4 um.
XK2 lsy lsa VSS VSS sg13_hv_nmos w=4u l=0.45u

* Final HS stage (wells on VRECT): GHS = VRECT while the pull-up holds, VSS while hs is high.
* pull-up 80u: 110 Ohm at VRECT 1.7 V; carries HS (2 pF) through its Miller plateau (LX1 swings
* from VRECT to -0.7 V) in about 1 ns, and keeps that at VRECT 1.0 V within the dead time
XFP GHS lsy VRECT VRECT sg13_hv_pmos w=80u l=0.4u ng=8
* pull-down 14u: 230 Ohm at 1.5 V gate drive, HS (2 pF) turns on in about 1 ns
XFN GHS hs VSS VSS sg13_hv_nmos w=14u l=0.45u ng=2
* nmos from VRECT, gate fpr (storage domain, on with the pull-up command): lifts GHS to VRECT
* where VRECT is below the pmos's threshold (0.7 V: GHS reaches VRECT within 1 ns of ON3
* instead of lagging 0.3 V when LS1 turns on), and holds it there against the kick of LS1's
* turn-on through HS's gate-drain capacitance. 20 um.
XFT VRECT fpr GHS VSS sg13_hv_nmos w=20u l=0.45u ng=2

* VHI selector for dpath: cross-coupled pmos, wells on VHI, 4 um each (static load only).
XSR VHI VSTOR VRECT VHI sg13_hv_pmos w=4u l=0.4u
* (from storage, gate on VRECT; the same 4 um)
XSS VHI VRECT VSTOR VHI sg13_hv_pmos w=4u l=0.4u
* 0.3 pF hold capacitor on VHI against dpath's cut-level edges
XCH VHI VSS cap_cmim w=14u l=14u

.ends drv
