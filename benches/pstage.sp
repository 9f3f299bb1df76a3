pstage: on-resistance of the low-side switches LS1 and LS2 (pair) at 1.5 V storage and gate drive
* Bench of cells/pstage.spice alone. Storage held at 1.5 V by a source (the cascodes' gates sit on it);
* GLS1 and GLS2 driven to 1.5 V, GHS held at VRECT (HS off), GDM at VSS (damper open), each through
* 1 kOhm with 10 ns edges. The inductor's 3.5 mA peak is fed into LX1 and into LX2 by bench current
* sources ramped over 100 ns; the figures are read 1 us after the ramp:
* ls1_ohm = V(LX1) / 3.5 mA, ls2_ohm = V(LX2) / 3.5 mA (both devices of the series pair).
.include cells/pstage.spice

Xdut  vrect lx1 lx2 vstor ghs gls1 gls2 gdm 0 pstage
Vrect vrect 0 1.0
Vstor vstor 0 1.5
Vg    gdrv  0 PULSE(0 1.5 100n 10n 10n 10u 20u)
Rg1   gdrv  gls1 1k
Rg2   gdrv  gls2 1k
Rhs   vrect ghs  1k
Rdm   0     gdm  1k
Ilx1  0 lx1 PWL(0 0 500n 0 600n 3.5m 2u 3.5m)
Ilx2  0 lx2 PWL(0 0 500n 0 600n 3.5m 2u 3.5m)

.control
set num_threads=1
save v(lx1) v(lx2)
tran 1n 1.6u
meas tran vlx1 find v(lx1) at=1.6u
meas tran vlx2 find v(lx2) at=1.6u
let ls1_ohm = vlx1/3.5m
let ls2_ohm = vlx2/3.5m
echo "ls1_ohm = $&ls1_ohm"
echo "ls2_ohm = $&ls2_ohm"
.endc
.end
