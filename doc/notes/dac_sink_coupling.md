# Whole-circuit trim at slow depends on the drawn DAC

## What was seen
`system` at slow (`signoff sim CONFIG system --corner slow`, nominal, no mismatch) with the
core extracted, and the same with one block's layout key removed:

| DAC | other core blocks | final code | VOUT error |
| --- | --- | --- | --- |
| schematic | schematic | 18 | 0.025 mV |
| schematic | extracted | 18 | 0.103 mV |
| extracted | extracted | 24 | 12.621 mV |
| extracted, with a clamp stack drawn beside `XCIB` | extracted | 28 | 21.083 mV |

The trim bench, which settles every trial for tens of microseconds with ideal drives, finds the
right codes at slow with the extracted DAC (worst trimmed error 4.3 mV over 30 samples). So the
difference lies in the 0.5 us follower and evaluate phases of the real search.

## Cause, as far as it was followed
The extracted DAC carries 50 to 53 fF between neighbouring sink lines (sink0 to sink4), 42 fF
from sink4 to `ib_dac` and 10 to 24 fF from the gate line to each sink. A unit carries 7.7 nA,
so a sink node that is kicked by 0.1 V needs microseconds to recover, and while it does its
current charges the node instead of the folding node. The switch gates sit at VDDL, and the
comparator's strobes and the level shifters load VDDL during the search, so each trial sees
such kicks. A clamp drawn next to `ib_dac` made it worse, which points at the reference node.
We have not separated the kicks by source.

## Which capacitance
A later pass removed groups of the extracted DAC's capacitors one at a time and ran `system` at
slow again (working tree of 25 December 2026, the extracted netlist used as the DAC's schematic
in a scratch configuration, error_amp and dynamic_bias extracted):

| extracted DAC, with | final code | VOUT error |
| --- | --- | --- |
| every capacitor | 24 | 12.621 mV |
| no capacitor between sink lines (10) | 24 | 12.621 mV |
| no capacitor from a sink line to anything but vss | 24 | 12.621 mV |
| no capacitor on ib_dac (10) | 17 | 1.978 mV |
| no capacitor between ib_dac and the sink lines (5) | 24 | 12.621 mV |
| no capacitor between ib_dac and gline (1) | 24 | 12.621 mV |
| no capacitor on gline (12) | 20 | 4.265 mV |
| no capacitor at all | 17 | 1.978 mV |
| every capacitor, XCIB 0.15 pF in place of 0.3 pF | 28 | 17.604 mV |
| every capacitor, XCIB 0.2 pF | 25 | 17.536 mV |

The coupling between sink lines, which this note first suspected, plays no part. What moves
the code is the dynamics of the reference loop (ib_dac, XMH, the gate line and the 13
reference units): removing all of ib_dac's or gline's parasitics brings the code to 17 or 20,
while removing any one of them, or shrinking XCIB, leaves it wrong or makes it worse. The first
trial that goes wrong is the second (code 24, kept although the ideal code is 18). At slow the
calibration follower also needs 1.07 us to settle from a rail against its 0.5 us phase
(`follower_settling`, open), and the model's trim record at slow shows decisions moved by up
to three codes by an unsettled follower alone (`doc/trim_record.md`). A search at slow thus
decides on an amplifier that has not settled, and a small change in the reference loop's
transient moves which way a marginal decision falls.

## What was done
The clamp for `XCIB` moved out of the DAC into its own schematic cell (`dac_clamp`), so the
drawn DAC is as before and the function row holds at slow (12.621 mV against 15 mV). The margin
is small. Spacing or shielding the sink lines would not help (table above). A faster
follower at slow, or a reference loop that does not move during a trial, are the ways left.
