# Model load step far below the transistors'

## What failed
The first model bench (`signoff sim signoff/newslew.toml model --corner C`, extracted core)
gave a load-step undershoot of 93.6 mV against the transistors' 229.0 mV at tt, 91.8 against
230.7 mV at slow and 119.7 against 236.4 mV at fast, 49 to 60% off against a 20% row.

## Cause
In the model the amplifier and the biaser's boost acted at once, with the whole boost steering
the gate. In the transistors the gate current starts 28 to 49 ns after an input step
(`step_delay_ns`), a 150 mV step drives only 9 to 12 uA into the gate (`step_sink_ua`), and the
falling side's boost is limited (`boost_max_falling_ua`).

## Fix
The model delays the gate current by `+amp_delay`, caps the sink at the tail current plus the
part of the boost that reaches the gate (`+boost_sink`) and limits the falling side
(`+boost_max_falling`), each from the corner's characterisation. A first-order lag in place of
the delay started the sink at once and gave 139 to 147 mV at tt. Now the model gives 183.5 mV
(tt, 19.9%), 204.4 mV (slow, 11.4%) and 187.9 mV (fast, 20.5%); the fast corner stays open.

## Planted fault on the way
A boost limiter drawn a tenth as wide was first planted as the fault that moves a model figure.
It was not caught: the boost's onset is set by the mirror nodes, not the limiter, and the
undershoot stayed below 250 mV. The pass array drawn at l=1 um, which moves `pass_k` and fails
`dropout`, took its place.

## The pass law between the loads
With the delay and the limits in, the model still undershot by 4 to 20% less than the
transistors. Its pass current came from a square law through the 0.5 and 20 mA points of the
array's DC sweep, and at the fast corner that law gave 4.0 mA at a gate of 4.64 V where the
array conducts 2.98 mA (35% more). The deepest point of the undershoot falls 70 ns into the
load edge, while the pass current is still 2 to 5 mA, so the model's array answered the gate too
strongly there. The current that the transistor run's output implies (load plus C dV/dt) matched
the DC sweep within 6%, so the array follows its static curve through the edge.

The model now uses the weak-to-strong form Ipass = pass_k pass_vs^2 ln^2(1 + exp((Vsg - pass_vt)
/ pass_vs)), with its reverse term for triode, fitted through 0.5 mA, 3.16 mA and 20 mA
(`pass_vs` 50.7 mV at slow, 70.7 mV at tt, 91.5 mV at fast). It follows the sweep within 3% from
0.35 to 25 mA. `signoff sim signoff/newslew.toml model --corner tt,slow,fast` on the working
tree of 25 December 2026 (extracted core) then gave 209.4 against 229.0 mV at tt (8.6%), 216.4
against 230.7 mV at slow (6.2%) and 225.3 against 236.4 mV at fast (4.7%).
