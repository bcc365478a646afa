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

Second symptom
   Before the trim pick and the extracted core were added, the bench
   already took 1074 s at tt in CI against 1080 s.

Second cause
   Almost every time point is spent on clock edges. A 300 us stretch at
   tt took 13,740 points, 46 a clock. About 20 fall within 50 ns of each
   clock edge, because after the pulse's corner the step restarts near
   10 ps and doubles back to 150 ns. Raising ``trtol`` or lowering the
   order changed nothing, a 1 ohm clock feed saved 9 %, and a clock with
   smooth tanh edges and no corners took twice the points. The edges are
   the bench's real clock, so they stay.

Second fix
   The conversions run as four parallel one-thread ngspice runs, each
   with its own discarded power-up conversion: the first dark conversion,
   50 pA, 500 pA, and 950 pA followed by the last dark conversion. The
   bench prints the longest run's CPU as ``cpu_s`` and the sum as
   ``cpu_total_s``. At tt on the schematic the codes were unchanged
   (0, 12, 129, 245, 0), ``cpu_s`` was 214 s and ``cpu_total_s`` 649 s
   (``signoff sim signoff/tonslope.toml channel --corner tt``).
