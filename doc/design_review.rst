Design review
=============

The plan was reviewed twice by readers who had no part in it and got only the requirements and
the plan. The first review (R1 to R10) worked concrete cases through the plan and was merged into
it before any design work. The second (S1 to S3) was read against the plan and the specification
after the first review, with nothing simulated. Each finding below has the case that fails, the fix,
and the bench, row or run that shows it. "Run" in the last column of every table is the
clean-clone `make check` of the current revision, whose core is extracted, unless another run is
named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Varactor gates on the tank and wells on vfine put the C-V step at a vfine that follows vdd
       and the PMOS threshold, so the fine gain left 25 to 70 MHz/V at ff_hot and tt and the
       pushing equalled the gain.
     - serious
     - Gates AC-coupled through MIM caps and biased from vbvar in three sections 0.4 V apart.
     - run: fine_gain at five corners, 28.7 to 67.8 MHz/V; pushing 31.9 to 92.2 MHz/V (stretch, see
       D3).
   * - R2
     - No headroom in the control path at ss_cold and 1.62 V, so the upper codes could not be set.
     - serious
     - LVT M5 and M6 in wells on their own tank nodes, a second segment switched by band2, small
       overdrives, and a one-device ladder sink. The margin at ss_cold is still small (16 to 28 mV
       above the sink's compliance), and at 1.57 V the pushing bench shows it run out.
     - run: tuning.ctrl_margin_mv, 113 mV at ss_cold; coverage_high at ss_cold (595.6 MHz, met).
   * - R3
     - A small scaled replica of M3 put 2.8 to 5.7% of frequency spread in common to both halves.
     - serious
     - No M3 replica. The ladder hangs from the sensed tank common mode less two stacks of M5's own
       device, 88 and 55 um2.
     - run: spread row, 0.99% over 30 samples.
   * - R4
     - 7% steps with an 8% fine range overlap by 11.7%, under 15%.
     - serious
     - Steps of about 5% with a fine range near 9 to 10%.
     - run: band_overlap at five corners, 33.7% at least.
   * - R5
     - A shared 1.1 mA tail gives a swing of a few hundred mV across M5, which rectifies and makes
       the band map depend on amplitude.
     - serious
     - Split currents: cascoded sinks under M3 and M4, and the pair on its own 0.375 mA tail. The
       swing across M5 is still 105 to 210 mV peak against 100 to 150 mV of overdrive (see S2).
     - run: tuning.tank_cm_v 0.85 to 1.51 V and tuning.swing_m5_mv 112 to 311 mV (swing_m5 in the
       pending list).
   * - R6
     - vctrl recovering from vdd on a few uA could take 250 ns, and a start-up run ending while it
       moves could pass by accident.
     - serious
     - vctrl is never parked at vdd; the startup post takes the amplitude from the last 100 ns and
       gives no figure if the envelope moves by more than 2% there.
     - run: startup rows at five corners, t90 at most 98.6 ns; the post's envelope check held at
       every corner.
   * - R7
     - A symmetric circuit started from an initial condition at t = 0 loses the kick before the
       bias settles, so the function bench could fail on a good design.
     - serious
     - function and startup start from a seeded noise current of 0.9 uA rms, sized from the
       .noise run of the phase_noise bench; the other benches solve the operating point with en
       high and take a 1 ns current kick.
     - run: clock_typical 1.9999 at tt, clock_all 1.9998 to 2.0002.
   * - R8
     - A cubic through four fit points misses the band centre by up to 2.6%.
     - serious
     - Fit at 0.3, 0.6, 0.8, 1.0, 1.2 and 1.5 V, check at 0.9 V. The cubic itself gave way to
       C-V steps of non-negative height (F4).
     - run: model_agreement, 0.041% at most over 40 band centres.
   * - R9
     - The frequency extremes may fall at supply crossings outside the CI corners.
     - minor
     - Crossing runs once before the corners close, with failing cases kept as rows or listed.
     - make crossings, run once on this revision (design notes, Crossings).
   * - R10
     - CI time, and a plan that quoted the wrong limit.
     - minor
     - 25 ns levels, one transient a band, and a measured wall time.
     - run: wall and CPU time of the clean-clone check (design notes, Simulation cost).
   * - S1
     - The overdrive was a mirrored current times res_high_po, so frequency followed the absolute
       poly sheet resistance; ff with high poly would move band 0 up past 398 MHz.
     - serious
     - Fixed. The overdrive of M5 and M6 comes from two diode stacks of M5's own device at two
       current densities; the string only divides between them, and a PMOS feed returns the
       stacks' current so the sense resistors carry only the mirror error.
     - make crossings on this revision, with ff and high poly and ss and low poly (design notes).
   * - S2
     - A pair sized for three times the loss settles at about 3.7 n kT/q, over the overdrive of
       M5, and a tail cut to hold the swing loses the margin unseen.
     - serious
     - Still open. The margin is printed for every band and corner; at 0.375 mA it is 1.2 to 2.0,
       and 0.5 mA broke coverage (see Design failures). Scaling the tail with the band code is the
       next step. Listed in the pending list.
     - run: tuning.gm_margin, 1.49 to 3.12; see D6.
   * - S3
     - A counter timed at 460 MHz / 2 can miss carries at code 7, which reaches 290 to 333 MHz
       after division, and still show positive slack.
     - serious
     - Not built yet. The divided-clock domain is to be constrained to the fastest band and corner
       at the calibration fine voltage with margin (about 2.8 ns), recorded beside the slack. Listed in the pending list.
     - run: calibration_setup at the 2.87 ns that band 7 at ss_cold sets (581.1 MHz), and the
       calibration rows.

Review of the first cut and of the revised plan
-----------------------------------------------

The first cut was read as a design review with its netlists, its waveforms and single-factor and
crossing runs (C1 to C7), and the plan revised after it was read again against the specification
and the first cut's figures (P1 to P5).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - The band map was too narrow for the fixed-code drift: band 7 at 1.5 V topped out at
       443.7 MHz at ff_hot.
     - serious
     - Map at tt from 319 to 586 MHz on the schematic, then set again on the extracted core (333 to
       542 MHz at tt), with M5 at L = 0.35, a larger gate-node pair tail and 90 sink fingers lifting
       the top band. M3 at L = 0.4 and the gate-node pair cut the drift of one code from tt to any
       corner to about -10% and +10%.
     - run: coverage rows at five corners (377.3 and 482.3 MHz); make crossings, every row met at
       its five crossings.
   * - C2
     - The control path and the tail had no headroom at ss_cold, and the printed margin compared
       the string bottom with 4 kT/q.
     - serious
     - Span from switched width (four thermometer segments) with a narrow overdrive range; the
       ladder sinks and the tail run from a low-density line (taila); no cascode on the tail;
       tuning prints ctrl_margin_mv and tail_margin_mv from each device's own saturation voltage.
     - run: tuning at ss_cold, control margin 113 mV and tail margin 92 mV; headroom table in the
       design notes.
   * - C3
     - The pair gave 1.19 to 2.02 times the tank loss.
     - serious
     - A stronger gate-node pair (gm1 near a quarter of g_ds5) raises the inductor's Q, and the
       tail scales with the code. On the extracted core the margin is 1.44 to 2.83 over bands and
       corners; the weakest band stays under three and is listed.
     - run: tuning.gm_margin 1.49 to 3.12; negative_gm_margin in the pending list.
   * - C4
     - The varactor biases moved with the poly corner, so the centre gain fell to 17.7 MHz/V at ff,
       70 C, 1.98 V with high poly.
     - serious
     - Taps 0.28 V apart from 1.29 V down, and section e on vdd, whose step reaches the top of the
       fine range at ss_cold; band2 parks section d.
     - run: fine_gain at five corners; the taps are now sums and ratios of two V_GS (see D1, E1).
   * - C5
     - The poly resistors were thought silent in .noise.
     - minor
     - The kit installed here models res_high_po as a plain resistor that makes 4kT/R (a 21.4 kOhm
       probe gave the computed noise to 0.03%), so adding the compensating network would count it
       twice. phase_noise prints the estimate with and without the poly resistors' share and fails
       if that share is zero.
     - run: phase_noise, poly share printed at every corner.
   * - C6
     - The pushing bench stepped the supply outside 1.62 to 1.98 V.
     - minor
     - Steps 50 mV inward from the corner's supply; the post fails if either supply lies outside
       the range.
     - run: pushing, supplies inside 1.62 to 1.98 V at every corner.
   * - C7
     - .ac and .noise rested on ngspice's transient fallback.
     - minor
     - Those analyses run with the fallback off, so a point that does not converge stops the run;
       the post prints op_shift_mv from the first converged point and fails above 1 mV.
     - run: tuning, phase_noise, buffer_loop, op_shift_mv at most 0.26 mV.
   * - P1
     - The single-factor shifts multiply, so the crossings reach +20.9%.
     - serious
     - Map at tt from at most 325 to at least 580 MHz (319.5 to 586.4 MHz on the schematic). The
       crossings were run once.
     - make crossings on this revision; the extraction allowance is in the pending list.
   * - P2
     - One fractional gain cannot hold 25 to 70 MHz/V over a 2.3 to 1 frequency span.
     - serious
     - band2 parks one section, and the sections' sizes put band 0 at ff_hot at 25.3 MHz/V and
       band 7 at ss_cold at 61.9 MHz/V on the extracted core. Parking a centre section was tried and cut the upper bands'
       gain to 10 MHz/V (see Design failures).
     - run: fine_gain 28.7 to 67.8 MHz/V; section e now sets the windows (see E8).
   * - P3
     - A margin of three in the current-limited regime gives a swing far above M5's overdrive.
     - serious
     - Not fixed. M7 and M8 run near weak inversion, but the swing across M5 is 115 to 277 mV
       peak on the extracted core, above its overdrive, and the measured map includes the pull
       that follows.
     - run: tuning.swing_m5_mv 112 to 311 mV.
   * - P4
     - A larger tail puts more gate area on slow bias lines.
     - serious
     - vbn and vbc are driven from 100 and 20 uA copies of iref; the tail takes its own 100 uA
       low-density line.
     - run: startup at five corners, clock_ns at most 137.7 ns.
   * - P5
     - A cascoded tail is short of headroom at ss_cold.
     - serious
     - No cascode; low-density tail units that saturate near 60 mV.
     - run: tuning.tail_margin_mv at ss_cold, 92 mV; core_tail_headroom row 92.4 mV.

Review of the redesigned core
-----------------------------

The redesign changed the architecture beyond the plan (one pair on a scaled tail instead of
segments that grow with it, a low-density bias line, a switched tail for the gate-node pair, a
fifth varactor section on vdd). It was read against the specification by a reviewer who had no
part in it, with its own operating-point, transient and mismatch runs of the revision at that time.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V1
     - With the centre section parked, bands 4 to 7 had 10 to 17 MHz/V at tt and the fast corners.
     - serious
     - Section d, at the bottom of the fine range, is parked instead.
     - run: fine_gain at five corners; section e is parked in bands 4 to 7.
   * - V2
     - Band 4 to 5 left a gap at ff_hot for the same reason.
     - serious
     - Same fix; the taps were set again from level runs.
     - run: band_overlap at five corners, 33.7% at least.
   * - V3
     - The spread at band 4 was 2.04% over 28 samples, and two samples stopped on the varactor
       model's cosh.
     - serious
     - Replica stacks of 176 and 40 um2, ladder sinks as stacks of the tail unit, bias mirrors at
       four times the unit's area; source stepping with rshunt for transient operating points.
     - run: spread row, 0.99%, no sample lost.
   * - V4
     - The swing across M5 is far above its overdrive (263 to 437 mV against 79 to 267 mV), so M5
       rectifies.
     - serious
     - Not fixed, as P3.
     - run: tuning.swing_m5_mv 112 to 311 mV.
   * - V5
     - Supply pushing is 47 to 111 MHz/V, partly through section e on vdd.
     - minor (stretch)
     - None yet; the stretch row is printed.
     - run: pushing 31.9 to 92.2 MHz/V (see D3).
   * - V6
     - 25 ns fine levels are shorter than the varactor bias settles, so gains read 10 to 30% low.
     - minor
     - Levels now hold 45 ns (the first 80 ns) and are read 30 to 45 ns after each step.
     - run: tuning_level_drift row, 0.020% at most (see D1).
   * - V7
     - The control margin still compared with 4 kT/q.
     - minor
     - Fixed with C2.
     - run: tuning.ctrl_margin_mv from each device's own saturation voltage.

Review of the signed-off revision: sign-off cost
------------------------------------------------

The first revision that ended SIGNOFF PASS was read as a design review with its netlists, its
clean-clone sign-off run and runs made apart from it, and the plan was read again after that
review. The rows below are the findings on the sign-off's cost and on the licon.16 row (D4, D5)
and the plan's budget for them (E3, E4). "Run" is the clean-clone `make check` of the revision
that repaired them; the revision after it repairs the rest (next section).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D4
     - The sign-off took 62 to 76 minutes of CI's 120 and 450 to 575 CPU minutes on 8 cores. The
       extracted core had 742 devices, 578 of them single fingers of the sinks and the tail, the
       crossed-band fault reran the model bench at five corners and the core's row repeated the
       start-up bench.
     - serious
     - Sink, cascode and tail fingers of 4/1, 10/0.5 and 12/0.5, the widest that keep every
       mirror ratio exact, and single-finger dummies (355 extracted devices); the crossed-band
       fault on the calibration bench at tt, the kept-code fault on the counter's Icarus bench, the
       core's row on a DC headroom bench; transients at 60 ps steps.
     - run: 19.4 minutes wall and 134 CPU minutes on 8 cores, 3 of 3 faults caught; per-bench
       figures in the design notes (Simulation cost).
   * - D5
     - The licon.16 row did not say that it is a fault of the kit's Magic rules: the generator's own
       cap_var_lvt, drawn alone with default parameters, fails licon.16 in Magic's full rules, its
       cap_var_hvt passes, and KLayout's deck passes both.
     - minor
     - The row's reason starts with 'tool:', says what was seen and names the KLayout half of the
       same drc check as the stand-in.
     - signoff/pending; a lone 20/0.5 cap_var_lvt drawn by Magic's generator reports licon.16 and
       varac.5, its cap_var_hvt nothing; run: drc open on licon.16 alone, KLayout clean.
   * - E3
     - At most 300 MOS instances in the core cannot be met with exact ratios; the widest exact units
       leave about 362.
     - serious
     - Units chosen per mirror family across core, bias and ladder; the core has 355 devices (311
       MOS), and the whole netlist of a transient 514 MOS against 901.
     - run: signoff extract; instance counts in the design notes.
   * - E4
     - The CI budget did not follow from the plan, since the ladder's replica stacks and new
       configurations add simulation while CI may run on 2 cores.
     - serious
     - 180 CPU minutes after the instance cut; faults on short benches; the core's row a DC bench.
     - run: 134 CPU minutes; a check of the first settled revision took 152 while it shared the
       machine with the crossing runs.

Review of the signed-off revision: settled tuning
-------------------------------------------------

The rest of that review's findings (D1 to D3, D6 to D9) and of the review of the plan for settled
tuning and the macro (E1, E2, E5 to E8). "Run" is the clean-clone `make check` of this revision
unless another run is named. E5 and E7 concern the macro, which is not drawn in this revision.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - The tuning and model benches read each level 45 ns after a step while the varactor bias
       (100 kOhm gate resistors on a string fed by 10 uA, a mode near 170 ns) still moved; run from
       its own operating point, band 0 at ff_hot gave 35.2 MHz/V where the bench printed 25.3.
     - serious
     - Taps on a diode stack fed with 70 uA and a 6 kOhm-a-step string, 18 kOhm gate resistors,
       slowest mode about 7 ns; both benches print each level's drift, fitted over its last 20 ns,
       and the first level holds 100 ns and the 0.6 V level 60 ns.
     - run: tuning_level_drift and model_level_drift rows, at most 0.020% against 0.05%; `make
       static` (static tuning note): centre gains within 0.8% of the tuning bench and 0.9 V points
       within 0.02% of the model bench at tt, ss_cold and ff_hot.
   * - D2
     - The frequency reached 0.1% of its final value 579 to 709 ns after enable.
     - serious
     - Same network; the startup bench prints the time to 0.1% (freq_settle_ns), and a row holds
       it to 300 ns. The rest of it is the ladder's control line at enable (see D7).
     - run: frequency_settling row, 171 to 238 ns over the five corners; the datasheet gives the
       counter's earliest start.
   * - D3
     - Supply pushing was 30 to 85 MHz/V, with section e and vbvar on vdd.
     - serious (stretch)
     - No section or bias on vdd. That alone raised it to 38 to 127 MHz/V, since section e had
       hidden the control path's own pushing; three recorded attempts (Design failures), of which
       the ladder's 4/2 mirror and 12/1 sinks are kept.
     - run: supply_pushing, 31.9 to 92.2 MHz/V, missed (stretch row, printed).
   * - D6
     - The pair gives 1.44 to 2.83 times the loss and no attempt was recorded.
     - serious
     - Three recorded attempts (more tail at the low codes, more gate-node tail, both) reached
       about two; the analysis shows three out of reach within the current budget and M5's
       overdrive (Design failures). Stays pending.
     - run: tuning.gm_margin, 1.49 to 3.12; negative_gm_margin in the pending list.
   * - D7
     - The start-up amplitude overshot 1.7 to 2.7 times near 150 ns at ss_cold, cause untraced.
     - minor
     - Traced to the ladder's replica nodes, which float up while en is low, so the pair starts
       with vctrl 0.6 to 0.9 V high. Switches that hold them at vss while en is low did not
       shorten the settling and doubled band 7's t90 at tt, so none is kept (Design failures).
     - dev copies of the startup bench at ss_cold and tt (Design failures); run: startup rows.
   * - D8
     - The review tables named the first cut's runs.
     - minor
     - The "Covered by" columns above name this revision's runs and figures.
     - this file.
   * - D9
     - The datasheet gave only the centre gain.
     - minor
     - The datasheet plots the settled gain against vfine for bands 0, 4 and 7 at tt, ss_cold and
       ff_hot from `make static`.
     - static run (static tuning note); datasheet, Fine gain.
   * - E1
     - The top taps could not be both free of the supply and high enough at ss_cold.
     - serious
     - Taps as sums and ratios of two V_GS, top tap 1.35 V at ss_cold with high poly, no step
       above about 1.0 V there; the source's margin is printed.
     - run: tuning.varactor_bias_margin_mv, 54.1 mV at ss_cold with high poly (low poly in the
       crossing runs, design notes).
   * - E2
     - A current-fed string needs 150 to 300 uA for a 10 ns mode.
     - serious
     - The stack's diodes hold the taps (70 uA in all), and the current stays within budget.
     - run: tuning.idd_ma, 2.50 mA at tt and 2.90 mA at ff_hot, band 7; drift rows.
   * - E5
     - The macro cannot pass LVS while spice/vco.spice holds ideal capacitors.
     - serious
     - Not repaired in this revision, since the macro is not drawn yet.
     - none in this revision; the macro is the next revision's work.
   * - E6
     - The tap drivers' noise reaches the frequency through the varactors.
     - minor
     - phase_noise adds each gate's noise at 1 MHz times its section's gain, split from the
       band's small-signal gain by replica sections, summed as fully correlated.
     - run: pn_taps_1mhz_dbc_hz -117.3 to -118.8 dBc/Hz; pn_1mhz_dbc_hz at most -98.8.
   * - E7
     - The macro's flat DRC will meet licon.16 on every cap_var_lvt.
     - minor
     - Not repaired in this revision, since the macro is not drawn yet; the core's configuration
       keeps its 'tool:' row.
     - signoff/pending.
   * - E8
     - The fractional-gain windows rested on lagging figures.
     - minor
     - Set again from settled figures: section e steps between taps b and c in bands 0 to 3 and
       parks in bands 4 to 7, so the upper bands have the lower fractional gain. The plan's 30 to
       62 MHz/V is still missed at both ends and stands in the pending list.
     - run: fine_gain, 28.7 to 67.8 MHz/V; static run.

Review of the settled revision
------------------------------

The settled revision (1100f77) was read as a design review with its netlists and benches, the
waveforms of a clean-clone check, and runs made apart from it on the same records. Four of its
findings were repaired by the revision after it (e361045) and are below. F3 (the calibration
voltage and the lock margin) and F6 (the gain against vfine) are in the next section. F5 (the
differential state at start-up) is not repaired; the plan gives it to the temperature-stable mode's
work, which turns the tail on after the control line.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - The phase-noise bench copied each varactor section with 5.5 um MIMs, while the IP has
       6.5 um on sections c and d and 5 um on e.
     - minor
     - One side's five sections are one subcircuit (varactor_sections), placed twice by
       varactor_pair and once by the bench as its replicas. The gain split scales each replica
       by the IP's own gate-to-tank ratio, which had absorbed the MIM size: at tt the gains a
       gate and the taps' term are unchanged.
     - run: phase_noise at five corners (split_sum_pct, pn_taps_1mhz_dbc_hz).
   * - F2
     - In a clone under a folder named with capitals the calibration bench could not load the
       counter, since ngspice lowercases d_cosim's sim_args, and then waited on a lock until
       signoff's time-out.
     - serious
     - The compiled logic is named relative to the run folder, and the bench stops ngspice and
       fails as soon as its log reports a file it cannot open or port counts of n/0.
     - calibration_sim at tt in a clone of 4bd273f under /tmp/Capitals/MapleGyrator, 0 failed
       checks (Design failures); run: calibration_bench.
   * - F4
     - The model's cubic turned back above about 1.2 V, so its 50 mV sweep had 12 to 24
       reversals at each corner and no continuous coverage.
     - serious
     - Each band is a base plus six tanh C-V steps at fixed centres with heights of at least
       zero, fitted by non-negative least squares with a small smoothing penalty, so it cannot
       turn back. The model bench runs the compiled model at every transistor level and prints
       the largest error.
     - run: model_level_error and model_centre_budget rows at five corners; model sweep note.
   * - F7
     - `make sim` in a fresh clone stopped for want of the core's layout, and CI never ran it.
     - serious
     - The sim target draws the layout, and .ci/run runs `make sim` before `make check`.
     - every clean-clone CI run.

Review of the settled revision: calibration
-------------------------------------------

F3 and F6 of the review of the settled revision, and the findings of the review of the plan for
calibration and temperature (G1 to G5) that bear on the calibration, and H1 from a reading of the
calibrated revision (45a2f99) with runs made apart from it. G1, G2 and G5 concern the
temperature-stable mode, which is not built in this revision; its rows and runs will cover them.
"Run" is the clean-clone `make check` of this revision.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F3
     - The counter kept the band closest to the target at 0.9 V, where a band's fine range has
       only 2.4 to 2.8% of its frequency above it against steps of 4.5 to 6%, so a target half a
       step above a band lay past its top: -1.29% at ss_hot, counted with the counter's own
       resolution (lock margin note).
     - serious
     - vfine is held at 0.7 V while the counter runs, the best single voltage for a band range
       centred in frequency (0.65 V at ss_hot to 0.82 V at ff_cold). 0.7 V is a transistor level
       of the model bench and a check point of the model, never fitted. The model bench prints the
       lock margin from its transistor levels at 0.3, 0.7 and 1.5 V: 0.79 to 1.64%, so every kept
       band reaches its target, but under the plan's 1% at ss_hot and ff_cold. Three attempts
       (the voltage, a counter rule weighing counts below the target, and that rule with 0.5 MHz
       counts) reached 1.01% only at 0.80 V, a fit level, and were not kept.
     - run: lock_margin row at five corners (pending, 0.79%); calibration_bench at 0.7 V;
       Design failures; lock margin note.
   * - F6
     - Above 1.24 to 1.34 V every band's local gain is under a tenth of its peak, which reaches
       73 MHz/V at 0.55 V (band 7, ss_cold), and the datasheet's five-level table hid it.
     - minor
     - The once-only static run takes 0.1 V steps from 0.3 to 1.5 V for bands 0, 4 and 7 at tt,
       ss_cold and ff_hot, and its note and the datasheet give the local gain against vfine and
       the usable range, where the gain stays above a tenth of its peak (0.3 to 1.24 to 1.34 V;
       0.09 to 0.13% of frequency lies above it). The calibration voltage lies near every peak.
     - `make static` on this revision's circuits (static tuning note, datasheet plot); model
       bench's points at 0.7 and 0.9 V within 0.011% of it.
   * - G1
     - A lock margin of 0.97% and a drift budget of 0.08%/K give 12 K of lock after one
       calibration, not 20 K.
     - serious
     - On iref the drift is 0.24 to 0.25%/K, so the lock margin of 0.79 to 1.64% holds 3.1 to
       6.9 K, which the datasheet states at each corner. The stable mode's drift budget of
       0.05%/K is for the temperature-stable mode's work.
     - datasheet (Calibration, Temperature drift); the stable mode's drift row, to come.
   * - G2
     - The plan read the drift as mobility, while most of it is gm/ID's 1/U_T in moderate
       inversion, so a strong-inversion beta multiplier would leave -0.27%/K.
     - serious
     - For the temperature-stable mode's reference, to be confirmed by operating-point sweeps
       before it is drawn. Nothing in this revision depends on it.
     - the stable mode's sweep table and drift row, to come.
   * - G3
     - A lock margin computed on the model at a voltage no transistor bench runs loses up to
       0.5% to the model's error at each end.
     - serious
     - The margin comes from the model bench's transistor levels at 0.3, 0.7 and 1.5 V; the
       model's own error at 0.7 V, never fitted, is at most 0.064%. The scan of other voltages
       and rules uses the model between levels only to weigh the attempts.
     - run: lock_margin and model_level_error rows at five corners.
   * - G4
     - A failed start-up leaves the core dead, the counter reads zero at every code and kept band
       0 without a flag.
     - serious
     - The counter raises fail with done where the kept code's count lies more than 24 counts
       from the target (half the widest band step at 0.7 V, 32.4 MHz, and a count, with room for
       the crossings). Its Icarus bench has a case with the VCO's clock stopped and targets past
       both ends of the map; the calibration bench checks fail low at its five targets; the
       flow times the new output. The reference's own start-up rows belong to the stable mode.
     - run: calibration_logic (ten cases), its planted fault fail_from_last_code,
       calibration_bench, calibration_flow.
   * - G5
     - In the stable mode the currents follow 1/R to 1/R^2, so band 7 at the fast corners with
       low poly draws 3.3 to 3.9 mA against the 3.0 mA line, and the swing across M5 grows unseen.
     - minor
     - For the temperature-stable mode: its own current line (3.5 mA at tt, 4.0 mA at any
       corner) and the swing across M5 printed by its start-up rows.
     - the stable mode's start-up rows, to come.
   * - H1
     - A capacitance at vfine raises every band; the lowest edge at ss, -10 C, 1.98 V, low poly
       then misses 398 MHz.
     - serious
     - The datasheet states the source: 1 kOhm, no capacitance at the pin.
     - datasheet, Ports and Operating range.
