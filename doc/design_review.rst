Design review
=============

The plan was reviewed before any circuit was drawn, and a second reading of the plan added five
cases (S1 to S5) once the first cut existed. Each row gives the failing case as it was worked by
hand, its severity, what the design does about it, and the run in this project that covers it.
Benches named here are in ``signoff/newslew.toml`` unless they are under ``benches/blocks/``,
which are make targets (``make blocks``).

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - An outer compensation capacitor of 40 pF or more on a folding node has to be recharged from
       a few microamps while VOUT is at 0 V in calibration. The summing node sits at a rail, every
       decision has the same sign and the code ends at 0 or 31.
     - high
     - Miller capacitor Cc (3 pF) across the pass device only, held between VIN and 0 V during
       calibration. No capacitor returns to a VIN-referred node.
     - ``system`` at every corner prints the trial code at each strobe (``code_strobe1`` to
       ``code_strobe5``).
   * - R2
     - The same capacitor injects VIN ripple into the summing node, and a load-independent
       bandwidth leaves a loop gain near 1 at 100 kHz: PSRR near 4 dB.
     - high
     - A 1:1000 sense device feeds twice its current, above a dead zone of 8 uA, into the tail and
       each folding source, so the loop's unity-gain frequency grows with load. Output stage
       referenced to VIN. PSRR at the slow corner is still short (23.6 dB) and listed.
     - ``psrr`` at every corner; ``loop`` prints ``gain_100k_20ma_db``.
   * - R3
     - Nested-Miller sizing gives a 0.1 MHz unity-gain frequency at no load and a linear tail too
       long for the 2 us settling rows.
     - high
     - Pole splitting across the pass device, divider current 20 uA as the minimum load.
     - ``loop`` (``pm_0ma_deg``) and the ``loadstep`` settle rows at every corner.
   * - R4
     - A boost into the tail alone starves the summing node once it exceeds one folding source's
       current, so the gate freezes while the biaser is on.
     - high
     - The biaser adds its boost to the tail and, equally, to both folding sources.
     - ``loadstep`` prints the lowest voltage of both summing nodes (``xa_min_v``, ``xb_min_v``)
       through both edges.
   * - R5
     - A Miller-limited gate slews at well under 1 V/us where the load ramp needs about 6 V/us.
     - high
     - No Miller capacitor on an inner node; the boost (up to about 80 uA) drives the gate and Cc.
     - ``loadstep`` undershoot at every corner.
   * - R6
     - With VIN up before VDDL the logic keeps its power-up state, because nothing resets it.
     - high
     - ``por`` on VDDL resets the logic asynchronously and holds the clock gate open.
     - ``benches/blocks/system_vin_first.sp`` at tt; the Icarus reset test is not built yet and
       stands in ``signoff/pending``.
   * - R7
     - A VIN dip to the UVLO threshold after start-up would restart calibration and pull the pass
       gate to VIN.
     - high
     - Once ``ready`` is high a low ``vin_ok`` is ignored and the UVLO divider is off.
     - ``benches/blocks/system_dip.sp`` at the slow corner (VIN 2.3 to 2.15 to 2.3 V after ready):
       ``ready`` stayed high through the dip. The same run printed a lowest VOUT near 0 V after
       48 us, which has not been explained yet and is listed in ``signoff/pending``.
   * - R8
     - Transmission gates at 1.2 V do not turn on at the slow corner, so the follower cannot
       settle and a switch in series with the pass gate adds a low pole.
     - high
     - NMOS switches in isolated p-wells with the body on one side; no switch between the
       amplifier and the pass gate. In calibration the output devices are steered to ``cal_out``.
     - ``benches/blocks/switch_conductance.sp`` at slow, VIN 2.2 and 2.3 V; ``loop`` and
       ``follower`` at slow.
   * - R9
     - Without soft start, regulation begins with FB at 0 V and VOUT is driven towards VIN.
     - high
     - Soft-start node on the VREF side, held at 0 V in calibration and released through about
       2 us.
     - ``system`` at every corner: ``overshoot_mv`` and ``vout_error_mv``.
   * - R10
     - An evaluate window of 0.5 us with an evaluate gain near 1.3 lets the comparator's offset
       through almost whole.
     - high
     - Follower from a falling edge, 1 us of evaluate, strobe on the next rising edge; gain of 10
       or more. The trim bench moves each DC decision by the comparator offset over the gain.
     - ``trim`` over 30 samples at every corner; ``follower`` row ``evaluate_gain``.
   * - R11
     - The trim time measured at the VIN pin never starts at the slow corner, where the ramp ends
       at 2.3 V.
     - medium
     - The time starts at the source's own 2.3 V instant.
     - ``system`` at slow.
   * - R12
     - An ideal 1 mA sink drags VOUT far below ground while the pass device is off.
     - medium
     - 1.8 kohm load in the whole-circuit bench.
     - ``system``.
   * - R13
     - Rounded thresholds hid that a two-Vgs bias string does not fit at 2.3 V, slow corner.
     - medium
     - Every bias branch is one Vgs deep.
     - Each block bench at slow, VIN 2.3 V (``make blocks``).
   * - R14
     - The DAC range in volts shrinks with temperature.
     - low
     - A DAC reference that follows the tail current keeps a trim step the same voltage at every
       load. It does not at every temperature: in weak inversion the step is the unit current over
       gm, which goes as n kT/q, so the reach at -20 C is the smallest (F16). The range is sized
       for the cold corner (F2).
     - ``trim`` at slow over 30 samples prints ``code`` and the reach at both ends.
   * - R15
     - Settling after the falling edge was thought impossible with only 0.5 mA to discharge VOUT.
     - none
     - Not a fault: 0.5 mA discharges 100 pF at 5 V/us.
     - ``loadstep`` ``settle_fall_us``.
   * - S1
     - On a 1 ms VIN ramp at the slow corner the search runs just above the 2.2 V UVLO trip, below
       the headroom the plan allowed, and nothing reruns it.
     - high
     - The calibration path works from 2.15 V (the lowest trip with 3 sigma of comparator and
       divider error), and the trim bench searches at 2.15 V at every corner. On the slow ramp the
       UVLO was seen to trip near 2.1 V at tt, because of kickback into VREF; the search there
       still regulated within 2.9 mV. The kickback is listed in ``signoff/pending``.
     - ``trim`` (search at 2.15 V, regulation at 2.3, 3.3 and 5.5 V);
       ``benches/blocks/system_slow_ramp.sp``.
   * - S2
     - The whole-circuit bench has no offset to trim, so a search that acts a bit late or never
       leaves mid-scale still meets the 15 mV row.
     - high
     - Not fixed in this cut. The whole-circuit bench under mismatch is listed in
       ``signoff/pending``.
     - none yet
   * - S3
     - Calibration nulls a replica leg, but the main leg's own balance sets the offset in
       regulation.
     - high
     - The main output devices themselves are steered to ``cal_out`` in calibration, and they are
       cascoded, so they see the same drain voltages in both modes.
     - ``trim`` (``error_mv`` against ``untrimmed_mv``).
   * - S4
     - The calibration follower is a unity-gain loop of its own, without adaptive bias, and nothing
       showed its stability or its settling in 0.5 us.
     - high
     - Internal poles sized for the follower's bandwidth (about 2 MHz) with 0.55 pF on ``cal_out``
       in the follower phase (0.29 pF of it stays for the evaluate phase).
     - ``follower`` at every corner: phase margin, settling from a rail, evaluate gain.
   * - S5
     - At ``done`` both amplifier inputs are near 0 V, where the NMOS pair is off, so the loop is
       open for the first microseconds and VOUT can jump.
     - high
     - No change to the soft start. The whole-circuit bench shows VOUT at most 4.7 mV above
       1.8 V after ``ready`` at any corner (schematic), and the new row ``startup_overshoot``
       (at most 50 mV) holds it there. The turn-on with both inputs near 0 V was not examined in
       more detail.
     - ``system`` ``overshoot_mv`` at every corner.

