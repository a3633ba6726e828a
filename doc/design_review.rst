Design review
=============

The plan was reviewed before any design work. Each finding below gives the failing case the reviewers showed, the fix that the design carries, and the test or run that covers it. The findings of a review of the changes after the first cells, of a review of the changes after the holdout probes, and a set of cases found later by reading the plan, follow the first. Where the part is not built yet, the row says so and names its row in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 26 26 22

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - high
     - A sky130 die loaded from the kit's ``mc`` section has no mismatch, and ngspice draws its process terms again for every device. On IHP, ``mos_tt_stat`` loaded before ``mos_tt_mismatch`` gives every device the nominal current.
     - The adapter builds the die model. On sky130 each ``AGAUSS`` process term becomes one normal variate per die, written into the deck, and ``tt_mm`` supplies mismatch. On IHP the mismatch section is loaded first. A redefinition or ignored-model warning fails the run.
     - The warning rule is built and tested (``tests/test_pool.py``, redefined subcircuit and ignored lines). The die model is not built yet: ``overt:figure:variability``.
   * - 2
     - high
     - A die needs its balance offset to 1e-17 s, which takes about 20 sequential steps, and copies of one cell under mismatch are different flip-flops.
     - One ngspice process per die runs its searches in a ``.control`` loop with ``alterparam``, after the oscillators are measured once and switched off.
     - The ``.control`` loop with ``alterparam`` and ``reset`` is built for setup and hold (``overt/measure/constraints.py``). Dies are not built yet: ``overt:figure:variability``.
   * - 3
     - high
     - On dfxtp_1 the rising and falling data edges fit tau 44.0 and 40.7 ps, windows 6.8 and 14.1 ps. The summary pair predicts the rising edge about 19 ps late at every unseen offset.
     - Each edge's tau and window are written. The unseen-offset check predicts each edge from its own pair, and MTBF sums both edges' terms.
     - Not built yet: ``overt:figure:metastability`` and ``overt:check:unseen-offsets``.
   * - 4
     - high
     - With the ss fit missing, the worst case over tt, ss and ff is printed from tt and ff alone, many decades too optimistic.
     - The report reads per-cell files and fit records. A corner without a fit makes the worst case "not determined" and is named with its error.
     - Not built yet: ``overt:figure:mtbf``.
   * - 5
     - high
     - The first plan's sample needed 576 setup and hold searches, K-ary rounds and 15 s of oscillator analysis per die, more than 60 minutes on 2 cores.
     - Searches seeded from the neighbouring grid point and closed by regula falsi, one cell a search deck started in its stored state, a CI sample of every cell at its reference corner and one cell per kit at one absent corner, faults that re-make one cell.
     - The CPU seconds and transients of each step, and the transients of every search, are written in the report of every corner, and ``make bench`` measures them from an empty cache. ``tests/test_search.py`` runs the search on a cell with a known answer and seeds that miss it. The characterisation budget is not met yet: ``overt:budget:characterisation``.
   * - 6
     - medium
     - One search bisected to a 7.5e-18 s bracket in two decks of different contents gave balance points 1.5e-16 s apart at the default reltol.
     - Metastability decks run at reltol 1e-5, and the reported resolution is the measured agreement of two decks of different contents.
     - Not built yet: ``overt:figure:metastability``.
   * - 7
     - medium
     - With sky130 WID near 0.9 % and process spread near 0.15 %, the sigma of die means of 16 oscillators is mostly WID noise, and 50 dies cannot show the Pelgrom correlation.
     - D2D is corrected by the WID share of a mean of n oscillators, the uncorrected figure is printed beside it, and the Pelgrom check reports its power.
     - Not built yet: ``overt:figure:variability`` and ``overt:check:spread``.
   * - 8
     - medium
     - Yosys ``dfflibmap`` stops on an asynchronous-reset counter with a library that holds no flip-flop with clear.
     - The synchroniser is always mapped, the asynchronous-reset counter only where a flip-flop with clear is present.
     - Not built yet: ``overt:check:mapping``.
   * - 9
     - medium
     - The unseen-offset check built its decks from the plain sky130 netlist while the fit used the Magic extraction, whose delays are about 50 % longer.
     - The check reads the characterised netlist as a file with its own reader.
     - The characterised sky130 netlist is the file that ``signoff extract`` writes, and signoff simulates the same extraction. The check is not built yet: ``overt:check:unseen-offsets``.
   * - 10
     - medium
     - ff_n40C_1v80, fast_1p32V_125C and FF 0.77 V -40 C were built but listed in no signoff configuration.
     - Release configurations list every cell at every corner of the list, and ``make release`` runs them.
     - Not built yet: ``overt:config:release``. No corner is built that no configuration judges: ``make`` builds the reference corners, and each is in its kit's configuration.

