# Power-on reset level from a bandgap comparator

The level detector of `por` (`spice/por.spice`) now compares two currents of a Widlar pair of
NPN transistors, so its release level is a Vbe plus a PTAT voltage set by resistor ratios. It
replaces the detector that weighed a 1.1 Mohm res_high_po against a long NMOS and missed its
window at the passives crossings (`crossing_por_release.md`). The output chain (first inverter,
release delay stack and output inverter) is unchanged.

## How it works
XRA feeds QD, a diode-connected NPN. The four QM units share QD's base, and their emitters sit
on XR1, so QM sinks a current that grows more slowly than QD's (a Widlar current source). XRB,
twice XRA, brings `out` about half of QD's current. At low current QM sinks more than XRB brings
and `out` is pulled down. The two meet when QM carries half of QD's current over four units, an
eighth of QD's density, that is when XR1 carries Vt ln 8 (54 mV at 27 C). QD then carries twice
XR1's current and the level is

    VDDL = Vbe + 2 (XRA / XR1) Vt ln 8, about 0.69 V + 0.68 V at tt

The PTAT term cancels most of the Vbe's drift, and neither the poly sheet resistance nor a MOS
threshold appears. A low sheet resistance only raises the currents, which moves Vbe by a few mV.

Above the level the excess current lifts `out` to Q3's Vbe, Q3 pulls `sense` down and the first
inverter raises `detect` as before. Q3's base current comes out of XRB's current, and XRS (3.7
Mohm) sets it close to the base currents QD and QM draw from XRA. The two then cancel to first
order. In scratch runs of a slow triangle (XR1 at 39 um), the level spread over tt, slow, fast
and the two passives crossings by 35 mV with XRS at 2.2 Mohm and by 3 mV at 3.7 Mohm.

| node | role | level just below the trip, tt |
| --- | --- | --- |
| `base` | QD and QM bases, native cascode gates | 0.69 V |
| `collector` | QM collectors, source of the cascode XMC | 0.43 V |
| `emitter` | top of XR1 | 54 mV |
| `out` | comparison node, Q3's base | 0.66 V |
| `sense` | Q3's load, input of the first inverter | VDDL while reset is held |
| `hold` | inverse of `detect`, gate of the hysteresis switch | VDDL while reset is held |

## Parts that are not obvious
**Cascodes.** Each NPN has about 30 fF from its collector to the substrate and 17 fF from its
collector to its base. The native NMOS XMC (gate on `base`) keeps the four QM collectors off
`out`, and XMC3 keeps Q3's collector swing off Q3's base. In a scratch run without them, the 1
us ramp released only at the rail and the 10 us ramp 0.25 V late.

**Feed-forward capacitor.** Near the level `out` moves by about half of what VDDL moves, and
charging its capacitance from a current difference of a few tens of nA made the 1 us ramp
release 0.24 V (tt) to 0.33 V (fast_passives_high) late (version C below). XCF (33 fF MIM, VDDL
to `out`) supplies that charge. Its current and the lag both scale with the ramp rate, so one
value serves every rate and a slow ramp sees neither. Scratch runs of single ramps of 0.3, 0.5,
3, 30 and 100 us (`detect` read at 0.9 V) released between 1.33 and 1.47 V at tt, slow, fast and
the two passives crossings.

**Hysteresis.** When `detect` rises, `hold` falls and XMH shorts XRB1, a tenth of XRB. The
current into `out` grows by about 11%, which lowers the level by about 100 mV.

**Collector bleed.** XMB, a 3.3 V native NMOS with its gate on vss, drains `collector` into
`out` once VDDL has gone. In normal operation `collector` sits below `out` and XMB is off. The
failure it fixes is described below.

Every device sees at most VDDL (1.98 V at the fast corner): the g5v0d10v5 devices, the 5 V
native NMOS (XMC, XMC3), the 3.3 V native NMOS (XMB), the 5.5 V NPN and the MIM capacitors. In a
scratch run of two 1 us rises and falls at fast and slow, the lowest voltage on the detector's
nodes was -0.52 V (`hold`, as VDDL falls). The `ratings` bench does not include `por`, so this
was not run through it.

## Results
`benches/por.sp` on the schematic, on the working tree at commit 3187317 with this
`spice/por.spice`:

    signoff sim signoff/newslew.toml por --corner tt,slow,fast --out build/h3/final_corners -j 2
    signoff sim crossings/newslew.toml por --corner slow_cold_high,fast_hot_low,slow_passives_low,fast_passives_high --out build/h3/final_crossings -j 2

