* pm_deg = 45.18 at 1.237 MHz, the last of three crossings (the peak at 1 MHz lifts the gain back above 0 dB after 130 and 145 degrees)

vinj inn 0 dc 0 ac 1

* loop: 80 dB, 200 kHz unity gain, times (s^2 + s wn/0.3 + wn^2)/(s^2 + s wn/3 + wn^2) at 1 MHz
g1 0 int inn 0 1
c1 int 0 795.7747155n
r1 int 0 1e4
e1 a 0 int 0 1
l1 a b 477.4648293n
c2 b band 53.05164770n
r2 band 0 1
b1 loop 0 v = v(int) + 9*v(band)

bout cal_out 0 v = 1.2 - v(loop)
