Design review
=============

The plan was reviewed against the specification before any circuit was drawn, by working
concrete cases through it by hand. A second reading of the plan added two more cases (S1 and
S2). The table keeps each case that held, what was changed, and the run or test that covers
it. "Open" marks a case whose covering run is not yet part of CI.

Two later reviews follow the first table. The first landing was reviewed against its own
figures (cases F1 to F4), and the revised plan, with its new bias and sizes, went to a
reviewer who had no part in it and was given only the specification and that plan (cases V1
to V10). That reviewer rebuilt the circuit from the plan's values in ngspice, guessing what
the plan left out, so its figures are its own model's and not this circuit's.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Quad near 1.6 V VCE at fast_hot, 3.465 V, with a fixed vcm_lo; a fixed vcm_lo also
       forward-biases the quad at slow_cold.
     - serious
     - vcm_lo sits on a divider from vcc over the two-VBE stack, so it follows the supply by
       0.6 and VBE by 0.8 (the plan asked 0.7 and 1).
     - ``stress`` rows at every corner, 3.465 V. VBC at slow_cold and 3.135 V is a design-time
       run (open in CI).
   * - R2
     - Bias block over 1.6 V: the beta helper on vcc, the reference over two VBE.
     - serious
     - 3 kohm in the reference collector. The helper's collector moved from an rppd on vcc to
       the vcm_in stack, because the rppd still gave 1.76 V at fast_hot.
     - ``stress`` covers every bias device.
   * - R3
     - Follower sinks over 1.6 V with transistor sinks.
     - serious
     - rppd sinks on every follower, diode loads on the second follower and the buffer. The
       followers still reached 1.56 V at slow_cold, 3.465 V, so each follower collector now
       also has an rsil of about 0.18 V drop.
     - ``stress``; at 400 mVpp the worst follower is at 1.40 V (design-time run).
   * - R4
     - TIA tail over 1.6 V, or forward-biased when cold with a series diode.
     - serious
     - Series rppd of about 0.9 V above the TIA tail.
     - ``stress``
   * - R5
     - Model and search judge different thresholds.
     - serious
     - The model solves its balance for the search's own criterion (divided, 150 mVpp at the
       output) from the same 1 mV start, and counts it only where the loop run in time from a
       1 mV kick comes to it; the small-signal threshold is printed and not judged.
     - pytest case of an ideal tanh quad with a one-pole loop (closed-form answer within 2 %, a factor of
       2 in either parameter caught); pytest case of two poles behind a coupling high-pass
       against a direct integration; the goal ``model_error_pct`` at tt
   * - R6
     - Nothing starts a symmetric loop.
     - serious
     - Every transient bench holds the TIA outputs 0.5 mV either side of their own operating
       point by ``.ic``; the step reaches the quad through C_lo.
     - ``startup``; the runs with 0.1 mV and without the seed are recorded below.
   * - R7
     - A silent transient operating point.
     - serious
     - The driver's tails carry their currents from the start with balanced inputs. The post
       scripts fail a log with the transient fallback or a stepping failure that no later
       stepping recovered.
     - pytest cases of a fallback log; the ``startup`` run at slow_cold below.
   * - R8
     - CI time over the limit.
     - serious
     - The search is two ends plus six halvings, eight runs of 1.7 ns. The fault aims at the
       typical divide row.
     - ``.ci/run`` on 2 cores, recorded in the design report.
   * - R9
     - An input-pair offset raises the threshold beyond the margin left.
     - serious
     - The search prints the input pair's offset of each sample. The nominal target of
       100 mVpp at every corner is not met yet (90 mVpp at tt).
     - ``min_input_56g_mismatch``; the forced-offset run is open.
   * - R10
     - The sum term fin + fout is not negligible.
     - minor
     - A 3 fF cap_cmim across each R_F rolls the TIA off. Without it the divider locked
       wrongly at 44 GHz (ratio 1.25).
     - ``divides`` at 44 GHz; the model carries the sum term as the third harmonic of its
       balance, and ``make sweep`` draws its V-curves beside the transistors'.
   * - R11
     - Jitter from the balanced point alone reads low.
     - minor
     - ``.noise`` with the quad balanced and held switched each way, weighted over the LO
       cycle by the quad's state, integrated from 10 kHz to 100 GHz, over the model's output
       slope; printed as an estimate.
     - the ``model`` bench prints both noise figures beside the jitter; pytest case of the
       integrator on a flat spectrum
   * - R12
     - The current budget left out the TIA reference.
     - minor
     - The TIA reference runs at 0.61 mA, 1:5.6 to the tail; the bias block, with iref and the TIA reference, takes 1.2 mA.
     - ``supply_current``
   * - R13
     - A search that passes at its bottom end.
     - minor
     - A pass at 10 mVpp fails the search.
     - pytest case
   * - S1
     - Once the loop is drawn, ``tia_loop`` and the load still use schematic cells, so they
       would lose their wiring capacitance.
     - serious
     - ``tia_loop`` puts its probes into the extracted loop itself. The next-stage load's mixer
       and the model's copies of mixer, TIA and shifter keep wire loads, taken from the final
       extraction.
     - the load in every transient bench; the ``model`` bench
   * - S2
     - A driver whose tail alone sets vin_pp couples its input sine to the pins through
       base-collector capacitance, so the pins can see more than vin_pp.
     - serious
     - The driver is two pairs with crossed collectors whose tails split a fixed 5 mA, so
       every device keeps its speed and the crossed pair cancels the feed-through. Each search
       step measures the pin swing and fails the search if it exceeds vin_pp.
     - pytest case of a step whose pins exceed vin_pp; ``# step`` lines of every search

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - The corners move the whole V-curve. slow_hot needed 216 mVpp at 56 GHz and did not
       divide above 72 GHz, while fast_hot could not divide below 44 GHz. Both band edges
       were short at once.
     - serious
     - Tails tied to rsil (gm holds over temperature), the loop resized for conversion gain
       at slow_hot, and a second pole kept across the TIA outputs for the low edge.
     - ``make sweep`` before and after (design report); rows ``divides``,
       ``divides_40g`` and ``divides_66g``
   * - F2
     - The TIA cell held two 0 V sources for the stability bench, so the drawn loop could not
       match the schematic in LVS.
     - serious
     - The cell holds only the kit's devices. ``tia_loop`` inserts its probes into a copy of
       the netlist it is given, schematic or extracted, found by connectivity.
     - ``tia_phase_margin`` on the extracted loop; pytest cases of the insertion
   * - F3
     - fast_hot divided 44 GHz with no margin: 40 GHz gave a ratio of 1.105 and 42 GHz needed
       244 mVpp.
     - serious
     - The resized loop rolls off faster above the band.
     - stretch row ``divides_40g`` at every corner; crossings at ff, -40 C
   * - F4
     - The search assumes a monotonic threshold. Near the low edge at fast_hot it failed at 200
       and 225 mVpp and passed from 250 mVpp.
     - minor
     - None in the search: after a failing 200 mVpp it bisects between 200 and 400 mVpp and
       reports the lower edge of the passing window that holds 400. The sweep marks every such
       point. Division at exactly 200 mVpp is judged by the ``divides`` rows.
     - ``make sweep`` table marks

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V1
     - With a beta helper the reference's VCE is two VBE, 1.67 V at slow_cold, and a helper
       collector on vcc sees up to 2.54 V.
     - serious
     - None needed in the circuit: the reference has 3 kohm in its collector and the helper's
       collector is on the vcm_in stack, which the plan had not said.
     - ``vce_max``, which covers every bias device
   * - V2
     - The mixer tail does not cancel the resistor corner: the tail rppd is short, so its end
       resistance (no sheet corner, its own temperature coefficient) is a sixth of it. The
       tail spans 2.2 to 3.1 mA over the corners, and at slow_hot the quad and the TIA tail
       come close to forward base-collector bias.
     - serious
     - Accepted: the spread is stated per corner and the stress bench judges every corner at
       3.465 V. The largest VBC with signal is 0.33 V, on the TIA pair at the hot corners;
       the design's 0.3 V bound applies at slow_cold and 3.135 V, where it is 0.20 V.
     - ``levels`` at four corners; ``vce_max``; ``vbc_max_cold``
   * - V3
     - The crossing of ss devices with bcs passives at 100 C and 3.135 V has less I R_L than
       slow_hot, and in the reviewer's model needed 144 mVpp against 106 at slow_hot.
     - serious
     - Added to the crossings as a sixth case.
     - ``make crossings`` (design report)
   * - V4
     - In the reviewer's model, ff with bcs passives at -40 C did not divide 44 GHz at 3.465 V
       or 3.135 V.
     - serious
     - The model had no wiring capacitance. The crossings run both supplies at ff, -40 C on the
       extracted loop.
     - ``make crossings``
   * - V5
     - The loop through the LO coupling caps and their 2 kohm bias has gain at about 1.5 GHz.
       With an 11 mV input-pair offset the reviewer's model oscillated there, and with input
       the output phase wandered by 1.3 to 2.5 ps.
     - serious
     - The quad bias resistors went to 590 ohm. With the circuit's own wiring no
       self-oscillation was found up to 14 mV of forced input offset at slow_hot, slow_cold and
       fast_hot; tt and ff at -40 C oscillate near 45 and 63 GHz at 18 and 14 mV, about five
       sigma. Above 230 mVpp at 60 GHz and 260 mVpp at 56 GHz at slow_hot the same loop holds a
       2.5 to 2.8 GHz tone on the output; three attempts are in the design notes, and it is open.
     - design-time runs (design report); pending ``spur_600mv`` and ``lock_600mv``
   * - V6
     - Every npn13G2 has the same 10% area sigma whatever its Nx, so a large quad or input pair
       buys no matching, and the slow_hot margin of 16% is eaten by the samples.
     - serious
     - Fixed later by the split tail with four units a half (G1, G6); the mismatch row is met.
     - ``min_input_56g_mismatch``
   * - V7
     - The 1.7 ns search window judges start-up as well as sensitivity, and the seed's ``.ic``
       sets both TIA outputs to one level, so a sample whose outputs sit apart starts from
       its own offset instead of 1 mV.
     - serious
     - The window is kept, as the CI time allows (R8). The seed is now 0.5 mV either side of
       each TIA output's own operating point, taken by a first ``op`` in each transient bench;
       mismatch sample 4 got worse with it (design notes).
     - ``benches/seed.spice``; ``min_input_56g_mismatch``
   * - V8
     - The plan gave no resistor widths; several resistors need more width or contacts for the
       fast_hot currents.
     - minor
     - Every resistor is sized for its fast_hot current, and the layout script stops if an
       rppd or rsil is over its limit.
     - ``layout/loop.py`` checks; design report
   * - V9
     - A 0.1 fF cmim across R_F cannot be drawn (the smallest is about 2 fF).
     - minor
     - Removed.
     - ``tia_phase_margin``
   * - V10
     - Stress was reported at two corners and one frequency only, and the VBC bound is stated
       only cold.
     - minor
     - The locked ``vce_max`` row runs every corner at 3.465 V at 44 and 60 GHz; VBC at the hot
       corners is reported beside it.
     - ``vce_max``; design report

