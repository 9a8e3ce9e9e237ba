Design review findings
======================

This table follows each finding of the design review of the tilemint plan, and of
its two later readings, to its fix and to the test or run that covers it. Where that
test is still to be built, the row names the build step that will build it. The rows
R4-1 to R4-8 come from a review of the sizing's changes to the input stage (the CCDA
dead band, the cascoded NMOS tails, the stiff CCDA units, the replica fraction and
the Gm spread budget), run by simulating the input stage and reading the study. R4-9
came from comparing the sizing's class-AB loop with the op-amp's operating point.
R5-1 to R5-5 are the plan's review of the operating box. R6-1 to R6-8 come from a
review of step 3b's redesign over the box by a reviewer with no part in it, who ran
the loop, dc, noise and startup benches and decks of their own on the redesigned
schematic at corners of the box.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR1
     - At VCM of 0 V or VDD a plain follower drives its output into a rail, where
       the output device is in deep triode and the loop gain never reaches unity.
       The clean design would then fail ``gbw_min``, ``gbw_spread`` and
       ``phase_margin`` at every corner.
     - high
     - A DC source of VCM − VDD/2 in the feedback path, in series with the probe,
       holds the output at VDD/2 while both inputs sit at VCM. Common-mode steps of
       VDD/36 land on 0 V, VDD/2 and VDD at every supply.
     - The loop bench in ``signoff/opamp.toml`` at tt, ss_hot and ff_cold on the
       schematic, whose deck refuses a step more than 50 mV from VDD/2 or without a
       single crossing. Every step crossed once, with the least GBW 5.82 to
       6.27 MHz (``doc/opamp.md``, section "Loop gain"). Planted op-amps in
       ``tests/test_loop_bench.py`` check the refusals.
   * - DR2
     - With the pairs in moderate inversion, the CCDA ratio set to 1 moves the
       rail-end Gm by only 10 to 23 %, so the fault can stay inside the 25 %
       ``gbw_spread`` row.
     - medium
     - The pairs stay in moderate inversion, because strong inversion breaks the
       input overlap and the noise budget. Where the nominal spread leaves room, the
       project adds its own tighter ``gbw_flat`` row and a second fault entry aimed
       at it.
     - The section "Gm spread with the CCDA ratio at 1" of ``doc/sizing.md`` from
       ``make sizing``, with the predicted spread nominal and with the ratio at 1 per
       CI corner, and the band for ``gbw_flat``. With the replica fraction and the
       dead band, the ratio-1 fault is predicted at 53.5 to 55.5 % against 10.4 to
       11.7 % nominal. On the loop bench at the CI corners, the fault's spread is
       46.8 to 48.2 % against 15.6 to 17.4 % nominal, so ``gbw_spread`` catches
       it, and the fault entry ``ccda_ratio`` holds that. The loop's nominal spread
       includes the higher poles, so the band with the sizing's 5 points each side
       narrowed to 22.4 to 41.8 %. The ``gbw_flat`` row sits at 23 %, with the
       fault entry ``ccda_ratio_flat`` (``doc/opamp.md``, section "Sign-off
       configurations").
   * - DR3
     - With the first plan's Gm of 150 uS, the folding devices have about the gm of
       the pairs, so their noise reaches the input at about unit gain and the input
       noise at 10 kHz lands well above the ``noise`` row.
     - high
     - The current moves from the folding branches to the pairs (I0 of 20 to 30 uA,
       Gm of 300 to 450 uS), and the folding devices are long at low gm/ID. The
       sizing budgets the thermal and flicker noise of every device from the study's
       noise tables.
     - The noise budget in the section "Noise" of ``doc/sizing.md`` from
       ``make sizing``, which refuses a sizing above 24 nV/√Hz (21.44 nV/√Hz at tt),
       and its second simulation in ``tests/test_sizing_simulated.py``. The noise
       bench at tt agrees with that budget within 20 % in
       ``tests/test_noise_step.py`` (21.77 nV/√Hz), and holds the ``noise`` row in
       ``signoff/opamp.toml``.
   * - DR4
     - With the first sizes, σ(Vos) at VDD/2 is 2.5 to 3.2 mV, so a trim reach of
       ±4.16 mV leaves any sample above about 4.7 mV untrimmed.
     - high
     - The sizing computes σ(Vos) from the pairs, folding devices and mirrors and
       sets the reach to at least 4 σ(Vos) + 0.5 mV with an LSB of at most 0.6 mV.
       The DAC feeds a binary array into one folding node and a fixed 32-LSB current
       into the other.
     - The section "Offset and trim" of ``doc/sizing.md`` from ``make sizing``, which
       gives σ(Vos), the reach and the LSB (1.06 mV, 6.16 mV and 0.199 mV at tt).
       In ``tests/test_opamp_netlist.py`` the DAC's units give 0.94 of their LSB
       at tt, which takes the same share off the reach (``doc/opamp.md``). The
       40-sample untrimmed offset run and the ``offset_trimmed`` row follow in the
       offset and trim steps.
   * - DR5
     - Just past the end of the trim range every trial code leaves an offset of one
       sign, so a search that keeps a bit while the sign holds ends on the worst
       code. With an LSB of 0.13 mV and 4.4 mV of offset it returns code 63 and
       8.4 mV, where code 0 leaves 0.24 mV.
     - medium
     - ``tilemint.calibrate`` measures codes 0 and 63 first. If both leave one sign,
       it returns the end with the smaller offset and reports the sample out of
       range, and otherwise it searches against the sign at code 0 and compares the
       result with both neighbours.
     - Unit cases of ``tilemint.calibrate`` just past each end of the range in both
       polarities, and with unequal end offsets in both orders, built in the offset
       and trim steps.
   * - DR6
     - An output gm of 0.6 mS into 5 pF puts the output pole at 19 MHz, only 2.4
       times the 8 MHz GBW. The spread row lets GBW run 25 % high, where a macro
       model gave a phase margin of 48°.
     - high
     - The output devices are wide and short at the same 50 uA, so that the output
       gm is at least 1 mS at ss_hot and the output pole sits above
       3 × 1.25 × GBW. The sizing checks this at ss_hot.
     - The section "Compensation and output pole" of ``doc/sizing.md`` from
       ``make sizing``, which gives the output pole at ss_hot (3.9 times GBW). The
       loop bench's least phase margin over the input range is 56.0 to 56.3° at the
       CI corners, and a quarter of the Miller capacitance takes it to 33.8 to 34.5°,
       which the fault entry ``miller_quarter`` holds (``doc/opamp.md``, sections
       "Loop gain" and "Sign-off configurations").
   * - DR7
     - Forty samples of 64 operating points each on the extracted netlist, run once
       for the row and again for the trim-MSB fault, take 13 to 35 minutes for the
       fault alone and push the op-amp's sign-off past its 30 minutes.
     - medium
     - The trim bench sweeps a decoded code source in one ``.dc`` run per sample,
       and its ``post`` script runs the search on the table. The times of one
       operating point and one trim sweep, and the count of ngspice runs per
       configuration, are kept in ``doc/ci_budget.md`` for two cores.
     - The trim bench's single ``.dc`` sweep, built in the offset and trim steps.
       The timings in ``doc/ci_budget.md`` on the first extracted netlist, and one
       CI run pinned to two cores, follow after the layout of step 6.
   * - DR8
     - On the schematic at tt the sweep offset and the follower's error are both
       systematic offsets of tens of microvolts, inside the 50 uV window, so a
       swapped sign or a factor of two would still pass.
     - medium
     - The cross-check runs at trim code 0, where the offset is several millivolts,
       and compares signed values. The follower error Vout − Vin must equal minus the
       sweep offset.
     - The offset cross-check at code 0, and a planted copy with the sign swapped
       that must fail it, built in the offset and trim steps.
   * - DR9
     - Magic's resistance extraction can fail on a cell with no MOS, so
       ``parasitics = "rc"`` on the capacitor and resistor arrays could fail
       extraction, and CI with it, with no design error.
     - low
     - The capacitor and resistor arrays use ``parasitics = "c"``, because the
       kit's ``res_xhigh_po`` model already holds the contact resistance.
     - The ``parasitics = "c"`` setting of the capacitor and resistor arrays, when
       ``tilemint.passive`` is built. The MOS cells use ``"rc"`` today.
   * - DR10
     - A 1:K mirror drawn from K + 1 units cannot give K = 1.5 at all, and for K = 3
       the single reference unit cannot share the centroid of the other three within
       5 nm.
     - medium
     - ``tilemint.match`` draws a ratio as M:N unit counts on one centroid, for
       example 2:3 as B A B A B.
     - The M:N rows of ``tilemint.match`` and ``make check-geometry`` on every
       generated mirror size, when the ratioed mirrors are built.
   * - DR11
     - At ss, 1.62 V and −40 °C, VTn is near 0.56 V and \|VTp\| near 0.69 V, so the
       two pairs overlap only in weak to moderate inversion with tails at a VDSAT
       near 0.1 V. This crossing lies outside the three CI corners.
     - high
     - The sizing computes the overlap at every corner and crossing and refuses a
       sizing that leaves a gap. The crossings run outside CI in
       ``make characterise``.
     - The section "Input overlap" of ``doc/sizing.md`` from ``make sizing``, over
       every corner and crossing (155 mV at this crossing, with the NMOS tail
       cascoded). ``make characterise`` ran the loop bench there: the least GBW
       is 5.47 MHz, the least phase margin 56.1° and the GBW spread 22.1 %, the
       largest over its corners, after CCDA2 went to 2:32 (``doc/opamp.md``,
       sections "Characterisation" and "Misses at the crossings").
   * - R2-1
     - Switches that divert current out of the pairs' own tails close a positive
       loop through the two CCDAs, with gain K1 · K2 · a · b. It is 1.32 at a
       crossover and 1.7 to 5.3 on a supply ramp through about 1.2 V, so both tails
       run away, and an operating point finds only the wanted solution.
     - high
     - The switches are replicas of the input pairs on tail sources of their own, so
       no CCDA output reaches a switch and each CCDA output is bounded by K times its
       reference. This replaces the first fix, which R3-2 and R3-3 broke.
     - The sections "Tail currents" (``make sizing``) and "Supply ramp"
       (``make input-stage``) of ``doc/sizing.md``. The tail budget holds at every
       corner, and both ramps end at the operating point. On the op-amp's
       schematic, ``signoff run signoff/opamp.toml`` holds both tails to their
       operating point after ramps of 10 us and 10 ms (row ``startup_currents``) at
       the three CI corners.
   * - R2-2
     - At ss, −40 °C and 1.62 V the translinear loop stacks the VGS of a standard
       ``pfet_01v8`` output (near 1 V), that of the floating device (0.69 V) and a
       current source, about 1.79 V in all, so the output quiescent current is not
       controlled.
     - high
     - The output and the class-AB control use ``pfet_01v8_lvt`` and
       ``nfet_01v8_lvt``, and the sizing refuses a stack above VDD − 0.1 V at any
       corner or crossing.
     - The section "Class-AB stack" of ``doc/sizing.md`` from ``make sizing`` (1.388 V
       against 1.52 V at that crossing), and its second simulation in
       ``tests/test_sizing_simulated.py``. The dc bench at the ss, 1.62 V, −40 °C
       crossing runs in ``make crossings`` (``doc/opamp.md``), and
       ``tests/test_opamp_netlist.py`` compares the op-amp's stack at both crossings
       with the sizing.
   * - R2-3
     - A beta multiplier left in its zero-current state is settled from the start,
       so the ``startup`` row passes with the bias off. A 10 us ramp also couples
       charge into the bias nodes that a slow supply does not, so a weak start-up
       device can pass the bench and fail in use.
     - high
     - The start-up bench prints ``current_pct`` for the bias and both tail currents
       against their operating-point values at ramps of 10 us and 10 ms, held by the
       ``startup_currents`` row. ``make crossings`` adds a 1 us dip of VDD to 0.8 V
       at the six crossings.
     - ``benches/opamp/startup.sp`` at both ramps, the rows ``startup_currents``
       and ``bias_op``, and the fault ``startup_removed`` in ``signoff/opamp.toml``,
       which ``startup_currents`` catches and ``startup`` alone does not. The 1 us
       dip to 0.8 V runs at the crossings in ``make crossings``.
   * - R2-4
     - A 3.3 V pixel whose native ``nfet_03v3_nvt`` follower is reset near 3 V puts
       the column line above 2 V, beyond the op-amp's input range and across the
       gate oxide of its 1.8 V devices. DRC, LVS and ngspice do not report the
       overstress.
     - high
     - The photodiode is reset from a separate, lower supply that keeps the column
       line within 0 V to the op-amp's VDD. The column bench checks the terminal
       voltages of every 1.8 V device, power-up included.
     - The lower reset supply of R3-6 and the column bench with its terminal-voltage
       checks, built in phase 2.
   * - R3-1
     - At ff, 85 °C and 1.62 V an lvt output PMOS of 40/0.35 at 50 uA has a VSG of
       only 0.25 V, while the top folding source and its cascode need about 0.35 V,
       so both leave saturation at the quiescent point.
     - high
     - The sizing bounds the output VSG from below by the VDSAT of the folding source
       plus that of its cascode plus 50 mV, on both output devices at every corner
       and crossing. A longer output device such as 40/0.5 meets this bound and the
       stack bound.
     - The section "Output headroom" of ``doc/sizing.md`` from ``make sizing``
       (142 mV at ff, 85 °C, 1.62 V, the least over the corners), and its second
       simulation in ``tests/test_sizing_simulated.py``.
       ``tests/test_opamp_netlist.py`` holds the op-amp's operating point at both
       crossings within 10 % of the sizing. At ff, 85 °C the operating point gives
       136 mV. The sizing gave 112 mV there until it solved the class-AB loop for
       the output current, and the case stood as a listed miss until then.
   * - R3-2
     - A loop-gain bound of 0.5 still lets both switches divert a fraction of 0.31 at
       K = 2.3, where each pair carries 2.4 I0 and Gm is 1.7 to 2.2 times its design
       value.
     - high
     - The replica switches of R2-1 remove the loop, so its gain needs no bound.
     - The sections "Tail currents" (``make sizing``) and "Supply ramp"
       (``make input-stage``) of ``doc/sizing.md``, and the ``startup_currents``
       row at both ramps in ``signoff run signoff/opamp.toml``.
   * - R3-3
     - During a supply ramp below VGSn + \|VGSp\| + 2 VDSAT (1.15 V at tt, 1.44 to
       1.6 V at ss and −40 °C) neither pair conducts, so diverting switches carry
       every tail and the loop gain is K1 · K2, above 1 wherever the references sit.
     - high
     - The replica switches of R2-1, which run on their own tails.
     - The section "Supply ramp" of ``doc/sizing.md`` from ``make input-stage``, with
       ramps of 10 us and 10 ms, and the ``startup_currents`` row at both ramps in
       ``signoff run signoff/opamp.toml``.
   * - R3-4
     - ngspice solves the operating point from 0 V, the beta multiplier's dead state.
       With the start-up device removed, the operating point and the end of the
       transient can both be dead, and their ratio can fall within 95 to 105 %.
     - medium
     - The operating point is pinned with ``.nodeset`` at the sizing's bias
       voltages, and the deck prints ``bias_ua``, which the project row ``bias_op``
       holds within the sizing's range over the corners, widened by 20 % at each
       end.
     - The ``.nodeset``-pinned operating point of ``benches/opamp/startup.sp``, the
       ``bias_op`` row and the fault ``startup_removed`` on ``startup_currents`` in
       ``signoff/opamp.toml``.
   * - R3-5
     - At the 10 ns step that ``settle_us`` needs, a 10 ms ramp is a million time
       points, about 33 minutes on an extracted netlist of 300 devices, at each of
       three corners.
     - medium
     - The deck scales its time step with the ramp to about a thousand points, and
       ``doc/ci_budget.md`` records the start-up runs and the fault's reruns.
     - The start-up deck's step, which keeps both ramps near a thousand points, and
       the start-up rows of ``doc/ci_budget.md``.
   * - R3-6
     - The native follower sits 0.16 V above its gate at ff and 85 °C, so a reset
       supply that puts the column line at the op-amp's VDD clips dark pixels by the
       rail gap.
     - medium
     - The column line stays at least 150 mV below the op-amp's VDD, which puts the
       reset supply near 1.3 V and still leaves about 0.9 V of swing at ss and
       −40 °C.
     - The reset supply near 1.3 V and the column bench with its terminal-voltage
       checks, built in phase 2.
   * - R4-1
     - At ff, 85 °C and 1.62 V, with the folding nodes at the voltages that the
       corner's bias gives, the input stage's Gm spread reaches 26 %, past the
       25 % spread row. The lvt PMOS pair leaves saturation near VCM = 0 V.
     - high
     - The sizing's input-stage runs use each corner's folding-node voltages, and
       each CCDA's output count is chosen from those runs (CCDA2 went from 2:23 to
       2:30, and to 2:34 once the bottom folding node was raised in step 3a). The
       loop bench's spread then set CCDA2 at 2:32 in the targets. The worst
       predicted Gm spread over every corner is now 20.5 %, at this crossing.
     - The unit table in the section "Constant gm" and the spread tables of
       ``doc/sizing.md``, from ``make sizing``. ``make characterise`` ran the
       loop bench at that crossing: a GBW spread of 18.2 % and a least GBW of
       5.89 MHz (``doc/opamp.md``, section "Characterisation").
   * - R4-2
     - At VCM = 0 V the bottom folding devices carry the folding current plus the
       PMOS pair's whole tail, 2.5 times the current they were sized for, and leave
       saturation.
     - medium
     - ``mn_fold`` is sized at that largest current (``fold_bottom_largest_ua`` in
       ``sizing.toml``) and runs lighter at mid-supply. The loop bench still found
       it out of saturation at VCM = 0 V, 0.149 V across it against a VDSAT of
       0.219 V at tt, because the bottom node was set at its mid-supply VDSAT.
       The node is now set at the VDSAT of the largest current, 0.259 V at tt.
     - The device table of ``doc/sizing.md``, and the loop bench at the CI
       corners, whose least DC gain and GBW near VCM = 0 V are in
       ``doc/opamp.md``, section "What the loop bench changed".
   * - R4-3
     - With long CCDA2 units in strong inversion, node X2 held 14 pF, charged by
       4.25 uA. After a common-mode step from 0.9 V to 0.1 V the PMOS tail took
       2.1 us to reach 90 % of its step.
     - medium
     - The CCDA units are now 2 um long, which cuts that gate capacitance by about
       four.
     - Not rerun yet. The step bench of step 3a swings the input from 2/9 to 7/9 of
       VDD and reads the slew rate, not the tail's settling, so it does not show
       this case.
   * - R4-4
     - A ratio-1 fault on CCDA1 alone gives 24.5 to 26.1 % of spread, on the 25 %
       line, so it can be missed at ff_cold.
     - low
     - The fault's patch cuts the output units of both CCDAs, which gives 53 to
       54 %.
     - The fault entries ``ccda_ratio`` and ``ccda_ratio_flat`` of
       ``signoff/opamp.toml``. With the patch, the loop bench gives a spread of
       46.8 to 48.2 % at the CI corners (``doc/opamp.md``).
   * - R4-5
     - The ``gbw_flat`` band is drawn from the CI corners only. At ff and 85 °C the
       clean stage's spread is larger, so a limit inside the band could fail the
       clean design if that crossing is added as a corner.
     - low
     - The band is stated for the CI corners, where the row is judged. The spread
       at every corner stands beside it in ``doc/sizing.md``.
     - The section "Gm spread with the CCDA ratio at 1" of ``doc/sizing.md``. The
       case happened with CCDA2 at 2:34: ``make characterise`` gave a loop spread
       of 25.4 % at ss, -40 °C and 1.62 V, past both rows. At 2:32 the largest
       spread over every corner it runs is 22.1 %, 0.9 points inside
       ``gbw_flat`` (``doc/opamp.md``).
   * - R4-6
     - The PMOS tail stays only about 3 % below its ceiling of (1 + K2) I0, and the
       3 σ mismatch of K2 is about the same, so a mismatched sample can pass it.
     - low
     - None in this step. The ceiling guards against a loop, which the replicas
       remove, and a mismatched CCDA only moves Gm at the rail. Mismatch runs of
       the op-amp come with the offset and trim steps.
     - The offset and trim steps.
   * - R4-7
     - The devices hold about 36,500 um² of gate, the bias network's included, and
       the Miller capacitors about 3,550 um² (about 37,000 and 3,200 um² since
       step 3a), so the 30,000 um² ``area`` stretch
       row cannot be met.
     - low
     - None yet. The PMOS tails take most of it, because they must stay stiff with
       0.15 V across them at ss, -40 °C and 1.62 V.
     - The pending row of the ``area`` row.
   * - R4-8
     - The sizing needs five cascode bias lines, but its current budget counted
       three.
     - low
     - The budget counts five cascode lines and six mirror lines, 199.2 uA in all at
       tt with the class-AB loop's output current, and the op-amp's ``dc`` bench in
       ``signoff/opamp.toml`` reads 192.7 uA there.
     - The section "Current budget" of ``doc/sizing.md``.
   * - R4-9
     - The class-AB stack diodes are narrower than the devices they copy.
       ``mp_stack_out`` is one finger 0.97 um wide and ``mn_stack_out`` one of
       0.78 um, against fingers of about 1.94 um in ``mp_out`` and ``mn_out``, and
       the kit models them from other size bins. In single-device ngspice runs at
       the same current density, ``mp_stack_out`` showed a VSG 13 mV (tt) to 21 mV
       (ff, −40 °C) below an output finger's, so the loop does not copy the stack's current ratio, and a layout
       cannot draw the two as matched units.
     - medium
     - Each stack diode that matches an output device is now one finger of it, at
       the output current over the output's finger count (2.65 uA and 3.0 uA at
       tt), so both sit in one model bin. Step 3b found a larger error than the bins
       in the loop's model: the floating devices and stack diodes run below the
       study's least VDS of 0.3 V at 85 °C, where the loop read them, and put the
       output current up to 15 % low at ff, 1.98 V, 85 °C. The study now also runs
       at 0.1, 0.15, 0.2 and 0.5 V. The prediction still misses 3 % at some corners
       of the box, and ``signoff/pending`` holds that with the figures.
     - ``make supply`` compares the loop's output current with the operating point
       at tt and at the 36 extreme corners of the box against 3 % (``doc/opamp.md``,
       section "Output current against the sizing"), and ``tests/test_classab.py``
       holds the output and floating currents at tt.
   * - R5-1
     - The box's supply-current, least-GBW and output-pole budgets cannot hold
       together with the levers the plan names. The first sizing's least GBW over
       largest iq was 0.0154 MHz/uA (4.45 MHz at ss, 1.62 V, -40 °C with resistors
       and capacitors high over 288.5 uA at ff, 1.98 V, 85 °C with both low),
       against 0.020 for the rows and 0.0229 for the budgets.
     - high
     - The sizing budgets the coupled figure over 81 corners with the passives, and
       the lever table gives each lever's measured worth. The largest was a lever
       the plan did not name, the beta multiplier's resistor: an n-diffusion
       resistor in place of ``res_xhigh_po`` was worth 1.26 alone. With Cc,
       the bias lines, the folding current and the output's density, the figure
       reached 0.0216 MHz/uA measured (5.17 MHz over 239.4 uA) in the third
       attempt. The rows hold, and the sizing's 0.0229 stays unmet in
       ``signoff/pending`` with the three attempts.
     - ``doc/opamp.md``, sections "Levers" and "Attempts", and the box table of
       ``make characterise``. ``make sizing`` prints the figure and refuses below
       0.0229 (``tests/test_sizing_box.py`` holds the pick and the limit).
   * - R5-2
     - The GBW spread at the cold passive corner already failed (25.7 % at ss,
       1.62 V, -40 °C with both high), and both new budgets push it up.
     - medium
     - CCDA2 is chosen on the loop bench at the lock's two passive corners. With the
       n-diffusion bias, 2:32 left 24.3 % at ss, -40 °C, both high, and 2:30 left
       20.9 %, so the targets give 2:30. ``gbw_flat`` stays at 23 %.
     - ``make characterise``: the largest spread over the 24 passive corners is
       19.88 % at ss, 1.62 V, -40 °C with both high, and the CI sign-off holds
       ``gbw_spread`` and ``gbw_flat`` at all seven CI corners.
   * - R5-3
     - The worst phase-margin corner lay outside the lock (53.4° at ss, 1.62 V,
       85 °C with both low), and the sizing saw no passive corner.
     - medium
     - ``ss_hot_rc_low`` is a corner of ``signoff/opamp.toml``. The sizing runs
       every budget with the passives low, typical and high, so DR6 sees the
       capacitors low and the noise budget the resistors high.
     - The loop bench at ``ss_hot_rc_low`` in CI (53.66°). Over the box the least
       phase margin is 53.60° at ff, 1.62 V, 85 °C with both low (``make
       characterise``), 0.06° from the CI corner's.
   * - R5-4
     - The ``bias_op`` window came from the sizing's bias over typical passives and
       failed a working bias at ff, 1.98 V, 85 °C with both low (7.07 uA against
       7.04 uA).
     - medium
     - The sizing runs the beta multiplier at every corner with its passives and
       writes the window from the least and largest current over the corners that
       CI runs, into ``[bias]``. ``signoff/opamp.toml`` takes it from there.
     - ``tests/test_opamp_benches.py`` holds the row to ``[bias]``, and
       ``tests/test_sizing_box.py`` the window's pick. ``bias_op`` passes at every
       CI corner and over the box in ``make characterise``.
   * - R5-5
     - The plan's CI estimate for five corners was wrong (two thirds more runs, not
       two fifths), and the room left for extraction is small.
     - low
     - The plan says two thirds. ``doc/ci_budget.md`` gives the run count and the
       time of the op-amp's sign-off at seven corners on two cores.
     - ``doc/ci_budget.md``. The ratio of an extracted loop run's time to its
       schematic time waits for the op-amp's layout.
   * - R6-1
     - The cascode lines' voltages no longer track the bias. They are line current
       times a ``res_xhigh_po`` resistor, while the current now follows an
       n-diffusion resistor. At ff, 1.62 V, 85 °C with both low and VCM = 0 V,
       ``mp_fold`` sits 27.8 mV and ``mn_fold`` 31.7 mV below VDSAT (−4.5 and
       −6.3 mV on the first sizing), and the least DC gain falls from 56.6 to
       54.4 dB.
     - medium
     - None in this step. No binding row is broken. The stretch row ``dc_gain``
       already stands in ``signoff/pending``. The fix is to set the line voltages
       from a resistor of the beta's kind, or by MOS-biased cascodes, and to have the
       sizing hold the folding devices' VDS against VDSAT from simulated lines.
     - Open, with a row in ``signoff/pending``.
   * - R6-2
     - The kit's ``res_xhigh_po`` body carries a temperature coefficient of about
       −2.5e-3/K that ngspice drops, because the body's value is an expression of
       its own voltages. With the beta and the lines on one resistor kind this
       cancelled. Now it does not. With the card's coefficient put on the cascode
       resistors, ``mn_fold`` sits 35 mV below VDSAT at ss_hot, and the least GBW
       at ff, 1.62 V, 85 °C with both high falls from 5.17 to 5.11 MHz.
     - medium
     - None in this step, beyond R6-1's fix, which removes the dependence. The
       figures of this page are ngspice's, as ``signoff`` runs them.
     - Open, with R6-1's row in ``signoff/pending``.
   * - R6-3
     - CI did not run the corner that sets ``gbw_min`` and ``noise`` after the
       redesign, ff, 1.62 V, 85 °C with both high (5.17 MHz and 27.90 nV/√Hz,
       against 6.13 MHz and 26.34 nV/√Hz at the CI corners).
     - medium
     - ``ff_hot_low_rc_high`` is a second corner of the project's in
       ``signoff/opamp.toml``, and the sizing counts it among the CI corners.
     - The CI sign-off at seven corners (``doc/ci_budget.md``).
   * - R6-4
     - The sizing's class-AB loop put the output current up to 17.5 % low at 85 °C
       (64.0 uA against 75.2 uA at ff, 1.98 V, 85 °C with both high), so its
       supply-current figure had only 5 uA of room where the bench has 0.6 uA.
     - medium
     - The study now runs below 0.3 V, where the loop's floating devices and stack
       diodes sit. The error left stands in ``signoff/pending``.
     - ``make supply`` at the 36 box corners against 3 % (R4-9).
   * - R6-5
     - The output-pole budget (DR6) is refused at seven corners with capacitors low,
       the least ratio 3.27 at ss, 1.62 V, -40 °C, while the loop bench there gives
       54.8° of phase margin and the pole sits 3.92 times above the largest measured
       crossing.
     - low
     - None. The budget is the plan's and is not eased. Its refusal stands in
       ``signoff/pending`` with the measured phase margin.
     - ``make sizing``'s ``[refused]`` table and ``signoff/pending``.
   * - R6-6
     - One crossing share serves the whole box, but it runs from 0.60 with both
       passives low to 0.72 with both high, and the committed 0.71 was taken against
       the gm bench's Gm, which sits 3 % below the sizing's, so the sizing's least
       GBW came out 3 % high (5.33 against 5.17 MHz).
     - low
     - The share is now taken against the sizing's own Gm / (2π Cc) at the slowest
       corner, 0.69, where the budget bites.
     - ``make supply`` gives the share against the gm bench at tt,
       ``ss_cold_rc_high`` and the sizing's slowest corner.
   * - R6-7
     - The shortened loop bench of the lever runs (21 of 37 steps) reads the phase
       margin up to 1.5° high (53.86° at step 31 at ``ff_hot_rc_low`` against
       55.33°).
     - low
     - No phase margin from the shortened bench is quoted in ``doc/opamp.md``
       except as a change on the same bench.
     - The lever and attempt tables of ``doc/opamp.md``. Today's figures come from
       the full bench of ``make characterise``.
   * - R6-8
     - The trim reach at ss, 1.62 V, -40 °C with both high holds with little room:
       5.11 mV against 4 σ + 0.5 mV = 5.02 mV, with the DAC unit at 0.896 of its
       bias-scaled LSB.
     - low
     - Step 4 measured 5.026 mV there on the trim bench, 1 uV inside the budget,
       with the sizing's reach 7.9 % high. The sizing now counts the line sink's and
       the units' mirror shares (``dac_share``) and draws the reference over 15 units
       in place of 17.
     - ``make trim`` holds the measured reach against 4 σ + 0.5 mV and against the
       sizing within 3 % at every CI corner (``doc/opamp.md``, trim).
       ``tests/test_opamp_netlist.py`` holds the DAC's unit current at tt within 3 %
       of the sizing's.
   * - R7-1
     - Loop GBW holds only with the output at VDD/2, a trim code only at its own
       supply and temperature, and the trim room ignored code 32's offset.
     - low
     - The documents say so, and the room counts code 32's offset.
     - ``doc/opamp.md``
