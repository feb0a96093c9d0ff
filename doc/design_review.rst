Design review table
==================

Before any design work, three reviewers worked through the plan, one through ordinary operation, one through limits and mode changes and one through the budgets, with hand calculations and short ngspice decks of their own. A second review of the plan found five more cases by reading it. This table carries every finding in our words, with the test or run that must show it closed. Where that test or run does not exist yet, the row says so.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 8 24 24

   * - #
     - finding
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - CI overruns its 60 minutes on two cores
     - Spread at every corner and a chirp bench that simulated 40 us of a running ring came to 109 to 200 CPU-minutes.
     - serious
     - Spread runs at tt alone in CI, Monte Carlo at the typical corner, the chirp and start-up benches take short forms, and transients stop at the 90% crossing.
     - ``.ci/run`` timed on all cores and on two (``taskset -c 0,1``), figures in ``doc/budget.md``. xo_core's part and chirp_gen's schematic with the chirp bench exist so far. The run took 8 min 16 s on two cores on commit d1ec7f6, 20 min 44 s on commit baa1c5a, 30 min 38 s on commit 0a0d7de, with the supply bands, and 31 min 32 s on commit f7ffb5b, with the power and trim benches. With the startup, spread and precharge benches and the start-up bench's test the runs of this issue's commits were on course to end a few minutes over the hour, as ``doc/budget.md`` tells, so this finding is open again. With the chirp window resolved, the run of commit 6b6558e on two cores of an idle machine took 1:24:07. The window at trtol 20, the chirp bench's early halt and signoff running from the start with the unit tests beside it brought the run of commit 1d60ecc on two cores of an idle machine to 50:23, green, and the run of commit 6654de9, with the sizes of ``make size``, took 30:57, green.
   * - 2
     - the chirp bench cannot run the sweep without the ring
     - ``ci_en`` starts both the discharge and the ring, and the cell is substituted whole, so no transient shows the sweep alone.
     - serious
     - Short transients started with ``.ic`` on V_CNT give the frequency and dV_CNT/dt, and the crossing time is integrated over V_CNT.
     - ``benches/chirp.sp`` does this at every point. ``tests/test_chirp_bench.py`` holds its v_cnt_40_v against the full 40 us transient at tt within 3% and its dfdt_mhz_us within 10%. Its t_cross_us reads 4.0% early there, over the 3%, and stays a strict xfail and the row ``chirp_gen:long_form_cross`` in ``signoff/pending``. The run times are in ``doc/budget.md``. Two of the thirteen points exceed 20 s of CPU, ff at 1.8 V and -30 C (27.5 s) and tt at 1.8 V and 125 C (21.1 s), because each run of the grid reloads the circuit, and ``chirp_gen:bench_cpu`` in ``signoff/pending`` says so.
   * - 3
     - the ring runs whenever ``ci_en`` is low
     - An ungated ring and the driver gates behind it drew hundreds of uW at tt, which a power bench holding xo_core alone never saw.
     - serious
     - A NAND stage gated by ``ci_en`` stops the ring, the driver inputs are held, the power bench holds both cells, and our own row chirp_standby bounds the standby current.
     - The NAND stops the ring and the driver gates are held off. Our row chirp_standby (at most 1.0 uA) on the chirp bench's ``i_off_ua``, which reads at most 0.39 uA at the thirteen points of ``doc/chirp_gen.md``. The power bench holds both cells, chirp_gen on a supply source of its own, and prints its mean current at the steady amplitude as ``i_chirp_off_ua``. At the 27 points of ``make power`` in ``doc/xo_core.md`` it reads at most 0.384 uA (ff, 1.5 V, 125 C), and where the leakage is smaller it scatters by some nA about zero, since the pins' swing pushes charge through the drivers' junctions.
   * - 4
     - driver leakage removes the allowance at ff, 1.8 V, 125 C
     - A 160 um lvt driver pfet leaks about 330 nA/um there, which through R1 pulled ``xin`` to 1.77 V and the allowance from 28.5 to -9.
     - serious
     - The supply-side driver switches are pfet_01v8_hvt, and the rn bench holds chirp_gen with ``ci_en`` low.
     - The driver pfets and every pfet of their logic are hvt. ``benches/rn.sp`` holds chirp_gen with ``ci_en`` low on each copy of the core, and the rows allowance and allowance_supply are judged on it. Held against the bench without chirp_gen, in ``doc/chirp_gen.md``, it agrees within 2.0% at all eighteen points.
   * - 5
     - start-up detected inside the chirp window
     - The drivers hold Out rail to rail, above 90% of the steady amplitude, so the first 90% crossing fell in the first chirp cycles.
     - serious
     - The 90% search and the ``nrb_en`` drop start after t_CI, and t_start is also taken from i_M through ``vim``.
     - The startup bench looks for 90% only in whole cycles that begin after t_CI and prints ``t_start_im_us`` from i_M beside ``t_start_us``. ``tests/test_startup.py`` holds an envelope above 90% only before t_CI to no start-up, and ``tests/test_startup_bench.py`` holds the short form at tt, 1.5 V, 27 C to a start-up after 40 us with the two marks within 5%. On the resolved window it reads 195.6 us at Out and 186.7 us from i_M, 4.5% apart, against 197.6 us and 188.1 us in the whole transient of ``runs/startup-whole.md``. At four of the seventeen points of ``doc/startup.md`` the marks lie over 5% apart, which ``startup:out_against_im`` in ``signoff/pending`` records.
   * - 6
     - equation (2) against the .ac impedance misses 10%
     - With the op-point gm, equation (2) read 13% high at ss, 1.2 V, -30 C and 31% high at tt, since the switches degenerate the segment and (2) has no output conductance.
     - serious
     - gm = Re(Y21) and the capacitances come from a two-port .ac of the enabled bank with its switches and R2, and the op-point figure is printed with its error.
     - ``tests/test_twoport.py::test_equation_2_holds_against_the_rn_bench`` in pytest and ``spawn-kick twoport`` in ``make analyse``, at tt and at ss, 1.2 V, -30 C on the schematic. On commit be7b511 equation (2) read 9.26% and 5.02% high, the full two-port 0.000%, and the op-point figure 33.7% and 13.9% high. ``doc/analysis.md`` gives the table.
   * - 7
     - a stopped VCO makes chirp_end unmeasurable
     - At ss, 1.2 V the ring runs three decades below 1 MHz at V_CNT(40 us), so no cycle fits a short window and a correct design fails.
     - serious
     - f_end is taken over a fixed 2 us window, and where no cycle fits, the lowest V_CNT at which one fits is bisected and its frequency printed as an upper bound.
     - ``benches/chirp.sp`` bisects for the lowest V_CNT with a whole period in 2 us. ``tests/test_chirp_bench.py`` holds a sweep that ends below the ring's threshold, one that ends near 21 MHz and a run with a failed measure.
   * - 8
     - the Inv1-narrowed fault cannot be planted
     - Narrowing the 0.42 um unit stops ngspice with no valid model, which is a crash and no catch, and no build step remade the views.
     - serious
     - The patch takes fingers from the segment that the default code selects and keeps every device at 0.42 um or more. Each fault's build remakes the netlist and the layout.
     - ``tests/faults/inv1_narrowed.patch`` as the ``[[fault]]`` inv1_narrowed with ``make -B build``, which must fail spec:allowance in ``signoff run``.
   * - 9
     - the C_CNT-halved fault survives
     - Halving C_CNT doubles the sweep rate, so the crossing comes earlier and the sweep ends lower, and no locked chirp row fails.
     - serious
     - Our own binding row chirp_rate bounds the sweep rate at 39.25 MHz from the \|i_M\|_CI of equation (11). If the design still passes at twice the rate, the fault stays listed as a miss.
     - Our row chirp_rate (at most 2.88 MHz/us), derived in ``doc/chirp_gen.md``, and the ``[[fault]]`` c_cnt_halved. On the patched schematic run outside signoff the rate reads 5.61 MHz/us at ff, 1.8 V, -30 C, and ``signoff run`` catches the fault on chirp_rate/schematic while chirp_gen has no layout.
   * - 10
     - drivers drain the crystal between the crossing and t_CI
     - At 160 Ohm the drivers and R_M give a 33 us ring-down, so a crossing at 17 us loses half of the i_M that equation (11) predicts.
     - moderate
     - R_on is sized so that at most 20% is lost at the earliest crossing, or the window ends when the sweep reaches f_L.
     - The chirp_rate bound carries the 0.8. The startup bench prints ``im_cross_ua`` and ``im_window_ua``, each a mean of \|i_M\| over 1 us, and their ratio ``im_kept``, which our row window_kept holds to 0.8 or more at the corners' own points in CI. On the resolved window it reads 0.846 at tt, 0.698 at ss, 1.2 V, -30 C and 0.767 at ff, 1.8 V, 125 C, and five of seventeen points miss (``doc/startup.md``). The drivers' on-resistance takes about 0.45% a us. The larger part is the sweep's second harmonic, which crosses 39.25 MHz near 19.6 MHz and adds or takes up to about a tenth of the current at a phase that the chirp's history sets (``runs/startup-window.md``). The row stands in ``signoff/pending`` with these figures.
   * - 11
     - the optimiser's budget is far too large
     - A trial with code search, chirp rows, power and a start-up costs 10 to 17 CPU-minutes, so 100 to 200 trials take 17 to 57 CPU-hours.
     - moderate
     - The blocks are sized apart on cheap benches, and the startup bench runs only on the last candidates.
     - ``make size`` sizes xo_core on the schematic over batch decks that load the models once a deck, and runs no start-up. Its run on the sources of commit 019e6d7, 224 trials and the band search on both extractions, took 20 min 23 s on eight cores against the 15 minutes without the layout step that checks its candidates on their own layout, which added about 4 minutes in a second run (``doc/budget.md``, Sizing), so ``size:time`` in ``signoff/pending`` keeps this finding open. ``tests/test_optimise.py`` holds the search on a planted optimum, and ``tests/test_evaluator.py`` holds a candidate's figures in a batch against the same candidate alone and the short power ladder against the power bench.
   * - 12
     - a longer unit L costs power
     - 255 units at L = 1.3 um put about 4 pF on ``xin`` and cut \|R_N\| per mS by 20%.
     - moderate
     - The unit's L starts at 0.35 um and the study chooses it with the power as its objective, and the top codes are headroom.
     - ``design/ranges.toml`` lets the unit's L run from 0.35 to 1 um and its widths from 0.42 um, and ``make size`` weighs the gate load through the allowance rows at the band codes and the power at the 1.5 V code. It chose an nfet of 0.50 by 0.39 um and a pfet of 1.14 by 0.35 um. ``doc/xo_core.md`` (Sizing by spawn-kick size) sets the core's capacitance on ``xin`` from the two-port check beside the hand sizes', 675.6 fF against 607.0 fF at tt, 1.5 V, 27 C for code 64, with the power, the least allowance of each band and the area. On the layout the new sizes draw 1.2% more power than the hand sizes, and ``size:layout_power`` in ``signoff/pending`` keeps that open.

