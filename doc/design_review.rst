Design review
=============

The plan was reviewed before any circuit was drawn, in three independent readings that each
hunted one kind of failure (ordinary operation, limits and mode changes, budgets). A second
reading of the plan added two cases on the parked devices and the level shifters. We keep the
findings here with the fix that the design carries and the run that covers each one. Rows
marked *later* name a run that comes with corners, mismatch or layout.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Gate bias from fixed lines leaves the differential mode with no DC feedback, so a
       mismatch sample clips one output for the R_G C_G time after settle.
     - fatal
     - Each gate takes its DC through R_G from a level-shifted copy of its own side's input
       node, so R_F and R_G close the differential DC loop.
     - Row ``output_offset``: operating-point output difference over the ``psrr`` mismatch
       samples, at most 30 mV.
   * - 2
     - A thin-oxide gate or switch channel on a teraohm node leaks picoamperes and moves the
       node by volts.
     - fatal
     - Every device whose gate or channel touches ``inp``, ``inn``, a gate node or a
       microphone node is sg13_hv.
     - Row ``gate_offset``: each gate node against its bias copy at -40 and 85 C, at most
       20 mV (``highpass`` operating point).
   * - 3
     - Benches that hold the clock never leave settle, and ``range_hi`` never follows
       ``range``.
     - serious
     - Every deck that starts settled places the registers in their finished state with
       ``.nodeset`` and a 1 kOhm keeper on each register's slave node (the nodeset alone did
       not survive gmin stepping), and stops with an error unless ``settle`` is low and
       ``range_hi`` equals ``range``.
     - Every held-clock deck; ``system`` checks both levels through each transient.
   * - 4
     - Two switches per rail in the stack eat the headroom at slow_cold and fast_hot.
     - serious
     - Switches sized for a few millivolts of drop; the cascode gates follow the tail nodes.
     - ``thd`` at every corner in CI; the crossing at fast, hot and 1.08 V is *later*.
   * - 5
     - An undegenerated CMFB pair in weak inversion saturates at +/-177 mV.
     - serious
     - Degenerated DDA pairs.
     - Row ``cmfb_linearity`` (``cmfb_sweep``, +/-0.25 V per side); the slow_cold ``thd``
       mismatch run is *later*.
   * - 6
     - A fixed THD input lands at 231 or 269 mVrms at the capacitor corners.
     - serious
     - ``thd`` sets its input from the gain it measures first.
     - ``thd`` prints ``vout_mvrms`` at every corner.
   * - 7
     - Whole-circuit transients cost far more than planned, and stop without a maximum step.
     - serious
     - Only ``supply``, ``ripple``, ``system`` and ``startup`` run the clock, each with a
       100 ns maximum step; the settle counter stops clocking when done. Measured at about
       42 CPU minutes per simulated millisecond, so these decks are shorter than planned.
     - CI wall time printed by ``.ci/run``; CPU time per simulated millisecond in the README.
   * - 8
     - A high-pass sweep from 1 mHz lies above the corner at -40 C.
     - serious
     - Sweep from 1 uHz.
     - ``highpass`` at -40 C gives a value.
   * - 9
     - A minimum R_B settle switch leaks 0.6 to 3 GOhm at fast_hot.
     - serious
     - Stacked, long hv switch.
     - ``highpass`` and ``noise`` at fast_hot.
   * - 10
     - ``system`` ended inside the settle release.
     - serious
     - ``system`` starts with settle finished and fits the 1 kHz tone from 50 us to 0.25 ms
       in each range, far from any settle release.
     - ``system`` at every corner.
   * - 11
     - The C_G paths and parked devices load the input node more than planned.
     - minor
     - Noise budget rebuilt on a measured device.
     - ``noise`` and ``noise_typical``.
   * - 12
     - The trim spans -14 % to +10.5 %, not +/-12 %.
     - minor
     - Stated as such.
     - ``gain`` at slow_cold and fast_hot.
   * - 13
     - Parked input devices stay depleted, not accumulated, when their wells are tied to the
       rails.
     - serious
     - Each path's input pairs sit in their own wells tied to their common source, so the
       well parks with them. Flat band still lies beyond the rails (see below).
     - Row ``accumulation`` (``supply``, clock running), open in the pending list.
   * - 14
     - An hv follower from a mid-supply input has no room between the 1.08 V rails.
     - serious
     - First shifter stage is an hv PMOS follower fed from ``vmic``; second stages step
       down to each gate level.
     - ``highpass`` operating point at every corner; tracking over corners is *later*.

Parked devices and flat band
----------------------------

With the wells switched, a parked NMOS sees its gate about 0.45 V below source, drain and
well at the typical corner, and a parked PMOS about 0.5 V above. The kit's PSP cards put
flat band near -0.9 V (NMOS) and +1.07 V (PMOS) at 27 C, so neither device reaches
accumulation from rails that stop at ``vdd``. Parking the NMOS wells at ``vmic`` would reach
it for the NMOS devices alone, and the PMOS devices need a rail below ground. We therefore
keep the ``accumulation`` row open with its measured margin until the charge pump brings
such a rail.
