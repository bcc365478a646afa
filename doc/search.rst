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
     - 127, 138, 132, 129, 127
     - 16, 8, 12, 14, 15
     - 14
     - 14
     - 7412.5
     - 875.6
   * - slow_cold
     - 16, 24, 20, 22, 21
     - 134, 123, 129, 126, 127
     - 16, 24, 20, 22, 21
     - 20
     - 20
     - 7412.5
     - 872.4
   * - fast_hot
     - 16, 8, 4, 6, 7
     - 116, 126, 132, 129, 127
     - 16, 8, 4, 6, 7
     - 6
     - 7
     - 7412.5
     - 874.0

Commands::

   signoff sim signoff/search/search.toml search --corner tt --out build/signoff/search_tt
   signoff sim signoff/search/search.toml search --corner slow_cold --out build/signoff/search_slow_cold
   signoff sim signoff/search/search.toml search --corner fast_hot --out build/signoff/search_fast_hot
