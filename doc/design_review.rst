Design review
=============

The plan was reviewed against the specification before any circuit was drawn, by working
concrete cases through it by hand. A second reading of the plan added two more cases (S1 and
S2). The table keeps each case that held, what was changed, and the run or test that covers
it. "Open" marks a case whose covering run is not yet part of CI.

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
     - Not built yet. The model must solve for the same 150 mVpp output as the search.
     - pending (model)
   * - R6
     - Nothing starts a symmetric loop.
     - serious
     - Every transient bench holds the TIA outputs 1 mV apart by ``.ic`` at the operating
       point; the step reaches the quad through C_lo.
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
     - ``signoff run`` took 14.3 minutes on 2 cores (design report).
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
     - ``divides`` at 44 GHz; the model's locking range is pending.
   * - R11
     - Jitter from the balanced point alone reads low.
     - minor
     - Not built yet.
     - pending (model)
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
     - Not built yet. The schematic instances used by ``tia_loop``, the load and the model
       benches keep wire loads, updated from the extraction, when the loop is drawn.
     - pending (layout of the loop)
   * - S2
     - A driver whose tail alone sets vin_pp couples its input sine to the pins through
       base-collector capacitance, so the pins can see more than vin_pp.
     - serious
     - The driver is two pairs with crossed collectors whose tails split a fixed 5 mA, so
       every device keeps its speed and the crossed pair cancels the feed-through. Each search
       step measures the pin swing and fails the search if it exceeds vin_pp.
     - pytest case of a step whose pins exceed vin_pp; ``# step`` lines of every search
