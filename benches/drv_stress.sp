drv_stress: device stress with VRECT high, drv with its pstage load (schematic), storage 1.5 and 3.0 V
* Design review R16, R24: after PG's rise, an OV resume or a PD release the piezo has floated up,
* so the first cycles run with VRECT at 2.41 V (the level the rectified piezo floats to) against a
* storage as low as 1.5 V; the inductor then carries about 4.8 mA at HS off, and in the gap before
* LS1 turns on it pulls LX1 below VSS, adding to VRECT across HS. Two copies of the circuit of
* benches/drv_ontime.sp (storage from a source through 10 Ohm into 10 nF; 100 uH with 31.4 Ohm and
* the winding's 5 pF; 150 fF on LX2; CLK 1 MHz, 200 ns low, through 1 kOhm; EN high through 1 kOhm),
* but VRECT held stiff at 2.41 V (1 Ohm into 10 nF: the piezo's 3.3 nF, charged, sags only 0.15 V
* in a cycle, and a stiff VRECT is the worst case):
*   a  storage 1.5 V
*   c  storage 3.0 V
* The stress rule is per pair of terminals (gate-source, gate-drain, drain-source, each at most
* 3.3 V; design review R24): each figure is the largest of a device's three pairs over the three
* whole periods 1.5-4.5 us, the larger of the two copies; the _1v5 and _3v0 figures are the
* copies' own. LS2 is its two series devices, the damper its switch and cascode; the ZCS's gate
* and drain are both on storage, so its pairs are storage minus LX2.
* Fixed storage levels: storage is the variable under test, so {vdd} is not used.

.include cells/pstage.spice
.include cells/drv.spice

.subckt stressbench VST VRN GHS GLS1 GLS2 CLKI LX1 LX2 GDM vlev=2.0
Vst vsrc 0 {vlev}
Rst vsrc VST 10
Cst VST 0 10n
Vr vrsrc 0 2.41
Rr vrsrc VRN 1
Cr VRN 0 10n
Vclk clks 0 PULSE({vlev} 0 0.5u 2n 2n 198n 1u)
Rclk clks CLKI 1k
Ven ens 0 {vlev}
Ren ens en 1k
Xd CLKI en VST VRN vhi GHS GLS1 GLS2 LX2 GDM 0 drv
Xp VRN LX1 LX2 VST GHS GLS1 GLS2 GDM 0 pstage
L1 LX1 lxm 100u
RL lxm LX2 31.4
CL LX1 LX2 5p
Cw2 LX2 0 150f
.ends stressbench

Xa vsta vra ghsa gls1a gls2a clka lx1a lx2a gdma stressbench vlev=1.5
Xc vstc vrc ghsc gls1c gls2c clkc lx1c lx2c gdmc stressbench vlev=3.0

.save v(vsta) v(vra) v(ghsa) v(gls1a) v(gls2a) v(lx1a) v(lx2a) v(gdma) v(xa.xp.ls2m) v(xa.xp.dmb) v(xa.xp.dmr)
.save v(vstc) v(vrc) v(ghsc) v(gls1c) v(gls2c) v(lx1c) v(lx2c) v(gdmc) v(xc.xp.ls2m) v(xc.xp.dmb) v(xc.xp.dmr)

.control
set num_threads=1
tran 1n 4.5u

* the inner nodes of each copy's pstage, by name (a variable cannot sit inside a node path)
let ls2m_a = v(xa.xp.ls2m)
let dmb_a = v(xa.xp.dmb)
let dmr_a = v(xa.xp.dmr)
let ls2m_c = v(xc.xp.ls2m)
let dmb_c = v(xc.xp.dmb)
let dmr_c = v(xc.xp.dmr)
foreach c a c
  * HS: pmos, source and well VRECT, drain LX1, gate GHS
  let p1 = abs(v(vr$c) - v(ghs$c))
  let p2 = abs(v(lx1$c) - v(ghs$c))
  let p3 = abs(v(vr$c) - v(lx1$c))
  meas tran hs1_$c max p1 from=1.5u to=4.5u
  meas tran hs2_$c max p2 from=1.5u to=4.5u
  meas tran hs3_$c max p3 from=1.5u to=4.5u
  * LS1: nmos, drain LX1, gate GLS1, source VSS
  let p1 = abs(v(gls1$c))
  let p2 = abs(v(lx1$c) - v(gls1$c))
  let p3 = abs(v(lx1$c))
  meas tran l11_$c max p1 from=1.5u to=4.5u
  meas tran l12_$c max p2 from=1.5u to=4.5u
  meas tran l13_$c max p3 from=1.5u to=4.5u
  * LS2: upper nmos (drain LX2, gate storage, source LS2M) over the lower (gate GLS2, source VSS)
  let p1 = abs(v(vst$c) - ls2m_$c)
  let p2 = abs(v(lx2$c) - v(vst$c))
  let p3 = abs(v(lx2$c) - ls2m_$c)
  let p4 = abs(v(gls2$c))
  let p5 = abs(ls2m_$c - v(gls2$c))
  let p6 = abs(ls2m_$c)
  meas tran l21_$c max p1 from=1.5u to=4.5u
  meas tran l22_$c max p2 from=1.5u to=4.5u
  meas tran l23_$c max p3 from=1.5u to=4.5u
  meas tran l24_$c max p4 from=1.5u to=4.5u
  meas tran l25_$c max p5 from=1.5u to=4.5u
  meas tran l26_$c max p6 from=1.5u to=4.5u
  * ZCS: pmos, gate, drain and well on storage, source LX2
  let p1 = abs(v(vst$c) - v(lx2$c))
  meas tran zc1_$c max p1 from=1.5u to=4.5u
  * damper: cascode (drain LX2, gate storage, source DMB) over the switch (gate GDM, source DMR)
  let p1 = abs(v(vst$c) - dmb_$c)
  let p2 = abs(v(lx2$c) - dmb_$c)
  let p3 = abs(v(gdm$c) - dmr_$c)
  let p4 = abs(v(gdm$c) - dmb_$c)
  let p5 = abs(dmb_$c - dmr_$c)
  meas tran dm1_$c max p1 from=1.5u to=4.5u
  meas tran dm2_$c max p2 from=1.5u to=4.5u
  meas tran dm3_$c max p3 from=1.5u to=4.5u
  meas tran dm4_$c max p4 from=1.5u to=4.5u
  meas tran dm5_$c max p5 from=1.5u to=4.5u
  * LX1's least level (the gap from HS off to LS1 on)
  meas tran lx1min_$c min v(lx1$c) from=1.5u to=4.5u
end

let hs = vector(2)
let ls1 = vector(2)
let ls2 = vector(2)
let zcs = vector(2)
let dmp = vector(2)
let lxm = vector(2)
let k = 0
foreach c a c
  let t = vector(3)
  let t[0] = hs1_$c
  let t[1] = hs2_$c
  let t[2] = hs3_$c
  let hs[k] = vecmax(t)
  let t[0] = l11_$c
  let t[1] = l12_$c
  let t[2] = l13_$c
  let ls1[k] = vecmax(t)
  let u = vector(6)
  let u[0] = l21_$c
  let u[1] = l22_$c
  let u[2] = l23_$c
  let u[3] = l24_$c
  let u[4] = l25_$c
  let u[5] = l26_$c
  let ls2[k] = vecmax(u)
  let zcs[k] = zc1_$c
  let w = vector(5)
  let w[0] = dm1_$c
  let w[1] = dm2_$c
  let w[2] = dm3_$c
  let w[3] = dm4_$c
  let w[4] = dm5_$c
  let dmp[k] = vecmax(w)
  let lxm[k] = lx1min_$c
  let k = k + 1
end
let pair_max_hs_v = vecmax(hs)
let pair_max_ls1_v = vecmax(ls1)
let pair_max_ls2_v = vecmax(ls2)
let pair_max_zcs_v = vecmax(zcs)
let pair_max_damper_v = vecmax(dmp)
let pair_max_hs_v_1v5 = hs[0]
let pair_max_hs_v_3v0 = hs[1]
let pair_max_ls1_v_1v5 = ls1[0]
let pair_max_ls1_v_3v0 = ls1[1]
let lx1_min_v_1v5 = lxm[0]
let lx1_min_v_3v0 = lxm[1]
echo "pair_max_hs_v = $&pair_max_hs_v"
echo "pair_max_ls1_v = $&pair_max_ls1_v"
echo "pair_max_ls2_v = $&pair_max_ls2_v"
echo "pair_max_zcs_v = $&pair_max_zcs_v"
echo "pair_max_damper_v = $&pair_max_damper_v"
echo "pair_max_hs_v_1v5 = $&pair_max_hs_v_1v5"
echo "pair_max_hs_v_3v0 = $&pair_max_hs_v_3v0"
echo "pair_max_ls1_v_1v5 = $&pair_max_ls1_v_1v5"
echo "pair_max_ls1_v_3v0 = $&pair_max_ls1_v_3v0"
echo "lx1_min_v_1v5 = $&lx1_min_v_1v5"
echo "lx1_min_v_3v0 = $&lx1_min_v_3v0"
quit
.endc
.end
