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

## What was done
The clamp for `XCIB` moved out of the DAC into its own schematic cell (`dac_clamp`), so the
drawn DAC is as before and the function row holds at slow (12.621 mV against 15 mV). The margin
is small. Spacing or shielding the sink lines in `layout/trim_dac.tcl`, and a decoupled switch
rail, are the next steps.
