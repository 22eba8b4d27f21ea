* undershoot_mv = 174 (1.794 V from 4 to 5 us, dips of 1.70 V and then 1.62 V)

* the DAC's gate line that the deck writes
.subckt dac_standin vss
vgline gline vss 0.705
rgline gline vss 1meg
.ends
.subckt dut_standin vss
xdac vss dac_standin
.ends
xdut 0 dut_standin

vvout vout 0 pwl(0 1.794 5u 1.794 5.4u 1.70 6u 1.79 7u 1.79 8u 1.62 9u 1.79 60u 1.79)
