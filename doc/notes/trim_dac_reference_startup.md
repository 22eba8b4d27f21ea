# Trim DAC reference settled slowly after power-up

## What was seen

The trim bench powers the calibration path up from VIN 0 V (ramp of 4 us to 2.15 V, code 16,
follower). After 5.5 us the follower offset read -4.04 mV at every code from 0 to 31, and it
passed the bench's drift check. The same sample's operating point gave -1.92 mV at code 16 and
-30 to +24 mV across the DAC (tt, seed 2, schematic, `spice/` as of the first trim DAC with
6/8 um units).

## Cause

`dac_ref` is the gate of 44 units of 6/8 um (13 in the diode, 31 in the bits), near 4 pF, and
`error_amp` feeds it 0.1 uA. Over the power-up it rose as follows, with the follower offset
moving only once the units leave deep weak inversion:

| time after VIN starts (us) | dac_ref (V) | follower offset (mV) |
| --- | --- | --- |
| 5 | 0.130 | -4.06 |
| 10 | 0.306 | -4.03 |
| 20 | 0.559 | -4.03 |
| 25 | 0.614 | -2.57 |
| 30 | 0.630 | -2.03 |
| 40 | 0.632 | -1.93 |

## Consequence for the chip

On the 10 us ramp of the system bench the search starts about 4 us after the UVLO trip and
takes 10 us, so it runs while the DAC current is still a fraction of its final value. The
system bench at slow showed the same thing (see dac_reference_settling.md), and the trim DAC
now drives its gate line from vddl through a follower.

With that change the power-up settled within the bench's window at tt and slow. At fast
(85 C) the follower offset still moved by 0.7 mV between 40 and 55 us after VIN started, with
the gate line falling from 0.62 to 0.52 V and `dac_ref` rising from 0.01 to 0.70 V over that
time (fast, sample 1). That is still open with the owner of
`trim_dac`.

With four small diodes added to pull the gate line down, the tt corner no longer settles at
all: between 100 and 140 us after VIN starts, the gate line falls from 0.68 to 0.57 V and jumps
back every 9 us, and the follower offset jumps with it by +10 to +23 mV and once -62 mV (tt,
sample 1). Every later point of the search drifts, and the bench prints no output error.

## In the bench

The power-up lasts 45 us, and the first point must then drift by less than 20 uV in 5 us,
with up to thirty more windows of 5 us. The time it took is printed as `power_up_us`.
