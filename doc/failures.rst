Design failures
===============

Each entry is a failure met while the blocks and benches were built, with its symptom, its
cause and the fix that the design or bench now carries.

Divider bench stopped at 2 GHz
   *Symptom:* ngspice stopped with "timestep too small" in the N = 30 run at 2 GHz while the
   divider itself was switching correctly. *Cause:* the largest step divided the clock period
   exactly, so time points landed on the source's breakpoints. *Fix:* source times are rounded to
   1 fs and the bench takes 45 steps a cycle.

Output buffer edges unbalanced
   *Symptom:* the fabric clock rose in 172 ps and fell in 117 ps into 1 pF at tt, with the last
   PMOS twice the NMOS. *Cause:* the PMOS is weaker than a 2:1 ratio suggests. *Fix:* the last
   PMOS was widened from 80 to 100 um, which gives 143 ps and 118 ps and a 49 % duty cycle.

Loop bench band search saw too few edges
   *Symptom:* the first loop bench run stopped at band 8 with "ring did not run: 9 edges".
   *Cause:* the search trial ran 35 ns and measured from 15 ns, which holds fewer than ten
   cycles of a slow band. *Fix:* the trial runs 45 ns and needs at least five edges.

Simulation set-up time grows with the square of the instance count
   *Symptom:* a 45 ns oscillator run took several minutes, of which 36 s were spent before the
   transient started. *Cause:* ngspice's subcircuit and parameter expansion grows about as the
   square of the number of kit device instances (14 s for one ring, 57 s for two). *Fix:* the
   loop bench keeps each deck to one copy of the circuit and runs fewer, longer decks.
