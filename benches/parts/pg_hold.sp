* pg_hold: bench sample-and-hold of storage at PG's rise, for the event benches (coldstart,
* coldstart_pdopen, restart). Behavioural and outside the macro: it reads PG, CUT and storage and
* draws nothing from them. GO latches to 1 V in about 1 ns once PG and CUT are past 0.65 V after
* tgo with storage past 1.2 V (so no power-up glitch counts), and never falls; VH tracks storage
* (1 ns) until then and holds after; DD is storage above VH once GO is high, else 0. A deck stops
* on DD (one transient, one `stop`): halting at PG with `stop` and going on with `resume` stalled
* the solver at slow_cold ("timestep too small" after the resume).
.subckt pg_hold PG CUT VSTOR DD tgo=0
Bgo   0     go    I = 1m * u(v(PG) - 0.65) * u(v(CUT) - 0.65) * u(v(VSTOR) - 1.2) * u(time - tgo) * u(1 - v(go))
Cgo   go    0     1p
Rgo   go    0     1T
Bsh   0     vh    I = 1m * (v(VSTOR) - v(vh)) * u(0.5 - v(go))
Csh   vh    0     1p
Rsh   vh    0     1T
Bdd   DD    0     V = (v(VSTOR) - v(vh)) * u(v(go) - 0.5)
.ends pg_hold
