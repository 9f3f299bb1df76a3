* osc: relaxation oscillator of the harvester, 1.00 MHz at tt, duty 20 % (DUTY low) or 30 % (DUTY high)

.subckt osc VSTOR VSS IBO EN DUTY CLK

* ---- IBO line and its feeders: short devices, so the line settles fast; their mismatch scales
* ---- every current alike (ratios, duty and k R C do not see it)
XN0   IBO  IBO  VSS   VSS   sg13_hv_nmos w=2u l=4u    ; IBO diode, 100 nA; six gates on the line, ~0.15 pF
XNF1  PB   IBO  VSS   VSS   sg13_hv_nmos w=2u l=4u    ; PB feeder 1 of 3: 300 nA into the PB diodes
XNF2  PB   IBO  VSS   VSS   sg13_hv_nmos w=2u l=4u    ; PB feeder 2 of 3
XNF3  PB   IBO  VSS   VSS   sg13_hv_nmos w=2u l=4u    ; PB feeder 3 of 3
XNC1  PCB  IBO  VSS   VSS   sg13_hv_nmos w=2u l=4u    ; comparator bias feeder 1 of 2: 200 nA into PCB
XNC2  PCB  IBO  VSS   VSS   sg13_hv_nmos w=2u l=4u    ; comparator bias feeder 2 of 2

* ---- PB: the matched unit line, 100 nA a unit. W/L 1/20 runs at high overdrive (gm/I ~ 5), so
* ---- a unit's sigma is about 0.55 %; sources on VSTOR, drains at 0.15-0.6 V: >= 0.9 V of headroom
XPD1  PB   PB   VSTOR VSTOR sg13_hv_pmos w=1u l=20u   ; PB diode 1 of 3 (takes the 300 nA feed)
XPD2  PB   PB   VSTOR VSTOR sg13_hv_pmos w=1u l=20u   ; PB diode 2 of 3
XPD3  PB   PB   VSTOR VSTOR sg13_hv_pmos w=1u l=20u   ; PB diode 3 of 3
XU1   IC   PB   VSTOR VSTOR sg13_hv_pmos w=1u l=20u   ; Ic unit 1 of 10 (steered: CT or dump)
XU2   IC   PB   VSTOR VSTOR sg13_hv_pmos w=1u l=20u   ; Ic unit 2
XU3   IC   PB   VSTOR VSTOR sg13_hv_pmos w=1u l=20u   ; Ic unit 3
XU4   IC   PB   VSTOR VSTOR sg13_hv_pmos w=1u l=20u   ; Ic unit 4
XU5   IC   PB   VSTOR VSTOR sg13_hv_pmos w=1u l=20u   ; Ic unit 5
XU6   IC   PB   VSTOR VSTOR sg13_hv_pmos w=1u l=20u   ; Ic unit 6
XU7   IC   PB   VSTOR VSTOR sg13_hv_pmos w=1u l=20u   ; Ic unit 7
XU8   IC   PB   VSTOR VSTOR sg13_hv_pmos w=1u l=20u   ; Ic unit 8
XU9   IC   PB   VSTOR VSTOR sg13_hv_pmos w=1u l=20u   ; Ic unit 9
XU10  IC   PB   VSTOR VSTOR sg13_hv_pmos w=1u l=20u   ; Ic unit 10
XU11  ND   PB   VSTOR VSTOR sg13_hv_pmos w=1u l=20u   ; Id unit 1 of 2 (Id always on: no per-cycle kick on ND)
XU12  ND   PB   VSTOR VSTOR sg13_hv_pmos w=1u l=20u   ; Id unit 2 of 2
XU13  U13  PB   VSTOR VSTOR sg13_hv_pmos w=1u l=20u   ; Id unit 3: into the Id mirror at 30 %, to VSS at 20 %
XUR1  VH30 PB   VSTOR VSTOR sg13_hv_pmos w=1u l=20u   ; string unit 1 of 2: I_R = 200 nA
XUR2  VH30 PB   VSTOR VSTOR sg13_hv_pmos w=1u l=20u   ; string unit 2 of 2
XT13N U13  D30  ND    VSS   sg13_hv_nmos w=1u l=0.45u ; unit 3 into the Id mirror at 30 % (static TG, n)
XT13P U13  D20  ND    VSTOR sg13_hv_pmos w=1u l=0.4u  ; unit 3 into the Id mirror at 30 % (static TG, p)
XT13D U13  D20  VSS   VSS   sg13_hv_nmos w=0.5u l=0.45u ; unit 3 dumped at 20 % (100 nA): U13 stays near 0 V instead of riding up to storage, so a DUTY change kicks ND little

