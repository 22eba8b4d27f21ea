* pm_deg = 51.83 at 786.2 kHz (integrator and pole both at 1 MHz, x^2 (1 + x^2) = 1 at x = f/1 MHz = 0.7862, pm = 90 - atan(x)), dc_gain_db = 80, cal_out_v = 1.15

vinj inn 0 dc 0 ac 1

* loop: 80 dB, 1 MHz unity gain, pole at 1 MHz
g1 0 int inn 0 1
c1 int 0 159.1549431n
r1 int 0 1e4
g2 0 loop int 0 1
c2 loop 0 159.1549431n
r2 loop 0 1

bout cal_out 0 v = 1.15 - v(loop)
