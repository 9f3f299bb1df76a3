* drv: gate drivers of the power stage, dead time, and the VHI rail

* ---- building blocks (names prefixed drv_) ----

* Inverter; pmos well on its supply; default 1u/2u: minimum-area logic, about equal rise and fall.
.subckt drv_inv A Y VP VN wn=1u wp=2u lnn=0.45u lpp=0.4u
XP Y A VP VP sg13_hv_pmos w={wp} l={lpp}
XN Y A VN VN sg13_hv_nmos w={wn} l={lnn}
.ends drv_inv

* Y = not (A and B); nmos A over B. Sizes per instance (the one use, HS's pull-down command, sets
* them); the defaults are a 2u/2u gate, two series nmos about as strong as one 1u.
.subckt drv_nand2 A B Y VP VN wn=2u wp=2u
XPA Y A VP VP sg13_hv_pmos w={wp} l=0.4u
XPB Y B VP VP sg13_hv_pmos w={wp} l=0.4u
XNA Y A m VN sg13_hv_nmos w={wn} l=0.45u
XNB m B VN VN sg13_hv_nmos w={wn} l=0.45u
.ends drv_nand2

* Y = not (A or B); B's pmos on top, A's at the output.
.subckt drv_nor2 A B Y VP VN wn=1u wp=4u
XPB m B VP VP sg13_hv_pmos w={wp} l=0.4u
XPA Y A m VP sg13_hv_pmos w={wp} l=0.4u
XNA Y A VN VN sg13_hv_nmos w={wn} l=0.45u
XNB Y B VN VN sg13_hv_nmos w={wn} l=0.45u
.ends drv_nor2

* Y = not (A or B or C); pmos C on top, then B, A at the output.
.subckt drv_nor3 A B C Y VP VN wna=1u wnb=1u wnc=1u wp=6u
XPC m1 C VP VP sg13_hv_pmos w={wp} l=0.4u
XPB m2 B m1 VP sg13_hv_pmos w={wp} l=0.4u
XPA Y A m2 VP sg13_hv_pmos w={wp} l=0.4u
XNA Y A VN VN sg13_hv_nmos w={wna} l=0.45u
XNB Y B VN VN sg13_hv_nmos w={wnb} l=0.45u
XNC Y C VN VN sg13_hv_nmos w={wnc} l=0.45u
.ends drv_nor3

* Y = not ((A or B) and (C or D)); nmos A, B side by side at the output, C, D under them;
* pmos B over A, D over C.
.subckt drv_oai22 A B C D Y VP VN wna=1u wnb=1u wnc=1u wnd=1u wpa=4u wpb=4u wpc=2u wpd=2u
XNA Y A n VN sg13_hv_nmos w={wna} l=0.45u
XNB Y B n VN sg13_hv_nmos w={wnb} l=0.45u
XNC n C VN VN sg13_hv_nmos w={wnc} l=0.45u
XND n D VN VN sg13_hv_nmos w={wnd} l=0.45u
XPB m1 B VP VP sg13_hv_pmos w={wpb} l=0.4u
XPA Y A m1 VP sg13_hv_pmos w={wpa} l=0.4u
XPD m2 D VP VP sg13_hv_pmos w={wpd} l=0.4u
XPC Y C m2 VP sg13_hv_pmos w={wpc} l=0.4u
.ends drv_oai22

* ---- the driver ----
.subckt drv CLK EN VSTOR VRECT VHI GHS GLS1 GLS2 LX2 GDM VSS

