* pm_0ma_deg = 36.67 at 240.0 kHz, the first of three crossings (notch at 300 kHz); pm_20ma_deg = 45.18 at 1.237 MHz, the last of three (peak at 1 MHz)

* AC drive at the feedback input; iload sets ctl to 1 V at no load and 0 V at 20 mA
vinj fb_in 0 dc 0 ac 1
vone one 0 1
rctl one ctl 50
iload ctl 0 0

* no load: 80 dB, 1 MHz unity gain, times (s^2 + s wn/5 + wn^2)/(s^2 + s wn/0.5 + wn^2) at 300 kHz
g0 0 int0 fb_in 0 1
c0 int0 0 159.1549431n
r0 int0 0 1e4
e0 a0 0 int0 0 1
l0 a0 b0 265.2582385n
c0s b0 band0 1.061032954u
r0s band0 0 1
b0 p0 0 v = v(int0) - 0.9*v(band0)

* 20 mA: 80 dB, 200 kHz unity gain, times (s^2 + s wn/0.3 + wn^2)/(s^2 + s wn/3 + wn^2) at 1 MHz
g20 0 int20 fb_in 0 1
c20 int20 0 795.7747155n
r20 int20 0 1e4
e20 a20 0 int20 0 1
l20 a20 b20 477.4648293n
c20s b20 band20 53.05164770n
r20s band20 0 1
b20 p20 0 v = v(int20) + 9*v(band20)

bfb fb 0 v = -(v(ctl)*v(p0) + (1 - v(ctl))*v(p20))
