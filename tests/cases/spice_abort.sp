transient that stops at 200 ps
* the behavioural loop has no solution once v(a) rises, so the time step collapses
Va a 0 pulse(0 1 200p 1p 1p 500p 1n)
B1 b 0 v = v(a) > 0.5 ? (v(b) > 0.5 ? 0 : 1) : 0
R1 b 0 1k
.tran 1p 1n
.end
