# Newslew real-number model

`newslew.sv` is a SystemVerilog model of the regulator with the pins of `spice/newslew.spice`.
It instantiates the real logic, `rtl/sar_control.sv`, so a start-up in the model runs the same
debounce, settle and SAR search as the chip, and then regulates. The analog part is a handful of
node equations stepped in real arithmetic at a fixed time step (1 ns by default). There is no
analog solver, so the model runs a whole start-up in about a second of Icarus time.

## Equations

VOUT and the pass gate are two nodes coupled by the Miller capacitor:

    (cgate + cmiller) dVg/dt - cmiller dVout/dt = Iamp - (Vg - VIN/2)/rout + cgate dVIN/dt
    (cout + cmiller) dVout/dt - cmiller dVg/dt  = Ipass - iload - Vout/rdiv

The pass device runs from weak inversion at the light load to strong inversion at 20 mA, so
its current is the square law of a softened overdrive, with a reverse term for the triode
region so that dropout comes out of the same equation:

    F(x)  = ln^2(1 + exp(x))
    Ipass = pass_k pass_vs^2 (F((VIN - Vg - pass_vt) / pass_vs) - F((Vout - Vg - pass_vt) / pass_vs))

At large overdrive this is pass_k (VIN - Vg - pass_vt)^2 in saturation and pass_k (2 Vov - Vsd) Vsd
in triode. Near the light load it is an exponential of slope 2/pass_vs. A plain square law
through the 0.5 and 20 mA points overstates the current in between by up to 40%, which is
where the load step's deepest point falls.

The error amplifier is a pair biased by its tail current, which sets its slew limit:

    vd     = inp - inn + vos + (code - 16) dac_step
    Itail  = i_rest (1 + gm_per_a Ipass / gm) + boost(vd)
    Idrive = max(Itail tanh(vd gm / i_rest), -(i_rest (1 + gm_per_a Ipass / gm) + boost_sink))
    Iamp   = Idrive(t - amp_delay)

At rest the slope is gm and the output current is limited to i_rest. The adaptive bias raises
both in proportion to the load. The dynamic biaser adds nothing below `boost_trip` of input
difference and rises linearly to its full boost at twice the trip, which also raises the pair's
transconductance while it is on. The full boost is `boost_max` when FB is below VREF and
`boost_max_falling` when it is above, where the real biaser's falling-step limiter acts.

Most of the boost stays inside the pair and its mirrors, so only `boost_sink` of it reaches the
gate as sink current. The gate current also follows the input `amp_delay` late. Both come from
the input step of the characterisation (150 mV below VREF at the light load), in which the
transistors' gate current stays near zero for about 30 ns and then rises within a few
nanoseconds to its settled sink. The delay is a plain dead time of whole time steps rather than
a lag, because a lag would start the sink at once.

In regulation `inn` is VREF and `inp` is FB = VOUT/ratio, or the soft-start follower's level
`soft_start - ss_vgs` while that is higher. The soft-start node sits at VIN while calibrating and
decays with `ss_tau` once `cal` falls, so VOUT comes up as the follower lets go.

While `cal` is high the gate is held at VIN and the amplifier drives the replica output
`cal_out` instead. In the follower phase (`az`) `cal_out` settles with `follower_tau` to VREF
plus the residual offset. In the evaluate phase both inputs sit on VREF and `cal_out` integrates
the residual offset, so that it grows by `eval_gain` over the 1 us window. The trim comparator
strobes on the rising edge of `comp_clk` and reads `cal_out - VREF > comp_vos`, so a high `comp`
clears the trial bit. The UVLO comparator strobes on the same edge and reads VIN against
`uvlo_trip` while `uvlo_en` is high.

The power-on reset holds `rst_n` low while VDDL is below `por_trip` and releases it `por_delay`
after VDDL has passed it.

## Pins

| pin | type | use |
| --- | --- | --- |
| vin | input real | input supply, driven by the testbench |
| vss | input real | taken as the 0 V reference |
| vout | output real | regulated output |
| vref | input real | reference; a pin left unconnected (0 V) is taken at `+vref` |
| vddl | input real | logic rail, watched by the power-on reset |
| clk | input logic | 1 MHz clock |
| ready | output logic | from `sar_control` |

The load is the real variable `iload` (A) inside the model, which a testbench writes through a
hierarchical reference (`dut.iload = 20e-3`). The same holds for any parameter below, for
example `dut.vos` between two start-ups. The logic is the instance `control`, and its gated
clock is `dut.control.logic_clk`.

## Parameters

Every parameter is a plusarg in SI units, written as a plain number (`+cout=100e-12`). A value
with a unit prefix such as `100p` stops the simulation.

