* pgood: power-good and over-voltage comparators of the harvester control, on storage (VSTOR) alone.

.subckt pgood_inv A Y VDD VSS
XP Y A VDD VDD sg13_hv_pmos w=1u l=0.4u               ; minimum hv inverter, static logic
XN Y A VSS VSS sg13_hv_nmos w=0.5u l=0.45u            ; minimum hv inverter
.ends pgood_inv
.subckt pgood_nand2 A B Y VDD VSS
XPA Y A VDD VDD sg13_hv_pmos w=1u l=0.4u              ; parallel pull-up
XPB Y B VDD VDD sg13_hv_pmos w=1u l=0.4u              ; parallel pull-up
XNA Y A X VSS sg13_hv_nmos w=1u l=0.45u               ; series pull-down, 2x width
XNB X B VSS VSS sg13_hv_nmos w=1u l=0.45u             ; series pull-down
.ends pgood_nand2
.subckt pgood_nand3 A B C Y VDD VSS
XPA Y A VDD VDD sg13_hv_pmos w=1u l=0.4u              ; parallel pull-up
XPB Y B VDD VDD sg13_hv_pmos w=1u l=0.4u              ; parallel pull-up
XPC Y C VDD VDD sg13_hv_pmos w=1u l=0.4u              ; parallel pull-up
XNA Y A X1 VSS sg13_hv_nmos w=1.5u l=0.45u            ; series pull-down, 3x width
XNB X1 B X2 VSS sg13_hv_nmos w=1.5u l=0.45u           ; series pull-down
XNC X2 C VSS VSS sg13_hv_nmos w=1.5u l=0.45u          ; series pull-down
.ends pgood_nand3
.subckt pgood_nand4 A B C D Y VDD VSS
XPA Y A VDD VDD sg13_hv_pmos w=1u l=0.4u              ; parallel pull-up
XPB Y B VDD VDD sg13_hv_pmos w=1u l=0.4u              ; parallel pull-up
XPC Y C VDD VDD sg13_hv_pmos w=1u l=0.4u              ; parallel pull-up
XPD Y D VDD VDD sg13_hv_pmos w=1u l=0.4u              ; parallel pull-up
XNA Y A X1 VSS sg13_hv_nmos w=2u l=0.45u              ; series pull-down, 4x width
XNB X1 B X2 VSS sg13_hv_nmos w=2u l=0.45u             ; series pull-down
XNC X2 C X3 VSS sg13_hv_nmos w=2u l=0.45u             ; series pull-down
XND X3 D VSS VSS sg13_hv_nmos w=2u l=0.45u            ; series pull-down
.ends pgood_nand4
.subckt pgood_nor2 A B Y VDD VSS
XPA X A VDD VDD sg13_hv_pmos w=2u l=0.4u              ; series pull-up, 2x width
XPB Y B X VDD sg13_hv_pmos w=2u l=0.4u                ; series pull-up
XNA Y A VSS VSS sg13_hv_nmos w=0.5u l=0.45u           ; parallel pull-down
XNB Y B VSS VSS sg13_hv_nmos w=0.5u l=0.45u           ; parallel pull-down
.ends pgood_nor2
* comparator: OUT high when INP is above INN; 50 nA tail, 50 nA second stage (IBP diode is 4u/4u at 100 nA);
* O2, the second stage's node, is a port so that pgood holds it in power-down
.subckt pgood_cmp INP INN OUT O2 NBP VDD VSS
XMT T NBP VSS VSS sg13_hv_nmos w=2u l=4u              ; tail 50 nA
XM1 D1 INP T VSS sg13_hv_nmos w=4u l=2u               ; input pair: weak inversion; 8 um2 for matching (at 2 um2, with the loads at 1 um2, the OV stop spread 46 mV sigma: pgood_mm)
XM2 D2 INN T VSS sg13_hv_nmos w=4u l=2u               ; input pair
XM3 D1 D1 VDD VDD sg13_hv_pmos w=2u l=2u              ; mirror load, 4 um2 for matching
XM4 D2 D1 VDD VDD sg13_hv_pmos w=2u l=2u              ; mirror load
XM5 O2 D2 VDD VDD sg13_hv_pmos w=1u l=1u              ; second stage: small, so D2 (the slow node) carries little gate; its offset is divided by the first gain
XM6 O2 NBP VSS VSS sg13_hv_nmos w=2u l=4u             ; second stage sink 50 nA
XI O2 OUT VDD VSS pgood_inv                           ; restores the sense: OUT high = INP above INN
.ends pgood_cmp

