* rect: gate cross-coupled full-wave rectifier between the piezo and the converter.
*
* Two PMOS from PZP and PZN to VRECT with their gates crossed and their wells on VRECT, two NMOS
* from PZP and PZN to VSS with their gates crossed. While PZP - PZN = v > 0, MP1 (gate PZN) and
* MN2 (gate PZP) conduct, and the gate drive of both is the piezo voltage itself: |v|, not storage.
* At cold start (no supply anywhere) the same devices work as a diode bridge: the drain-well
* junctions of the PMOS (into VRECT) and the drain-substrate junctions of the NMOS (out of VSS),
* helped by subthreshold conduction.
* The current is the converter's high-side pulses: triangles to about 3.5 mA for 0.2 us every
* 1 us at the 1.74 V peak (20 %), 3 mA for 0.3 us at the 1.0 V peak (30 %).
*
* Sizing (data at Vds 0.05 V, per 100 um): pmos l=0.4u 340 Ohm at Vsg 1.0 V ss -40 C, 240 Ohm at
* 1.0 V tt, 84 Ohm at 1.74 V tt; nmos l=0.45u 104 Ohm at Vgs 1.0 V ss -40 C, 25 Ohm at 1.74 V tt.
* Sized at 1.0 V across it, slow_cold: 17 + 13 Ohm in the path, 0.09 V at the 3 mA peak of the 30 %
* mode; at tt and 1.74 V, 4.2 + 3.1 Ohm. Bench rect (20 %): loss 15.0 uW tt, 17.7 uW slow_cold,
* 12.9 uW fast_hot. Gate loads on the piezo (about 8 pF a side) are small beside its 3.3 nF.
* Minimum L: conduction counts far more than the off-state leakage, which matters only with VRECT
* high and the piezo idle (VRECT then sits low).
*
* Ports: PZP, PZN (piezo terminals), VRECT (rectified output, 0 to 2.41 V), VSS.
* Budget: loss <= 20 uW at tt with the 20 % design (5 kOhm, 1.74 V peak). In power-down it only
*         sinks what leaks into VRECT (54 nA at VRECT = 3.0 V, fast_hot; VRECT then sits low).

.subckt rect PZP PZN VRECT VSS
XMP1  PZP  PZN  VRECT VRECT sg13_hv_pmos w=2000u l=0.4u ng=200 ; PZP to VRECT while v > 0: 17 Ohm at Vsg 1.0 V slow_cold; well on VRECT (junction = bridge diode)
XMP2  PZN  PZP  VRECT VRECT sg13_hv_pmos w=2000u l=0.4u ng=200 ; PZN to VRECT while v < 0, same size (the two half waves alike)
XMN1  PZP  PZN  VSS   VSS   sg13_hv_nmos w=800u l=0.45u ng=80  ; PZP to VSS while v < 0: 13 Ohm at Vgs 1.0 V slow_cold; drain junction = bridge diode
XMN2  PZN  PZP  VSS   VSS   sg13_hv_nmos w=800u l=0.45u ng=80  ; PZN to VSS while v > 0, same size
.ends rect
