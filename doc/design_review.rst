Design review
=============

The plan of probalun was reviewed before design work began, and again by reading the plan
against the specification after the first circuits existed. Each row below is a fault shown
with a concrete case. The severity says what the fault would have broken, and
the last column names the testbench or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - With a current-driven input the balun does not cancel M1's distortion. At 400 uA pp on
       200 uA DC the square law predicts about 4.9 % differential HD2 at I1 = 450 uA.
     - Blocks THD
     - No distortion cancelling is claimed. The levers were tried in order and recorded in the
       design notes (M1's current, the booster's curvature, a complementary balun device).
       THD stays unmet on the schematic (``signoff run signoff/probalun.toml``: 3.50 % at tt,
       4.19 % at ss_cold, 3.08 % at ff_hot) and is listed as pending.
     - ``thd`` at every corner, printing the xp and xn spectra apart; ``margins``
   * - R2
     - At the signal trough M1 and the followers leave saturation. The resistor extremes give
       an outp of 0.17 V at ss_cold.
     - Blocks THD, main
     - The stacks count the standing drop, I1 sits in a 410 to 510 uA window, the followers
       run at low current density and their sinks are wide. The CI corners are the kit's
       pairing, and the resistor extremes are crossing runs.
     - ``margins`` at every corner (every stacked device keeps Vds above Vdsat over 0 to
       400 uA with the sink frozen)
   * - R3
     - M3 cannot reach gm3 = (A+1) gm1 at the planned current without swamping ``in``.
     - Risks bandwidth, transimpedance
     - I3 is about 0.7 mA with the excess over I1 taken by the xn bleed, and A is near 0.9.
     - ``ac`` prints gm3 / (gm1 (A+1) + gmb1) and abs(v(xn)/v(xp)) at 10 MHz
   * - R4
     - At a cold, low-resistance corner the transimpedance had no margin (59.99 dBOhm).
     - Blocks transimpedance there
     - The kit's corner pairing keeps rsil within -3 to +2 %. The bcs-cold crossing remains a
       run to make before the corners close.
     - ``ac`` at every corner, at 0 and 300 uA
   * - R5
     - The integrator's noise reaches ``in`` through the sink's transconductance.
     - Risks noise
     - A control transconductor of 0.6 to 0.85 mS drives the sink, whose gate has an RC filter.
       Bias lines into large mirror ratios are filtered.
     - ``noise`` prints the loop's, the sink's and the bias tree's shares
   * - R6
     - A Gm-C integrator's offset is its current error over a tiny Gm.
     - Blocks offset
     - The control transconductor lets the integrator's Gm be about 4 uS.
     - ``offset`` with 30 seeds at 0 and 300 uA, printing the integrator's Gm and static
       current error
   * - R7
     - A transient that takes its operating point at the first PAM4 symbol starts the loop
       200 uA off.
     - Risks main
     - Every transient holds the stimulus's mean for a lead-in.
     - ``pam4`` writes no record unless the sink's starting current equals its value at
       200 uA DC within 1 uA
   * - R8
     - At 100 MHz a dump cuts M1 off and leaves charge on C_inj.
     - Risks test linearity
     - The dump current is limited by the switch and a series resistor.
     - ``testmode`` prints the residue on C_inj
   * - R9
     - M1's noise is not cancelled for a photodiode source.
     - Budget error
     - M1's noise is counted in full.
     - ``noise`` prints M1's share
   * - R10
     - The booster's noise was under-budgeted.
     - Budget error
     - The booster, its load, the pull-down and its servo are budgeted together.
     - ``noise`` prints the booster group's share
   * - S1
     - Nothing set M3's current. With a resistor load the stack v_in + Vgs1 + load drop must
       equal VDD, so at ff_hot the surplus voltage turned into about 1 mA of extra current.
     - Blocks every row away from the tuned corner
     - A pull-down at the booster node drops the surplus. A common-mode servo compares the
       mean of xp and xn with a replica of RD carrying a tenth of I1, so I1 is a ratio of
       iref at every corner and I3 = I1 + Ib3 follows from the DC loop. An open-loop replica
       was tried first and gave 94 uA of I1 sigma over 30 seeds (schematic, ``signoff sim``
       of the offset testbench at tt).
     - Row ``standing_current`` (I1 in 410 to 510 uA at every corner, 0 and 300 uA);
       ``offset`` prints I1 and I3 over 30 seeds
   * - S2
     - The control path could not carry the whole standing current plus 300 uA from 1.14 V.
     - Blocks offset, DC loop
     - The sink has a fixed mirror part of 350 uA and a controlled part of 0 to about 590 uA.
     - Row ``loop_range`` (integrator output in 0.1 to 1.0 V at every corner, 0 and
       300 uA); ``dcloop`` at 0 and 300 uA
   * - S3
     - Rows that the specification requires on the extracted core were judged on the
       schematic, so a layout could lose bandwidth with CI still green.
     - Risks every extracted row
     - The core is not drawn yet. Transimpedance, bandwidth, peaking, THD and noise stay on the
       pending list until the extracted core replaces the schematic one in these benches.
     - The pending list; the configuration of the drawn core once it exists
   * - S4
     - A 60 to 100 uA test step at 100 MHz needs dump peaks above M1's standing current, which
       clips the xn branch while the line fit still passes.
     - Risks test linearity
     - The step is about 20 to 25 uA at 100 MHz, and the dump current is limited.
     - Rows ``test_dump_m1`` and ``test_dump_xn`` (at most 200 uA and 200 mV at 100 MHz);
       ``testmode`` also writes no record when a dump leaves that range
