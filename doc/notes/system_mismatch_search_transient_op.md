# Whole-circuit mismatch bench: the DC search voids slow sample 4

## What failed
In the clean-clone CI runs of commits e1a2560 and f459df9, `function_mismatch_slow` had no
figure for slow sample 4. The `system_mismatch` command runs the co-simulated start-up and then
a DC search of the same sample (32 operating points, one a code), the reference for the code
distance. Two of the 32 operating points needed ngspice's transient op, and the command voids a
sample whose log shows one, so the start-up's own figures were lost with it.

## Cause
Not traced. Newton, gmin stepping and source stepping all failed at those two points; most of
the other points needed true gmin stepping. The same sample's search had converged with the
biaser of the rejected 4.5 uA variant (CI run of the merged branch, commit dce0e57), so the
operating points sit close to where the solver gives up. `.option gminsteps=100 srcsteps=100`
made a copy of the deck worse (four transient ops). `.option rshunt=1e12` moved the follower
by up to 12 mV, so it changes the circuit and was not kept.

## Where it stands
The start-up of that sample, read by `benches/system_post.tcl` from the run's `system.dat`,
gives code 23 (strobes 16, 24, 20, 22, 23) and 1.94 mV. The row stands in `signoff/pending`.
A fix would give each figure from the session that measures it, so that a failed search voids
only the code distance, or make the search converge; neither was done.