* ---- Id: NMOS 1:1 mirror of the Id units, 3 + 3 repeated devices (about 0.66 % sigma a side);
* ---- L = 20 um: within 3 % of its final current from 0.15 V, below VL at every corner
XND1  ND   ND   VSS   VSS   sg13_hv_nmos w=2u l=20u   ; Id diode 1 of 3
XND2  ND   ND   VSS   VSS   sg13_hv_nmos w=2u l=20u   ; Id diode 2 of 3
XND3  ND   ND   VSS   VSS   sg13_hv_nmos w=2u l=20u   ; Id diode 3 of 3
XNO1  IDN  ND   VSS   VSS   sg13_hv_nmos w=2u l=20u   ; Id output 1 of 3
XNO2  IDN  ND   VSS   VSS   sg13_hv_nmos w=2u l=20u   ; Id output 2 of 3
XNO3  IDN  ND   VSS   VSS   sg13_hv_nmos w=2u l=20u   ; Id output 3 of 3

* ---- switches on CT (levels 0.15-0.6 V: NMOS with storage on the gate conduct at 1.15 V) ----
XSC1  IC   CHG2 SC    VSS   sg13_hv_nmos w=0.3u l=0.45u ; Ic into CT: CHG2 closes the path a gate after CLK fell and the dump opened; narrow: its gate charge reaches CT when it closes but not when it opens (duty falls with storage)
XSC2  SC   CHG  CT    VSS   sg13_hv_nmos w=1u l=0.45u ; CHG opens it at the end of the charge phase (td1: one gate after the comparator), a gate before CLK rises
XSD   IC   CLK  VSS   VSS   sg13_hv_nmos w=1u l=0.45u ; Ic dumped while CLK is high, never with the charge path (CT would be shorted to VSS); IC rests at 0 V, not at storage
XSI   IDN  EN   CT    VSS   sg13_hv_nmos w=1u l=0.45u ; Id out of CT whenever enabled
XSH   CT   ENB  VL    VSS   sg13_hv_nmos w=1u l=0.45u ; CT held at VL while EN is low

* ---- timing capacitor ----
XCT   CT   VSS  cap_cmim w=21.6u l=21.6u              ; 0.70 pF (+ ~30 fF of switches and comparator): 1.00 MHz at tt

* ---- threshold string, I_R = 200 nA; unit 62.5 kOhm = rppd 0.5 x 120 um (pieces of 4 units) ----
* VSS -16- VL -16- VH20 -5.3- VH30: VL = 0.2 V, VH20 - VL = 0.2 V at tt (both follow I_R, PTAT)
XRL1  VL   RL1  VSS  rppd w=0.5u l=480u               ; VL part 1 of 4 (4 units, 250 kOhm)
XRL2  RL1  RL2  VSS  rppd w=0.5u l=480u               ; VL part 2
XRL3  RL2  RL3  VSS  rppd w=0.5u l=480u               ; VL part 3
XRL4  RL3  VSS  VSS  rppd w=0.5u l=480u               ; VL part 4
XRD1  VL   RD1  VSS  rppd w=0.5u l=480u               ; VH20 - VL part 1 of 4: same pieces as VL, so they match
XRD2  RD1  RD2  VSS  rppd w=0.5u l=480u               ; VH20 - VL part 2
XRD3  RD2  RD3  VSS  rppd w=0.5u l=480u               ; VH20 - VL part 3
XRD4  RD3  VH20 VSS  rppd w=0.5u l=480u               ; VH20 - VL part 4
XRE1  VH20 VH30 VSS  rppd w=0.5u l=638u               ; VH30 - VH20: 5.32 units (21/16 of the swing, +1.5 % for the delay weights at 30 %)

* ---- threshold selection ----
XS20  VHS  D20  VH20  VSS   sg13_hv_nmos w=1u l=0.45u ; VH tap at 20 % (static)
XS30  VHS  D30  VH30  VSS   sg13_hv_nmos w=1u l=0.45u ; VH tap at 30 % (static)
XSRH  REF  CHG  VHS   VSS   sg13_hv_nmos w=0.5u l=0.45u ; REF = VH while charging: CHG rises after OUT3 fell, so VH and VL are never joined (on OUT2, which crawls past both thresholds at 3.0 V, they were: f +5 % at 3.0 V)
XSRE  REF  ENB  VHS   VSS   sg13_hv_nmos w=0.5u l=0.45u ; REF = VH while EN is low
XSRL  REF  OUT3 VL    VSS   sg13_hv_nmos w=0.5u l=0.45u ; REF = VL while OUT3 is high (discharging)

