* pm_0ma_deg = 51.83 at 786.2 kHz (integrator and pole both at 1 MHz, x^2 (1 + x^2) = 1 at x = f/1 MHz = 0.7862, pm = 90 - atan(x)); pm_20ma_deg = 90.0 at 3 MHz (integrator alone)

* AC drive at the feedback input; iload sets ctl to 1 V at no load and 0 V at 20 mA
vinj fb_in 0 dc 0 ac 1
vone one 0 1
rctl one ctl 50
iload ctl 0 0

* no load: 80 dB with its pole at 100 Hz (1 MHz unity gain), then a pole at 1 MHz
g0 0 int0 fb_in 0 1
c0 int0 0 159.1549431n
r0 int0 0 1e4
g0p 0 p0 int0 0 1
c0p p0 0 159.1549431n
r0p p0 0 1

* 20 mA: 80 dB with its pole at 300 Hz (3 MHz unity gain)
g20 0 p20 fb_in 0 1
c20 p20 0 53.05164770n
r20 p20 0 1e4

bfb fb 0 v = -(v(ctl)*v(p0) + (1 - v(ctl))*v(p20))