XI1 EN enb VSTOR VSS drv_inv wn=1u wp=2u
* ON0 = ((not CLK) and EN) or (ON1 and not ON4) in one gate. CLK fall with EN high starts an
* on-phase; once ON1 is up it holds itself until ON4 is up, so an on-phase cut short at any instant
* (osc raises CLK as EN falls) still lasts four units and ends through the line in the usual order:
* LS2 off, HS off, LS1 on a unit later (a shorter pulse died in the line: t3 and t4 stopped
* half-way, HS stayed on and LS1 came on under it; design notes, drv 17). CLK rise or EN fall ends
* it at once past ON4, the normal case. With ON1 low, EN low holds ON0 low whatever CLK does: no
* new on-phase.
* t1 and t4 nmos under CLK and enb: that node sits at VSS except in a cut-short on-phase. CLK side
* 3u/4u (3u in series with t4's 3u: the fall of the old 1.5u NOR), enb's pmos on top (its series
* node stays at VSTOR while EN is high); CLK sees 2.95 um^2 of gate. Hold pmos 2u each: they only
* hold ON0 against nothing (its pull-down is open while they conduct).
XON CLK enb t1 t4 on0 VSTOR VSS drv_oai22 wna=3u wnb=1u wnc=1u wnd=3u wpa=4u wpb=4u wpc=2u wpd=2u

* Delay line: one long-channel inverter a unit, taps alternate in polarity:
* t1 = not ON1, t2 = ON2, t3 = not ON3, t4 = ON4.
* 1u/2u at 2.8 um: t1 and t2 are the identical pair LS2 times from (each edge passes one rise and
* one fall of both), and 2.8 um keeps HS on 1.8 ns or more before LS2 and after it at 3.0 V
XD1 on0 t1 VSTOR VSS drv_inv wn=1u wp=2u lnn=2.8u lpp=2.8u
XD2 t1 t2 VSTOR VSS drv_inv wn=1u wp=2u lnn=2.8u lpp=2.8u
* same unit: HS's pull-down lets go at t3, after LS2 is off
XD3 t2 t3 VSTOR VSS drv_inv wn=1u wp=2u lnn=2.8u lpp=2.8u
* sets the HS-off to LS1-on gap: twice the unit's width for the 12 um nmos it drives in LS1's NOR3,
* 2.6 um (2.8 um: 3.77 ns at 1.5 V, fast_hot, longer than the 3.65 ns of the two-inverter units)
XD4 t3 t4 VSTOR VSS drv_inv wn=2u wp=4u lnn=2.6u lpp=2.6u

* LS2, the timing master: on = ON2. 1u/2u: the rise and fall of the 2u/2u NAND with EN that it
* replaced (on-time at the switches within 0.1 ns in drv_ontime)
XL2A t2 l2b VSTOR VSS drv_inv wn=1u wp=2u
* final: 6u/15u against LS2's 0.55 pF, edges about 1 ns at 1.5 V
XL2B l2b GLS2 VSTOR VSS drv_inv wn=6u wp=15u

* LS1 on = not (ON0 or ON4 or hs), one gate on LS1's 0.33 pF: off at once on CLK fall (on0's
* 4u nmos, about 1 ns at 1.5 V), on through three 15u pmos (as one 5u: a faster turn-on kicks
* GHS below a low VRECT through HS's gate-drain capacitance). t4's nmos 12u: it alone holds GLS1
* while LX1 falls at HS off, with t4 already sagging; LS1's gate-drain capacitance kicked GLS1 to
* -0.63 V with 4u, and LS1's reverse channel then let LX1 fall further. hs on top, then t4: the
* series nodes wait at VSTOR while LS1 is off.
* No EN here: LS1 stays on after EN falls, so a running discharge ends through the ZCS, and LX1
* sits at VSS while switching is stopped. hs (in place of EN) keeps LS1 off whenever HS's pull-down
* is on, whatever the taps do; ON0's hold (above) makes ON0, hs and ON4 overlap in every on-phase.
XL1 on0 t4 hs GLS1 VSTOR VSS drv_nor3 wna=4u wnb=12u wnc=1u wp=15u

* HS pull-down command hs = ON1 or ON3 from the inverted taps; drives XFN (25 fF) and LS1's NOR3.
* 3u/2u: the 2u pmos (the two 4u in series of the AOI21 with EN that it replaced) keeps the
* CLK-fall gap from LS1 off to HS on 0.84 ns or more at 3.0 V
XHS t1 t3 hs VSTOR VSS drv_nand2 wn=3u wp=2u
* pull-up command hsb = not hs and not ON0: falls with on0, before hs rises, and rises after
* hs falls. Drives XN2 and XFT (about 50 fF); hs's pmos on top
XHB on0 hs hsb VSTOR VSS drv_nor2 wn=2u wp=4u

* Level shifter, storage domain -> VRECT domain, a latch: on0 sets it (lsy high, pull-up released)
* a whole unit before hs; hsb resets it (pull-up on). lsy is the pull-up's gate.
* XN1, XN2: 4 um, win against the 1 and 3 um pull-ups at 1.5 V gate drive with VRECT at 2.4 V
XN1 lsa on0 VSS VSS sg13_hv_nmos w=4u l=0.45u
XN2 lsy hsb VSS VSS sg13_hv_nmos w=4u l=0.45u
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
* 75 fF: below about 0.75 V of VRECT the latch is subthreshold; lsa follows a rising VRECT, so XP2
* stays off and the latch leans to lsy low (pull-up on). Costs 0.13 pC a cycle from VRECT at 1.7 V.
XCL lsa VRECT cap_cmim w=7u l=7u
* keeper on lsy, gate lsa: holds lsy (coupled to VRECT through the pull-up's 130 fF) low from
* VRECT 0.35 V up; in switching it only helps XN2. 4 um.
XK2 lsy lsa VSS VSS sg13_hv_nmos w=4u l=0.45u

* Final HS stage (wells on VRECT): GHS = VRECT while the pull-up holds, VSS while hs is high.
* pull-up 80u: 110 Ohm at VRECT 1.7 V; carries HS (2 pF) through its Miller plateau in about 1 ns
XFP GHS lsy VRECT VRECT sg13_hv_pmos w=80u l=0.4u ng=8
* pull-down 14u: 230 Ohm at 1.5 V gate drive, HS (2 pF) turns on in about 1 ns
XFN GHS hs VSS VSS sg13_hv_nmos w=14u l=0.45u ng=2
* nmos from VRECT, gate hsb (on with the pull-up command): lifts GHS to VRECT where VRECT is below
* the pmos's threshold, and holds it against LS1's turn-on kick through HS's gate-drain
* capacitance. 30 um: with 20 um GHS dipped 0.13 V below a 0.75 V VRECT at LS1's turn-on
* (storage 1.5 V, slow_cold).
XFT VRECT hsb GHS VSS sg13_hv_nmos w=30u l=0.45u ng=3

* End-of-discharge detector and the damper's gate GDM (pstage's damper across L). LX2 couples to X
* through XCD; XHX holds X at VSTOR with its gate G one pmos threshold below VSTOR, so it carries
* only tens of nA while X is below VSTOR, but clamps X within about 0.2 V above it (exponentially
* harder): LX2's rise at LS2 off leaves X near VSTOR whatever LX2's peak, and LX2's first fall
* then pulls X down by most of its own swing. XPD sets the latch once X is a threshold below VSTOR:
* the discharge's slow decline (about 0.3 V in all) stays short of it; the fall at the end of the
* discharge, or a weak cycle's fall from 1-2 V, passes it. on0 resets the latch at CLK fall and
* holds it reset in the on-phase, where G sits at VSS (XHX then holds X hard). No static current.
* coupling 54 fF (6u x 6u): most of LX2's swing reaches X (X's own load about 10 fF)
XCD LX2 X cap_cmim w=6u l=6u
* G: diode-connected XPR, connected by XPS while on0 is low; XNG holds G at VSS while on0 is high
* (P then sits at VSTOR, no floating node). 1u each: G settles within about 2 ns of CLK rise
XPR P G VSTOR VSTOR sg13_hv_pmos w=1u l=0.4u
XPS G on0 P VSTOR sg13_hv_pmos w=1u l=0.4u
XNG G on0 VSS VSS sg13_hv_nmos w=1u l=0.45u
* hold and clamp, matched to XPR (same length), twice its width
XHX X G VSTOR VSTOR sg13_hv_pmos w=2u l=0.4u
* detector: pulls S up once X is a threshold below VSTOR; 6u wins against the latch's 0.5u/20u
* with X about 0.7 V below VSTOR
XPD S X VSTOR VSTOR sg13_hv_pmos w=6u l=0.4u
* latch: sb = not S, threshold low (2u/1u) so that a weak cycle's fall sets it sooner; keeper
* pmos holds S high once set, long nmos holds it low until then
XSI S sb VSTOR VSS drv_inv wn=2u wp=1u
XSKP S sb VSTOR VSTOR sg13_hv_pmos w=1u l=0.4u
XSKN S sb VSS VSS sg13_hv_nmos w=0.5u l=20u
* reset on on0, dominant over the keeper's 1u pmos and the detector's 6u
XRS S on0 VSS VSS sg13_hv_nmos w=3u l=0.45u
* once set, X is pulled back to VSTOR (the detector lets go; X's dip below VSS is cut short)
XRX X sb VSTOR VSTOR sg13_hv_pmos w=2u l=0.4u
* GDM = not (sb or on0): on0 opens the damper directly at CLK fall, before HS turns on (one unit
* later). 3u/6u against the damper's 40 um gate and its wire (about 100 fF)
XGD sb on0 GDM VSTOR VSS drv_nor2 wn=3u wp=6u

* VHI selector for dpath: cross-coupled pmos, wells on VHI, 4 um each (static load only).
XSR VHI VSTOR VRECT VHI sg13_hv_pmos w=4u l=0.4u
* (from storage, gate on VRECT; the same 4 um)
XSS VHI VRECT VSTOR VHI sg13_hv_pmos w=4u l=0.4u
* 0.3 pF hold capacitor on VHI against dpath's cut-level edges
XCH VHI VSS cap_cmim w=14u l=14u

.ends drv
