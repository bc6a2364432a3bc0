Design review of cgm_bias
=========================

The plan was reviewed before any circuit existed, by hunting concrete
failing cases in the plan and the kit's models. A second reading of the
plan added three cases (C1 to C3). The table keeps each case with the fix
that the design now carries and the run that covers it. "Met" means the row
passes in the last ``signoff run``, on the extracted core; pending items are in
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
     - The transient benches run with a step limit (deck parameter
       ``step_limit``) chosen from sweeps down to 2.5 ns, 92.5 ns for the
       1 ms ramps, and each transient figure is run again at half of it.
     - own rows ``start_step``, ``start_mid_step``, ``function_step``,
       ``idd_step``; run time of ``.ci/run`` in the README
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

Review of the first landed design
---------------------------------

The landed schematic was reviewed by reading its cells and benches and by
running them in a copy at the locked corners, at crossings of the
specification's ranges, with finer time steps and under mismatch. Each
finding below carries its failing case as it was reproduced, and the run or
row that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - The transient benches' 100 ns step with gear damps the clamp's events
       of about 100 ns: start_x8 at tt, 1.6 uA, 1 us ramp, rail 0 reads
       0.19 % at 100 ns and 3.64 % at 5 ns (10.7 % at ff_hot).
     - high
     - Each transient figure is run again at half its step limit, and the
       limits (18.5 ns for 1 us ramps, 92.5 ns for 1 ms ramps) come from
       sweeps down to 2.5 ns on the redesigned circuit, recorded in the
       notes.
     - own rows ``start_step``, ``start_mid_step``, ``function_step``,
       ``idd_step``
   * - R2
     - The slaved folding sources sit in triode (0.33 to 0.37 V of VSD
       against 0.35 to 0.53 V of VDSsat). At ss, 85 C, 1.62 V, res low,
       1.6 uA gm_x1 reads -5.65 % and the loop -136 degrees with the clamp
       engaged at the operating point; tt there reads -91 degrees.
     - high
     - Folding sources as five equal 32/8 units at 0.21 V of degeneration,
       FA and FB placed by VBPC, bank quarters 7/3.5 with their own cascode
       bias, wide VCM feeds, every ratio a count of equal devices. Every
       matched group keeps at least 50 mV over VDSsat at the six corners
       (extracted core), and the branches carry 0.75 Iref or more.
     - own rows ``headroom_pair`` .. ``headroom_feeds`` at every corner;
       project corners ss_hot_low, tt_hot_low and ss_cold_low;
       ``make crossings``
   * - R3
     - A normal power-up is a chain of clamp firings: VG0 outruns SLV and
       VCM, both branches starve, and the clamp dumps VG0 and with it VCM's
       slaved feed.
     - high
     - A changed start-up and clamp scheme, reviewed before it was built
       (next table): the folding sources carry their Iref share in the same
       units as the slaved part, so SLV sits near its working point before
       VG0 rises; a keeper holds VCM; the clamp is a latch that needs both
       branches well under their cascodes' turn-on while the tail draws
       current, and pulls VG0 with a copy of a sixteenth of the tail.
     - ``start_x*`` and ``start_mid_x8`` with rails 0, 0.45, 0.55 and 1 at
       every corner; ``ripple_x*``; the review of the changed scheme read the
       latch node at or under 0.05 V, with VDD above 0.4 V, in every plain
       power-up it ran (12 corners, schematic)
   * - R4
     - Mismatch at ss, 0 C, 1.62 V, res low, 1.6 uA: sigma 2.25 % against
       1.22 % at tt, with two samples at -7.9 and -7.5 %.
     - medium-high
     - The device that left its region was the slaved source (R2). The
       extracted core reads a sigma of 1.91 % there against 1.56 % at tt,
       with no sample beyond -4.4 %.
     - own rows ``gm_sigma_x1_ss_cold_low`` and
       ``gm_x1_ss_cold_low_samples`` (every sample within 5 %)
   * - R5
     - The VCM feed (cm_bias xm2) has 0.171 V of VSD against 0.172 V of
       VDSsat at ss, 0 C, 1.62 V, res low, and is 9 mV short at ff, 85 C,
       1.62 V, res low.
     - medium
     - The feeds are 32/1 and 8/1 lvt in weak inversion: at least 60 mV of
       margin at the six corners.
     - own row ``headroom_feeds``
   * - R6
     - The start-up bench's open switch leaks about 30 nA into VG0 at
       1.98 V, 85 C, so the reference run depends on rail (-1.14 % against
       +1.34 % at ff_hot, 1.6 uA).
     - medium
     - 8/1 and 16/1 switches with their gates 0.3 V beyond the rails while
       open: at most 1.7 pA, and the reference run agrees for both rails to
       seven digits.
     - own row ``startup_switch``
   * - R7
     - Five decks repeat the copy pairs and the R_ref meter, and the loop
       bench copies the top-level wiring with nothing checking the two
       agree.
     - low
     - One fixture, ``client_fixture``; ``cgm_bias_split`` carries SUM and
       VG0 on separate ports, ``cgm_bias`` ties them by instance, and the
       loop bench instantiates the split level.
     - every bench
   * - R8
     - No row keeps these cases from coming back.
     - medium
     - Own rows: ripple at every corner, the project corners with every row
       at them, mismatch through the transients (10 samples of the plain
       power-up and of the loop at ff_hot, 1.6 uA), headroom, and the
       loop's gain margin.
     - ``ripple_x*``, ``start_mismatch_*``, ``loop_pm_mismatch``,
       ``loop_gain_margin``

