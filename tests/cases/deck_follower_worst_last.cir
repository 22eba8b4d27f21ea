* follower_pm_deg = 45.18 at 1.237 MHz, the last of three crossings (after 130 and 145 degrees); eval_gain = 12

vinj cal_sw 0 dc 0 ac 1

* loop: 80 dB, 200 kHz unity gain, times (s^2 + s wn/0.3 + wn^2)/(s^2 + s wn/3 + wn^2) at 1 MHz
g1 0 int cal_sw 0 1
c1 int 0 795.7747155n
r1 int 0 1e4
e1 a 0 int 0 1
l1 a b 477.4648293n
c2 b band 53.05164770n
r2 band 0 1
b1 loop 0 v = v(int) + 9*v(band)

bamp cal_amp 0 v = -v(loop)

* follower phase from 1 us, 10 mV above VREF at 2.5 us, 120 mV above it at 3.5 us
vref vref 0 1.19
vcal cal_out 0 pwl(0 0 1u 0 1.5u 1.25 2u 1.2 2.5u 1.2 3u 1.24 3.5u 1.31)