Cases of the second review
--------------------------

Each case was tried with the shortest simulation that could show it, where its part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 24 36 18 18

   * - #
     - case
     - what we found
     - state
     - test or run
   * - 1
     - no row holds the allowance at the code a product uses
     - It holds. On the schematic the smallest code that keeps an allowance of 5 at 1.5 V over process and temperature is 14, at 5.044 (ss, 1.5 V, 125 C). With 0.1 pF more between ``xin`` and ``xout`` it falls to 4.922 while the default code still passes. We publish a code for each supply band in ``design/sizing.toml``, and our own binding row allowance_supply holds each one at both edges of its band on the extracted core.
     - fixed
     - The row allowance_supply in ``signoff/quickstart_xo.toml``, on the rn bench.
   * - 2
     - the sleep state and the precharge before ``ci_en`` are undefined
     - xo_core sleeps with every trim bit and ``nrb_en`` low, where it draws leakage only. chirp_gen needs ``ci_en`` low for 15 us before it rises, which recharges C_CNT from empty to within 1% of the rail at every point, 14.19 us at the slowest (ss, 1.2 V, -30 C). A part that has slept that long may raise ``ci_en`` with the code at once, so its whole wake-up from sleep is the start-up time. The long form wakes the cells from the sleep op and raises ``ci_en`` after the 15 us. At a 48th of the period it ran through t_CI within the rails, and it has not run to 90%.
     - fixed
     - ``doc/xo_core.md`` states the sleep state and its current, ``doc/chirp_gen.md`` the precharge time, and our row precharge on ``benches/precharge.sp`` holds it at the twelve points. ``doc/startup.md`` gives the wake-up from sleep. ``benches/startup_long.sp`` runs outside CI, and ``startup:long_form`` in ``signoff/pending`` says what is still missing.
   * - 3
     - the bench drops ``nrb_en`` at a moment the chip cannot know
     - ``nrb_en`` now falls 230 us after ``ci_en`` rises at every corner and supply. With the NRB held on, i_M reached 90% of its steady current at the latest at 229.5 us (ff, 1.8 V, 125 C), and the delay is that time rounded up to the next 10 us. At ss, 1.2 V, -30 C a drop at 180 us stretched the start-up from 217.4 us to 273.5 us in that round.
     - fixed
     - ``benches/wake.cir``, which both forms of the startup bench and the spread bench include, and ``doc/startup.md``.
   * - 4
     - the chirp's third harmonic drives the crystal again at 13.1 MHz
     - The drivers run until ``ci_en`` falls at 40 us. At ss, 1.2 V, -30 C the sweep has then reached 9.6 MHz, so the third harmonic crosses 39.25 MHz inside the window.
     - open
     - ``chirp_gen:spec:driver_window`` in ``signoff/pending``.
   * - 5
     - a mismatch sample may see a different ring after each reset
     - The chirp bench steps V_CNT with alterparam and reset inside one run. A test repeats one V_CNT point within a mismatch sample.
     - tested
     - ``tests/test_chirp_bench.py``.