Review of the changed start-up and clamp
----------------------------------------

The changed folding sources, start-up and collapse clamp were reviewed on
the committed cells, with the specification and a note on the change as the
only inputs. The review ran 75 ngspice runs on the schematic: plain
power-ups with VG0 free at 12 corners and crossings with ramps of 1 us,
100 us and 1 ms; VG0 held at 0.45 to 0.85 of VDD and at VDD; supply dips
to 0.6 V, steps between 1.62 and 1.98 V and brown-outs to 0 V while
running; a reference that arrives 20 us after the supply; five mismatch
samples of the collapse case; the loop at nine crossings, counting every
0 dB crossing. It found no fault that fails a requirement. It did not run
the extracted core, mismatch on plain power-ups or dips, or the whole
``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - The idd bench at tt, 2.4 uA reads 36.96 uA of core current against
       the 40 uA limit (schematic, the same at 92.5 and 46.25 ns), a margin
       of 7.6 %.
     - medium
     - None. The limit holds at typical only, and the ``.ci/run`` on
       commit 7f0ab55 reads 36.96 uA there with the core extracted. Most
       of the current is the folding units' I_T + 3 Iref, which the
       start-up and the branch headroom need.
     - ``idd_core`` at 1.6, 2 and 2.4 uA
   * - S2
     - The note on the change claimed at least 0.059 V of VDS over VDSsat,
       but the gm bench reads 0.054 V for the folding sources at ss, 85 C,
       1.98 V, res low and 0.058 V at ff, 85 C, 1.62 V, res low (1.6 uA).
     - low
     - The design notes now quote 50 mV, and the least margin of every
       crossing is recorded (0.053 V at tt and ss, 85 C, 1.62 V, res low,
       1.6 uA, extracted core).
     - ``headroom_*`` at the six corners; the Crossings table
   * - S3
     - In a 1 ms ramp at ff_hot, 1.6 uA (18.5 and 9.25 ns), the latch sits
       set while VDD is 0.05 to 0.29 V and resets at 0.30 to 0.35 V. VG0
       stays under 0.1 V and the outputs settle to 2e-5 %.
     - low
     - None. Under 0.3 V of supply the latch's inverters have no defined
       state, and the pull-down, one nfet in series with a sixteenth of the
       tail, draws nothing from VG0 there. The design notes describe it.
     - ``start_x*`` with 1 ms ramps at tt, ss_cold and ff_hot

