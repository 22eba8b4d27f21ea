* pm_0ma_deg = -128.17 at 786.2 kHz (the known loop with its sign swapped, 51.83 - 180); no margin at 20 mA (10 dB at low frequency, below the 20 dB the deck asks for)

* AC drive at the feedback input; iload sets ctl to 1 V at no load and 0 V at 20 mA
vinj fb_in 0 dc 0 ac 1
vone one 0 1
rctl one ctl 50
iload ctl 0 0

* no load: 80 dB, 1 MHz unity gain, pole at 1 MHz
g0 0 int0 fb_in 0 1
c0 int0 0 159.1549431n
r0 int0 0 1e4
g0p 0 p0 int0 0 1
c0p p0 0 159.1549431n
r0p p0 0 1

* 20 mA: 10 dB with its pole at 1 MHz
g20 0 p20 fb_in 0 3.16227766
c20 p20 0 159.1549431n
r20 p20 0 1

* positive feedback at no load
bfb fb 0 v = v(ctl)*v(p0) - (1 - v(ctl))*v(p20)