| corner or crossing | release_low_v | release_high_v | release_delay_us | rearm_ok | idle_ua | hysteresis_mv |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 1.369 | 1.403 | 3.45 | 1 | 1.42 | 101.3 |
| slow | 1.359 | 1.461 | 6.20 | 1 | 1.00 | 92.6 |
| fast | 1.377 | 1.450 | 2.41 | 1 | 2.01 | 120.4 |
| slow_cold_high | 1.359 | 1.461 | 6.20 | 1 | 1.00 | 92.6 |
| fast_hot_low | 1.377 | 1.450 | 2.41 | 1 | 2.01 | 120.4 |
| slow_passives_low | 1.368 | 1.436 | 3.70 | 1 | 1.67 | 99.2 |
| fast_passives_high | 1.353 | 1.402 | 3.27 | 1 | 1.23 | 103.4 |

With the rail of slow_passives_low at 1.62 V (`--at vlogic=1.62`, `build/h3/final_spl_162`), the
release lay between 1.368 and 1.439 V and the other rows held.

The lowest release is 103 mV above the 1.25 V row and the highest 119 mV below the 1.58 V row.
The design it replaces had 32 and 35 mV at the sign-off corners and missed both rows at the
crossings. slow_cold_high and fast_hot_low give the same figures as slow and fast because this
bench has no VIN and they share process, temperature, passives and rail.

The 1 ms ramp releases between 1.360 and 1.377 V everywhere. The highest figure comes from the
second 1 us ramp at slow (1.461 V against 1.424 V for the first). There, Q3's collector still
holds about 0.2 V from the first ramp.

`benches/blocks/por.sp` (the 200 us triangle) was run by hand on the deck signoff writes,
because `signoff sim signoff/newslew.toml por_block` stops with a configuration error (the bench
never uses `{vdd}` and has no row to give the reason). Schematic, same tree, before and after:

| corner | rise_trip_v | fall_trip_v | reset_peak_v | idle_ua |
| --- | --- | --- | --- | --- |
| tt, before | 1.423 | 1.242 | 0.030 | 1.48 |
| tt | 1.436 | 1.259 | 0.030 | 1.42 |
| slow, before | 1.504 | 1.304 | 0.055 | 1.20 |
| slow | 1.454 | 1.251 | 0.055 | 1.00 |
| fast, before | 1.347 | 1.169 | 0.009 | 1.79 |
| fast | 1.430 | 1.253 | 0.009 | 2.01 |

These trips are read at `rst_n`, so they include the release delay.

Device mismatch is not in the `por` bench. A scratch run of a 200 us triangle at tt with the
kit's mismatch switch on (30 seeds) moved the rising level with a standard deviation of 10.6 mV
(1.352 to 1.391 V). The old detector gave 7.8 mV in the same run. Three standard deviations fit
in the margins above. The `system_mismatch` row simulates `por` with mismatch as part of the
whole circuit. The scratch runs named in this note used decks in the build folder (not
kept in the repository) on the same tree.

## Versions tried
Every version was run through the two `signoff sim` commands above (schematic, `por` bench),
with its own `spice/por.spice` in place. HEAD moved from 9cb1b6b to 3187317 during these runs,
and none of the commits in between touched `spice/por.spice`, the `por` bench or its corners. E
was run again on 3187317 with the same figures.

| version | detector |
| --- | --- |
| before | XR1 (res_high_po 1075 um) against XM1 (0.42/8, gate on VDDL) |
| A | second way of `crossing_por_release.md`: res_high_po divider (1470 and 2000 um) on XM1's gate, XM1 2/2, load res_high_po 4000 um, so XM1 trips near threshold |
| B1 | first way of `crossing_por_release.md`: XR1 replaced by an NMOS 0.42/2 with gate and drain on VDDL |
| B2 | the same with a PMOS 0.42/20, gate on vss, in place of XR1 |
| C | eight-unit Widlar pair with native cascodes, no feed-forward, hysteresis switch driven from `sense` |
| D | four-unit pair, 30 fF feed-forward (ideal capacitor), hysteresis switch driven from `hold`, no collector bleed, no wire loads on `out` and `sense` |
| E | this version |

`release_low_v` (row: at least 1.25 V):

| version | tt | slow, slow_cold_high | fast, fast_hot_low | slow_passives_low | fast_passives_high |
| --- | --- | --- | --- | --- | --- |
| before | 1.353 | 1.426 | 1.282 | 1.532 | 1.219 |
| A | 1.400 | 0.932 | 1.208 | 1.480 | 1.328 |
| B1 | 0.900 | 0.810 | 0.990 | 0.900 | 0.900 |
| B2 | 0.900 | 0.810 | 0.990 | 0.900 | 0.900 |
| C | 1.366 | 1.308 | 1.355 | 1.298 | 1.350 |
| D | 1.369 | 1.267 | 1.377 | 1.369 | 1.370 |
| E | 1.369 | 1.359 | 1.377 | 1.368 | 1.353 |

