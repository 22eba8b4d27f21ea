# Load-step undershoot above 250 mV at 85 C

## What failed
The undershoot row holds at the three sign-off corners, but at 85 C it did not. The crossings
run `signoff sim signoff/newslew.toml loadstep --corner tt,slow,fast --at vdd=2.3,5.5 --at
temp=-20,85 -j 3` on commit c1d6c71 (core extracted) gave:

| process | VIN | -20 C | 85 C |
| --- | --- | --- | --- |
| tt | 2.3 V | 219.0 mV | 253.5 mV |
| tt | 5.5 V | 211.1 mV | 243.4 mV |
| ss | 2.3 V | 230.7 mV | 265.3 mV |
| ss | 5.5 V | 220.8 mV | 254.9 mV |
| ff | 2.3 V | 207.1 mV | 240.4 mV |
| ff | 5.5 V | 203.1 mV | 236.4 mV |

Three of the twelve crossings were above 250 mV, the worst at ss, 2.3 V, 85 C. Settling held
everywhere (at most 0.58 us after the rising edge and 1.22 us after the falling one).

## Cause
The same deck at ss, 2.3 V, with the inner nodes saved (core extracted):

| time into the edge | VOUT, 85 C | gate, 85 C | biaser d2, 85 C | VOUT, -20 C | gate, -20 C |
| --- | --- | --- | --- | --- | --- |
| 0 ns | 1.801 V | 1.383 V | 2.037 V | 1.804 V | 1.191 V |
| 39 ns | 1.660 V | 1.302 V | 1.892 V | 1.686 V | 1.123 V |
| 59 ns | 1.596 V | 1.266 V | 1.524 V | 1.638 V | 1.095 V |
| 69 ns | 1.572 V | 1.252 V | 1.255 V | 1.619 V | 1.084 V |
| 90 ns | 1.536 V (bottom) | 1.222 V | 0.546 V | 1.586 V | 1.064 V |

For the first 70 ns the amplifier gives the gate almost no current. Its summing node xa rises
by only 34 mV, and the gate moves because the Miller capacitor drags it down with VOUT, by
about 0.57 of VOUT's fall (Cc over Cc plus the pass device's 2.4 pF). The dip ends 10 to 20 ns
after the biaser's boost switch (XM7) turns on, so two things set the undershoot: the gate swing
the pass device needs, and the time the biaser takes to trip.

At 85 C both are worse. The pass device needs 162 mV of gate swing to carry the first 3.5 mA
against 141 mV at -20 C, and through the Miller path VOUT must fall about 1.75 times that.
The biaser also trips later. Its sense pair runs near weak inversion, so the input difference
at which the loads saturate grows with temperature (46.6 mV at ss, 85 C against 35.4 mV at
-20 C, DC on the schematic), and past that point the drain d2 must still fall about 0.8 V on
the 1 uA that the loads leave over, until VIN less d2 reaches the threshold of XM7.

## What moved the figure
Each lever was tried on the extracted netlist at ss, 2.3 V, 85 C (265.3 mV as it stood) by
editing that netlist:

| change | undershoot |
| --- | --- |
| boost mirrors doubled (tail and both folding sources) | 264.7 mV |
| boost switch XM7 twice as wide | 262.9 mV |
| Miller capacitor 2.75 pF | 251.4 mV |
| Miller capacitor 3.0 pF | 241.7 mV |
| sense tail 4.5 uA, loads three units a side | 251.7 mV |
| loads at w=0.5 l=8 (1 V of overdrive) | 239.6 mV |

A stronger boost does nothing, because the dip is over soon after it starts. The Miller
capacitor costs supply rejection: at 2.75 pF the psrr bench gave 25.67 dB at slow against
27.1 dB (core extracted), so it could not carry the whole fix. The capacitance on d2 turned out
to be the largest lever. Removing the 15 fF of wiring on d2 from an extracted netlist lowered
the undershoot by 24 mV, about 1.5 mV a femtofarad.

## Attempts

1. Loads at w=0.5 l=8 (XMPR with them) and the limiters resized (XMLIM w=20 l=2, XMLIMF w=1
   l=1.5) to keep the rising and falling boosts near 60 and 10 uA. At about 1 V of overdrive a
   drain rests 0.5 V below VIN, so it has less far to fall. It was drawn and passed DRC, LVS
   and `dyn_rest`, and the extracted netlist edited the same way gave 239.6 mV at ss, 2.3 V,
   85 C. With the layout, though, the follower bench at fast gave a phase margin of -18.8 deg
   and settling of 1.50 us: at ff the boost switch now conducts before the loads saturate, the
   trip fell from 57.5 to 39 mV, and the calibration follower at code 00000, which balances
   about 37 mV from VREF there, had its boost on. Loads at w=0.5 l=6 (trip 48 mV) gave 248.8 mV and
   -16.7 deg. Not kept.
2. Sense tail of 4.5 uA (nine units) with three load units a side, so the trip stays at 2/3
   of the tail and 1.5 uA is left to pull d2 down, and the Miller capacitor at 2.64 pF. With
   the two new loads placed beside the reference, the crossings run (core extracted) gave
   247.6 mV at ss, 2.3 V, 85 C. The added units had lengthened d2 from 12.4 to 17.0 fF of
   wiring. Met, with too little margin to keep.