Review of the signed-off design
-------------------------------

The design that first ended ``SIGNOFF PASS`` on both configurations was
read against its GDS, its benches and the kit's skewed process corners,
which the configuration did not run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - L9
     - The pair's four fingers shared one diffusion, A at its ends (SA/SB
       0.29/49.16 um) and B inside (16.58/32.87 um). With those SA/SB,
       gm_x1 moves by +1.42 to +2.51 pp (gm bench, tt, ss_cold, ff_hot).
       Magic's extraction writes no SA/SB, so no run saw it.
     - high
     - The pair is two islands, A|B and B|A, every finger at 0.29/16.58 um;
       every matched group has equal ends on both sides, and cells/ carries
       the drawn sa/sb. The extraction's missing SA/SB stays open as a
       'tool:' row in signoff/pending.
     - cgm_core rows ``pair_sa_sb``, ``groups_sa_sb``,
       ``schematic_sa_sb`` (matching bench on the GDS); planted fault
       ``pair_finger_at_end``
   * - L10
     - One A finger sat 3.4 um from the folding sources' n-well, the others
       8.8 to 20.8 um. The models have no well-proximity terms.
     - medium
     - The pair sits 12 um from every well, and every matched group's sides
       are equally far from each well edge. Metal crossings over the matched
       gates and the IREF trunk's place were levelled in the same change.
     - ``pair_well``, ``pair_well_min``, ``groups_well``, ``groups_metal``
   * - L11
     - supply_x1 read -1.48 % at fs, 85 C, 1.62 V, res and cap low, 2.4 uA
       (limit 1 %), with 0.107 V of margin on the pair. A bench slip hid a
       second miss there: the B cascode had -0.012 V of VDS - VDSsat, read
       as +0.117 V.
     - high
     - Folding units' degeneration 37 instead of 50 kOhm and VBPC's diode
       0.5/4 instead of 0.5/5; the headroom groups are vectors filled by
       index. The supply row reads -0.58 % there, the B cascode 0.058 V
       (extracted core; -0.78 % and 0.044 V on the schematic with the
       drawn SA/SB). Three VBPC schemes that failed are in the notes.
     - fs_hot_low and sf_hot_high as project corners with every row; the
       Crossings table with fs, sf and the supply bench;
       tests/test_gm_deck.py
   * - L12
     - headroom_feeds read 0.0187 V at fs, 85 C, 1.62 V, res low, 1.6 uA
       against 0.02 V.
     - medium
     - Slaved feed 32/1 and 64/1, and the Iref feed from a local diode at
       half the density; 0.046 V there.
     - ``headroom_feeds`` at fs_hot_low
   * - L13
     - model_agreement checked only the summer's current accounting. Its
       curvature, copy and load terms came from pairs at the closed loop's
       operating point and telescoped to the measured gm, so g_small taken
       10 % high moved curvature to +10.4 % and copy to -9.05 % and the
       agreement only to +0.94 pp (tt, 1.6 uA).
     - high
     - The model solves its own balance, D(I_T) = D_in + i_sum(I_T), from
       the replica pair, the summer, the bank and its loads, and the copy
       pair run alone, none of them biased from the closed loop, and reads
       the copy pair's gm at the bank's current for that I_T. The planted
       chord slip reads -50.2 pp. A slip in g_small alone still moves only
       the split between curvature and copy (recorded in the notes).
     - ``model_agreement``, ``model_tail``, ``model_accounting``; faults
       ``model_chord_half_vd`` and ``fb_sink_short``
   * - L14
     - The core's sink bench held the core's neighbours' nets with ideal
       sources.
     - low
     - bench/sinks.py builds the bench around the real casc_bias, cm_bias
       and out_bank and reads each sink on its own cascode.
     - cgm_core ``sink_ratio``; tests/test_sinks.py
   * - L15
     - The datasheet gave 67 kOhm/N client loads against the fixture's
       48 kOhm; the VBPC comment gave FA 0.55 to 0.6 V under VDD against
       0.463 to 0.655 V; the start-up plot showed IOUT1 near 18 uA at
       t = 0; the layout script's docstrings had drifted (5/0.5 against
       6.5/0.65).
     - low
     - The load comes from the gm run; the comment quotes the gm bench;
       the forcing switch's gate drives ramp with the supply; the
       docstrings follow the netlist.
     - datasheet, plots, cells/casc_bias.spice

