* pm_deg = 36.67 at 240.0 kHz, the first of three crossings (the notch at 300 kHz lets the gain back above 0 dB with 138 and 132 degrees)

vinj inn 0 dc 0 ac 1

* loop: 80 dB, 1 MHz unity gain, times (s^2 + s wn/5 + wn^2)/(s^2 + s wn/0.5 + wn^2) at 300 kHz
g1 0 int inn 0 1
c1 int 0 159.1549431n
r1 int 0 1e4
e1 a 0 int 0 1
l1 a b 265.2582385n
c2 b band 1.061032954u
r2 band 0 1
b1 loop 0 v = v(int) - 0.9*v(band)

bout cal_out 0 v = 1.2 - v(loop)
