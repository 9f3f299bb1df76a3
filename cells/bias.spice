* bias: self-biased reference of the harvester control, on storage (VSTOR) alone.

.subckt bias VSTOR VSS PD PDH IBO IBP VREF RDY
* ---- PD pin: pull-down that needs no bias, keeper, buffer ----
XMlk PD VSS VSS VSS sg13_hv_nmos w=50u l=0.45u ng=5   ; off-state leaker: about 1 nA at 3.0 V fast_hot, pulls an unpowered open pin low
XMkp PD PDB VSS VSS sg13_hv_nmos w=0.5u l=4u          ; keeper: on while the pin reads low, sinks uA against nA; long so a 1 kOhm driver overrides it
XI1p PDB PD VSTOR VSTOR sg13_hv_pmos w=1u l=0.4u      ; pin inverter, threshold near VSTOR/2
XI1n PDB PD VSS VSS sg13_hv_nmos w=0.5u l=0.45u       ; pin inverter
XI2p PDH PDB VSTOR VSTOR sg13_hv_pmos w=2u l=0.4u     ; PDH driver (pgood and the PD switches here)
XI2n PDH PDB VSS VSS sg13_hv_nmos w=1u l=0.45u        ; PDH driver
* ---- beta multiplier core ----
XM1a NB NB VSS VSS sg13_hv_nmos w=8u l=4u             ; M1 diode, 2 units at 200 nA: weak inversion, large area for matching
XM1b NB NB VSS VSS sg13_hv_nmos w=8u l=4u             ; M1 second unit
XM2a PB NB NR VSS sg13_hv_nmos w=8u l=4u              ; M2, 8 units (K = 4 against M1), repeated for matching
XM2b PB NB NR VSS sg13_hv_nmos w=8u l=4u              ; M2 unit
XM2c PB NB NR VSS sg13_hv_nmos w=8u l=4u              ; M2 unit
XM2d PB NB NR VSS sg13_hv_nmos w=8u l=4u              ; M2 unit
XM2e PB NB NR VSS sg13_hv_nmos w=8u l=4u              ; M2 unit
XM2f PB NB NR VSS sg13_hv_nmos w=8u l=4u              ; M2 unit
XM2g PB NB NR VSS sg13_hv_nmos w=8u l=4u              ; M2 unit
XM2h PB NB NR VSS sg13_hv_nmos w=8u l=4u              ; M2 unit
XR NR VSS VSS rppd w=0.5u l=57u b=19                  ; R = 0.59 MOhm: n Vt ln 8 / R = 100 nA at tt
XM3a NB PB VSTOR VSTOR sg13_hv_pmos w=4u l=4u         ; M3 unit (PMOS unit 4u/4u = 100 nA): 2 units feed M1
XM3b NB PB VSTOR VSTOR sg13_hv_pmos w=4u l=4u         ; M3 unit
XM4 PB PB VSTOR VSTOR sg13_hv_pmos w=4u l=4u          ; M4 diode, 1 unit; long L for output resistance
* ---- power-down switches ----
XMpdp PB PDB VSTOR VSTOR sg13_hv_pmos w=1u l=0.4u     ; PD: PB to VSTOR, every PMOS copy off
XMpdn NB PDH VSS VSS sg13_hv_nmos w=1u l=0.45u        ; PD: NB to VSS, every NMOS off
* ---- start-up kick ----
XMkp1 KP PDH VSTOR VSTOR sg13_hv_pmos w=0.5u l=0.4u   ; kick source off in PD (no static path)
XMkp2 KR C KP VSTOR sg13_hv_pmos w=0.5u l=0.4u        ; kick source on while the loop is not running (C low)
XRk KR KG VSS rppd w=0.5u l=98u b=19                  ; 1.0 MOhm: sets the kick current, 0.7-2.5 uA over corners and supply
XMkd KG KG VSS VSS sg13_hv_nmos w=0.5u l=2u           ; clamp diode: KG sits at a Vgs, not at VSTOR
XMko KG C VSS VSS sg13_hv_nmos w=0.5u l=0.45u         ; kick off hard once the loop runs
XMsu PB KG SX VSS sg13_hv_nmos w=1u l=2u              ; kick: 2x the clamp current pulled from PB
XMen SX PDB VSS VSS sg13_hv_nmos w=1u l=0.45u         ; kick path open only out of PD
* ---- bias current outputs ----
XMo1 IBO PB VSTOR VSTOR sg13_hv_pmos w=4u l=4u        ; IBO: 1 unit, 100 nA at tt
XMo3 IBP PB VSTOR VSTOR sg13_hv_pmos w=4u l=4u        ; IBP: 1 unit, 100 nA at tt
* ---- VREF ----
XMpa VREF PB VSTOR VSTOR sg13_hv_pmos w=4u l=4u       ; Ip unit: 2 units (200 nA) set the PTAT term with Ra
XMpb VREF PB VSTOR VSTOR sg13_hv_pmos w=4u l=4u       ; Ip unit, repeated for matching
XRa E VREF VSS rppd w=0.5u l=100u b=52                ; Ra = 2.71 MOhm: Ra Ip cancels dVbe/dT (tuned over -40..85 C); end 1 on E (the solver stalls less)
XRb VREF VSS VSS rppd w=0.5u l=100u b=117             ; Rb = 6.04 MOhm: Rb/(Ra+Rb) scales the sum to 0.81 V
XQ VSS VSS E pnpMPA a=10p p=14u ac=30p pc=24u         ; vertical PNP, 10 um2 emitter at 50-130 nA: Vbe with small process spread
XMef E PB VSTOR VSTOR sg13_hv_pmos w=1u l=4u          ; 25 nA straight into the emitter: the PNP never hangs on Ra alone (solver stalls otherwise)
XCe E VSS cap_cmim w=8u l=8u                          ; 97 fF keeps the emitter quiet: the kit's pnpMPA (irb = 1 fA) stalls the solver on fast kicks
* ---- RDY part (a): loop running ----
XMrp C PB VSTOR VSTOR sg13_hv_pmos w=1u l=4u          ; copy of I2/4 (25 nA)
XMrep C NB NRR VSS sg13_hv_nmos w=4u l=4u             ; replica of M1 at half a unit: wins at low current
XRr NRR VSS VSS rppd w=0.5u l=155u b=19               ; Rr = 1.58 MOhm = 2.7 R: the copy wins above about I2/2
XMrpd C PDH VSS VSS sg13_hv_nmos w=0.5u l=0.45u       ; C low in PD
XCc C VSS cap_cmim w=5u l=5u                          ; 38 fF: C starts low on a storage ramp (loop-off state is not a ratio)
XIap LRB C VSTOR VSTOR sg13_hv_pmos w=1u l=0.4u       ; LRB = loop not running
XIan LRB C VSS VSS sg13_hv_nmos w=0.5u l=0.45u        ; LRB inverter
XMvc VREF LRB VSS VSS sg13_hv_nmos w=1u l=0.45u       ; VREF held at VSS during the kick and in PD (no overshoot)
* ---- RDY part (b): VREF up ----
XMvp V PB VSTOR VSTOR sg13_hv_pmos w=1u l=8u          ; copy of I2/8 (12.5 nA)
XMvn V VREF VSS VSS sg13_hv_nmos w=1u l=4u            ; sinks 12.5 nA once VREF > 0.4 V (ff) ... 0.63 V (ss, -40 C); final 0.81 V
XMvpu V PDB VSTOR VSTOR sg13_hv_pmos w=0.5u l=0.4u    ; V high (not up) in PD
XCv VSTOR V cap_cmim w=5u l=5u                        ; 38 fF: V starts high on a storage ramp
XIvp VB V VSTOR VSTOR sg13_hv_pmos w=1u l=0.4u        ; VB = VREF up
XIvn VB V VSS VSS sg13_hv_nmos w=0.5u l=0.45u         ; VB inverter
* ---- VREF boost: 4 units more while the loop runs and VREF is not yet up ----
XMb1 BS1 PB VSTOR VSTOR sg13_hv_pmos w=4u l=4u        ; boost unit (400 nA in all): VREF up in < 1 us at ss -40 C
XMb2 BS1 PB VSTOR VSTOR sg13_hv_pmos w=4u l=4u        ; boost unit
XMb3 BS1 PB VSTOR VSTOR sg13_hv_pmos w=4u l=4u        ; boost unit
XMb4 BS1 PB VSTOR VSTOR sg13_hv_pmos w=4u l=4u        ; boost unit
XMbs1 BS2 LRB BS1 VSTOR sg13_hv_pmos w=1u l=0.4u      ; boost switch: open during the kick
XMbs2 VREF VB BS2 VSTOR sg13_hv_pmos w=1u l=0.4u      ; boost switch: open once VREF is up
* ---- RDY = loop running and VREF up = NOR(LRB, V) ----
XNp1 RN LRB VSTOR VSTOR sg13_hv_pmos w=2u l=0.4u      ; NOR pull-up, series pair sized 2x
XNp2 RDY V RN VSTOR sg13_hv_pmos w=2u l=0.4u          ; NOR pull-up
XNn1 RDY LRB VSS VSS sg13_hv_nmos w=0.5u l=0.45u      ; NOR pull-down
XNn2 RDY V VSS VSS sg13_hv_nmos w=0.5u l=0.45u        ; NOR pull-down
.ends bias