* ---- comparator: PMOS pair (CT and REF at 0.15-0.6 V), NMOS mirror load into O1 (swings 0 to TAIL,
* ---- never to storage), NMOS gain stage, inverter. Bias line PCB: 200 nA a 1u/1u device.
XPC0  PCB  PCB  VSTOR VSTOR sg13_hv_pmos w=1u l=1u    ; comparator bias diode, 200 nA
XPT1  TAIL PCB  VSTOR VSTOR sg13_hv_pmos w=6u l=1u    ; tail, 1.2 uA: speed (gm) against the budget; 0.2 V of headroom at 1.5 V, ss -40 C
XM1   DA1  CT   TAIL  TAIL  sg13_hv_pmos w=1u l=0.45u ; input on CT; well on the tail (no body effect); small gates load CT and REF little
XM2   O1   REF  TAIL  TAIL  sg13_hv_pmos w=1u l=0.45u ; input on REF
XM3   DA1  DA1  VSS   VSS   sg13_hv_nmos w=1u l=0.45u ; mirror load diode: wide enough that DA1 stays low and M1 saturated with CT near 0 V (offset flat within 1 mV from 0.1 V up)
XM4   O1   DA1  VSS   VSS   sg13_hv_nmos w=1u l=0.45u ; mirror load: O1 rises when CT > REF
XMCS  OUT2 O1   VSS   VSS   sg13_hv_nmos w=1u l=0.45u ; gain stage: trips at a Vgs (not a fraction of storage)
XPL1  OUT2 PCB  VSTOR VSTOR sg13_hv_pmos w=2u l=1u    ; gain stage load, 400 nA: OUT2's rising edge (end of discharge)
XCLH  O1   O1   OUT2  VSS   sg13_hv_nmos w=0.3u l=0.7u ; high clamp, a diode into OUT2: once OUT2 is low (discharging) it holds O1 ~0.15 V above the gain stage's trip, so O1 does not ride up to TAIL and come back late; off while OUT2 is high
XO1R  O1   ENB  VSS   VSS   sg13_hv_nmos w=0.3u l=0.45u ; O1 held low while EN is low: the comparator starts from CT < REF even if its bias is still settling (wake)
XPEN  OUT2 EN   VSTOR VSTOR sg13_hv_pmos w=0.5u l=0.4u ; OUT2 held high while EN is low: defined with IBO off (power-down), and CT < VH is what EN rising finds
XO31  OUT3 OUT2 VSTOR VSTOR sg13_hv_pmos w=1u l=0.4u  ; output inverter, p; OUT3 high = CT above REF
XO32  OUT3 OUT2 VSS   VSS   sg13_hv_nmos w=0.5u l=0.45u ; output inverter, n

* ---- logic (hv gates on storage; minimum L, small widths: loads of a few fF) ----
* CHG = NOR(OUT3, ENB): one gate from the comparator to the end of the charge phase
XC1   CA   ENB  VSTOR VSTOR sg13_hv_pmos w=2u l=0.4u  ; CHG nor, p: static input on top, so CA stays at storage
XC2   CHG  OUT3 CA    VSTOR sg13_hv_pmos w=2u l=0.4u  ; CHG nor, p
XC3   CHG  OUT3 VSS   VSS   sg13_hv_nmos w=1u l=0.45u ; CHG nor, n
XC4   CHG  ENB  VSS   VSS   sg13_hv_nmos w=0.5u l=0.45u ; CHG nor, n
XE1   ENB  EN   VSTOR VSTOR sg13_hv_pmos w=1u l=0.4u  ; ENB inverter, p
XE2   ENB  EN   VSS   VSS   sg13_hv_nmos w=0.5u l=0.45u ; ENB inverter, n
* CLK = not CHG; CHG2 = not CLK, the later edge that closes the charge path
XK1   CLK  CHG  VSTOR VSTOR sg13_hv_pmos w=2u l=0.4u  ; CLK driver, p: ~2 ns into 20 fF (drv input and wire) at 1.5 V
XK2   CLK  CHG  VSS   VSS   sg13_hv_nmos w=1u l=0.45u ; CLK driver, n
XK3   CHG2 CLK  VSTOR VSTOR sg13_hv_pmos w=1u l=0.4u  ; CHG2 inverter, p
XK4   CHG2 CLK  VSS   VSS   sg13_hv_nmos w=0.5u l=0.45u ; CHG2 inverter, n

* ---- DUTY pin: off-state leaker, keeper, buffer ----
XDL   DUTY VSS  VSS   VSS   sg13_hv_nmos w=10u l=0.45u ; off-state leaker, needs no bias: ~0.2 nA at 3.0 V fast_hot (limit 20 nA)
XDK   DUTY D20  VSS   VSS   sg13_hv_nmos w=0.5u l=4u  ; keeper, on while the pin reads low: holds an open pin against 1 nA at slow_cold; long, so a 1 kOhm driver overrides it
XDI1  D20  DUTY VSTOR VSTOR sg13_hv_pmos w=1u l=0.4u  ; pin buffer, p (D20 high = 20 %)
XDI2  D20  DUTY VSS   VSS   sg13_hv_nmos w=0.5u l=0.45u ; pin buffer, n
XDI3  D30  D20  VSTOR VSTOR sg13_hv_pmos w=1u l=0.4u  ; D30 inverter, p
XDI4  D30  D20  VSS   VSS   sg13_hv_nmos w=0.5u l=0.45u ; D30 inverter, n

.ends osc