Cases found after the first layout
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 36 18 18

   * - #
     - case
     - what we found
     - state
     - test or run
   * - 1
     - the benches signed off on an extraction without wire resistance
     - On the first layout the vdd and vss rails were metal1 strips 0.4 um wide and 303 um long, fed from the left end, about 95 Ohm each. With wire resistance extracted, allowance_supply fell to 4.52 at four points and the allowance at the default code fell by 6% to 19%. Shorting each net's wiring in that extraction in turn showed the rails to be the largest part. The rest is the contact resistance of the fingers, about 185 Ohm a contact on n diffusion and 585 Ohm on p diffusion, which no extraction without resistance holds. The redrawn cell carries vss, drv and vdd on metal4 and vss and vdd on metal5 over the row, with the supply pins on metal5 at its middle, and splits each nfet switch into pieces under its inverter. The benches now sign off on our own extraction with wire resistance, fingers merged, and the per-supply codes were chosen again on it.
     - fixed
     - ``make supply`` (current density and IR drop at 27 points, held against the layout of commit 2da0034 in ``tests/test_supply.py``), ``tests/test_rn_bench.py`` (our extraction within 2% of signoff's own extraction with resistance at ss, 1.2 V, -30 C) and the row allowance_supply in ``signoff run``.
   * - 2
     - a code chosen at three supplies fails between them
     - The rn bench gave each supply the code of the nearest of 1.2, 1.5 and 1.8 V, so 1.35 V ran code 16 and 1.65 V code 13, and allowance_supply ran at those three supplies alone. At ss the allowance fell to 3.709 at 1.35 V and -30 C and to 4.841 at 1.65 V and 125 C. We now publish three supply bands, 1.2 to 1.35 V with code 44, 1.35 to 1.65 V with code 22 and 1.65 to 1.8 V with code 14. The middle band is a 1.5 V rail at ±10%. Each code is the least that holds an allowance of 5 at both edges of its band at ss, tt and ff and at -30 and 125 C, on our extraction and on signoff's own.
     - fixed
     - The row allowance_supply at 1.2, 1.35, 1.5, 1.65 and 1.8 V and at -30 and 125 C in ``signoff run``, where the rn bench runs both codes on an edge between two bands. ``make bands`` writes ``doc/xo_core_bands.csv``, which ``spawn-kick code`` reads, and ``tests/test_sizing.py`` holds it to the published codes.

Findings of the review of the start-up plan
-------------------------------------------

The start-up part of the plan was reviewed once more after the first start-up measurements. Finding 15 came from measurements at review, and 16 to 20 from the review itself.

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 8 24 24

   * - #
     - finding
     - failing case
     - severity
     - fix
     - test or run
   * - 15
     - the chirp holds only at nominal passives and without mismatch
     - With R_CNT and C_CNT low the rate reached 3.68 MHz/us, with both high the sweep ended at 24.8 MHz, and 30 mismatch samples at tt gave an end of 20.41 MHz and a rate of 3.24 MHz/us.
     - serious
     - chirp_gen sized by the tool over passive corners and mismatch, with a trim where none holds without one.
     - Not built. ``runs/crossings-chirp.md`` records the passive crossings, and ``chirp_gen:crossings`` in ``signoff/pending`` lists them.
   * - 16
     - a shorter chirp window fails chirp_end
     - On an RC sweep the rate only falls after the crossing, so a window cut to 30 us ends the chirp near 35 MHz.
     - serious
     - t_CI stays at 40 us. At ss, 1.8 V, 125 C the full transient has not reached 19.6 MHz by then, so chirp_end fails there. The chirp bench reads f_end at the t_CI of ``benches/wake.cir``.
     - The row chirp_end at every corner in ``signoff run``. The passive extremes and mismatch samples wait on finding 15.
   * - 17
     - the chirp_rate bound is too loose
     - A rate of 0.95 to 1.31 MHz/us at the crossing would let a halved C_CNT pass.
     - checked, not a fault
     - None. The chirp bench measures 2.26 MHz/us at tt, and with C_CNT halved the rate reached 5.65 MHz/us (tt, 1.8 V, -30 C) in the two-core CI run of commit 59830e8 and failed chirp_rate.
     - The fault c_cnt_halved in ``signoff run``.
   * - 18
     - the 90% mark away from tt came from a stored file
     - The startup and spread benches took the steady amplitude from ``doc/xo_core_power.csv``, so a design change would leave their marks stale.
     - moderate
     - Each wake-up takes its steady current where its own NRB-off ladder crosses R_N = -R_M, and its amplitude at Out from the same ladder. The power bench's figure is the second reading.
     - ``tests/test_startup.py`` holds a run folder's marks to its own ladder and fails a ladder with no root. ``tests/test_startup_bench.py`` holds the ladder's steady current and amplitude at tt within 2% of ``doc/xo_core_power.csv``.
   * - 19
     - the start-up split did not add up
     - With tau near 16 us the growth from 150 uA to 1 mA takes some 35 us, so most of the start-up lies above 1 mA.
     - moderate
     - The split is measured on a whole transient at tt, and the work is aimed at the part above 1 mA.
     - ``runs/startup_whole.py`` and its record ``runs/startup-whole.md``, whose split ``doc/startup.md`` carries. ``tests/test_startup_bench.py`` holds the short form's t_start_us and t_start_im_us within 5% of it.
   * - 20
     - the NRB lever is not used up at the slow corner
     - The NRB-on \|R_N\| at ss, 1.2 V, -30 C rises from 245 Ohm with 160 fingers to 370 Ohm with 320, while the bank's gates cost allowance at the band codes.
     - moderate
     - The NRB is to be sized for the least start-up at the slowest point, with the gate load counted in the same run.
     - Not built, it belongs to the sizing of the NRB in ``spawn-kick size``. ``startup:t_start`` in ``signoff/pending`` carries the miss.
