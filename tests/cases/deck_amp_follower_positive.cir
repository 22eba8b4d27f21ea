* no pm_deg: the known loop with its sign swapped has 180 degrees at 1 Hz, positive feedback

vinj inn 0 dc 0 ac 1

* loop: 80 dB, 1 MHz unity gain, pole at 1 MHz
g1 0 int inn 0 1
c1 int 0 159.1549431n
r1 int 0 1e4
g2 0 loop int 0 1
c2 loop 0 159.1549431n
r2 loop 0 1

bout cal_out 0 v = 1.2 + v(loop)
