Host inputs left unconstrained by their own exception
=====================================================

Symptom
   With ``convert`` and ``trim_load`` bound by ``set_max_delay 1000
   -ignore_clock_latency`` and freed by ``set_false_path -hold``, and no input
   delay of their own, ``check_setup -verbose`` on the routed
   ``6_final.odb`` (OpenROAD 26Q2, both corners' Liberty, the flow's SDC)
   printed::

      Warning: There are 2 input ports missing set_input_delay.
        convert
        trim_load
      Warning: There is 1 unconstrained endpoint.
        convert_last$_DFF_PN0_/D

   The maximum delay was still reported on paths that also had a clocked
   start, but not on the register that ``convert`` alone drives.

Cause
   A port with no input delay has no clock at its start, and OpenSTA counts a
   register input that only such a port reaches as unconstrained once its hold
   check is removed.

Fix
   The SDC gives both ports ``set_input_delay -clock clk 0.0`` ahead of the
   exception. ``check_setup`` is then clean on the present sequencer and on a
   version with two-flop synchronisers, and the bound of one period still
   holds from the port.