Review of the landed divider
----------------------------

The divider as landed was read against its own clean-clone runs (the frequency sweep, ten
mismatch draws at three corners, and the divide bench at 600 mVpp over 6 ns), and the proposed
change went to one reviewer that had no part in it. Two of R9's estimates turned out wrong: the
offset costs about 10 mVpp of minimum input per printed mV at slow_hot, not 4, and a draw near 2
sigma already self-oscillates.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - G1
     - The input pair's offset costs sensitivity in band. The quad passes its LO straight
       through in proportion to the pair's DC imbalance, which adds to or subtracts from the
       division term at fout; at slow_hot a forced -11 mV base offset needed 179 mVpp and +11 mV
       75, against 123 without. No loop filter removes it.
     - serious
     - The mixer tail is split: each side of the input pair has its own degenerated tail
       source, and a 0.49 pF cap joins the two emitters at RF. The pair's base offset no
       longer sets its DC currents; only the tail devices' draw does, through 0.14 V of
       degeneration.
     - ``min_input_56g_offset`` and ``min_input_56g_tail_offset`` (plus and minus three sigma,
       every corner); ``min_input_56g_mismatch``; ``make contributions``
   * - G2
     - The same term closes a second loop through the LO coupling caps with its zero-phase
       crossing near 3 to 4.5 GHz. At -3 sigma of the pair's draw its in-phase return was
       1.27 to 1.78 (slow_hot to fast_hot), so the worst draw oscillated alone at 10 mVpp, and
       at 600 mVpp slow_hot read 2.012 and 1.993 at 56 and 60 GHz with fin at -24 dBc.
     - serious
     - With the split tail the pair's offset no longer steers the quad; the mode's return at
       three sigma is printed by the offset-mode bench before and after.
     - ``offset_mode`` bench at every corner (design report); ``divides_600mv``,
       ``spur_600mv``; pending ``tone_200mv``, the same mode at 200 mVpp, slow_hot, 56 GHz
   * - G3
     - The bench's driver cannot make more than 500 mVpp: its second tail current goes
       negative with the fixed 5 mA.
     - serious (bench)
     - The driver's currents are sized for the largest row.
     - ``divides_600mv`` with the pins read
   * - G4
     - The self-heating NaN in the operating point is not confined to the driver: a slow_hot
       mismatch run failed with the matrix singular at the load's quad base and tail.
     - serious
     - An operating-point procedure that seeds the real operating point, in place of
       simulator options that only moved the failure.
     - every run of CI gives a figure (see the design report)
   * - G5
     - The V-curve's minimum spreads from at or below 30 GHz (slow_hot) to 42 to 48 GHz
       (fast_hot); centring slow_hot alone pushes fast_hot's low edge off the band.
     - serious
     - Not narrowed. The split tail removes the mismatch cost that made slow_hot's margin too
       small. Setting the corners' parts to typical one at a time puts the spread on
       resistance against HBT capacitance and on temperature; a defined TIA reference, devices
       nearer peak-fT density and a larger quad each moved every corner's curve together
       (design notes). An ideal series LC across the TIA outputs, in scratch, moved them all
       up as well; a drawn inductor has no model in the kit.
     - ``make sweep``; pending ``corner_spread``
   * - G6
     - The kit draws one area factor per npn13G2 instance whatever its Nx, and the printed
       offsets of ten draws (sigma 5.2 mV at tt) exceeded that draw (3.7 mV).
     - serious
     - Measured by forcing each device group in turn at slow_hot (design report). Splitting
       the pair into unit instances was tried and not kept (design notes); the split tail
       takes the pair's draw out of the DC currents instead.
     - ``make contributions``; ``input_offset_sigma`` (20 samples, every corner)
   * - G7
     - With vcc up and no iref the beta helper reaches 1.80 V VCE at -40 C. Softer driver edges
       put two of 120 slow_hot mismatch samples over 150 mVpp.
     - serious (use)
     - Stated in the datasheet.
     - scratch runs; design notes

