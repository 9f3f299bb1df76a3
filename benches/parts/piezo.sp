* Bench piezo: a current source of ipk peak at 10 kHz (starting at tpz) beside 3.3 nF, floating,
* with 1 GOhm of leakage; Xc = 4.82 kOhm, so its optimum load is near 4.8 kOhm. The ammeter Vipz
* reads the current into the macro's PZP. The deck sets .param ipk and tpz.
Ipz   pzn   pzp_s SIN(0 {ipk} 10k {tpz})
Cp    pzp_s pzn   3.3n
Rleak pzp_s pzn   1G
Vipz  pzp_s pzp   0
