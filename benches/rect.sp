rect: gate cross-coupled rectifier on transistors (schematic), bench piezo, converter-like pulsed load
* Bench of cells/rect.spice. The bench piezo (0.5 mA peak at 10 kHz beside 3.3 nF,
* benches/parts/piezo.sp) drives the rectifier. On VRECT: 10 pF and a converter made of bench parts:
* two NMOS switches (gates from a -2 V to 5 V PULSE through 1 kOhm, 20 % at 1 MHz; -2 V keeps the high-side switch off while the freewheel diode pulls its source below VSS) put the 100 uH inductor
* (31.4 Ohm, benches/parts/inductor.sp) across VRECT; while they are off it empties through two bench
* diodes into a 2.0 V source, as the converter does into storage (DCM). Its mean input resistance is
* 2L/(D^2 T) = 5 kOhm, with the real triangular current pulses.
* Figures over one whole piezo period (50 us .. 150 us) after 50 us of settling: p_in_uw (mean power
* out of the piezo terminals), p_out_uw (mean power out of VRECT into the load), loss_uw, vrect_pk_v.
* Cold start: a second bench piezo and rectifier with 10 nF straight on VRECT from 0 V and nothing
* else: vrect_100us_v.
.include cells/rect.spice
.param ipk=0.5m tpz=0
.include benches/parts/piezo.sp
.include benches/parts/inductor.sp

Xdut  pzp pzn vrect 0 rect
Vio   vrect vl 0                      ; ammeter: current out of VRECT into the load
Cvr   vl   0   10p
* converter made of bench parts
Vg    gs   0   PULSE(-2 5 0 10n 10n 190n 1u)
Rg    gs   g   1k
XS1   vl   g   lx1 0 sg13_hv_nmos w=2000u l=0.45u ng=100
XS2   lx2  g   0   0 sg13_hv_nmos w=2000u l=0.45u ng=100
D1    0    lx1 dbench
D2    lx2  vo  dbench
Vo    vo   0   2.0
.model dbench D(is=1e-14 n=1.0 rs=2 cjo=0.5p)

* cold start: second piezo (as benches/parts/piezo.sp) and rectifier, 10 nF on VRECT from 0 V
Ipz2  cpzn cpzp_s SIN(0 {ipk} 10k 0)
Cp2   cpzp_s cpzn 3.3n
Rlk2  cpzp_s cpzn 1G
Vip2  cpzp_s cpzp 0
Xcs   cpzp cpzn cvrect 0 rect
Ccs   cvrect 0 10n

.control
set num_threads=1
save v(pzp) v(pzn) i(vipz) v(vrect) i(vio) v(cvrect)
tran 1n 150u 0 5n
let pin = (v(pzp)-v(pzn))*i(vipz)
let pout = v(vrect)*i(vio)
meas tran pinm_w avg pin from=50u to=150u
meas tran poutm_w avg pout from=50u to=150u
meas tran vrect_pk_v max v(vrect) from=50u to=150u
meas tran vrect_100us_v find v(cvrect) at=100u
let p_in_uw = pinm_w*1e6
let p_out_uw = poutm_w*1e6
let loss_uw = (pinm_w-poutm_w)*1e6
echo "p_in_uw = $&p_in_uw"
echo "p_out_uw = $&p_out_uw"
echo "loss_uw = $&loss_uw"
.endc
.end