Findings of the review after the first cells
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 26 26 22

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 11
     - high
     - One dfxtp_1 transient at reltol 1e-5 takes 0.47 s alone and 15.6 s with 16 idle ring oscillators in the same circuit.
     - The die deck holds the oscillators and the flip-flop benches as two circuits, and the searches run in the second.
     - Not built yet: ``overt:method:die-two-circuits``.
   * - 12
     - high
     - On dfxtp_1 the master holds its output 17.7 mV from the slave's balance, so a grid centred on the master's balance sees the slave's slope over less than half a decade.
     - The short-high-phase bench bisects for the slave's own balance and centres its grid there.
     - Not built yet: ``overt:method:slave-balance``.
   * - 13
     - medium
     - The budget was not recounted for the 12 cell-corners of the sample, and unseeded searches need 9 to 15 transients.
     - Each search starts from the one before it in its deck, hunts by doubling, and closes by regula falsi with a bisection fallback.
     - The report gives the transients of every search, ``make bench`` the cost of every step, and ``tests/test_search.py`` runs the search with seeds that miss. The sample's budget is not met yet: ``overt:budget:characterisation``.
   * - 14
     - medium
     - sky130 dfxtp_1 at ss_100C_1v60 measured 11.0 % from the kit, and as a CI corner its kit median is a gate that must fail CI.
     - A neighbour that misses is left out of its configuration and listed as a missing corner with its absent corner.
     - Not built yet: ``overt:corner:sky130/ss_125C_1v60`` and the other absent corners.
   * - 15
     - medium
     - After grid refinement the project's reader and signoff's ``reference`` check interpolate differently, and can put one kit median on both sides of its bound.
     - The report takes delay and slew errors from signoff's report and reads only what signoff does not compare.
     - Built in ``overt/kit_error.py``. ``tests/test_kit_error.py`` tests the project's reader against hand calculations, off the grid in both axes and in the last interval, on a table whose corners all differ. No test of the project recomputes a figure of signoff's or uses one as its reference. ``tests/built/test_kit_error_built.py`` runs the comparison on every written cell of both kit configurations.

Findings of the review after the holdout probes
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 26 26 22

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 16
     - high
     - At reltol 1e-5 a falling data edge spans only 2.5 decades on sky130 and ASAP7 with one-decade local slopes, and 1.25 to 1.5 with quarter-decade slopes, short of the three decades a fit needs. A missed fit would drop the only cell the kit-median gate judges at that corner.
     - The minimum of three decades stands. The simulator options and the width of a local slope are chosen per kit from spans measured at tighter options. A cell whose fit misses leaves only its metastability figures out, and its timing tables stay judged.
     - Not built yet: ``overt:figure:metastability``.
   * - 17
     - high
     - Metastability at six cell-corners with its slave bench, unseen-offset balance and resolution run comes to about 24 minutes, and one IHP die fit costs about 290 CPU s, more than the die line can hold.
     - The budget is recounted at measured costs. CI fits metastability at four cell-corners with a limit on transients an edge, dies use 8 oscillators, and die fits run on a subset of dies.
     - ``make bench`` gives the CPU seconds of each step. The characterisation budget is not met yet: ``overt:budget:characterisation``. The metastability and die parts are not built yet: ``overt:figure:metastability`` and ``overt:method:die-budget``.
   * - 18
     - medium
     - The middle slew of sky130's constraint index is 0.5 ns at tt and 2.5 ns at ss. A metastability bench at the middle slew is 0.35 ns slower at ss from the bench alone, about two decades of MTBF, so the worst case over corners would partly pick the coarsest grid.
     - The metastability bench's clock slew, data slew and load are given once a kit, in seconds and farads, and are the same at every corner. The report states them.
     - Not built yet: ``overt:figure:metastability``.
   * - 19
     - high
     - If ff_n40C_1v76 misses by the model set and ss_100C_1v60 misses as on older benches (11.0 %), both sky130 absent corners leave CI and no sky130 fit at an absent corner can be delivered.
     - ss_100C_1v60 is measured again with the benches that follow the corner, on its own grid. tt_125C_1v80, proven at tt_100C_1v80, is the fallback.
     - Not built yet: ``overt:corner:sky130/ss_125C_1v60`` and ``overt:corner:sky130/ff_n40C_1v80``.
   * - 20
     - medium
     - A cause that the project cannot remove, such as kit ff tables made with another model set, keeps a row on the pending list for good, so no release can be cut.
     - Not changed. No release is cut while the list holds a row, and a release waits until the sky130 ff corners pass or the cause is removed.
     - ``overt:config:release`` stands in ``signoff/pending`` until then.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 26

   * - Case
     - Failing case
     - Rule
     - Status
   * - 1
     - At 100 MHz and 50 % duty the slave latch resolves after the clock falls, with its own tau. A fit that sees only the master's tau overstates MTBF, the summary pair included.
     - Fit the slave's tau with the clock falling while the cell is metastable, state the duty cycle, and give each latch's tau its own part of t_r in both MTBF formulas.
     - Not built yet: ``overt:method:slave-tau``.
   * - 2
     - When both data edges lead to the same metastable point, one edge's late transitions lie on the other side of balance, so a fit on the capturing side alone finds no three decades.
     - Measure Q's last threshold crossing on both sides of balance, fit the side where it grows late, and make the window the sum of the windows found, without the factor 2.
     - Not built yet: ``overt:method:both-sides``.
   * - 3
     - With two flip-flops a die, pooling the values about each die's mean halves the WID variance, and the D2D correction then leaves part of WID in D2D.
     - Divide the summed squares about the die means by dies x (n - 1), and use that WID in the D2D correction in both paths and for MTBF.
     - Not built yet: ``overt:method:wid-estimator``.
   * - 4
     - signoff's ``wider`` setting can double the arc bound, so a cell whose delays are 8 % off would pass and be written.
     - No configuration sets ``models.wider``. A cell, arc or corner whose model misses is left out of the written library and listed in ``signoff/pending`` with its measured error.
     - Fixed. ``tests/test_configurations.py`` fails when a configuration sets ``wider``.
   * - 5
     - A die with its flip-flop searches costs about 46 s on sky130, so 50 dies of each kit overrun the CI budget.
     - Budget from a measured die with its searches, and in CI run the searches on a fixed subset of dies in a deck without oscillators.
     - Not built yet: ``overt:method:die-budget``.
