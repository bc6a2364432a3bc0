Design review of cgm_bias
=========================

The plan was reviewed before any circuit existed, by hunting concrete
failing cases in the plan and the kit's models. A second reading of the
plan added three cases (C1 to C3). The table keeps each case with the fix
that the design now carries and the run that covers it. "Met" means the row
passes in the last ``signoff run`` on the schematic; pending items are in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - Folding sources slaved at 0.8 I_T put a large common-mode current on
       each branch, and the summer mirror's lag turns it into right-half-plane
       zeros (phase margin 10 to 52 degrees).
     - high
     - I_F = I_T/2 + 1.5 Iref, so the branches carry Iref whatever the tail
       does. The common-mode path that is left shows as a shelf of the loop
       gain near 1 MHz, which the loop bench measures.
     - ``loop_pm`` at every corner and Iref; ``overshoot_pct`` in startup
   * - 2
     - pfet_01v8 has no headroom at ss_cold, 1.62 V: folding sources in
       triode, branches starved.
     - high
     - Every PMOS in the signal path is pfet_01v8_lvt, the folding sources
       have 0.2 V of res_high_po degeneration, cascode wells sit on their
       sources.
     - gm bench headroom figures (``fa``, ``vdd_vcm``, ``tail``); supply rows
   * - 3
     - VCM stack run at Iref while the pair runs at 3.4 to 7.1 uA a side
       moves the tail node under the cascoded tail's headroom.
     - medium-high
     - cm_bias is fed from a bank slave at I_T/2 (pair density in a full
       pair unit) plus an Iref source that replaces the R_ref sink's draw.
     - gm bench ``tail`` at every corner
   * - 4
     - A probe at the tail gate alone leaves a slave loop closed and reads
       no phase margin.
     - medium
     - The top level is wired once, in ``cgm_bias_split``, with the summer
       output (SUM) and the VG0 net on ports of their own. ``cgm_bias``
       joins them, and the loop bench puts the Tian probe between them, so
       the whole VG0 net is on the load side, slave units included.
     - ``loop_pm``
   * - 5
     - Curvature under-budgeted: ss_cold, res high, Iref 2.4 uA gives +2.7 to
       +5 % from the pair alone.
     - high
     - Pair 16/16, gm/ID near 11.5 at ss_cold. A DC sweep of the pair alone,
       run once while sizing, gave +1.7 % at that case; the gm bench on the
       schematic reads +1.04 %.
     - ``gm_x1`` .. ``gm_x8`` at ss_cold, Iref 2.4 uA
   * - 6
     - VG0 released at the supply latches high when the tail outgrows the
       folding sources.
     - high
     - Collapse clamp on VG0, see C2 for its trigger.
     - ``start_x1`` .. ``start_x8`` with rail = 1
   * - 7
     - Zero state: a small folding trickle leaves VG0 at ground or slews it
       slowly.
     - medium
     - k = 1.5: the A branch gives 1.5 Iref, the mirror takes back 0.5 Iref,
       VG0 slews at Iref/C.
     - ``start_x*`` with rail = 0, Iref 1.6 uA
   * - 8
     - Start-up misses 20 us (low damping, dead time of the fold diode).
     - high
     - Fixes 1 and 7, a smaller bank unit (VG0 near 6 pF) and a VCM kick
       (C3).
     - ``start_x*`` at every corner
   * - 9
     - Mismatch budget taken at 2 uA only; at 1.6 uA the stretch row is at
       risk.
     - medium
     - Pair 256 um2, degenerated folding sources, sinks and summer mirror of
       196 um2 each.
     - ``gm_sigma_x*`` and the stretch rows at 1.6 uA
   * - 10
     - Planned devices longer than the model bins (L up to 44 um).
     - low
     - Every L is at most 20 um; longer devices are series stacks.
     - every bench (ngspice stops on a missing model)
   * - 11
     - CI time: the 1 ms ramps dominate.
     - low
     - The ramp runs with a 100 ns step limit.
     - run time of ``.ci/run`` in the README
   * - C1
     - The start-up bench compares each run with its own end, so a latched
       or drifting output passes.
     - high
     - The final currents come from a separate reference run (plain power-up
       at the same corner and Iref) whose gm x R is checked by its own row;
       the forced run is kept 100 us past the 20 us mark.
     - own rows ``startup_reference``; ``start_x*``
   * - C2
     - The clamp acts only below 0.5 V on FA and FB, so a partial collapse
       just under the pair's saturation holds VG0 near 0.95 V.
     - high
     - The clamp now triggers on lost cascode current: a sense PMOS on each
       folding node copies its cascode's VSG, and the clamp pulls VG0 down
       only while both branches starve. A first version that tripped on the
       B branch alone fired during normal start-up (see the notes).
     - own row ``start_mid_x8`` (VG0 held at 0.45 and 0.55 of VDD)
   * - C3
     - The clients' gates load VCM with about 40 pF, which the slaved feed
       alone charges in about 40 us.
     - high
     - A start-up kick in cm_bias pulls VCM up until the slaved feed
       arrives; every client gate is on VCM in the start-up bench.
     - ``start_x*``
