Design review
=============

The plan was reviewed before design work by reviewers who saw only the
specification and the plan, and who worked by reading and hand calculation.
A second reading of the plan added the power-down case below the first nine.
Each row gives the failing case, its severity, the fix now in the design and
the run that covers it. Figures are schematic and come from the runs named,
made with ``signoff sim signoff/parsa.toml BENCH`` or the whole ``signoff run`` on this tree.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The LSB half sampled vin and was then driven only by its own nibble,
       so vl swung far below vssa at ff_hot and charge was lost through the
       vl reset and the off trim switches.
     - critical
     - Only the MSB half and one input unit sample vin. The LSB plates and vl
       sit at vssa while sampling.
     - ``convert`` prints vl and vx extremes while the top plates float. At
       tt, ss_cold and ff_hot vl stays within -0.020 to 0.916 V and vx within
       -0.002 to 0.696 V. The plates' return to vssa in cycle 0, with the
       resets closed, still pulls vl to -0.55 V and is listed as open.
   * - 2
     - After power-down the top plates need about 1 to 1.7 pC from vcm at the
       first sampling window, so the first code could be wrong while ready
       was high.
     - critical
     - sample and top_rst stay high through a 40-cycle wake count, and the
       vcm driver holds vcm within 50 mV through the sampling window.
     - ``wakeup`` converts the opposite extreme, powers down with the clock
       stopped, and prints wake_us only when the first ready code is within
       1 LSB. 3.53 us at tt, ss_cold and ff_hot, codes 2 and 252. ``bias``
       prints the vcm error 375 ns after a plate step (under 13 mV).
   * - 3
     - Equal reset switches on unequal vx and vn capacitances inject unequal
       charge, 1 to 2 LSB of systematic offset.
     - critical
     - vn's hold capacitance equals vx's total, the resets are identical and
       an equaliser shorts vx to vn during reset.
     - ``offset`` with the bias, top_reset, cap_array and the comparator, one
       seed a run. 30 seeds at tt give a sigma of 1.86 mV and a mean of
       +0.007 mV, and the offset without mismatch is -0.14 mV.
   * - 4
     - The preamplifier's tail, mirrored from a weak-inversion reference,
       leaked 210 nA in power-down at ff_hot.
     - critical
     - Every static path has a series cut device and the preamplifier has a
       pd port.
     - ``sleep`` at ff_hot: 39.5 nA. ``leakage`` tallies each leaf on its own
       supply (README).
   * - 5
     - The sampling path's weakest input at ss_cold is near 0.6 to 0.7 V, not
       mid-scale.
     - major
     - Long-channel NMOS in the sampling gates, sized at that input. vcm sits
       low for the NMOS resets.
     - ``convert`` includes 0.650 V and 0.701 V at every corner, error 0 LSB.
       ``sampling`` swept vin at ss_cold during design (settled to 1/4 LSB by
       186 ns of 375 ns). The crossings are not run yet.
   * - 6
     - The bias bench passed a dead reference or one stuck at a wrong point.
     - major
     - startup_us is printed only when the current lies within 25% of
       n UT ln(K)/R and the start-up branch carries under 1% of it, after a
       pd release and after a supply ramp.
     - ``bias``: 0.13, 0.14 and 0.12 us at tt, ss_cold and ff_hot, with the
       current at 1.06, 0.96 and 1.17 of n UT ln(K)/R.
   * - 7
     - The trimmed bench restarted the operating point for each conversion,
       about 1,800 s a corner.
     - major
     - Each sequence is one transient that stops, alters vin and trim, and
       resumes. Rollover steps come from the DAC's bit weights.
     - ``trimmed``. CPU times are in the README.
   * - 8
     - With nominal at trim code 4 the trim range was lopsided.
     - minor
     - The bridge is sized for nominal between codes 3 and 4.
     - ``dac_weights`` puts a 1 LSB step at trim code 3.6 at tt. ``trimmed``
       picks codes 4, 2 and 3 at tt, ss_cold and ff_hot.
   * - 9
     - The power and wake budgets did not add up.
     - minor
     - Budgets recomputed (40 uW, 3.6 us).
     - ``power``: 23.5 uW at tt. ``wakeup``: 3.53 us.
   * - 10
     - The sensor node stops clk when it raises pd. A power-down taken on a
       clock edge is never entered, the analog blocks stay biased and a stale
       code keeps ready high after the wake.
     - critical
     - pd and rst_n clear the logic without a clock, which is its power-down
       state, and only the release is synchronised.
     - ``sleep`` and ``wakeup`` stop the clock at the pd edge and restart it
       at release. ``logic_cosim`` checks entry with the clock stopped.
