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