3. The same circuit with the biaser placed again. The d1 loads and XM6 now sit on one side of
   the load row and XM7 and the d2 loads on the other, the sense row is moved over the middle
   of the load row, and d1 and d2 get the tracks next to the rows. A tap between XM6 and XM7
   keeps every p-diffusion within 15 um of an n-tap. d2 carried 10.4 fF of wiring and d1
   10.8 fF, against 12.4 and 17.4 fF in the original two-load layout. The crossings gave
   236.9 mV at worst (ss, 2.3 V, 85 C), but the three extra tail units and the two extra loads
   cost 1.5 uA from VIN: the quiescent current at tt rose from 39.4 to 40.9 uA, past the 40 uA
   stretch row that it had met. Not kept.
4. Back to the 3 uA tail and two loads a side, each load and the reference diode XMPR at
   w=0.5 l=2 in place of w=1 l=4: the same W/L on a quarter of the gate area. A triode load puts about half of its channel charge on its drain,
   so this takes roughly 9 fF of device capacitance off d2. The layout of attempt 3 is kept
   with the shorter load row; d2 carries 7.3 fF of wiring and d1 10.1 fF. With the Miller
   capacitor at 2.64 pF the crossings gave 240.0 mV at worst (ss, 2.3 V, 85 C), the quiescent
   current at tt stayed at 39.4 uA, and the slow corner's supply rejection was 26.1 dB. This
   is the fix.

## Fix
- `spice/dynamic_bias.spice`: the loads and XMPR at w=0.5 l=2. The limiters mirror XMPR, and
  the smaller reference gives them less: at tt (schematic, DC) the rising boost is 51 uA
  against 58 uA and the falling one 8.1 against 9.7 uA, and the nominal trip 40.3 against
  42.5 mV. A unit's threshold mismatch doubles with the quarter area, so the trip spreads
  more: over 30 samples (`dyn_rest`, `signoff run signoff/dynamic_bias.toml`, extracted
  biaser) its mean is 36.3, 30.9 and 50.1 mV (tt, slow, fast) against 40.7, 34.2 and 56.1 mV
  before, and the lowest sample 18.3, 15.3 and 28.9 mV against 26.6, 21.6 and 40.0 mV. The rest boost is 32 pA at worst, against the 0.1 uA row.
- `layout/dynamic_bias.tcl`: the load row in two halves (d1 loads and XM6, then XM7 and the d2
  loads), the sense row offset by 12 um, and d1 and d2 nearest the rows.
- `spice/pass_device.spice`: Miller capacitor 2.64 pF (two 5.3 pF MIMs in series, 51.2 um
  square).

## Figures after
From `signoff run signoff/newslew.toml` in `.ci/run` on a clean clone of commit f459df9 (core
extracted, the other blocks as schematics). The "before" column is the CI run of commit 3fa6377.

| row | tt | slow | fast | before (tt, slow, fast) |
| --- | --- | --- | --- | --- |
| undershoot, code 16 | 205.5 mV | 205.9 mV | 214.1 mV | 229.0, 230.7, 236.4 mV |
| settling, rising / falling edge | 0.54 / 1.00 us | 0.60 / 0.77 us | 0.53 / 1.14 us | 0.53 / 1.05, 0.58 / 1.02, 0.52 / 1.15 us |
| PSRR at 100 kHz | 31.5 dB | 26.1 dB | 32.8 dB | 32.8, 27.1, 34.1 dB |
| phase margin, 0 mA | 60.2 deg | 65.2 deg | 55.0 deg | 55.7, 61.2, 50.6 deg |
| phase margin, 20 mA | 75.8 deg | 80.9 deg | 75.3 deg | 73.5, 79.5, 73.1 deg |
| quiescent current | 39.4 uA | | | 39.4 uA |
| follower phase margin | 51.3 deg | 53.0 deg | 49.3 deg | 51.4, 53.3, 49.5 deg |
| follower settling from a rail | 0.86 us | 0.79 us | 0.66 us | 0.83, 1.08, 0.65 us |
| model against transistors | 12.9% | 10.3% | 7.5% | 8.6, 6.2, 4.7% |

The crossings:

| process | VIN | -20 C | 85 C |
| --- | --- | --- | --- |
| tt | 2.3 V | 195.5 mV | 229.6 mV |
| tt | 5.5 V | 188.4 mV | 220.0 mV |
| ss | 2.3 V | 205.9 mV | 240.0 mV |
| ss | 5.5 V | 197.8 mV | 230.3 mV |
| ff | 2.3 V | 185.7 mV | 218.0 mV |
| ff | 5.5 V | 182.3 mV | 214.1 mV |

Settling at the crossings is at most 0.60 us after the rising edge and 1.18 us after the
falling one.

Costs. The model's undershoot is now 7.5 to 12.9% below the transistors' (limit 20%),
against 4.7 to 8.6% before. The trim bench's follower no longer settles at one end of
the DAC in 12, 12 and 14 of its 30 samples (tt, slow, fast), against one sample a corner
before, so it gives no reach there; the trimmed errors (at most 4.42 mV) do not depend on it.
At an end of the DAC the follower's inputs sit about 25 mV apart, above the biaser's trip in its
lowest samples. The held-code load steps of `doc/notes/dac_reference_loop.md` show the same
trip from the regulating side: a nominal part held at code 0 rests 23 to 40 mV off balance.
