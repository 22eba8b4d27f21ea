# Sense device ratio drifted with the gate voltage

## What failed
At tt the 1:1000 sense device passed 2.5 uA at 1 mA of load (1:400) and 25 uA at 20 mA (1:800),
measured with a scratch operating-point deck on the schematic. A lone device next to one pass
finger, both at the same Vsd, gave ratios from 1:25 to 1:88 against 1:83 over the gate range.

## Cause
The sense device was one 2.4 um finger beside pass fingers of 20 um. The kit's models are binned
by width, so the two sit in different bins with different threshold and mobility terms, and the
ratio moves with the gate voltage and the corner. Its drain also sat at the sense diode (about
0.9 V) instead of VOUT, 3 V further away at VIN 5.5 V.

## Fix
The sense device is now one 20 um finger of the pass device's 120, so it copies 1:120 within 1%
at every gate voltage. Its drain is held near VOUT by a PMOS (XSC) that repeats the Vsg of a diode
(XSR) biased from VOUT, each in an n-well on its own source so that the body effect does not
push XSR's Vsg past VOUT at 5.5 V. The amplifier's sense diode grew eight times (XMSD 32/1) so the
adaptive currents keep their old scale, and the dead zone now sinks 12 uA, which covers the 1 mA
trim load (8.7 uA of sense current at every corner and VIN).

A first try scaled the DAC reference tap (XMDR2) with the diode instead of with the tail mirror,
which put about 30 uA into the DAC at 20 mA. The folding nodes starved and the operating point
at the fast corner latched with both summing nodes near 0 V. XMDR2 now keeps a tenth of the
tail's adaptive current.
