Design review
=============

The plan was reviewed before any circuit was drawn, in three independent readings that each
hunted one kind of failure (ordinary operation, limits and mode changes, budgets). A second
reading of the plan added two cases on the parked devices and the level shifters. We keep the
findings here with the fix that the design carries and the run that covers each one. Rows
14 and below come from a review of the first whole circuit, read from its netlists, benches and
the waveforms of a whole CI run, rows 27 to 29 from the corner runs of the tracking gate
bias and the drawn stage, and rows 32 to 37 from a review of the drawn stage, the model and
the flow that added the corners slow_hot and fast_cold. The figures of each covering run stand
in the README's results table, which names the run that made them.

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
       ``.nodeset`` and a 10 Ohm keeper on each register's slave node (the nodeset alone did
       not survive gmin stepping, and 1 kOhm lost the state at fast_hot), and stops with an error unless ``settle`` is low and
       ``range_hi`` equals ``range``.
     - Every held-clock deck; ``system`` checks both levels through each transient.
   * - 4
     - Two switches per rail in the stack eat the headroom at slow_cold and fast_hot.
     - serious
     - Switches sized for a few millivolts of drop; the cascode gates follow the tail nodes.
     - ``thd`` at every corner in CI; ``make crossings`` at fast, hot and 1.08 V
       (``doc/crossings.md``).
   * - 5
     - An undegenerated CMFB pair in weak inversion saturates at +/-177 mV.
     - serious
     - Degenerated DDA pairs.
     - Row ``cmfb_linearity`` (``cmfb_sweep``, +/-0.25 V per side). The ``thd`` mismatch run
       at slow_cold was not made.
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
     - CI wall time printed by ``.ci/run`` (2638 s for a4f9180, within 45 minutes, 30 missed);
       the README gives where the time goes.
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
     - ``highpass`` operating point at every corner; the tracking is row 15.
   * - 15
     - The shifters step each input node by a fixed difference of follower voltages, while
       the gate level that the input devices need moves the other way over corners. Both
       tails run in triode at slow_cold (output common mode 0.41 V against 0.54 V).
     - serious
     - Replica gate bias: a copy of each input device at the pair's current density, fed from
       both shifters, and one servo per gate type that sets the shifters' sink current so
       that the copy's tail node sits on a target following the tail's saturation voltage.
       Neither loop holds R_G, a gate node or the main amplifier (``gate-bias-servo.md``).
     - Rows ``tail_margin`` (``psrr``, 20 samples a corner, at least 50 mV),
       ``bias_loop_phase_margin`` (``bias_loop``, at least 55 deg) and ``bias_startup``.
   * - 16
     - Unused C_F plates float behind off lv switches in the high range; their leakage and
       channel noise reach the input node (49.5 uVrms at fast_hot).
     - serious
     - Every unused plate is held by its own switch, so no plate is high-ohmic. The held
       plates add about 1 pF to the input node (``cfb-switch-noise.md``). The hold level is
       now a shared vdd/2 divider in place of vss (row 31).
     - Row ``noise`` at every corner.
   * - 17
     - The switched wells carry no junction in the schematic.
     - serious
     - Each switched well's junction is a capacitor at the top level, from the kit's isolbox
       and ddnwpsub cards over the well's swing, sized from the drawn wells; the static
       isolated wells get theirs at their working bias (``well-junctions.md``). Magic extracts
       no well junction, so they stay with the drawn stage.
     - ``supply``, ``ripple`` and ``startup``, which now see the swap charge.
   * - 18
     - ``startup`` is symmetric, so its differential settling is never exercised.
     - serious
     - The same start-up over fixed-seed mismatch samples. Settling is judged on the means over
       each clock period, because the swap glitches are ripple.
     - Row ``startup_mismatch`` (two samples at tt, at most 1000 us).
   * - 19
     - The default abstol of 1 pA hides the cold leakage that ``gate_offset`` judges.
     - serious
     - The leakage bench moves the reference to each group of nodes and takes the conductance
       from a 1 mV step, which resolves some 1e-18 A (``leakage-at-cold.md``).
     - Row ``gate_offset`` at -40 and 85 C.
   * - 20
     - R_F conducts one way, so the output swing and any leakage lift the input node.
     - serious
     - Each R_F is two diode-connected hv PMOS in antiparallel, the reverse device's well on a
       quiet node at vdd/2 (``rf-swing.md``).
     - Row ``rf_shift`` (``rf_swing``, R_F alone at full scale and 85 C, at most 10 mV).
   * - 21
     - No bench shows that settle is ever released; a shifter that never flipped would pass.
     - serious
     - ``startup`` reads the vmic-level settle node after the release and the gain of a 20 kHz
       tone applied 54 us after it, with the trim at code 4.
     - Rows ``settle_release`` (140 to 160 us) and ``startup_tone`` (9.6 dB within 1.5 dB).
   * - 22
     - ``system`` fits a fifth of a period, where 1 mV of drift moves the gain by 0.14 dB.
     - serious
     - The fit runs on the means over each clock period, from 50 us to 0.3 ms, with a linear
       drift term that is printed (``high_drift_mv_ms``, ``low_drift_mv_ms``).
     - Rows ``function`` and ``function_typical``.
   * - 23
     - With settle held, R_F is shorted by its switch, whose resistance and the input node's
       capacitance leave about 40 deg of margin by hand.
     - serious
     - A 0.3/100 um hv NMOS, held on from ``vmic``, in series with each R_F settle switch
       moves the pole and zero well below crossover (``settle-loop.md``).
     - Row ``settle_loop_phase_margin`` (``settle_loop``, at least 55 deg).
   * - 24
     - Operating points fail at fast_hot (``highpass`` at 27 C, ``psrr`` samples).
     - serious
     - Starting values for the stage, servos and phase generator, well junctions as
       capacitors, plain Newton before gmin stepping, and a 1e-13 S shunt on every node, which
       stops gmin stepping from ending in NaN on the teraohm nodes
       (``fast-hot-operating-point.md``).
     - Every held-clock run of a whole CI run gives a value.
   * - 25
     - Supply rejection at slow_cold is 42.4 dB: both tails in triode tie ``tp`` to vdd and
       leave the CMFB loop without gain, and mismatch turns the common-mode swing differential.
     - serious
     - The replica gate bias of row 15 (``psrr-slow-cold.md``).
     - Row ``psrr`` over 20 samples at every corner.
   * - 26
     - A whole CI run takes 55 to 60 minutes; a clocked millisecond costs about 43 CPU minutes.
     - serious
     - Two delay cells a tap, a settle window of 16 periods, the clocked benches first, shorter
       records, fewer operating points per deck (``clocked-transient.md``), the input
       stage's configuration signed off beside the preamplifier's instead of after it, and the
       two ranges of ``system`` and the whole-circuit decks of ``model`` run side by side.
     - CI wall time printed by ``.ci/run`` (2638 s for a4f9180, within 45 minutes, 30 missed);
       the README gives where the time goes.
   * - 27
     - The corners cover three combinations of process, supply and temperature. An
       inverter-based stage with split NMOS and PMOS gate levels is most sensitive to the
       split corners, and the passives' corners move apart from the devices'.
     - serious
     - ``make crossings`` runs each block's shortest benches at ten more corners (ss at 1.32 V
       and cold, ss hot at 1.08 V, ff at 1.08 V and hot, ff at 1.32 V and cold, sf and fs at both
       ends, passives at wcs with ff devices and at bcs with ss devices).
     - ``doc/crossings.md``, outside CI, with the command that made it.
   * - 28
     - Holding the unused C_F plates at vss puts the off n-channel half of each transmission gate
       between an output and vss. At fast_hot each output loses 128 nA, the CMFB share runs out
       of range, and the output common mode sits 72 mV below ``vcm`` (``thd`` 2.24 %).
     - serious
     - The NMOS tail is split 4 uA fixed and 1.75 uA nominal from the CMFB amplifier, so its share
       reaches both ways (``output-leakage-common-mode.md``).
     - Row ``thd`` at every corner; the output common mode at the end of ``bias_startup``.
   * - 29
     - With the well junctions and the drawn stage, the PMOS-gate servo has 39.4 deg at fast_hot.
     - serious
     - A diode at ``level_p`` four times a sink, a 12/32 um source, 6 pF and a 50 nA tail
       (``gate-bias-servo-loops.md``).
     - Rows ``bias_loop_phase_margin`` and ``bias_startup`` on the drawn stage.
   * - 30
     - The plan asks for at least 1 ns between successive switch transitions at fast_hot. Two
       delay cells a tap give 0.62 to 0.65 ns on transistors at fast_hot, and the routed phase
       generator's taps time at 0.48 ns at the kit's fast Liberty corner (1.32 V, -40 C).
     - minor
     - None. Each phase edge takes 0.06 to 0.10 ns at fast_hot, so successive transitions stay
       apart by five edge times and keep their order (``clocked-transient.md``); the whole
       sequence takes 6.5 ns at the slow Liberty corner, against 50 ns.
     - The ``logic`` bench checks the order and spacing of every step at each edge, and ``flow``
       prints each tap's delay at the slow and fast corners of the routed layout.
   * - 31
     - A range change made with a loud tone present released settle at an arbitrary point of
       the tone. The microphone node and C_F restarted from that instant, so the output kept an
       offset of the new gain times the source voltage at the release, up to 0.3 V at
       250 mVrms, which decays with R_F C_F (5 s at tt, 160 s at slow_cold).
     - serious
     - Unused C_F output plates rest at a shared vdd/2 hold level, the input nodes' own level,
       through lv transmission gates, so switching a plate moves no charge at the virtual
       ground and the output only rescales. A range change no longer restarts settle, so R_B,
       R_F and R_G stay out of it (``range-switch-offset.md``). At fast_hot a loud tone in the
       high range drifts the output by about 12 mV within 10 ms with no change at all, which
       keeps the row above its limit there.
     - Row ``range_change_offset`` (``range_change``, offset 5 ms after a change at the tone's
       peak, both directions, at most 10 mV) at every corner, ``make model-switching`` outside
       CI, and the ``logic`` bench for the count that no longer restarts.

   * - 32
     - THD at ss, 1.08 V and 85 C read 4.20 %. The window between the cascode sources was about
       0.30 V where each output swings 0.354 V peak to peak, so the fundamental compressed to
       234 mVrms. No sign-off corner put the low supply with heat.
     - serious
     - The locked corner slow_hot. The NMOS tail target flattened over temperature, vcm and the
       quiet and hold levels lifted above vdd/2, and the whole NMOS tail under the CMFB
       amplifier, whose output common mode no longer sags under the tone
       (``stack-headroom-slow-hot.md``, ``cmfb-tail-authority.md``).
     - Row ``thd`` at slow_hot, and the ``make crossings`` table at the other low-supply ends.
   * - 33
     - At ff, 1.32 V and -40 C one mismatch sample put both outputs at 1.19 V with the CMFB
       amplifier fully steered (supply rejection 35.4 dB). The amplifier trimmed 1.75 uA beside
       a fixed 4 uA from another reference, and was already about 90 % steered without mismatch.
     - serious
     - The CMFB amplifier drives the whole NMOS tail, whose current is the PMOS tail's six copies
       of ``ibias``, through unit-matched mirrors, with 0.2 pF of feedforward from each output
       to the tail gate (``cmfb-tail-authority.md``).
     - Rows ``cmfb_balance`` (share of the amplifier's tail current in its output mirror, 0.25
       to 0.75) and ``psrr`` over 20 samples at all five corners; ``cmfb_phase_margin``.
   * - 34
     - ``bias_startup`` judged each tail against its own level at 300 us, so a servo stuck at a
       rail passed, and the settle release counts 16 periods without waiting for ``vmic`` or
       the gate bias.
     - serious
     - ``bias_startup`` also requires each tail node within 10 mV of the target that its servo
       holds. The release that waits for the bias is not built, nor the start-up row with a
       ``vmic`` ramp ten times slower (both in the pending list).
     - Row ``bias_startup`` at every corner.
   * - 35
     - ``tail_margin`` read copies of the tails placed in the bench, each with its own mismatch
       draw, whose currents could not all be the series current.
     - serious
     - The ``psrr`` command finds the tail fingers and the CMFB loads in the simulated netlist by
       their nets and reads each finger's own operating point; the two tails' summed currents
       agree within 1 nA at the cold corners.
     - Row ``tail_margin`` over 20 samples at all five corners.
   * - 36
     - Every AC row is judged at an operating point that the fixture picks, and only
       ``startup`` reaches its state from the ramps. The end-stop state of row 33 might be
       reachable from power-up.
     - serious
     - ``startup_mismatch`` runs two mismatch samples at fast_cold beside the two at tt.
     - Row ``startup_mismatch``.
   * - 37
     - The crossing table and its pending rows were from an older commit.
     - minor
     - ``make crossings`` is run again on the head that lands, with ss at 1.32 V and 85 C and ff
       at 1.08 V and -40 C in place of the two crossings that are sign-off corners now.
     - ``doc/crossings.md`` and its rows in the pending list.
   * - 38
     - THD missed 1 % at 7 of 27 supply and temperature crossings, 2.89 % at ff, 1.08 V, 85 C.
     - serious
     - Flatter NMOS target, vcm raised. The 1.08 V, 85 C crossings stay open
       (``stack-headroom-slow-hot.md``).
     - Row ``thd_range``.

Parked devices and flat band
----------------------------

With the wells switched, a parked NMOS sees its gate about 0.45 V below source, drain and
well at the typical corner, and a parked PMOS about 0.5 V above. The kit's PSP cards put
flat band near -0.9 V (NMOS) and +1.07 V (PMOS) at 27 C, so neither device reaches
accumulation from rails that stop at ``vdd``. Parking the NMOS wells at ``vmic`` would reach
it for the NMOS devices alone, and the PMOS devices need a rail below ground. We therefore
keep the ``accumulation`` row open with its measured margin until the charge pump brings
such a rail.
