# Trim search ended at code 31 at the slow corner

## What failed
`signoff sim signoff/newslew.toml system --corner slow` (extracted error_amp and trim_dac) ended
its search at code 31 with VOUT 29 mV off. Every strobe read cal_out below VREF. A DC sweep of
the follower offset over the codes at the same corner was monotonic from -27 to +20 mV, so the
DAC itself covered the offset.

## Cause
In the whole-circuit run the follower settled to the same point at codes 16, 24, 28, 30 and 31:
the DAC did nothing. Its reference node `dac_ref` was still rising, from 0.27 V at the first
decision to 0.42 V at the last, against 0.74 V in DC. The larger units chosen for the DNL row
put about 6 pF of gate on that node, and the amplifier's 0.1 uA reference charged it at
0.02 V/us, so it needed about 40 us.

## Fix
The units' gates now sit on a line of their own that a small follower (XMH) drives from vddl,
with the reference units' drains on `ib_dac` as before. The line settles within the settle phase
of the sequence, and the reference current only has to charge the drains and XMH's gate. A
diode-connected unit on the line keeps XMH conducting. With the change in the schematic alone the
same whole-circuit run at slow ended at code 16 with VOUT 3.7 mV off; DNL over 30 samples at slow
stayed at 0.40 LSB (schematic) and the drawn block passes DRC, LVS and its DNL row.

## The follower loop rang
The first follower had only a weak pull-down on the gate line (one unit, then four small
diodes, tens of nanoamperes). The loop through the follower and the reference units then had
its slow pole at `ib_dac` and its second one at the gate line, and it relaxed every few
microseconds with the DAC reference swinging from 0.1 to 2 V (tt, schematic, a power-up deck
with the calibration path). A long NMOS with its gate on vddl (XPD, about 150 kohm) now biases
the follower at 2 to 5 uA, and 0.3 pF on `ib_dac` (XCIB) sets the loop's crossing below the
gate line's pole. The same deck then settled without ringing at tt, slow and fast: the gate line
reached its final value 8 to 18 us after VIN started on a 10 us ramp, and a code step moved the
follower offset once and stayed.
