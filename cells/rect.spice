* rect: gate cross-coupled full-wave rectifier between the piezo and the converter.

.subckt rect PZP PZN VRECT VSS
XMP1  PZP  PZN  VRECT VRECT sg13_hv_pmos w=2000u l=0.4u ng=200 ; PZP to VRECT while v > 0: 17 Ohm at Vsg 1.0 V slow_cold; well on VRECT (junction = bridge diode)
XMP2  PZN  PZP  VRECT VRECT sg13_hv_pmos w=2000u l=0.4u ng=200 ; PZN to VRECT while v < 0, same size (the two half waves alike)
XMN1  PZP  PZN  VSS   VSS   sg13_hv_nmos w=800u l=0.45u ng=80  ; PZP to VSS while v < 0: 13 Ohm at Vgs 1.0 V slow_cold; drain junction = bridge diode
XMN2  PZN  PZP  VSS   VSS   sg13_hv_nmos w=800u l=0.45u ng=80  ; PZN to VSS while v > 0, same size
.ends rect
