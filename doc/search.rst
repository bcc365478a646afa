Power-up search on transistors
==============================

This file is written by ``benches/search_runs.py`` (``make search``) from the runs
it names. Each run fits the model from its block runs at the corner, then lets the
sequencer search its own trim word in the whole channel (the extracted core, the
bias and the ramp from their schematics) with no photocurrent beside the dark
current. Its cosimulation library decides every step on one pair, because a
transient run is noise-free and the repeats of a close step would all read the
same difference.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model's trial words
     - Model's A − B
     - Trial words on transistors
     - Model's word
     - Word on transistors
     - calibrated at (µs)
     - CPU (s)
   * - tt
     - 16, 8, 12, 14, 15
     - 127, 137, 132, 129, 127
     - 16, 8, 12, 14, 15
     - 14
     - 14
     - 7412.5
     - 878.5
   * - slow_cold
     - 16, 24, 20, 22, 21
     - 133, 123, 128, 126, 127
     - 16, 24, 20, 22, 21
     - 20
     - 20
     - 7412.5
     - 881.5
   * - fast_hot
     - 16, 8, 4, 6, 7
     - 115, 126, 131, 128, 127
     - 16, 8, 4, 6, 7
     - 6
     - 6
     - 7412.5
     - 902.0

Commands::

   signoff sim signoff/search/search.toml search --corner tt --out build/signoff/search_tt
   signoff sim signoff/search/search.toml search --corner slow_cold --out build/signoff/search_slow_cold
   signoff sim signoff/search/search.toml search --corner fast_hot --out build/signoff/search_fast_hot
