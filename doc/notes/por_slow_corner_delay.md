# Late release on a 1 us ramp at the slow corner

## What failed
The first version of the level detector fed `sense` into a single inverter that drove `rst_n`
(XR1 1 Mohm). At the slow corner it released at 1.46 V on a 1 ms ramp but at 1.61 V on a 1 us
ramp, 10 mV short of the 1.62 V rail (schematic, `benches/por.sp`).

## Cause
At the slow corner the trip lies near 1.45 V, well below Vtn + Vtp (0.88 + 1.18 V). An
inverter whose input sits near mid-rail then has both devices in weak inversion, and `sense`
only falls by about 1.4 V for each volt of VDDL near the trip. The first inverter crawls
through this region, and the hysteresis device, which needs the inverter's output above Vtn,
closes the loop late. The resistor model also puts half of XR1's body capacitance on `sense`,
but with an ideal resistor in place of XR1 (three-inverter version) the delay shrank by only
16 mV of VDDL, so the inverter is the main cause.

## Fix
Three inverters, with light loads on the first one's output (a 0.42/0.5 um switch in the
hysteresis leg, and a minimum second inverter), and the trip set about 30 mV lower with XR1 at
1.1 Mohm. The 1 us ramp now releases at 1.56 V at slow, about 130 mV (80 ns) after the static
trip. At tt the lag is 105 mV and at fast 76 mV.

These did not help and were dropped:

| attempt | result |
| --- | --- |
| first inverter four times wider | no faster, the load on `sense` grows with the drive |
| PMOS from VDDL to `sense`, gated by the first inverter's output | no faster; a larger one kept the detector from releasing at several corners |
| NMOS second stage with a resistor load, to stay out of weak inversion | `rst_n` rose with VDDL at 0.81 V at slow, because the load pulled the stage's output high before the NMOS conducted and the hysteresis device then held the released state; the trip also moved up to 150 mV between -20 and 85 C |
| triode PMOS across part of XR1, to offset the process spread | once re-centred, the spread from the lowest to the highest release shrank by less than 10 mV, for 20% more idle current |
