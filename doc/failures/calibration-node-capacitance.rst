Calibration sees a larger node than the photocurrent
====================================================

The model picks the trim word with the power-up search, which sets A - B
to 128 codes, and then reports the photocurrent gain at that word.

Symptom
   At the word it picks with no background, the model's photocurrent gain
   is +0.91 %, +0.47 % and +1.36 % at tt, slow_cold and fast_hot. Over
   steady backgrounds of 0 to 399 pA the worst is +2.97 %, +1.42 % and
   +5.91 %, against the specification's 2 % after calibration (the noise
   of the search is not in these figures yet).

Cause
   node_integration integrates 500 pA more photocurrent with ICAL dumped
   and with ICAL on the node. The node's capacitance is 2.034, 2.135 and
   1.935 pF in the first case and 2.090, 2.169 and 2.021 pF in the
   second, so ICAL's path adds 56, 34 and 86 fF to the node during
   conversion A. The search then sets ICAL's code on a node up to 4.4 %
   larger than the one the photocurrent sees, and background current no
   longer cancels in A - B. The rest is the 0.8 % quantization of A - B.

Fix
   None in the model, which carries both capacitances. The added
   capacitance belongs to the ICAL path in tonslope_steering (the common
   gate's drain and the pin's 1 pF seen through it), so the figure is
   open there. The model prints ``integration_cap`` and
   ``integration_cal_cap`` at every corner, from ``signoff sim
   signoff/tonslope.toml model --corner CORNER``.
