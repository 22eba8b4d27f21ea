* follower_pm_deg is not printed: the known loop with its sign swapped is positive feedback, and never a passing margin; eval_gain = 12

vinj cal_sw 0 dc 0 ac 1

* loop: 80 dB, 1 MHz unity gain, pole at 1 MHz
g1 0 int cal_sw 0 1
c1 int 0 159.1549431n
r1 int 0 1e4
g2 0 loop int 0 1
c2 loop 0 159.1549431n
r2 loop 0 1

bamp cal_amp 0 v = v(loop)

* follower phase from 1 us, 10 mV above VREF at 2.5 us, 120 mV above it at 3.5 us
vref vref 0 1.19
vcal cal_out 0 pwl(0 0 1u 0 1.5u 1.25 2u 1.2 2.5u 1.2 3u 1.24 3.5u 1.31)