The split tail, before it was built, went to a reviewer that was given only the specification
and the plan of the change. It built its own reduced model from the kit (input stage and quad,
an ideal LO, no TIA), so its figures are that model's, not this circuit's. It found the pair's
gain at fin, 3 fout and 2 fin within 1 to 2 % of the single tail's, each half still steering
fully at 600 mVpp, and no new VCE or tail VBC stress. With the split the pair's bases show a
negative input resistance below about 40 GHz (-31 ohm a side at 28 GHz at fast_hot), and with
the source, coupling cap and bias as given a kick of that network decays. Its cases:

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - The plan put the split tail's DC imbalance at about 2 % of each half, one sigma. The
       kit's area draw also scales the tail device's emitter resistance, and there are two
       devices, so the reviewer's 300 samples gave 4.3 % at slow_hot.
     - minor
     - The imbalance is measured, not estimated: 20 samples at every corner print its sigma,
       and the forced tail row takes its three sigma from there.
     - ``input_offset_sigma``; ``min_input_56g_tail_offset``
   * - T2
     - A tail row that forces one tail base by three sigma of one device's draw reaches only
       about 40 % of the samples' three-sigma imbalance.
     - serious (coverage)
     - The tail's force is set by secant steps on operating points until the printed offset,
       VT ln(I1/I2), reads three times the bound of ``input_offset_sigma``.
     - ``min_input_56g_tail_offset``; pytest cases of the calibration
   * - T3
     - At 600 mVpp, slow_cold and 3.135 V the input pair's base-collector junction reaches
       0.32 V forward in the reviewer's model (0.22 V at 200 mVpp), over the design's own
       0.3 V bound; the single tail does the same.
     - minor
     - Not a row of the specification, which holds VBC nowhere. A design-time run of
       ``stress`` at slow_cold and 600 mVpp on the split tail gives the input pair 0.26 V; the
       TIA pair reaches 0.38 V there (pending ``crossings``, the same excess swing).
     - design report, rows at 600 mVpp
   * - T4
     - A ratio of 1.99 to 2.01 over 5 ns passes an output that runs free 0.3 % off fin/2, and a
       beat closer than the window's resolution shows no tone.
     - minor
     - The 600 mVpp runs also carry ``lock_600mv``, the same ratio held to 2 within 0.001.
     - ``lock_600mv``