Review of a tail share for VBPC
-------------------------------

Before it was built, a change that fed VBPC's diode from Iref/4 and about
I_T/28 from a new slave of VG0 was reviewed in a copy. The review swept the
loop's return current with VG0 forced and SUM tied to it, took operating
points from six starting guesses, and ran the loop bench at nine corners.
It ran no start-up transient and no mismatch sample.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - V1
     - No second state in the sweeps at tt, ss_cold, ff_hot, ss_hot_low,
       tt_hot_low and fs_hot_low (2.4 uA); the sweeps found the known second
       state of VBPC tied to SLV, so they can see one. Sweeps at the sf
       corners and at fs, 1.6 uA were not run.
     - note
     - The change was not built. Our own gm run at fs, 1.6 uA then landed at
       I_T 42 uA, and with a third of the current from the tail VG0 released
       from VDD at ff_hot settled 85.9 % off (start-up bench).
     - doc/notes.md, "The supply row and the B cascode at fs"
   * - V2
     - Above the working point the current that pulls VG0 back falls to
       -0.16 uA (about 11 % of Iref) at tt, 85 C, 1.62 V, 1.6 uA with I_T
       near 40 uA, in the committed design too.
     - should fix
     - Fixed by the starve bleed (R23).
     - ``start_x*``, ``start_mid_x8``, ``start_vdd_unclamped_*``
   * - V3
     - Loop: gain margin 11.28 dB at worst (ff_hot, 2.4 uA), phase margin
       99.2 degrees (sf, 85 C, 1.62 V, res low, 1.6 uA).
     - note
     - None needed; the built design is covered by the loop rows.
     - ``loop_pm``, ``loop_gain_margin``
   * - V4
     - The folding sources' least margin fell to 0.0445 V, under the
       design notes' 50 mV, and the bias table still described the old
       diode.
     - should fix
     - The built fix keeps 0.051 V; the design notes and the bias table
       were brought up to date.
     - ``headroom_sources``

Review of the programmable R range plan
---------------------------------------