.subckt pgood VSTOR VSS IBP VREF RDY PDH PG OV EN CUT
XMbd IBP IBP VSS VSS sg13_hv_nmos w=4u l=4u           ; IBP receiver diode, 100 nA; tails are 2u/4u copies
XIpdh PDH PDHB VSTOR VSS pgood_inv                    ; not PDH, for EN and the comparators' hold
* ---- divider (segments of 25.7 kOhm: 40 + 118 | 2 + 144 | 96), cut at the top in PD ----
XMcut T0 PDH VSTOR VSTOR sg13_hv_pmos w=2u l=0.4u     ; PD cut; a few kOhm against 10 MOhm
XR1a T0 T1 VSS rppd w=0.5u l=50u b=39                 ; 40 segments shorted while PG is high: fall/rise = 360/400
XR1b T1 NPG VSS rppd w=0.5u l=50u b=117               ; 118 segments
XR2a NPG T2 VSS rppd w=0.5u l=50u b=1                 ; 2 segments shorted while OV is high: OV hysteresis
XR2b T2 NOV VSS rppd w=0.5u l=50u b=143               ; 144 segments
XR3 NOV VSS VSS rppd w=0.5u l=50u b=95                ; 96 segments: OV tap (95 before mismatch samples: stop 3.13-3.16 V now)
XCcp T0 NPG cap_cmim w=27u l=27u                      ; 1.1 pF: cancels the divider RC at the PG tap
XCco T0 NOV cap_cmim w=11.5u l=11.5u                  ; 0.2 pF: cancels the divider RC at the OV tap
XMhp T0 PGB T1 VSTOR sg13_hv_pmos w=1u l=0.4u         ; PG hysteresis switch (Vsg = VSTOR)
XMho NPG OV T2 VSS sg13_hv_nmos w=1u l=0.45u          ; OV hysteresis switch (Vgs > 1 V wherever OV is high)
* ---- comparators ----
XRf VREF VRF VSS rppd w=0.5u l=100u b=1               ; 0.1 MOhm and ...
XCf VRF VSS cap_cmim w=6u l=6u                        ; ... 55 fF (6 ns): comparator kick-back stays off the bias's VREF
XCpg NPG VRF CPG O2PG IBP VSTOR VSS pgood_cmp         ; PG comparator
XCov NOV VRF COV O2OV IBP VSTOR VSS pgood_cmp         ; OV comparator
XIcpg CPG CPGB VSTOR VSS pgood_inv                    ; complement for the latch reset
XIcov COV COVB VSTOR VSS pgood_inv                    ; complement for the latch reset
* ---- ARM: RDY delayed by an IBP-starved discharge ----
XMap A RDY VSTOR VSTOR sg13_hv_pmos w=1u l=0.4u       ; A held high while RDY is low (and in PD)
XMas A RDY AS VSS sg13_hv_nmos w=1u l=0.45u           ; discharge enabled by RDY
XMai AS IBP VSS VSS sg13_hv_nmos w=0.5u l=4u          ; about 12 nA (1/8 of IBP) into the node's own few fF: ARM 0.2-0.4 us after RDY
XIa A ARM VSTOR VSS pgood_inv                         ; ARM
* ---- storage-low detector (bias-free), on while PD and RDY are low ----
XNen RDY PDH ENDET VSTOR VSS pgood_nor2               ; ENDET = not RDY and not PDH
XIen ENDET ENDB VSTOR VSS pgood_inv                   ; ENDB
XMda Y Y VSTOR VSTOR sg13_hv_pmos w=8u l=1u           ; PMOS diode: the level tracks Vtp ...
XMdb Y Y Z VSS sg13_hv_nmos w=8u l=1u                 ; ... plus Vtn, like BIAS's own headroom
XRd Z ZE VSS rppd w=0.5u l=100u b=19                  ; 1.0 MOhm: limits the stack to 2-3 uA at 3 V while on
XMde ZE ENDET VSS VSS sg13_hv_nmos w=1u l=0.45u       ; detector enable
XMdm DN Y VSS VSS sg13_hv_nmos w=8u l=1u              ; mirror of the stack current pulls DN low (storage OK)
XMdu DU ENDB VSTOR VSTOR sg13_hv_pmos w=1u l=0.4u     ; pull-up enable
XRu DU DN VSS rppd w=0.5u l=100u b=39                 ; 2.0 MOhm pull-up: a resistor, so the level follows Vt, not leakage
XMdo DN ENDB VSS VSS sg13_hv_nmos w=0.5u l=0.45u      ; DN low (no clear) while disabled
XCdn DN VSS cap_cmim w=4u l=4u                        ; 24 fF: the stack wins the race when the detector is enabled
XIdn DN CLRB VSTOR VSS pgood_inv                      ; CLRB low = clear
* ---- PG latch: set/reset by the comparator while ARM, cleared by CLRB ----
XNs1 ARM CPG SPGN VSTOR VSS pgood_nand2               ; set
XNr1 ARM CPGB RPGN VSTOR VSS pgood_nand2              ; reset
XNq1 SPGN PGB PG VSTOR VSS pgood_nand2                ; latch
XNq2 RPGN PG CLRB PGB VSTOR VSS pgood_nand3           ; latch with clear
* ---- OV latch ----
XNs2 ARM COV SOVN VSTOR VSS pgood_nand2               ; set
XNr2 ARM COVB ROVN VSTOR VSS pgood_nand2              ; reset
XNo1 SOVN OVB OV VSTOR VSS pgood_nand2                ; latch
XNo2 ROVN OV CLRB OVB VSTOR VSS pgood_nand3           ; latch with clear
* ---- EN and CUT ----
XNen4 RDY PG OVB PDHB ENN VSTOR VSS pgood_nand4       ; EN = RDY . PG . not OV . not PDH
XIen4 ENN EN VSTOR VSS pgood_inv                      ; EN driver
XNcut PG PDH CUTN VSTOR VSS pgood_nor2                ; CUT = PG + PDH
XIcut CUTN CUT VSTOR VSS pgood_inv                    ; CUT driver
* ---- power-up bias: with VSTOR below about 0.5 V the logic cannot switch; these hold the outputs low ----
XCu1 PG VSS cap_cmim w=4u l=4u                        ; 24 fF to VSS on a low-going output
XCu2 VSTOR PGB cap_cmim w=4u l=4u                     ; 24 fF to VSTOR on its complement
XCu3 OV VSS cap_cmim w=4u l=4u                        ; 24 fF
XCu4 VSTOR OVB cap_cmim w=4u l=4u                     ; 24 fF
XCu5 VSTOR ENN cap_cmim w=4u l=4u                     ; 24 fF
XCu6 VSTOR CUTN cap_cmim w=4u l=4u                    ; 24 fF
XCu7 EN VSS cap_cmim w=4u l=4u                        ; 24 fF
XCu8 CUT VSS cap_cmim w=4u l=4u                       ; 24 fF
* ---- power-down holds, placed last so that the devices above keep their mismatch draws. In PD bias
* ---- stops IBP, which then decays only through the receiver diode, and nothing else defines the
* ---- comparators' O2 (M5 off, M6 a decaying sink): left alone it drifts through the output
* ---- inverter's threshold within milliseconds, which then conducts from storage to VSS (bench pdown).
XMhib IBP PDH VSS VSS sg13_hv_nmos w=0.5u l=0.45u     ; PD: IBP at VSS, so the tails, the sinks M6 and the ARM discharge are off; minimum size: it holds against leakage only
XMh2p O2PG PDHB VSTOR VSTOR sg13_hv_pmos w=0.5u l=0.4u ; PD (PDHB low): PG comparator's O2 at VSTOR, its output low; minimum size, off while running
XMh2o O2OV PDHB VSTOR VSTOR sg13_hv_pmos w=0.5u l=0.4u ; PD: OV comparator's O2 at VSTOR, its output low; minimum size, off while running
.ends pgood