| plusarg | unit | meaning | default |
| --- | --- | --- | --- |
| `+vref` | V | reference, where the vref pin is unconnected | 1.2 |
| `+ratio` | | VOUT/FB of the divider | 1.5 |
| `+cout` | F | capacitance on VOUT | 100e-12 |
| `+cmiller` | F | Miller capacitor from gate to VOUT | 2.64e-12 |
| `+cgate` | F | pass gate to VIN | 5e-12 |
| `+gm` | S | amplifier transconductance at rest | 10e-6 |
| `+rout` | ohm | amplifier output resistance at the gate | 100e6 |
| `+i_rest` | A | largest amplifier output current at rest (tail current) | 1e-6 |
| `+boost_max` | A | dynamic biaser's full boost | 50e-6 |
| `+boost_max_falling` | A | dynamic biaser's full boost when FB is above VREF | `boost_max` |
| `+boost_sink` | A | share of the boost that reaches the gate as sink current | `boost_max` |
| `+amp_delay` | s | delay from the amplifier's input to its gate current | 0 |
| `+boost_trip` | V | input difference where the boost starts | 40e-3 |
| `+pass_k` | A/V^2 | pass device, Ipass = pass_k (Vsg - Vt)^2 at large overdrive | 0.06 |
| `+pass_vt` | V | pass device threshold | 1.05 |
| `+pass_vs` | V | pass device's weak-inversion slope, twice n kT/q | 0.07 |
| `+gm_per_a` | S/A | amplifier gm added per ampere of pass current (adaptive bias) | 0.015 |
| `+vos` | V | amplifier input offset at code 16 | 0 |
| `+dac_step` | V | trim DAC step at the amplifier input; the reach is -16 to +15 steps | 1.6e-3 |
| `+comp_vos` | V | trim comparator offset, as cal_out less VREF | 0 |
| `+eval_gain` | | growth of the follower offset over the 1 us evaluate window | 10 |
| `+follower_tau` | s | settling time constant of the calibration follower | 55e-9 |
| `+uvlo_trip` | V | VIN at which the UVLO comparator reads high | 2.2 |
| `+ss_tau` | s | soft-start time constant (860 kohm, 5.8 pF) | 5e-6 |
| `+iload` | A | load current at the start | 1e-3 |
| `+rdiv` | ohm | divider from VOUT to VSS | 90e3 |
| `+ss_vgs` | V | soft-start follower's gate-source drop | 0.8 |
| `+por_trip` | V | VDDL at which the power-on reset lets go | 1.4 |
| `+por_delay` | s | release delay after the trip | 2.5e-6 |
| `+tstep` | s | time step | 1e-9 |

The defaults are estimates for the typical corner, from the design notes where they give a
figure (Miller capacitor, tail and boost currents, DAC step, evaluate gain) and from hand
calculation otherwise (`rout`, `pass_k`, `gm_per_a`, `ss_vgs`). The block characterisation
gives each corner its own values. There `amp_delay` is the step delay (to half the settled
sink), and `boost_sink` is the settled sink under the step less the sink at rest. The defaults
of these two and of `boost_max_falling` leave the amplifier without a delay and the boost
unlimited. Note that the default amplifier with the typical corner's 37 ns delay does not
settle, because its `gm_per_a` is about three times the characterised one.

## Corner files

`model/corners/tt.args`, `slow.args` and `fast.args` hold the plusargs of each corner, one a
line with an optional comment. `make model-corners RUN=folder` writes them with
`model/corner_args.tcl` from a complete sign-off run (`build/signoff` by default), and the first
line of each file names the command and the run's commit. The commit is read from a folder
named `ci_<hash>` or given as `COMMIT=`, and the generator stops unless every tracked input that
the run's `report.json` files list has the same SHA-256 at that commit. It also stops on a
missing file or figure instead of falling back to a default.

| plusarg | taken from |
| --- | --- |
| block parameters (`vref` to `rdiv`) | `model.args` of the `model` bench at the corner, less the bench's own load-step settings (`iload`, `dac_step`, `supply`, `logic`, `out`) |
| `dac_step` | mean over the `trim` bench's mismatch samples of (`reach_high_mv` - `reach_low_mv`) / 31, the follower offsets at codes 31 and 0 |
| `eval_gain` | `eval_gain` of the `follower` bench (code 0, no mismatch) |
| `follower_tau` | settling time of the `follower` bench, see below |
| `comp_vos` | mean of the trim samples' comparator offset (`offset_mv`) |

A trim sample whose code 0 or code 31 end did not settle prints no reach there, so it is left
out of the DAC step and named in the file's comment. The follower offset rises with the code in
every sample, so `dac_step` is positive, as in `residual = vos + (code - 16) dac_step`, and with
the model bench's `vos` the model's reach at codes 0 and 31 lies within 0.5 mV of the samples'
mean reach at every corner. The trim sweep sets `vos` itself for each offset. No bench prints
the comparator's offset without mismatch, so `comp_vos` is the mean over the samples, whose
spread is about 2 mV (one sigma). The lowest evaluate gain of the samples is kept in the comment
next to `eval_gain`.

The follower bench starts `cal_out` near ground, raises az at 1 us and reads how long `cal_out`
takes to stay within 1 mV of its level at 2.5 us. `follower_tau` is the time constant of the
exponential that covers the same swing in the same time:

    follower_tau = t_settle / ln(swing / 1 mV)

It matches the settling time and not the waveform. The bench's `cal_out` slews and then rings,
and in the run of commit 3fa6377 (extracted core) it is within 9 mV of its final level at every
corner 500 ns after az rises, which is the length of the logic's follower phase. The
exponential is still 16 mV short at tt and 44 mV at slow. In
the model `cal_out` starts each start-up from 0 V, where it is held outside calibration, and a
small offset moves it little while the logic waits and settles. The first follower phase then
ends that far short, which is enough to keep code 16 for small positive offsets (up to 3.4 mV at
slow). The rest of each evaluate swing, a few millivolts after the next follower phase, moves the
later decisions near their thresholds by one code. Both show up as the misses of
`doc/trim_record.md`.

## Use

    iverilog -g2012 -o build/model.vvp model/newslew.sv rtl/sar_control.sv rtl/clock_gate.sv tb/newslew_tb.sv
    vvp -n build/model.vvp +vos=5e-3

`tb/newslew_tb.sv` is the self-checking testbench of the logic in the model, run by the `logic`
bench (`benches/logic.tcl`) with `tb/reset_test.sv`, the reset test of `sar_control` alone.
`make trim-record` runs the search over 1200 offsets at each corner's parameters
(`model/corners/CORNER.args`, or the model's defaults where that file is missing) and writes
`doc/trim_record.md`, a section for each corner. It takes about 18 minutes on two cores and 6
minutes on six (`tclsh model/trim_record.tcl build/trim_record doc/trim_record.md 6`).
