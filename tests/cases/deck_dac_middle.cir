* dnl_lsb = 10/21 = 0.47619: 20 nA steps except 30 nA from code 15 to 16, full scale 630 nA, so the LSB is 630/31 nA
.param vlogic=1.8
.csparam vhigh = {vlogic}

Vfa fold_a 0 3.05
Vfb fold_b 0 3.05

Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Rt0 t0 trim0 1k
Rt1 t1 trim1 1k
Rt2 t2 trim2 1k
Rt3 t3 trim3 1k
Rt4 t4 trim4 1k

* code from the trim levels, and the differential current d(code) in nA as a table
bcode code 0 v = u(v(trim0) - 0.9) + 2*u(v(trim1) - 0.9) + 4*u(v(trim2) - 0.9) + 8*u(v(trim3) - 0.9) + 16*u(v(trim4) - 0.9)
bdiff d 0 v = pwl(v(code), 0, 0, 15, 300, 16, 330, 31, 630)

* each folding node sinks 500 nA and half of d, in opposite directions
bfa fold_a 0 i = 500n + 0.5n*v(d)
bfb fold_b 0 i = 500n - 0.5n*v(d)
