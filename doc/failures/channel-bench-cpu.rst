Channel bench over its CPU budget
=================================

Symptom
   The channel bench took 1179 s of CPU at tt in the first CI run,
   against its budget of 18 minutes (1080 s).

Cause
   The 1 MHz clock's 5 ns edges are breakpoints, and after each one the
   time step starts small and grows again. That set about 50 time points
   a step. A 100 ns print step also capped the largest time step at
   100 ns between edges.

Fix
   The transient's step is 1 us, so the largest time step is no longer
   capped below the clock period. The clock edges still set the step
   where they fall. Codes and every printed level at tt, slow_cold and
   fast_hot were unchanged. The bench took 870 s of CPU at tt run alone,
   and 953 s and 1074 s in two CI runs beside the other corners, so the
   margin under load is small.