Before anything was built, the plan for RSEL1 and RSEL0 (R_ref fixed at
20.4 kOhm, the replica's size switched from half a unit to four units, the
Iref sinks scaled with the code) was reviewed against the specification
and the rows that the R range must meet. The review emulated the plan in
schematic ngspice copies (ideal code drivers with 10 ns edges, switches of
kit devices, loads scaled by the typical unit currents, nothing extracted).
Nothing of the plan is built; its parts stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - The folding diode's slave stayed one quarter, so the sources followed
       one unit and not the tail: at code 11 (tt, 1.6 uA) the branches fell
       to 0.16 and 0.21 uA and the clamp set at the operating point (gm
       -10.7 %); code 00 read +29 % with 137 uA of core current.
     - high
     - The slave must switch with the tail's quarters, so that the sources
       carry I_tail/4 at every code. Built: the slave grows with the tail.
     - ``range_gm_x1`` to ``range_gm_x8``; the planted fault
       ``range_slave_unswitched`` leaves the slave at one quarter
   * - R2
     - Code 00, even with R1 repaired: ff_hot, 1.6 uA gives +10.5 % (x1)
       at 105 uA a unit, the folding sources 0.63 V and the VCM feed 0.08 V
       short of saturation; fs_hot_low moves 6.1 pp over the supply range;
       at tt VCM sits 0.066 V under a 1.62 V supply. A 16/16 unit at
       100 uS runs at gm/ID 4.4.
     - high
     - Open. Switches cannot give the core four times today's current
       within 1.62 V; cm_bias, its feeds and the folding units would have
       to be resized for code 00, or a client would take two units at
       code 01.
     - ``rsel_code_00``
   * - R3
     - Code 00 has a second stable state at about twice the unit current:
       2 of 30 mismatch samples at tt, 1.6 uA (+35 and +37 %, 140 uA), a
       1 us power-up with one of those seeds, and the nominal circuit at
       fs_hot_low. Both branches stay alive, so the clamp cannot see it.
     - high
     - Open, with R2.
     - ``rsel_code_00``
   * - R4
     - A code change that adds tail quarters (00 to 11) pulls VG0 from 1.07
       to 0.81 V in 50 ns by charge sharing, and at ff_hot FA and FB sit
       near 0.22 V for about 3 us and the clamp sets. 11 to 01 and 01 to 00
       settle, but FA dips to 0.155 V at ff_hot on 11 to 01.
     - high
     - Check 01 to 11 and 10 to 11 first; otherwise restart the loop from
       its zero state on a code change, since power-up settles in 8 to
       13 us. Built without a restart: the changes settle and the clamp
       stays clear (R16).
     - ``code_change_x1`` to ``code_change_x8``, ``code_change_clamp``
   * - R5
     - Sigma at tt, 1.6 uA (schematic, seeds 1 to 30): 1.24 % at code 01,
       1.86 % at code 10, 2.22 % at code 11 (worst sample -5.13 %), about
       2.5 and 3.0 % once scaled by the extracted core's 1.68 %. The
       unscaled share and the mirror weigh against an FB sink of 0.5 Iref.
     - medium-high
     - Scale the share with the sinks, or switch in more folding
       degeneration at codes 10 and 11, where the sources have 0.21 V of
       headroom at fs_hot_low. Built: the Iref split scales the share with
       the sinks.
     - ``range_sigma_x1`` to ``range_sigma_x8``
   * - R6
     - Core current at code 00 with R1 repaired: 73.7 to 76.0 uA at tt
       against 80 uA.
     - medium
     - With R2.
     - ``rsel_code_00``
   * - R7
     - The plan puts the switched tail quarters, the slave and the cm_bias
       feed in out_bank and cm_bias, which are neither drawn nor extracted.
     - medium
     - Move the switched parts into the drawn core, or draw those blocks.
       Open: the built range sits in cgm_range, out_bank and cm_bias.
     - ``rsel_layout`` in ``signoff/pending``
   * - R8
     - The code 00 replica, a single A|B island, is not common-centroid; a
       0.1 mV gradient offset is 0.2 % at Vd = 49 mV.
     - medium
     - With R2; otherwise an A|B and a B|A island for code 00.
     - ``rsel_code_00``
   * - R9
     - An RSEL input near the inverters' trip point can leave a gate's
       transmission gate and its pull-down both partly on, shunting VG0,
       IREF or GB; GB is fed through 20 kOhm, so 10 uA moves Vd by 0.2 V.
       Not simulated.
     - medium
     - Schmitt-trigger inputs of kit devices and non-overlapping enables,
       then the 50 us mid-rail row at every corner. Built with Schmitt
       inputs; each switch's gate and pull-down take a code line and its
       complement, without a non-overlap delay (R19).
     - ``mid_rail_x1`` to ``mid_rail_x8``, ``mid_rail_clamp``,
       ``mid_rail_current``
   * - R10
     - The plan leaves out the error model; the model bench finds its groups
       by their nets, which switched gates and split sinks change. A swap of
       the two code bits is caught trivially at code 01.
     - medium
     - A code input to the model with share and unit-count terms; a subtler
       planted fault, such as the slave left unswitched, which only the
       other codes catch. The fault is built; the model is not.
     - ``range_slave_unswitched``; ``rsel_model`` in ``signoff/pending``
   * - R11
     - The loop margins at codes 00 and 11 were not run; the bank's larger
       transconductance at code 00 raises the loop gain's shelf against
       today's 12.0 dB of gain margin.
     - medium
     - The loop bench at every code and corner. Run: codes 10 and 11 fell
       short of 10 dB of gain margin (R18).
     - ``range_loop_pm``, ``range_loop_gain_margin``
   * - R12
     - The series NMOS drain switches, gate at VDD with FA 0.41 to 0.61 V
       under VDD, work as cascodes rather than switches; at DC harmless
       (code 11, fs_hot_low: -0.73 %).
     - low
     - Describe them as such, or use transmission gates. Built as
       pfet_01v8_lvt 4/0.35 switches with their gates at VSS when on.
     - ``range_gm_x1`` to ``range_gm_x8``
   * - R13
     - The curvature that the plan feared stays small: gm error at ss_cold,
       2.4 uA is +0.29, +1.03, +0.91 and +0.06 % at codes 00 to 11, and
       codes 10 and 11 power up within 1 % in 8.2 to 12.9 us (tt,
       fs_hot_low).
     - note
     - None.
     - none


