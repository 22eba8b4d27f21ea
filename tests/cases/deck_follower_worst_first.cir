* follower_pm_deg = 36.67 at 240.0 kHz, the first of three crossings (then 138 and 132 degrees); eval_gain = (1.125 - 1.21)/(1.2 - 1.21) = 8.5

vinj cal_sw 0 dc 0 ac 1

* loop: 80 dB, 1 MHz unity gain, times (s^2 + s wn/5 + wn^2)/(s^2 + s wn/0.5 + wn^2) at 300 kHz
g1 0 int cal_sw 0 1
c1 int 0 159.1549431n
r1 int 0 1e4
e1 a 0 int 0 1
l1 a b 265.2582385n
c2 b band 1.061032954u
r2 band 0 1
b1 loop 0 v = v(int) - 0.9*v(band)

bamp cal_amp 0 v = -v(loop)

* follower phase from 1 us, 10 mV below VREF at 2.5 us, 85 mV below it at 3.5 us
vref vref 0 1.21
vcal cal_out 0 pwl(0 3.3 1u 3.3 1.5u 1.15 2u 1.2 2.5u 1.2 3u 1.17 3.5u 1.125)
