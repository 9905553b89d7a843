Design review
=============

The plan was reviewed twice by readers who had no part in it and got only the requirements and
the plan. The first review (R1 to R10) worked concrete cases through the plan and was merged into
it before any design work. The second (S1 to S3) was read against the plan and the specification
after the first review, with nothing simulated. Each finding below has the case that fails, the fix,
and the bench, row or run that shows it. "Run" says whether that run has been made on the first
cut; figures are from the schematic.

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
     - tuning.kvco_mhz_per_v and fine_gain row at five corners (run: 26 to 55 MHz/V); pushing
       bench (run: 3 to 38 MHz/V except ss_cold, see R2).
   * - R2
     - No headroom in the control path at ss_cold and 1.62 V, so the upper codes could not be set.
     - serious
     - LVT M5 and M6 in wells on their own tank nodes, a second segment switched by band2, small
       overdrives, and a one-device ladder sink. The margin at ss_cold is still small (16 to 28 mV
       above the sink's compliance), and at 1.57 V the pushing bench shows it run out.
     - tuning.ctrl_margin_mv (run: 0.6 mV at ss_cold); coverage_high at ss_cold (run, met); pushing
       at ss_cold (run, 270 to 370 MHz/V, a stretch row).
   * - R3
     - A small scaled replica of M3 put 2.8 to 5.7% of frequency spread in common to both halves.
     - serious
     - No M3 replica. The ladder hangs from the sensed tank common mode less two stacks of M5's own
       device, 88 and 55 um2.
     - mismatch bench, spread row, 30 samples (run: 0.89%).
   * - R4
     - 7% steps with an 8% fine range overlap by 11.7%, under 15%.
     - serious
     - Steps of about 5% with a fine range near 9 to 10%.
     - band_overlap row at five corners (run, met).
   * - R5
     - A shared 1.1 mA tail gives a swing of a few hundred mV across M5, which rectifies and makes
       the band map depend on amplitude.
     - serious
     - Split currents: cascoded sinks under M3 and M4, and the pair on its own 0.375 mA tail. The
       swing across M5 is still 105 to 210 mV peak against 100 to 150 mV of overdrive (see S2).
     - tuning.tank_cm_v and tuning.swing_m5_mv (run).
   * - R6
     - vctrl recovering from vdd on a few uA could take 250 ns, and a start-up run ending while it
       moves could pass by accident.
     - serious
     - vctrl is never parked at vdd; the startup post takes the amplitude from the last 100 ns and
       gives no figure if the envelope moves by more than 2% there.
     - startup bench (run: 142 to 186 ns at four corners; no figure at ss_cold, where the envelope
       still moves by 4.5%).
   * - R7
     - A symmetric circuit started from an initial condition at t = 0 loses the kick before the
       bias settles, so the function bench could fail on a good design.
     - serious
     - function and startup start from a seeded noise current of 0.9 uA rms, sized from the
       .noise run of the phase_noise bench; the other benches solve the operating point with en
       high and take a 1 ns current kick.
     - function bench, clock_typical row (run: 2.00 at tt).
   * - R8
     - A cubic through four fit points misses the band centre by up to 2.6%.
     - serious
     - Fit at 0.3, 0.6, 0.8, 1.0, 1.2 and 1.5 V, check at 0.9 V.
     - model bench (not built yet; model_agreement stands in the pending list).
   * - R9
     - The frequency extremes may fall at supply crossings outside the CI corners.
     - minor
     - Crossing runs once before the corners close, with failing cases kept as rows or listed.
     - crossing runs of the tuning bench, recorded in the design notes.
   * - R10
     - CI time, and a plan that quoted the wrong limit.
     - minor
     - 25 ns levels, one transient a band, and a measured wall time.
     - wall time of the whole signoff run, in the design notes (run).
   * - S1
     - The overdrive was a mirrored current times res_high_po, so frequency followed the absolute
       poly sheet resistance; ff with high poly would move band 0 up past 398 MHz.
     - serious
     - Fixed. The overdrive of M5 and M6 comes from two diode stacks of M5's own device at two
       current densities; the string only divides between them, and a PMOS feed returns the
       stacks' current so the sense resistors carry only the mirror error.
     - crossing runs of tuning with ff and high poly, ss and low poly (recorded in the design notes).
   * - S2
     - A pair sized for three times the loss settles at about 3.7 n kT/q, over the overdrive of
       M5, and a tail cut to hold the swing loses the margin unseen.
     - serious
     - Still open. The margin is printed for every band and corner; at 0.375 mA it is 1.2 to 2.0,
       and 0.5 mA broke coverage (see Design failures). Scaling the tail with the band code is the
       next step. Listed in the pending list.
     - tuning.gm_margin (run).
   * - S3
     - A counter timed at 460 MHz / 2 can miss carries at code 7, which reaches 290 to 333 MHz
       after division, and still show positive slack.
     - serious
     - Not built yet. The divided-clock domain is to be constrained to the fastest band and corner
       at the calibration fine voltage with margin (about 2.8 ns), recorded beside the slack. Listed in the pending list.
     - calibration rows (listed in the pending list).

Review of the first cut and of the revised plan
-----------------------------------------------

The first cut was read as a design review with its netlists, its waveforms and single-factor and
crossing runs (C1 to C7), and the plan revised after it was read again against the specification
and the first cut's figures (P1 to P5). "Run" names the run that shows the repair on the redesigned
schematic; the extracted core's figures are in the design notes.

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
     - coverage rows at five corners (run); crossing runs (run).
   * - C2
     - The control path and the tail had no headroom at ss_cold, and the printed margin compared
       the string bottom with 4 kT/q.
     - serious
     - Span from switched width (four thermometer segments) with a narrow overdrive range; the
       ladder sinks and the tail run from a low-density line (taila); no cascode on the tail;
       tuning prints ctrl_margin_mv and tail_margin_mv from each device's own saturation voltage.
     - tuning at ss_cold and the ss_cold crossing with low passives (run, see the headroom table).
   * - C3
     - The pair gave 1.19 to 2.02 times the tank loss.
     - serious
     - A stronger gate-node pair (gm1 near a quarter of g_ds5) raises the inductor's Q, and the
       tail scales with the code. On the extracted core the margin is 1.44 to 2.83 over bands and
       corners; the weakest band stays under three and is listed.
     - tuning.gm_margin (run); negative_gm_margin in the pending list.
   * - C4
     - The varactor biases moved with the poly corner, so the centre gain fell to 17.7 MHz/V at ff,
       70 C, 1.98 V with high poly.
     - serious
     - Taps 0.28 V apart from 1.29 V down, and section e on vdd, whose step reaches the top of the
       fine range at ss_cold; band2 parks section d.
     - fine_gain at five corners and the crossings (run).
   * - C5
     - The poly resistors were thought silent in .noise.
     - minor
     - The kit installed here models res_high_po as a plain resistor that makes 4kT/R (a 21.4 kOhm
       probe gave the computed noise to 0.03%), so adding the compensating network would count it
       twice. phase_noise prints the estimate with and without the poly resistors' share and fails
       if that share is zero.
     - phase_noise (run).
   * - C6
     - The pushing bench stepped the supply outside 1.62 to 1.98 V.
     - minor
     - Steps 50 mV inward from the corner's supply; the post fails if either supply lies outside
       the range.
     - pushing (run).
   * - C7
     - .ac and .noise rested on ngspice's transient fallback.
     - minor
     - Those analyses run with the fallback off, so a point that does not converge stops the run;
       the post prints op_shift_mv from the first converged point and fails above 1 mV.
     - tuning, phase_noise, buffer_loop, core_margin (run).
   * - P1
     - The single-factor shifts multiply, so the crossings reach +20.9%.
     - serious
     - Map at tt from at most 325 to at least 580 MHz (319.5 to 586.4 MHz on the schematic). The
       crossings were run once.
     - crossing runs (run); the extraction allowance is in the design notes.
   * - P2
     - One fractional gain cannot hold 25 to 70 MHz/V over a 2.3 to 1 frequency span.
     - serious
     - band2 parks one section, and the sections' sizes put band 0 at ff_hot at 25.3 MHz/V and
       band 7 at ss_cold at 61.9 MHz/V on the extracted core. Parking a centre section was tried and cut the upper bands'
       gain to 10 MHz/V (see Design failures).
     - fine_gain at five corners (run).
   * - P3
     - A margin of three in the current-limited regime gives a swing far above M5's overdrive.
     - serious
     - Not fixed. M7 and M8 run near weak inversion, but the swing across M5 is 115 to 277 mV
       peak on the extracted core, above its overdrive, and the measured map includes the pull
       that follows.
     - tuning.swing_m5_mv (run).
   * - P4
     - A larger tail puts more gate area on slow bias lines.
     - serious
     - vbn and vbc are driven from 100 and 20 uA copies of iref; the tail takes its own 100 uA
       low-density line.
     - startup at five corners (run).
   * - P5
     - A cascoded tail is short of headroom at ss_cold.
     - serious
     - No cascode; low-density tail units that saturate near 60 mV.
     - tuning.tail_margin_mv at ss_cold (run).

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
     - fine_gain at five corners (run).
   * - V2
     - Band 4 to 5 left a gap at ff_hot for the same reason.
     - serious
     - Same fix; the taps were set again from level runs.
     - band_overlap at five corners (run).
   * - V3
     - The spread at band 4 was 2.04% over 28 samples, and two samples stopped on the varactor
       model's cosh.
     - serious
     - Replica stacks of 176 and 40 um2, ladder sinks as stacks of the tail unit, bias mirrors at
       four times the unit's area; source stepping with rshunt for transient operating points.
     - mismatch, spread row (run; see the pending list for the figure).
   * - V4
     - The swing across M5 is far above its overdrive (263 to 437 mV against 79 to 267 mV), so M5
       rectifies.
     - serious
     - Not fixed, as P3.
     - tuning.swing_m5_mv (run).
   * - V5
     - Supply pushing is 47 to 111 MHz/V, partly through section e on vdd.
     - minor (stretch)
     - None yet; the stretch row is printed.
     - pushing (run).
   * - V6
     - 25 ns fine levels are shorter than the varactor bias settles, so gains read 10 to 30% low.
     - minor
     - Levels now hold 45 ns (the first 80 ns) and are read 30 to 45 ns after each step.
     - tuning (run).
   * - V7
     - The control margin still compared with 4 kT/q.
     - minor
     - Fixed with C2.
     - tuning (run).

Review of the signed-off revision: sign-off cost
------------------------------------------------

The first revision that ended SIGNOFF PASS was read as a design review with its netlists, its
clean-clone sign-off run and runs made apart from it, and the plan was read again after that
review. The rows below are the findings on the sign-off's cost and on the licon.16 row (D4, D5)
and the plan's budget for them (E3, E4). "Run" is the clean-clone `make check` of this revision.
D1 to D3, D6 to D9 and the other findings of the plan's review (E1, E2, E5 to E8) are not repaired
in this revision.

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
     - run: 24.5 minutes wall and 170 CPU minutes on 8 cores, 3 of 3 faults caught; per-bench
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
     - run: 170 CPU minutes; an earlier check of the same circuit took 183 in a slower hour of
       the machine.
