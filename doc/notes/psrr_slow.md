# PSRR short of 25 dB at the slow corner

## What failed
`psrr` gives 24.0 dB at 100 kHz and 20 mA at the slow corner (ss, 2.3 V, -20 C) against the
25 dB row, with 26.3 dB at tt and 27.6 dB at fast (schematic, `signoff sim ... psrr`).

## Attempts
1. Adaptive bias raised from a quarter to as much again of the sense current in the tail and
   each folding source: slow went from 21.0 to 26.1 dB in the core alone with ideal bias
   currents, and to 23.7 dB in the whole analog top.
2. Adaptive bias raised to twice the sense current: the loop gain at 100 kHz and 20 mA reached
   24.8 dB at slow and PSRR 24.0 dB; phase margin at 20 mA stayed at 82 degrees.
3. A capacitor from the gate to VIN, to make the gate follow VIN more closely, lowered PSRR
   (26.1 to 25.4 dB with 3 pF, core alone), because it adds to the gate's load more than it
   adds to the coupling. Not kept.

## Where it stood after the first cut
With ideal bias currents the same core reaches 26.1 dB at slow, so about 2 dB is lost in the
top level. In the whole top the sense node carries ripple 10 dB higher at slow than at tt
(-26.7 against -37.4 dB), which points at the adaptive bias path. The dead zone added for the
trim (doc/notes/trim_mismatch_vin.md) takes 8 uA off the adaptive current at 20 mA and
lowered the slow corner to 23.6 dB. The row stays in signoff/pending with 24.0 dB as the best
figure reached and 23.6 dB as the present one.

## Cause and fix
An AC probe of the whole top at 100 kHz and 20 mA (slow) showed the adaptive folding mirror's
diode (XMSP, 32/4) at 0.23 V with VIN at 2.3 V. It needed 2.07 V of Vsg for its share of the
sense current, so its NMOS feeder sat in triode, the diode did not follow VIN (0.64 V/V instead
of 1) and the folding currents carried the VIN ripple into both summing nodes (67 mV/V).

The mirror is now 64/1 with 32/1 outputs, which stays saturated at 2.3 V, and the tail and
folding shares are back to a quarter of the sense current. The Miller capacitor went from 3 to
2.2 pF for more loop gain at 100 kHz, and the sense drain's bias diode now draws 6 uA from VOUT,
which raises the pass device's transconductance at no load and keeps the phase margin at 0 mA
at the fast corner above 50 degrees. On the schematic PSRR went to 26.8 dB (slow) and 30.2 dB
(tt), with the phase margin at 0 mA at 52.4 degrees (fast).

Two tries on the way did not help: twice the adaptive current (no change in loop gain at
100 kHz, because the mirror above was the limit) and a pass device of 3200 um instead of 2400 um
(23.4 dB).