Review of the first cut
-----------------------

The first cut was read once more against its own runs: its netlists, benches and tests, a
clean-clone CI run, and short runs of single benches at one corner. Each finding below names
the run or test that now covers it; what is still open stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - The trim bench took an operating point that had fallen back to a transient op as a
       result; one such point decided a sample's code and gave the row's worst figure.
     - high
     - Every operating point is checked; a fallback is replaced by a settled transient from the
       previous point or fails the sample, and the count is printed (``fallbacks``).
     - ``trim`` at every corner; ``tests/trim_test.tcl``.
   * - F2
     - The DAC reached about -9 to +8.5 mV at the input at slow, and three of 30 samples ended
       at code 31.
     - high
     - Units at ib_dac/13 instead of /32 (2.46 times the current), 6/8 um each for the DNL row.
       The reach at slow is now -27 to +20 mV about a systematic offset of -2.6 mV at code 16
       (schematic, no mismatch). The DAC's gate line is driven by a follower from vddl, because
       the larger units took 40 us to settle on the 0.1 uA reference.
     - ``trim`` prints ``reach_low_mv`` and ``reach_high_mv``; ``dac`` over 30 samples;
       ``system`` at every corner.
   * - F3
     - The trimmed output moved by -7.7 mV from VIN 3.3 to 5.5 V at slow.
     - high
     - The sense device now copies the pass current at any VIN (F4), so the dead zone holds
       the amplifier in its calibration state at 1 mA at every VIN.
     - ``trim`` prints the error at 2.3, 3.3 and 5.5 V.
   * - F4
     - The 1:1000 sense device passed 4 to 5 uA at 1 mA and 5.5 V, so the dead zone had to be
       8 uA wide and cost the load step and PSRR.
     - high
     - One 20 um finger of the pass device (1:120, same model bin) with its drain held near VOUT
       by a Vsg-matched PMOS pair; 8.7 uA at 1 mA at every corner and VIN; dead zone 12 uA
       (1.4 mA of load). See ``doc/notes/sense_ratio.md``.
     - ``loadstep``, ``psrr`` and ``trim`` at every corner.
   * - F5
     - PSRR 23.6 dB at slow: the adaptive folding mirror's diode needed 2.07 V of Vsg at
       VIN 2.3 V and carried the ripple into both summing nodes.
     - high
     - Mirror 64/1 with 32/1 outputs, Miller capacitor 2.2 pF, 6 uA drawn from VOUT by the
       sense bias. See ``doc/notes/psrr_slow.md``.
     - ``psrr`` at every corner.
   * - F6
     - The biaser acted about 50 ns after the edge, after most of the dip.
     - high
     - Sense tail 3 uA, small triode loads, a limited boost on the falling edge. The undershoot
       stays above the 150 mV stretch row on the extracted core. The boost mirrors were first
       drawn at L = 0.5 um, where their mismatch held up to 66 mV across the inputs under a
       boost, so the biaser latched on in a few samples. They are now NMOS 4/1 and PMOS 4/2
       (at most 15 mV), at a cost of about 12 mV of undershoot
       (``doc/notes/trim_biaser_latch.md``).
     - ``loadstep`` at every corner; ``dyn_rest`` over 30 samples; ``trim`` over 30 samples.
   * - F7
     - The power-on reset released at VDDL 0.97 V on a 1 ms ramp, where the level shifters do
       not switch.
     - high
     - A level detector with hysteresis and a release delay of a few microseconds, so the logic
       also sees a clock edge in reset. Its level is set by an NPN pair and resistor ratios near
       1.37 V, because a poly resistor weighed against an NMOS left the window at the crossings
       of the passives (``doc/notes/por_ratio_trip.md``).
     - ``por`` at every corner (release level, delay, re-arm, idle current) and at the four
       crossings (``doc/crossings.md``).
   * - F8
     - VOUT left 0 V 5 us after ``ready`` and jumped to 1.65 V: the NMOS pair is off while the
       soft-start node is low.
     - medium
     - Soft start on the feedback side: a follower from the soft-start node holds FB high and
       lets go as the node falls, so both inputs stay near 1.2 V.
     - ``softstart`` at every corner (time to 2%, overshoot).
   * - F9
     - MIM capacitors held at VIN 5.5 V, past the kit's 5 V range.
     - medium
     - Gate capacitors in bias_gen, uvlo_divider, the level shifters and the soft start. The
       Miller capacitor is two MIMs in series with their middle node held by PMOS diode
       stacks, the level shifters read an undriven core as calibrating, and a diode stack holds
       the DAC reference below 4 V with the logic rail off (``doc/notes/rating_mim.md``).
     - ``ratings`` at every corner prints every MIM's largest voltage.
   * - F10
     - The evaluate gain was judged on one nominal run; two slow samples read 8.8 and 9.5.
     - medium
     - A row on ``trim.eval_gain`` over 30 samples at every corner. It first read 7.46 at slow.
       The evaluate phase now integrates on 0.29 pF while the follower keeps 0.55 pF (a
       switched ``follower_load``), and a dummy takes back the follower switch's charge
       (``doc/notes/evaluate_gain_split_load.md``); the lowest sample reads 11.5 at slow.
     - ``trim``.
   * - F11
     - The own tests passed with the SAR decision or the comparator bisection inverted; deck
       calculations had no known-answer test.
     - medium
     - The trim bench recomputes the code and the bisection from its printed steps;
       ``tests/decks_test.tcl`` runs every deck's control block on made-up circuits.
     - ``tests/``.
   * - F12
     - ``biasstart`` read a current leaving its band as settled, and loaded bias_gen with one
       diode.
     - medium
     - The last point outside the band sets the time and both copies must end inside it; the
       loads are the real error amplifier, biaser and DAC.
     - ``biasstart``; ``tests/decks_test.tcl``.
   * - F13
     - ``dropout`` never checked the regulated level and searched from t = 0.
     - low
     - No dropout is printed for a level more than 30 mV from 1.8 V; the search starts after the
       settled point.
     - ``dropout``; ``tests/decks_test.tcl``.
   * - F14
     - Phase margin read at the first crossing only; summing-node minima printed with a claim
       and no row.
     - low
     - Worst margin over every crossing in ``loop``, ``follower`` and ``amp_follower``; the
       minima are printed as figures with no claim.
     - ``tests/decks_test.tcl``.
   * - F15
     - CI took 41 minutes, 85% of it in the trim bench; ``make`` needed gnuplot and took 9 minutes.
     - medium
     - The trim bench measures the comparator and the gain in sessions of their own; ``make``
       checks for gnuplot before the whole-circuit run.
     - CI wall time in the README.
   * - F16
     - R14's fix claimed a trim step that does not move with temperature.
     - low
     - R14 corrected; the range is sized for the cold corner (F2).
     - ``trim`` reach at each corner.

Findings on the drawn core
--------------------------

Runs of the whole circuit and the load step at conditions inside the specification's ranges
that the three corners do not reach, and a reading of the documents against their benches.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - Trim decided before the DAC reference settled: 28.0 mV at slow, VIN 5.5 V; up to
       22.5 mV under mismatch.
     - high
     - Gate-line diode pull-down; ib_dac precharged from VDDL.
     - ``function_slow_high_vin``; ``function_mismatch_slow``.
   * - G2
     - After a load step the DAC reference loop relaxed with a 30 us period at ff, 2.3 V, -20 C;
       at code 20 VOUT wandered 16 mV.
     - high
     - The mend of G1.
     - ``settle_fall_code20``.
   * - G3
     - Load-step undershoot above 250 mV at 85 C: 265.3 mV at ss, 2.3 V.
     - medium
     - Biaser loads on a quarter of the area; Miller capacitor 2.64 pF.
     - ``undershoot_crossings``.
   * - G4
     - The MIM rating row held only without mismatch, and the load-step rows did not say that
       they hold code 16.
     - low
     - Both conditions are stated in the datasheet and README.
     - ``ratings``; ``loadstep``.