Review of the R range's design
------------------------------

The design that the plan's review led to was reviewed once more before it
was built, with the specification, the draft cells and benches (commit
a4731f7 of a scratch branch) and the R range's rows as its only inputs.
That draft set u = 1, 2 and 4 with the replica's fingers, the bank's tail,
the folding and VCM slaves and cm_bias's stack, and ran every copy of IREF
at 0.75 Iref at codes 10 and 11 through a third of the input diode
switched onto IREF. Runs made for the review: the gm bench at codes 10 and
11 at all eight corners and 1.6 and 2.4 uA, the startup bench at code 11
at ss_cold, a code-change deck (01 to 00 to 11 to 01, kit inverters with
10 ns edges) at tt, ff_hot and ss_cold, a mid-rail deck at tt, the logic
alone at three corners, and 30 samples at code 11, tt, 1.6 uA; all on the
extracted core with the other blocks as schematic. The supply, loop, idd
and compliance benches were not run for it at codes 10 and 11. R18 and R19
came from the runs made while building.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R14
     - At code 11, sf_hot_high, 2.4 uA the bank's tail cascode had 0.0137 V
       and the summer's output cascode 0.0116 V of headroom (0.041 and
       0.070 V at code 01), since VG0 and TAIL fall with the unit current
       while VBNT and VBNC fell only as far as 0.75 Iref takes them. gm at
       code 11 also rose with Iref: +3.64 % at ss_cold, 2.4 uA (+1.04 % at
       code 01), curvature at a Vd that stayed at 0.75 Iref R_ref.
     - high
     - A second third of the input diode at code 11, so every copy of IREF
       runs at 0.6 Iref there: 0.048 and 0.049 V of headroom at
       sf_hot_high, 2.4 uA, and +2.0 % at ss_cold, 2.4 uA (gm bench,
       extracted core).
     - ``range_gm_x1`` to ``range_gm_x8``, ``range_headroom_pair`` to
       ``range_headroom_feeds``
   * - R15
     - The six added replica fingers a side sit in cgm_range, which is not
       drawn: at code 11 three quarters of the replica carries no drawn
       stress, well or gradient context, so its sigma is optimistic.
     - medium
     - Draw them in the core's pair row with dummies and their drawn sa/sb.
       Done: eight A|B and B|A islands, each code's set common-centroid
       about the row's centre, every finger at SA/SB 0.29/16.58 and 14 um
       from the well edge. The switches stay undrawn.
     - ``pair2_*`` and ``pair3_*`` rows of the core's matching bench;
       ``rsel_layout`` in ``signoff/pending``
   * - R16
     - Code changes with kit inverters: the clamp's latch stays under
       10.4 mV and every output is within 1 % about 5 us after each change
       (tt, 2 uA; ff_hot and ss_cold, 1.6 uA); at 01 to 11, ff_hot, FA and
       FB rise to 1.76 and 1.82 V and VG0 dips to 0.454 V. Not run at half
       the step.
     - note
     - The code change bench reruns at half the step.
     - ``code_change_step``
   * - R17
     - Schmitt inputs with 0.42/2 legs: thresholds 1.14 and 0.46 V at tt,
       and at sf_hot_high the upper one only 0.175 V above VDD/2; 2.66 uA
       of extra supply current with a pin at VDD/2 (tt) and up to 4.9 uA at
       ff_hot; an open pin has no level.
     - low
     - NMOS legs 0.42/4 and PMOS legs 0.42/2 put the thresholds at 1.20 and
       0.47 V (tt) and 1.04 and 0.41 V (sf_hot_high), with 1.4 and 2.4 uA
       at VDD/2 (tt, ff_hot); a 0.5/20 pull-down on IREF holds an open pin
       low at about Iref/10.
     - ``mid_rail_current``, ``mid_rail_clamp``
   * - R18
     - The loop bench at codes 10 and 11 read 8.4 and 7.2 dB of gain margin
       at fs_hot_low, 1.6 uA (10 dB needed): the common-mode shelf of the
       loop gain rises with the tail, and VG0's capacitance did not grow
       with it. 10 pF more on VG0 gave 15.0 dB at code 11, tt, 2 uA.
     - high
     - About 6 pF on VG0 at codes 10 and 11 and 4 pF more at code 11,
       switched at the plates' gates (R22): 11.5 dB at fs_hot_low, 1.6 uA,
       at both codes.
     - ``range_loop_gain_margin``
   * - R19
     - Each gate switch's transmission gate and pull-down are driven by a
       code line and its complement, so both conduct for the length of one
       inverter edge when the code changes. No non-overlap delay was built.
     - low
     - None built: the code change rows hold with it; a non-overlap delay
       was not tried.
     - ``code_change_x1`` to ``code_change_x8``
   * - R20
     - Code 00 still gives code 01's 50 uS a unit with no sign to the user.
     - note
     - Said in the datasheet's ports and R range sections and in the
       README; a status output was not added.
     - ``rsel_code_00`` in ``signoff/pending``
   * - R21
     - Code 01 against the commit before the range (f5b40a5): the x1 gm
       error moves by at most 0.0035 pp (ss_cold, sf_hot_high, ff_hot,
       2.4 uA), and VBPC, VBNC, VIREF and I_T agree to four digits. But in
       the whole run the least phase margin falls from 96.8 to 92.5 deg
       (ss_cold, 2.4 uA) and the worst start-up error from 0.028 to
       0.37 % (ss_hot_low, 1.6 uA, VG0 from VDD), where code 01 was to
       stay as it was. Without the VG0 capacitors that start-up reads
       0.057 %: held at VG0 while off, their depletion capacitance still
       loads VG0.
     - medium
     - The capacitors now switch at their gates (R22).
     - ``rsel_code01_margins`` in ``signoff/pending``
   * - R22
     - From VDD under mismatch at 1.6 uA, 9 of 60 samples at code 01 and 14
       of 30 at code 11 missed 1 % at 20 us.
     - high
     - Plates switched at their gates; latch set at Iref/5.
     - ``start_vdd_mismatch_*``, ``range_start_vdd_mismatch_*``
   * - R23
     - From VDD at fs_hot_low, 1.6 uA, a sample whose latch set late was
       165 % off at 20 us; the summer's own pull-back is 0.09 uA.
     - high
     - Starve bleed on A's healthy sense, one leg per tail unit.
     - ``start_vdd_unclamped_*``, ``starve_at_rest``