`release_high_v` (row: at most 1.58 V):

| version | tt | slow, slow_cold_high | fast, fast_hot_low | slow_passives_low | fast_passives_high |
| --- | --- | --- | --- | --- | --- |
| before | 1.448 | 1.545 | 1.353 | 1.616 | 1.320 |
| A | 1.692 | 1.620 | 1.473 | 1.737 | 1.632 |
| B1 | 0.981 | 1.094 | 0.991 | 1.032 | 0.937 |
| B2 | 0.954 | 1.049 | 0.990 | 0.994 | 0.920 |
| C | 1.610 | 1.413 | 1.598 | 1.428 | 1.677 |
| D | 1.422 | 1.455 | 1.401 | 1.414 | 1.414 |
| E | 1.403 | 1.461 | 1.450 | 1.436 | 1.402 |

**A.** With XM1 near its threshold the sheet resistance hardly matters, but the threshold's own
drift does. On the 1 ms ramp XM1 tripped at 1.21 V (fast) and 1.56 V (slow), and at slow the 1
us and 10 us ramps released only at the 1.62 V rail. Moving the divider shifts all corners
together, so no ratio closes both rows. The second 1 us ramp at slow tripped at 0.93 V. This was
not analysed further. Hysteresis was 35 to 42 mV.

**B1, B2.** Neither load can work. An NMOS with its gate on its own drain is saturated, never in
triode, and holds `sense` a threshold below VDDL, so the first inverter switches as soon as it
can (`detect` crosses half the rail while VDDL passes it, reported as 0.81 to 0.99 V). A PMOS
load with its gate on vss and XM1 with its gate on VDDL see the same drive, and the device with
the lower threshold wins at every VDDL, so there is no crossing. B1 also drew 3.47 uA at fast,
and both read a negative release delay at fast.

**C.** The level held within 45 mV over all conditions on the 1 ms ramp, but the 1 us ramp
released 0.24 V (tt) to 0.33 V (fast_passives_high) late. At ss the lag of `base` behind VDDL
lowered QM's current and made the 1 us ramp early instead, so the ramp error changed sign
between the corners. XMH was driven by `sense`, which rises gradually as Q3 lets go (0.64 V at
the falling trip at tt), so the switch opened before the level was crossed and left 2 to 26 mV
of hysteresis. `hold`, the inverse of `detect`, now drives it.

**D.** Met every row, but the second 1 us ramp at slow released at 1.267 V against 1.455 V for
the first. That failure is the next section. Hysteresis was 56 to 69 mV, so XRB1 went from 30 to
50 um.

## Early release on a second fast ramp
In D at slow (-20 C), the second 1 us ramp released at 1.267 V. After VDDL had fallen, XMC and
the QM units were off and nothing discharged `collector`. It held about 0.1 V through the 20 us
at 0 V. On the next ramp XMC stayed off until `base` rose a threshold above that, so QM could
not hold `out` down while `base` was still charging through XRA. `out` rose with VDDL and the
feed-forward capacitor, Q3 pulled `sense` down near 1.1 V and the circuit recovered only after
`detect` had crossed. A 20 Mohm resistor from `collector` to vss, tried as a check, made both
ramps alike, which confirmed the cause.

The fix is XMB (3.3 V native NMOS, 1/0.6, gate on vss) between `collector` and `out`. It
conducts at zero gate drive, about 80 nA at ss and -20 C, so `collector` follows `out` to 0 V
when the supply goes. While the detector runs, `collector` (0.39 to 0.45 V) is the lower of its
two terminals and its gate is that far below it, so XMB is off. The 1 ms levels of D and E agree
within 1 mV at every corner. In E the two 1 us ramps at slow release at 1.424 and 1.461 V
(`final_corners` above).

## Whole circuit
The whole circuit was co-simulated at tt with this `spice/por.spice` (schematic cells, extracted
error amplifier, dynamic biaser and trim DAC, tree at 3187317):

    signoff sim signoff/newslew.toml system_slow_ramp --corner tt --out build/h3/final_system_slow_ramp -j 2

`ready` rose at 87.0 us with VIN at 2.231 V, and VOUT ended 1.9 mV from 1.8 V. The run was made
with the new detector only, so it shows that the block works in the circuit, not how the start-up
compares with the old detector.
