Comparator output into the counter
==================================

Symptom
   Timing the sequencer in its OpenROAD flow showed cmp constrained as a
   synchronous input with a 300 ns budget, although the comparator flips at
   any time within a ramp step. In the RTL, cmp went straight into the
   combinational logic of the 10-bit count and of the read's stop flag.

Cause
   A cmp edge inside the setup window of a clock edge can be taken by some
   of those flops and missed by others. The stop flag can then clear while
   the count increments, or only part of the count's carry chain takes the
   increment, so one read can end anywhere. No simulation shows it, since
   the RTL benches and d_cosim never violate a setup time.

Fix
   cmp is sampled by one flop (``cmp_sample``), and the counter and its stop
   flag use that flop alone. A whole 1 us clock period resolves a metastable
   sample before anything else reads it. Each read now also counts the
   sample taken at the edge that starts its ramp, one more in both reads,
   which cancels in the code. The model counts that sample too, the
   sequencer bench's player leads each read by one edge, and the smoke
   decks move each cmp edge one clock earlier. The flow's constraints time
   cmp as an asynchronous input into its flop.

   The channel at tt (``signoff sim signoff/tonslope.toml channel --corner
   tt``) read 0, 13, 129, 245 and 0 at trim 14 before and after the change.
   A copy of the RTL without the flop passes the sequencer bench as well,
   because the extra sample cancels in every code it checks, so the flop
   guards the hardware rather than a figure.
