Magic cannot generate devices under make
========================================

Symptom
   ``make layout`` stopped with ``Error parsing "layout/tonslope_core.tcl":
   No import routine for sg13g2 library cell sg13_lv_nmos!``, while the same
   Magic command typed in the shell drew the core.

Cause
   The machine's environment sets ``PDK=sky130A``. The Makefile's
   ``export PDK ?= ihp-sg13g2`` keeps the environment's value, so the rule
   loaded sky130A's ``.magicrc``, which has no sg13g2 generators.

Fix
   The Magic command names the IHP setup outright
   (``$(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc``). A rule
   that needs the IHP kit should not rely on ``$(PDK)``.
