* Off-chip inductor between LX1 and LX2: 100 uH with Q = 20 at 1 MHz (31.4 Ohm in series) and 5 pF
* across its winding.
L1    lx1   lmid  100u
RL    lmid  lx2   31.4
CL    lx1   lx2   5p
