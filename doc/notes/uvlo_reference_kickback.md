# UVLO trips near 2.1 V on a slow ramp

## What failed
`benches/blocks/system_slow_ramp.sp` at tt (schematic) finished its search with VIN at 2.13 V:
`vin_ok` rose at 30.8 us with VIN at 2.10 V, where the tap is 1.146 V against 1.2 V. With VIN
ramped alone and an ideal VREF the same comparator trips at 2.23 V.

## Cause
Both StrongARM comparators kick back into VREF at every rising clock edge. Behind the bench's
1 kohm source VREF dips by up to 40 mV at the moment of decision, while the tap, held by 2 pF,
moves much less, so the decision is taken against a lowered reference.

## Fix
The UVLO comparator's reference input now comes from VREF through 82 kohm with the same gate
capacitors as the tap, so it sees the tap's own source impedance. Its kickback then moves both
inputs alike, and the trim comparator's kickback on VREF is filtered before it reaches this
comparator. `benches/uvlo.sp` (VIN at 2 mV/us, both comparators strobed at 1 MHz, schematic)
trips at 2.199 V (tt), 2.199 V (slow) and 2.197 V (fast); with the reference input on VREF
directly the same bench tripped at 2.085 V at tt. The rows uvlo_trip_low and uvlo_trip_high hold
the trip between 2.15 and 2.3 V.
