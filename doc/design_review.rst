Design review
=============

These are the failing cases found in the plan of Haloop by its design review, two of them while its findings were being checked, and by a second review that read the plan and simulated nothing (the four rows after the section-count row). The rows after those are cases found by running the built tool, up to the last ten rows. Four of those come from a review of the plan's changes after the first landing by a reviewer who had no part in them, each checked against the kit's Liberty or an OpenSTA run before the plan was changed. The three after them come from a review of the changes after the six-cell landing, checked against signoff's rule that a crash is no catch and against OpenSTA runs. The next was found by running the derate bench, the one after it is a finding of that third review built with the noise sweep, the next was found by measuring where a long RLC run spends its time, and the two after it are the cases of that third review on the sample of Haloop's own Liberty, built with it. The row of the SL pair's pattern c, the stalled run and the three rows after them come from a review of the six-cell landing that ran the tool as a new user would and drew one-line mutants at random. The seven rows after those come from a review of the views, derate and noise landings that drew one-line mutants at random and ran the tool as a new user would, and from the runs made to answer it. The six rows after those come from a review of the landings up to Haloop's own Liberty that ran the tool as a new user would and ran CI without a locale, and from the runs made to answer it. The three rows after them come from a review of the plan's changes for timing at the lower supply and past the kit's tables, by a reviewer who had no part in them and worked each case with the project's measured figures. Each finding was checked before the plan was changed, the first against .ci/run and its pending keys and the second by running ``haloop plan`` on a study that lists tt with a supply. The three rows after them were found while that part was built. The next row is a case of the plan's source layout, found by reading the include lines of the tree against it, and built with the split of the study folder, and the last two rows were found during that split. A part that is not built yet is named by its key in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - A planted fault that negates every mutual inductance makes the section matrix indefinite at 1000 um. Its least eigenvalue falls to -24.6 Lself, against +0.117 Lself for the clean matrix, so the run is refused or ngspice stops with "Timestep too small", and signoff would score a crash instead of a catch.
     - high
     - The fault negates only the K elements of the victim, as a reversed victim would. That changes the sign of one row and column and leaves the eigenvalues as they were, so the run completes with different figures. The matrix check refuses the all-negative matrix.
     - Unit test "every mutual negated is refused, one conductor's row and column negated is accepted". Fault ``victim_mutual_sign``, caught by the signoff row ``m6_1000_rlc_glitch_shift`` (a shift of 5.38 % against 2 % in the signoff run of signoff/haloop.toml at tt).
   * - Ground capacitance ended on the ideal ground node, so the return current met no inductance. The victim of pattern a at 1000 um then showed a loop inductance of 28 nH, 16.6 times its partial self inductance, where the power wires as returns give 0.57 nH.
     - high
     - Grid strips above m6 and below m4 are conductors of the inductance matrix. Ground capacitance of each bus wire ends on the nearest strip, and power, ground and grid conductors are tied to the supplies at both ends of the window. An AC analysis of the written ladder is held within 2 % of the partial matrix reduced with the returns shorted. Built. At 1000 um and 5 GHz the two agree within 0.001 %, at 0.570 nH for the victim alone and 1.971 nH with all signals in phase.
     - Unit tests "the window holds 56 conductors and the victim sits between two signals", "ground capacitance ends on the nearest strip of the layer's own grid", "loop inductance of the ngspice AC run matches the reduction at 1000 um" and "loop check fails on a negated victim row and on doubled inductors".
   * - The SDC that carried the derate also fed the fit of that derate. Repeated runs gave 1.30, 1.23 and 1.244 before settling at 1.245, so the derate written to the committed SDC changed with the number of runs.
     - high
     - Correlation and fit read a base SDC without derates. Only the validation pass reads the derated SDC. Built.
     - Signoff row ``derate_repeat`` of signoff/haloop.toml, which holds to 0 the SDC, SPEF views and figures that the derate bench's second pass from the same ngspice runs writes otherwise. Fault ``derate_feeds_fit``. The second pass replaced the ctest ``derate_repeats``, which ran the whole bench twice.
   * - The derate was proven against the 10 % path bound alone. Taking the stage delays of the letter, 125 ps for RC and 137 ps for RLC, the path error was -8.8 % with a derate of 1.0 and +8.8 % with twice the fitted derate, so both were accepted.
     - high
     - At unseen lengths the derated stage delay must also fall within 5 % or 2 ps of ngspice RLC. The bench prints the predicted beside the measured pushout, and a planted "derate dropped" fault must be caught. Built.
     - Signoff rows ``derate_stage_error``, ``derate_path_error`` and ``derate_pushout_gate``. Unit test "a class's derate from its three delays at two lengths". Fault ``derate_dropped``.
   * - BUFx10_ASAP7_75t_R has a max_capacitance of 368.64 fF. The decoupled load is 380 fF at 1000 um and 570 fF at 1500 um, and OpenSTA silently extrapolates past the end of the table.
     - medium
     - OpenSTA delays are compared with ngspice only at points where the load is within the driver's max_capacitance, the ngspice far-end slew within the receiver's last slew index and the OpenSTA report free of violations. A point past the kit's table is still simulated and reported, and the sta bench of signoff/haloop-lib.toml compares it on Haloop's own Liberty, whose tables reach that load. Built. ``haloop run studies/sta.toml`` at commit 9087ad0 placed nine paths of the R pair beyond the tables, among them r_m6_1000_a_rc_rise at 470.60 fF.
     - Unit tests "kit the first cells in the kit Liberty" (368.64 fF as the last load index), "a point just inside each table limit is compared and one just past it is not" and "a decoupled victim at 1500 um breaks the driver's max_capacitance". The paths beyond the kit's tables, compared on the CI sample of Haloop's Liberty, read the stage within -0.27 and +6.07 % of ngspice and the path within +3.85 and +7.13 % (seven judged paths, 1000 um of pattern a training the factor; ``haloop bench studies/ci-lib-sta.toml --corner tt --only sta`` at commit 0ed254b).
   * - A signoff configuration runs all its benches at each of its corners. With four corners, each costing 4.5 to 4.9 times as much as tt, the benches needed 57 to 76 minutes without build and install, more than the 60 minutes that CI allows.
     - high
     - signoff/haloop.toml holds tt alone, with the cells, bus and reference benches and the faults. signoff/haloop-corners.toml runs ff and ss with the cells bench of the six cells and a thin bus sample (the three pairs on m6 at 1000 um, patterns a, b and c, RC and RLC, rising edge). lowv stays in studies/lowv.toml for its ngspice figures, and Haloop's own Liberty at 0.50 V, with the sta and derate benches that read it, is judged in signoff/haloop-lib.toml. The tt configuration is built with four of the five faults of the plan, and a fifth of its own for the cells bench. Built.
     - Signoff runs of both configurations in CI. The sta and derate rows of lowv are judged in signoff/haloop-lib.toml on Haloop's own Liberty, OpenSTA at 500 and 700 um and the falling derate class at 500 to 700 um: worst path error 9.64 % and worst stage error 9.15 % in ``haloop bench studies/ci-lib-sta.toml --corner lowv --only sta`` at commit da55b08, and derate pushout gate 0.179 with ``--only derate`` at commit 0ed254b. A whole .ci/run of commit 1a29fbd on a clean clone, held to two cores with an empty HOME, took 1252 s (20.9 minutes), of which the spec and faults of signoff/haloop.toml took 381 s and 162 s and the spec of signoff/haloop-corners.toml 526 s. Its corners run failed only because signoff read the quoted ngspice error in a reason that the bus bench printed, and the reason was reworded.
   * - The reference rows held tt values, so they failed at ff, ss and lowv. The kit has no Liberty at lowv, so every lowv run was refused for want of a header.
     - high
     - Reference rows appear only in the configuration whose corner is tt. The lowv corner uses the TT model card, reads thresholds and units from the TT header, and gets its supply from the study. Built.
     - Unit tests "kit lowv takes the TT header and the study's supply" and "lowv takes the TT card and Liberty header and the study's supply". Signoff runs of both configurations, the reference rows in signoff/haloop.toml alone. Run of studies/lowv.toml at 0.50 V.
   * - A sweep with linear drivers gave a noise ratio of 1.0018 at 50 um and 1.008 at 100 um, so the first length above 1 was always the start of the sweep. The window of Ismail, Friedman and Neves came out inverted, about 1160 um against 690 um.
     - high
     - The report gives the crossing of 1 and of 1 + u, with u measured. It says "at or below" and "none up to" in plain words and prints an inverted window as empty. u is measured as the largest change of the noise ratio under 2N, 4N and a 1 ps step. It came out at 0.00045 on the rising edge at tt and ss, and at 0.00126 once the falling edge was refined at tt (1 ps step at 100 um). Built. With the loop check's 0.570 pH/um the window of the m6 victim is empty, 2736 um above 390 um.
     - Unit tests "u is the largest move of the noise ratio, in either order and sign", "the four curve shapes are named as the report gives them" and "the inductance window against hand values". reports/convergence.md (commit 8af9858) and reports/noise.md.
   * - The default study has one length, so it cannot give the derate, the noise curve or the threshold, while the plan promised a full report in 3 minutes. Sweeping one driver and receiver pair properly takes about 25 minutes.
     - medium
     - The default study produces only the figures that its points allow and names, for each stage it leaves out, the study that produces it. haloop plan prints the run count, the cached count and a time estimate. Built. The report of the default study ends with a section that names the noise sweep, the threshold, the inductance window, the derate and the other stages it did not compute, each with its study file.
     - Unit tests "plan counts the runs of the default study and of the cells bench" and "the default study's report lists what it did not compute".
   * - The kit ships the SIMPLE RVT FF Liberty under two dates, 211120 and 250407, and OpenSTA warns that the library already exists when it reads both.
     - medium
     - The newest date of each group is taken. Two files of one date, and a cell found in no group or in two, are refused. Each bench names the file it took and the older dates it passed over. Built.
     - Unit tests "kit of two dates of one group the newer is taken" and "kit the Liberty search refuses a missing corner, a foreign kit and ambiguity".
   * - A deck whose .control block called ``run`` was simulated twice in batch mode. The two RLC delays differed by 2.2 % (254.7 ps against 249.1 ps) because the second pass took another step history.
     - high
     - Each run folder loads the OSDI library from its .spiceinit. A template with a .control block is refused, and a run whose log gives one measure two different values fails. Built.
     - Unit tests "spice template checks its title line and control block", "spice run folder holds the spiceinit and a clean environment" and "spice parse_measures refuses a measure printed twice with different values".
   * - Going from 6 to 48 sections shifted the far-end delay of a bus with linear drivers by 6 %. At 1000 um the bus with ASAP7 drivers and returns shifted by 0.6 % from 6 to 24 sections.
     - medium
     - A convergence study tests the section count at the shortest and longest lengths and at the slow corner, and switches to the converged count wherever six sections fall short. Built. With the ASAP7 drivers and returns, 2N moved delay by at most 0.13 % and glitch by at most 0.14 %, 4N by at most 0.11 % and 0.21 %, and a 1 ps step by at most 0.09 % and 0.79 %, at tt and ss from 100 to 3000 um and on both edges at tt, so the letter's count and the 5 ps step are kept.
     - Unit tests "letter section count", "a change just past 1 % on delay or 2 % on glitch takes the next count" and "a count with no finer run is not shown converged". Run of studies/convergence.toml named in reports/convergence.md (commit 8af9858).
   * - The derate check passes with no derate, a doubled derate or one of the wrong sign. At 1000 um (L about 0.6 nH, R 250 ohm, C 0.38 pF) the wire is heavily damped and the pushout is a fraction of a ps, far inside the stage bound of 5 % or 2 ps and the path bound of 10 %. The signoff run of signoff/haloop.toml at tt measured a pattern a pushout of 0.05 to 1.01 ps between 500 and 1500 um.
     - high
     - Both bounds stay. Derated minus base OpenSTA delay is also gated against the measured t_RLC - t_RC at unseen lengths, to 25 % of the measured pushout plus u, and that gate catches the "derate dropped" fault. Built. At 475 and 550 um the rising class met the gate at ratios of 0.175 and 0.041.
     - Signoff row ``derate_pushout_gate``. Unit test "the pushout gate holds the prediction to 25 % of the measured pushout plus u", with a dropped, a doubled and an inverted derate. Fault ``derate_dropped``, caught at a gate ratio of 3.18 in the signoff run of signoff/haloop.toml at commit 328e9aa.
   * - Neither SPEF gives safe late timing for the bus under the derated SDC. The decoupled SPEF grounds each coupling by the switching of the studied victim's pattern, so the middle signal of another group, whose neighbours switch with it, carries 0.10 fF/um instead of 0.38 fF/um. At 900 um it reads about 10 ps of wire Elmore delay instead of 38 ps, yet takes the same derate.
     - high
     - The derated SDC is delivered with a late SPEF that grounds every signal-to-signal coupling on both nets with one factor, not below 2 or the fitted k_E of either edge, and the SDC names that SPEF. Built. Its factor is 2.6514 for the R pair at tt.
     - Signoff row ``derate_late_not_optimistic``. Unit test "every net's late total is at least its decoupled total on either edge".
   * - The bus lengths of CI leave no unseen length for the derate check. At 0.38 fF/um the decoupled loads at 500, 1000 and 1500 um are 190, 380 and 570 fF, and BUFx10_ASAP7_75t_R has a max_capacitance of 368.64 fF, so only 500 um lies inside the table.
     - high
     - CI takes its derate lengths inside the tables with a tenth of headroom, 400 and 575 um for training and 475 and 550 um for validation. The plan's 700 um reads a rising far-end slew of 352 ps in OpenSTA at the fitted k_E, past the 320 ps of the receiver's tables. A resolved class with no judged unseen length fails the bench. Built.
     - Derate bench of signoff/haloop.toml and its row ``derate_classes_judged``.
   * - One median over all cells hides a cell or an arc that is wholly wrong.
     - medium
     - The cells bench takes the median of absolute error separately for each cell, arc, edge and quantity (delay or slew), prints the greatest as ``kit_median_error_pct`` and names its group, and prints the greatest of each cell. Built. In the CI signoff run of commit 1a29fbd the greatest median was 5.36 % at tt (AOI21xp5_ASAP7_75t_SL, B to Y without a condition, fall delay), and no cell passed 8.13 % at tt, ff or ss in the run of studies/ci-cells.toml at that commit.
     - Signoff row ``kit_median`` of the cells bench, at most 25 %. Unit test "one wholly wrong arc is not hidden by the right ones". Fault ``arc_axes_swapped``, which reads the arcs from B of NAND2xp5_ASAP7_75t_R, AOI21xp5_ASAP7_75t_SL and XOR2xp5_ASAP7_75t_L with their table axes exchanged. It raised the greatest median to 84.7 % in the CI signoff run of commit 1a29fbd at tt.
   * - Two cells studies started at once in one checkout, each with ``-j 2``, both ran in build/runs/w0 and w1. A deck written by one process was simulated under the other's cache key, and 5 of 294 cache entries held another deck's figures. The worst point error read 159.4 % for NAND2xp5_ASAP7_75t_R, against 30.6 % when the studies ran one after the other, and neither process printed a warning.
     - high
     - Each worker holds an exclusive flock on its run folder and takes the first free one of w0 to w255. The ngspice child inherits the lock, so a folder stays held while an orphaned ngspice runs in it. Every log must echo its deck's title, which carries the cache key. The cache format was raised to 2, so no entry of format 1 is read again. Built.
     - Unit tests "spice two pools started at once in one folder each get their own decks' figures", "spice a held run folder is not entered, and a released one is taken again", "spice folder of a killed pool stays held while its orphaned ngspice runs" and "spice entry of cache format 1 is not read". The case was repeated on commit 09944db with a cache of each order, both at once and one after the other: 0 of 294 entries differ, and the worst point errors are 11.8131 % and 30.5729 % in both.
   * - A deck title that carries its cache key cannot be part of the text that the key hashes, because the title would then depend on itself.
     - low
     - The key is hashed over the deck text below the title line, and the title is written with the key appended. A log whose ``Circuit:`` line shows another title, or none, fails the run with both titles named and leaves no cache entry. Built.
     - Unit tests "spice cache key covers the text below the title and not the title", "spice log title is read from the circuit line" and "spice log that shows another deck's title or none fails and is not cached".
   * - A bench sent SIGTERM four seconds in exited with status 143, but its ngspice children went on running, reparented to init, in run folders that the next process could take. A 3000 um RLC run lasts about 400 s.
     - medium
     - Each ngspice child leads a process group of its own. SIGTERM and SIGINT kill every group that a pool has running, the run is failed and not cached, the decks left are not run, and haloop ends by the same signal. Built.
     - Unit test "spice pool sent SIGTERM during a run ends its ngspice and caches nothing". The bench case repeated on commit 09944db with studies/ci-bus.toml: exit status 143, no ngspice left in the checkout's run folders, no cache entry.
   * - ``haloop plan`` estimated 36 minutes at ``-j 2`` for studies/convergence.toml, which is 72 run-minutes, and its 88 runs took 712 run-minutes. With the falling edge added it estimated 43.9 minutes (88 run-minutes) for 128 runs that took 689 run-minutes (commit 8af9858). The estimate charges an RLC run with k times the letter's sections k^1.3 times as much, while the runs at 1000 and 3000 um show an exponent near 2, and it scales the base cost with length alone, while a 3000 um RLC run with the letter's count took 530 to 790 s against the 66 s charged.
     - medium
     - The pool writes each run's wall time with its deck's stop time, section count, step and model to times.csv, and the plan fits a power law in those three for each model to a committed copy, reports/run-times.csv, and takes the runs in deck order on ``-j`` workers. Built. Fitted to the runs of both studies at commit f9d2f0c, with the zero capacitors of the last row, the law keeps every run within a factor of 1.86, and from an empty cache at ``-j 4`` the plan estimates 11.5 minutes for studies/noise.toml against 8.6 measured and 20.5 minutes for studies/convergence.toml against 27.7.
     - Unit tests "the cost law recovers the powers of lawful runs", "a cost law that can't be fitted is refused", "the makespan takes runs in order on the first free worker" and "spice runs that end well leave their time in times.csv and failed or cached ones leave none". Runs of studies/noise.toml and studies/convergence.toml at commit f9d2f0c.
   * - The kit's AOI21xp5_ASAP7_75t_SL has a timing group from B without a condition beside three with one. Held at the function's first side state (A1 = A2 = 0), that group's rise delay and slew missed the kit by medians of 23.4 % and 23.7 % at tt, because the kit's group matches the slower state A1 = 1, A2 = 0 there.
     - medium
     - A group that several side states share is run in each, and each point takes the state with the greatest delay, as a group must hold for the slowest. A group with a ``when`` condition takes the state that the condition allows. Built.
     - Unit tests "a group that several side states share takes the slowest, in either order" and "a timing group's when condition picks its side values". Cells bench at tt, ff and ss.
   * - The kit's table gives AOI21xp5_ASAP7_75t_SL from A2, falling, at 320 ps and 0.36 fF a delay of -1.15 ps at tt, and the cells bench stopped because it refused a table delay that was not positive.
     - medium
     - The error of a point is taken against the magnitude of the table's delay, so it keeps its sense, and only a delay of zero is refused. The point stays in its group's median.
     - Unit test "a negative table delay keeps the error's sense, and a zero one is refused".
   * - The figures of a bus point named no pair, so a study of three pairs gave three figures of each name.
     - medium
     - Each figure starts with the pair's flavour tag (r, l, sl), and a study with two pairs of one tag is refused. The reference shifts keep their names, which the locked rows use.
     - Unit tests "pairs are tagged by flavour, and two pairs of one tag are refused" and "reference rows of a tagged pair keep the class's shift name". The convergence tests name their figures with the tag, which caught the convergence study still reading untagged names.
   * - Pattern c with a rising edge on the SL pair stops ngspice with "Timestep too small" at node n_m0_d of a held BUFx4f_ASAP7_75t_SL driver, with RC wires at tt, ff and ss, and the RLC runs at tt and ff crawled at steps near 1e-16 s until they were ended. The held drivers sit low only in this case. NAND2xp5_ASAP7_75t_R receivers behave alike, and XOR2xp5_ASAP7_75t_L receivers run.
     - medium
     - The kit's extraction joins two diffusion nodes of the first stage of BUFx4f by 10 uohm resistors, 1e5 S in the matrix. With the held drivers low their net sits at the supply, where one unit in the last place of a node voltage (1.1e-16 V at 0.7 V) is 1.1e-11 A through either resistor, eleven times abstol, and Newton fails at a quiescent point. The same deck ran with the resistors at 1e-4 ohm or with abstol at 1e-10 A. The cell reader writes every resistor below 1 mohm as a zero-volt source, and refuses a loop of them. Built. All six runs at 1000 um end (tt RC delay 196.31 ps). The R pair's decks are unchanged byte for byte, and no figure of the SL pair's other decks at 1000 um moved by more than 0.0021 %.
     - Unit tests "kit resistors below 1 mohm are written as zero-volt sources", "kit a loop of shorts, a taken source name and a garbled value are refused" and "kit only BUFx4f of the study cells holds extraction shorts". The SL runs of pattern c rising in studies/ci-corners-bus.toml (signoff/haloop-corners.toml at ff and ss) and in studies/ci-sta.toml at 300, 500 and 625 um (signoff/haloop.toml).
   * - A run that ngspice neither finishes nor stops has no bound, because runs are bounded only by the iteration limits of ngspice and the stop time.
     - medium
     - Every run is bounded by the count of time points that ngspice stores. The pool adds to each deck a .control block that holds only ``stop after`` one point past the bound, and a transient deck gains a measure of the last time reached. The bound is 97,840 points, ten times the 9,784 of the longest run of the CI sample and the convergence study. A run past it fails naming the bound and the time it reached, and is not cached. Built. The bound ends a crawl like those of the row above only after hours. The RLC deck at ff of the old reader, run with a bound of 5,000 points, stopped after 1,972 s at 31.7 ps of simulated time, so 97,840 points would take about 10 hours.
     - Unit tests "spice a run just inside its bound of time points passes and one just past it fails" (an RC deck of 62 points under bounds of 62, 61 and 20), "spice bounded deck stops one point past the limit, before its .end" and "spice a log that shows the bound's stop fails with the bound and the time reached".
   * - A study named "../../../tmp/x" wrote its figures.csv outside the checkout, and a study that listed one corner twice was accepted without a word.
     - low
     - A study name must be a plain file name of letters, digits, ``-``, ``_`` and ``.`` that does not start with a dot. A value given twice in any list of a study file is refused with the list's name, and so are two refine entries that add one run. A report that a study writes must be a relative path with no ``..``. Built.
     - Unit tests "a study name is a plain file name", "a value listed twice is refused naming its list, and two values are taken in either order", "one run left out twice, or refined twice by two entries, is refused" and "a report the study writes lies inside the checkout".
   * - Two of ten one-line mutants drawn at random survived the unit tests and the reference and cells benches. In shortest_length the inner loop started at ``i - 1``, which skips the pairs of the first conductor with the third and later. In stop_time the wire term of the Elmore estimate was divided by 4 instead of 2.
     - low
     - A test for each, held to a hand value. Built.
     - Unit tests "the shortest legal length takes the widest pair when that pair holds the first conductor" (13.5914 um from e d / 2 at d = 10 um, where the mutant gives 11.6125 um) and "stop time is the ramp and five Elmore delays of a long wire" (2530.5 ps, where the mutant gives 1461.75 ps). Each failed on its mutant in a scratch copy.
   * - src/spice/pool.cpp held 865 lines, and its run_all was one function of 222 lines that held the run folders and their locks, the child processes and signals, the cache and the run loop.
     - low
     - The pool is split by concern into folder.cpp (run folders and locks), child.cpp (child processes and stop signals), cache.cpp (key and entries), batch.cpp (what the runs of a batch share) and pool.cpp (the run loop in named steps). The longest function is run_program, 57 lines. Built.
     - Every pool test passed unchanged after each step of the split. The four decks of the reference sample printed the same measure lines, digit for digit, before the split and after it with the bound of the row above.
   * - A switching factor of 2 for couplings between opposite edges is too small. At 500 um pattern a adds 51.9 ps to the rising ngspice delay of pattern c, while a factor of 2 adds 70 fF, about 33 ps through the kit's 0.41 ps/fF and the wire. On a SPEF of the victim alone OpenSTA read the rising stage at 120.2 ps with factor 2 against 139.9 ps in ngspice (-14.1 %), past the 10 % bound, so the pattern a check would fail on every run and a fault on it could not be judged.
     - high
     - The opposite-edge factor k_E is fitted for each edge by least squares to the ngspice RC stage delays of pattern a at training lengths and judged at lengths that the fit never saw, and each edge gets a decoupled SPEF of its own. Built. In the run of studies/ci-sta.toml at commit 9087ad0 the R pair fitted 2.644 rising and 2.242 falling at tt, and its stage delays at 475 and 550 um met ngspice within 0.1 %.
     - Unit tests "the factor fit recovers a known factor from synthetic delays", "decoupled nets of pattern a ground equal edges at 0 and opposite edges at k" and "victim SPEF totals at 1000 um equal the letter's values per um times the length". Signoff rows ``sta_stage_error`` and ``sta_path_error`` at tt, ff and ss. Fault ``opposite_coupling_factor_one``.
   * - The CI budget left out the STA bench, faults that rebuild from an empty folder at 105 s each, and the sample of Haloop's own Liberty, whose lumped-load runs take 5 to 12 s at 368.64 fF. Recomputed, CI reached about 60 minutes, against the 60 that it has.
     - high
     - Faults rebuild through ccache and recompile only what their patch touches. The STA bench runs only RC decks, which the cache shares with other benches where their text is equal, and its OpenSTA runs take about 0.4 s each. The sample of Haloop's own Liberty is timed before it lands. Built for the STA bench. Built for the Liberty sample: a run ends once the output has settled, from an estimate of twice the kit's delay and slew, and one run gives both edges of an arc, so the run of BUFx10_ASAP7_75t_R at 320 ps and 368.64 fF took 0.48 s for both edges in the CI run of commit 9847110 against 5.33 s and 2.49 s for the two edges of the cells bench's window, and the whole sample 92 s.
     - The whole .ci/run of each landing on a clean clone held to two cores, with its time in the closing note. On commit 2461f44, with an empty HOME and the derate bench, it took 2360 s (39.3 minutes), of which the unit tests took 358 s (303 s of them the two derate runs of the ctest ``derate_repeats``, since replaced by the derate bench's second pass), the spec and faults of signoff/haloop.toml 875 s and 244 s, and the spec of signoff/haloop-corners.toml 618 s, while the convergence study ran on the other six cores. On commit d388f3c, with the noise bench and the zero capacitors in RLC decks, it took 1698 s (28.3 minutes): the unit tests 238 s (183 s of them ``derate_repeats``), the spec and faults of signoff/haloop.toml 643 s and 153 s, and the spec of signoff/haloop-corners.toml 461 s. On commit 9847110, with the sample of Haloop's own Liberty, it took 2070 s (34.5 minutes): the unit tests 76 s, the characterisation of the sample 92 s, the spec and faults of signoff/haloop.toml 770 s and 213 s, the spec of signoff/haloop-corners.toml 598 s, and the checks of signoff/haloop-lib.toml 34 s, its fault 21 s of them.
   * - The table range of the plan was wrong. The ngspice far-end slew of pattern a passes 320 ps near 845 um, not past 900 um. Every input pin of the kit's cells has a max_transition of 320 ps, so OpenSTA flags a slow edge from its own slew. BUFx4f_ASAP7_75t_SL has a max_capacitance of 184.32 fF, so the SL pair has no pattern a point inside its tables at 500 um or more.
     - medium
     - Both the ngspice slew filter and OpenSTA's electrical report apply, the lengths of each sample keep 10 % of headroom on load and slew, and each pair takes lengths from its own driver's limits. Built. OpenSTA reads the rising far end of pattern a about a third slower than ngspice at the fitted factor, so the plan's training length of 700 um lay beyond the table in OpenSTA (352 ps) and 575 um took its place. The SL pair runs 200 to 650 um, and the corners sample trains at 250 and 350 um, because at ss the rising far end passes 288 ps in OpenSTA near 375 um.
     - Unit tests "a point just inside each table limit is compared and one just past it is not" and "headroom is the least of the three margins". The [[goal]] on ``spec.sta_least_table_headroom``, at least 10 %, in both configurations (10.6 % at tt, 56.4 % at ff and 15.2 % at ss in the runs at commit 9087ad0). Unit test "lib the committed samples give max_capacitance as the transition reach and max_transition as the last slew" for the Liberty half, in which Haloop's own Liberty states max_transition of each input as its last slew index (1280 ps in the CI sample) and max_capacitance of each output as the load where its output transition reaches that bound, so that OpenSTA flags a slower edge or a heavier load on that file too.
   * - The own Liberty, lowv and the derate had no locked limits, so the project would have set its own 0.50 V corner and its own bounds.
     - medium
     - Locked files signoff/haloop-lib.limits.toml and signoff/haloop-derate.limits.toml are copied into the project unchanged at once, and each is included by its configuration in the change that builds its part. Built for the derate, which signoff/haloop.toml includes, and for Haloop's own Liberty, which signoff/haloop-lib.toml includes.
     - signoff's lock check. signoff/haloop-lib.toml includes signoff/haloop-lib.limits.toml.
   * - A planted fault that deleted the derate lines made the validation's SDC reader refuse the derated SDC, as it must when a derate is expected. The bench then stops with an error, and signoff counts a crash as no catch, so the fault entry would fail CI.
     - high
     - The fault writes every derate as 1.000000. The file still reads, and only the predicted pushout vanishes.
     - Fault ``derate_dropped`` on ``derate_pushout_gate``, caught at a ratio of 3.18 (550 um rising) in the signoff run of signoff/haloop.toml at commit 328e9aa. Unit test "the validation's SDC reader refuses a missing derate, a garbled number and a missing class".
   * - The late SPEF grounds every coupling with a factor near 2.6, which reads the falling stage 8.6 to 8.9 % slow at 475 and 550 um, past the bound of 5 % or 2 ps, while the falling pushout is below 0.1 ps. Validating the derate on the late SPEF would fail, and leaving it unchecked would leave the delivered pair unproven.
     - high
     - The derate is validated on the pair that a user reads to time an edge, that edge's decoupled SPEF and the derated SDC. The late SPEF is checked on one side only: no stage or path at a check length may read faster than ngspice RLC, and its pessimism is printed.
     - Signoff row ``derate_late_not_optimistic``. Unit test "every net's late total is at least its decoupled total on either edge".
   * - A wire class that spanned both edges was judged by its least signed pushout. The falling pushout is 0.016 ps at 400 um, below 3u, so the only class of CI was unresolved and no class was judged. A class holding the -1.92 ps pushout of a 3000 um rising wire could never have been resolved, and a derate below 1 never written.
     - medium
     - Each edge is a class of its own, the rule takes the least pushout in magnitude, and u is taken at the class's own training lengths and corner. The rising class is judged in CI, and the falling one is listed as unresolved.
     - Signoff row ``derate_classes_judged``. Unit tests "a class is resolved when its least training pushout in magnitude is at least 3u", with negative pushouts and values just either side of 3u, and "the derated SDC writes each derate with six decimals, and one below 1 as measured". Open, ``plan:derate:r_m6_fall``.
   * - With the larger of 2 and either edge's k_E as its factor, the late SPEF and the derated SDC read the rising stage at 475 um 0.024 ps faster than ngspice RLC (134.614 ps against 134.638 ps), so the bound was not a bound. k_E matches the RC stage delays only in least squares, with a residual of 0.14 ps at the training lengths.
     - high
     - The late factor is the least one, not below 2 or either k_E, at which no stage or path at a training length reads faster than ngspice RLC with the derated SDC. It is found by stepping up from the larger of 2 and either k_E and bisecting to 0.001, in at most 16 calls of OpenSTA per length. For the R pair at tt it is 2.6514, and every check point then reads slower than ngspice RLC, the rising stage by 0.15 and 0.20 %.
     - Signoff row ``derate_late_not_optimistic``. Unit tests "the late factor is the least at which no training point reads fast, found from the start upward" and "the late factor search refuses an undecided, unbounded or garbled slack".
   * - The CI case of the threshold search was the crossing of 1 + u. The rising ratio at 100 um is 1.0002 against a level of 1.00045, a margin smaller than u, so a change within the model's own uncertainty could turn its single crossing into "at or below 100 um".
     - low
     - CI bisects the crossing of 1.01 between 250 and 500 um, where the ratio rises from 1.008 to 1.020, more than 4u from the level at either end. 1 + u is reported and not used as a CI case. Built.
     - Noise bench on studies/ci-noise.toml with the project's rows ``noise_bracket``, ``noise_steps`` and ``noise_sweep_gap``. At commit b928e3c the crossing came out at 291.55 um between 282 and 298 um after four steps, 0.018 um from the straight line through the ratios at 250 and 500 um.
   * - A 3000 um RLC run took 391 to 460 s against about 35 s for RC, so the long end of a length sweep cost most of its time, and the convergence runs with 24 sections took 74 to 103 minutes each. Both models take the same 934 time points there. The RLC run spent 91 % of its time factoring a matrix whose fill-in, 456,778 against 40,365 for RC, grew with the square of the section count, because KLU's ordering merged the dense mutual-inductance blocks of all sections into one.
     - medium
     - Every RLC deck gets a capacitor of value 0 between each pair of conductors at each inner node position. The matrix keeps its values and KLU orders each section on its own: at 3000 um the fill-in falls to 103,757 and the run to 64 to 68 s, at 1000 um from about 19 s to about 15 s. RC decks are written as before. Built.
     - Unit test "an RLC deck joins every pair of conductors at each inner position by a zero capacitor and an RC deck has none". The twelve decks of patterns a and b at 1000, 2000 and 3000 um before and after (section "Cost of a long RLC run" of the manual), and the convergence study run again at commit f9d2f0c, whose report equals that of commit 8af9858 in every figure and whose 128 runs took 88.8 run-minutes against 689.
   * - The midpoint rule of the Liberty sample needs about 84 more runs for each arc and edge on a 7 x 7 grid, so the R pair at two corners needs about 1,600 runs, not 640, and CI would pass 45 minutes. Edge midpoints alone also miss the centre of a grid cell, where the errors of both axes add.
     - medium
     - The refinement (``haloop characterise --refine``) runs outside CI and probes every edge midpoint and every cell centre. Its added points are frozen in the study files, so CI characterises a fixed grid. Built. The refinement of studies/ci-lib.toml at commits 551620d and 2c750cc ran 1020 arc runs at each corner (164 s with six workers) and found no miss, so the CI sample is the kit's grid extended to 1280 ps and 1474.56 fF: 288 arc runs and 8 leakage runs a corner.
     - Unit tests "lib misses name the probe and the table, and the points they add" and "lib the midpoint rule allows 5 per cent or 2 ps". signoff's arcs check between grid points on signoff/haloop-lib.toml, worst 2.93 % at tt and 2.74 % at lowv in the run on the tree of commit 9e32c4f. The timed .ci/run in the closing note.
   * - The window rule of the Liberty sample accepted a run as soon as the output passed its last slew threshold (90 %). The last 10 % of C V^2, 18 fJ at 368.64 fF and 0.70 V, would then be missing from the supply charge, more than a buffer's own internal energy.
     - medium
     - A run is accepted once, in both halves of its window, the output lies within 1 % of the supply from its final rail and the supply current has stopped moving (by at most 1 % of its peak over the last tenth of the window, since it settles on the leakage). Otherwise the window doubles, at most three times, and then the run fails naming its point. A run whose output has not yet crossed a threshold doubles in the same way. Built.
     - Unit tests "lib a run is settled only within 1 per cent of the rail and of the peak current" (a run past 90 % and short of 99 %) and "lib the window doubles until the run settles, three times at most" (a run that settles in its second window, one that settles at the third doubling, and one that never settles and fails).
   * - .ci/run refused a pending row only when its key held one of five words (kit_median, correlation, unseen, timed_path, accuracy). A row keyed ``haloop:spec:sta_path_error`` or ``haloop-lib:arcs:...`` holds none of them, so signoff would have ended in SIGNOFF OPEN with exit 0 and CI would have passed with a locked accuracy row open.
     - high
     - The script .ci/pending_guard refuses every row whose key names a check that signoff runs or a [[spec]] row of a locked limits file, with or without a ``*``, and CI prints the row. ``plan:`` rows and rows that name a cell or corner left out of a written library (``NAME:liberty:CELL/CORNER/present``) pass. Built.
     - Ctest ``pending_guard``: a locked row by exact key (``haloop:spec:sta_path_error``), the same behind a ``*`` (``*:derate_classes_judged``, ``haloop-lib:kit_*``), the checks arcs and reference, a ``plan:`` row, a left-out cell's and corner's ``present`` rows, a ``present`` row at the unknown corner nokit, a garbled row, a key listed twice, a missing pending file and a missing or garbled limits file. Each run of .ci/run on the project's own list.
   * - Five one-line mutants of a random draw survived the unit tests: the derate bench's class line read one past the end of its vectors, the noise plan's bisection estimate took one interval fewer, the path measure ended at 25 % of the supply, the sta bench passed a pattern with no judged path, and the measure reader dropped the digit after a leading plus.
     - medium
     - A test for each, shown to fail with its mutant applied to a scratch copy. The class line and the judging of the sta paths were moved into functions that a test can call. The measure reader now also refuses a minus after a leading plus, which it had read as a negative number.
     - Unit tests "a class's line gives each training pushout beside its own wire delay and no more", "the plan shares each interval's bisection steps: (3 + 5) steps x 2 runs / 2 intervals = 8 runs a level", "the path measure ends where the receiver's output crosses half of the supply", "the sta bench fails a sample in which a pattern has no path inside the tables" and "spice parse_measures reads a value with a leading plus and refuses a bare sign".
   * - The study report called pattern c "both neighbours switching with the victim", while pattern c holds every signal but the victim at its initial level, so every report with pattern c misled its reader.
     - medium
     - The report names each pattern by one text per pattern, which says what it does to the victim, to its two adjacent signals and to the others. Built.
     - Unit tests "the report's words for each pattern are what the bus builder writes", which derives the words from the waves of both layers and both edges, and "the report says what patterns a, b and c do to each signal".
   * - ngspice limits its step to the smaller of the .tran step and STOP / 50, so a bus deck whose window is below 250 ps (100 um and the bisection runs below 200 um on m6) steps more finely than 5 ps, and the manual and the reports said that every run takes a 5 ps step. The 100 um runs of the noise sweep, made again with an explicit 5 ps limit at commit 72489b4, moved the glitch by up to -1.06 % and the falling noise ratio by +0.0040, three times u.
     - low
     - The decks keep ngspice's default limit, and the manual and both reports state it. Writing the limit into the .tran line was tried and kept out, because the noise study's 150 um run of pattern b rising then stopped with "Timestep too small" at 107.5 ps. That deck also stops under the default limit in a 300 ps window, so the hazard follows the step history (``plan:deck:step_history``).
     - Unit test "a bus deck's .tran line leaves the largest step to ngspice, as the reports say". reports/noise.md and reports/convergence.md written again at commit edcbeaa, every figure equal to the reports before. The sweep with and without the explicit limit is compared in the manual (section "Decks and measures").
   * - The architecture's lower-supply timing, the full library's slew reach and the process variation study with its capacitance table, CI bench and planted fault had no row on signoff/pending.
     - low
     - Each part stands on the list under ``plan:`` with what it is and the issue that builds it.
     - .ci/run prints the list on every run.
   * - The ctest ``derate_repeats`` took 273 of the 324 s of unit tests, because it made the derate bench's 32 ngspice runs again before signoff made them a third time. Its decks could not come from signoff's cache, because signoff's header and cell netlist give every deck other text.
     - medium
     - The derate bench makes its fit, views and validation twice from one set of ngspice runs, and counts the views and figures that the second pass writes otherwise. The ctest is gone, and the unit tests make no bus run.
     - Signoff row ``derate_repeat`` (0 in CI). Fault ``derate_feeds_fit``, which makes the fit read the views' derated SDC, caught with 30 differences in a copy of commit c218dd1. Unit test "two passes of the derate bench differ where a view or a figure differs, or where one pass alone wrote it".
   * - After signoff's bus bench, ``haloop plan studies/ci-bus.toml`` found 20 of its 36 runs cached, though no deck under signoff equals a plain one. A run of .ci/run with every deck recorded showed that the 20 were plain runs of studies/default.toml and studies/convergence.toml. It also showed the sta and derate benches, which signoff runs at once, each running the same 8 RC decks, because each pool looks in the cache only when its batch starts.
     - low
     - The manual says which decks signoff's benches share and why none is shared with a plain run. A worker holds a lock on its deck's key while it runs the deck and looks for the entry again under the lock, so a deck that two processes need runs once.
     - Unit test "spice two pools started at once on the same decks run each deck once" (12 runs against 6 without the lock).
   * - The bus window at lowv took the driver's resistance from the TT tables of 0.70 V, so it was the tt window (184.98 ps at 100 um, 270.59 ps at 200 um). At 0.50 V the R pair's receiver switched at about 220 ps at 100 um, and 10 of the pair's 16 runs of patterns a and c at 100 and 200 um failed with "measure path failed ... out of interval", which would fail the lowv sweeps that start at 100 and 300 um.
     - high
     - At lowv the driver's resistance is multiplied by 1.788, the ratio of delay plus slew of BUFx10_ASAP7_75t_R at 0.50 V and 0.70 V that the characteriser measures for its own lowv window. The L and SL pairs slow down less, and a lowv supply below 0.50 V, where no ratio was measured, is refused. The characteriser fails where its own ratio run gives more than 0.0005 from 1.788 (it gives 1.7876), so the constant cannot outlive the models. The decks of tt, ff and ss are unchanged byte for byte. The windows became 249.87 ps and 406.85 ps, every one of the 72 runs of studies/lowv-short.toml gave every measure, with the latest receiver crossing 29.87 ps inside its window, and the 264 figures of studies/lowv.toml at 1000 and 1500 um kept their six printed digits.
     - Unit tests "the lowv window is sized from the drive at 0.50 V and tt's stays as it was" (tt's 184.977 and 270.586 ps to the printed digit), "the drive ratio is 1 at the kit's own supplies, the measured one at lowv, and refused below 0.50 V" "the lowv R pair at 100 and 200 um gives every measure of pattern a, both edges, RC and RLC" and "lib the lowv ratio run must still give the drive ratio of the bus window, to its printed digit". ``haloop bench studies/lowv-short.toml`` at commits 9c61d8c and 1f6a975, and ``haloop run studies/lowv.toml`` at both.
   * - ``haloop characterise`` of a study whose corners were tt and nokit ran all 296 tt runs and wrote build/lib/tt/haloop_asap7_tt.lib before it stopped at the unknown corner. tt and lowv without a lowv supply did the same, and lowv and tt with a tt supply of 0.5 V wrote over a good lowv file.
     - medium
     - The study reader checks every corner against the corner table and its supply before anything else, naming the study file, so run, plan, bench and characterise refuse such a study alike. characterise sets up every corner's cells and grids before its first run. A refused study runs and writes nothing.
     - Unit tests "a study refuses a corner that the kit lacks and a missing or foreign supply, naming the file" and "lib characterise refuses a bad corner or added point before its first run", which run in an empty folder with no ngspice on the path and find it empty afterwards.
   * - ``haloop characterise studies/ci-lib.toml --corner nokit`` printed nothing, wrote nothing and exited 0, and with ``--refine`` it printed that the grid needs no point. ``haloop run`` did the same, and ``bench`` ran a known corner that the study does not list.
     - medium
     - A ``--corner`` that is not one of the study's corners is refused by characterise, run, plan and bench, naming the study's corners. plan counts only the runs of the corner it is given, and bench under signoff refuses a ``--corner`` other than signoff's.
     - Unit tests "run, plan and bench refuse a --corner that is not one of the study's corners" (nokit, ff and lowv against studies/default.toml), "lib characterise refuses a bad corner or added point before its first run" and "plan counts the runs of the --corner it is given, and bench under signoff refuses another corner".
   * - ``added_slew_ps = [30, 15]`` and ``added_load_ff = [4, 2]`` were sorted silently and run, and a point beyond the index, on it or not finite was refused without the file, cell or key.
     - low
     - A Liberty index rises, so the study reader refuses a list out of order, a doubled point and one that is not a finite positive number, and characterise refuses a point outside or on the extended index, each naming the file, the cell and the key, before any run.
     - Unit tests "added index points rise, each once, and are finite" and "lib characterise refuses a bad corner or added point before its first run".
   * - ccache hashes LANG and the LC_ variables, and the compiler launcher passed the caller's locale through. A .ci/run started without LANG (``env -i``) filled build/ccache under no locale, and the fault copies that signoff built missed every object, so eight full builds took the faults check past 1700 s and the whole run past the 60 minutes that CI allows. A copy built without LANG against a cache made with LANG=C.UTF-8 hit 0 of 41 objects.
     - medium
     - The launcher sets LANG and LC_ALL to C.UTF-8 and unsets LC_CTYPE and LC_MESSAGES before ccache, so every build hashes the same locale whatever its caller's.
     - A clone of commit 9c61d8c built under ``env -i`` rebuilt every object in each fault copy (287 to 393 s a fault) and took 2902 s for ``signoff run signoff/haloop.toml --only faults``. A whole .ci/run of commit 6a32a78 under ``env -i``, held to two cores, gave fault builds of 9 to 40 s and a faults check of 229 s. At commit 617e89e a copy built with LANG=C.UTF-8 and LC_CTYPE=en_US.UTF-8 against a cache filled under ``env -i`` hit 40 of 41 objects in 10.5 s.
   * - The CI sample's max_capacitance was its last load index, 1474.56 fF, where BUFx10_ASAP7_75t_R's output transition is 1452 ps at tt and 2647 ps at lowv, past every input's max_transition of 1280 ps. OpenSTA would accept a load whose output edge no input of the library accepts.
     - medium
     - max_capacitance of an output is the load at which its first transition entry, at any arc, edge and input slew, reaches max_transition, interpolated along the load axis, and the last load index where none does. A pin that passes it at the first load is refused. The slew index was not extended, because that adds runs of the slowest ramps to CI, and the bound adds none: the CI sample took the same 576 arc runs. BUFx10_ASAP7_75t_R now reads 1298.71 fF at tt and 709.739 fF at lowv, INVx8_ASAP7_75t_L 1109.36 fF and 756.387 fF.
     - Unit tests "lib max_capacitance is the load where the first transition entry passes max_transition" (off the grid in the first and the last load interval, no entry past the bound, the bound exactly at and just below the first load's entry, and the worst from either edge and either arc in both orders), "lib the writer states the transition reach as max_capacitance" and "lib the committed samples give max_capacitance as the transition reach and max_transition as the last slew". The committed samples, written again by ``haloop characterise studies/ci-lib.toml`` at commit 81c67c5 and held to the fresh build by signoff's [[rebuilt]].
   * - At lowv the lengths inside the tables' slew range, below about 300 um, give pushouts of a few hundredths of a ps, below the 3u of 0.0615 ps measured at tt, so the locked row ``derate_classes_judged`` would fail at lowv. A pending row ``haloop-lib:spec:derate_classes_judged`` would not have been refused, because .ci/run looked for five words that the key does not hold, so signoff would have ended in SIGNOFF OPEN with exit 0 and CI would have passed with a locked row open.
     - high
     - .ci/pending_guard fails CI on any pending row that names a [[spec]] row of a locked limits file, at any corner, and the locked rows hold at tt and lowv alike. The lowv derate was to train where a lowv pushout sweep resolves a class inside Haloop's tables, near 900 and 1150 um. The sweep resolved both edges there (rising -0.151 and -0.407 ps, falling +0.096 and +0.098 ps, u at most 0.006 ps), and a derate trained there met the pushout gate at 1000 um (0.597 rising, 0.401 falling), but OpenSTA read the rising path +10.70 % from ngspice RLC, past the 10 % row. The falling class met every row there. The lowv derate of CI judges it at 500 and 700 um, checked at 600 um, which keeps .ci/run under 45 minutes, and the rising class stands on signoff/pending with its path error (``plan:lowv:sta_rise_path``). Built.
     - Ctest ``pending_guard`` of .ci/pending_guard (tests/pending/test_guard.py), among whose cases is a locked row behind a ``*`` (``*:derate_classes_judged``). ``haloop run studies/lowv-sweep.toml`` at commit ba771a5 (reference manual, section "Timing at the lower supply and past the kit's tables"). Row ``derate_classes_judged`` at 1 at lowv in ``haloop bench studies/ci-lib-sta.toml --corner lowv --only derate`` at commit da55b08 (falling class at 500 to 700 um, derate 1.002813, pushout gate 0.179, path +0.76 %, at commit 0ed254b; at 900 to 1150 um 1.001825, 0.401 and +0.62 % at commit da55b08). ``haloop run studies/lowv-sta.toml`` at commit c7bf83f for the rising class.
   * - One study could not list tt and lowv. With ``supply_v = 0.50`` the tt run was refused for a supply other than its fixed 0.70 V, and without it lowv was refused for want of one, so the sta and derate benches of signoff/haloop-lib.toml would have failed at one of their corners, and studies/noise.toml could not run both.
     - medium
     - A study gives its supply by corner (``supply_v = {lowv = 0.50}``), and tt still refuses another. Under signoff the supply of a corner is $SIGNOFF_VDD. A study supply that differs from it by more than 1e-9 V is refused with both values, and a missing or garbled $SIGNOFF_VDD is refused. Built.
     - Unit tests "one study lists tt and lowv with a supply for lowv alone, and tt refuses another supply" and "under signoff the study's lowv supply must be $SIGNOFF_VDD, to 1e-9 V, and is refused with both values". signoff/haloop-lib.toml runs both benches at tt and lowv from the one study studies/ci-lib-sta.toml, which ran at both corners in ``haloop bench studies/ci-lib-sta.toml --corner tt`` at commit 3e85f1a and ``--corner lowv`` at commit da55b08.
   * - The slew index of the CI sample, 1280 ps, ends before the wires that it is to serve. The ngspice rising far end of pattern a is 1438 ps at 3000 um at tt and 1892 ps at ss, and OpenSTA reads it about a third slower, so the rising speed-up classes of 2500 and 3000 um (-0.344 and -1.92 ps) would be dropped by the table-range rule or timed by extrapolation.
     - medium
     - The reach of the CI sample is stated. At tt it times the R pair to 1900 um, with 11.88 % of headroom, while 2000 um kept 6.9 %. At lowv it judges OpenSTA at 500 and 700 um, with the factor trained at 900 and 1150 um, for the reasons of the row on OpenSTA's rising path at lowv below. The table-range rule reads the limits of Haloop's own file, which writes max_transition of every input as its last slew index. The full library doubles the slew index to 2560 ps at tt and ff and to 5120 ps at ss and lowv, and the drivers' load index to 2949.12 fF, and the speed-up classes are judged only on it, by studies/sta.toml. At ss its load index stops at 1474.56 fF, because the kit's SS table extrapolated to 2949.12 fF and 5120 ps gives no output slew above zero to size a run's step, and 1474.56 fF still holds the decoupled load of 3000 um. Its grid past 1280 ps and 1474.56 fF is not refined (``plan:liberty:full_refine``). Built.
     - Unit tests "the table range on Haloop's own file ends at its max_capacitance and last slew index" and "Haloop's Liberty of another supply, another library or without the cell is refused". Least headroom of 11.88 % in ``haloop bench studies/ci-lib-sta.toml --corner tt --only sta`` at commit 3e85f1a. ``haloop run studies/sta.toml`` on the full library of studies/lib.toml.
   * - OpenSTA on Haloop's lowv file read the rising path of pattern a slower than ngspice by more than 10 % from 900 um on (+10.24 % at 900 um, +10.60 % at 1000 um and +11.35 % at 1150 um, with the factor trained at 900 and 1150 um), while its stage agreed within 1 %, so the lowv sample planned to about 1150 um missed the 10 % path row. Pattern c's stage read +10.19 % rising and +13.48 % falling at 1150 um. Trained at 200 and 300 um instead, the falling edge's opposite-edge factor did not settle within 8 calls of OpenSTA.
     - medium
     - The error comes from the receiver's delay on the far-end waveform of pattern a and not from the Liberty. OpenSTA reads that far-end slew about a third slower than ngspice at both supplies (512 ps against 381 ps at tt, 1000 um rising, and 484 to 507 ps with three other delay calculators), and at 0.50 V the delay of NAND2xp5_ASAP7_75t_R grows faster with its input slew. The lowv sample trains the factor at 900 and 1150 um and judges OpenSTA at 500 and 700 um, and the misses stand on signoff/pending (``plan:lowv:sta_rise_path``, ``plan:lowv:plain_stage`` and ``plan:lowv:fall_factor``).
     - ``haloop bench studies/ci-lib-sta.toml --corner lowv --only sta`` at commit da55b08, with a worst path error of 9.64 % (r_m6_700_a_rc_rise) and a worst stage error of 9.15 % (r_m6_700_c_rc_fall) over 8 paths. ``haloop run studies/lowv-sta.toml`` at commit c7bf83f and ``haloop run studies/lowv-short-sta.toml`` at commit da55b08 for the misses. Unit test "at lowv on Haloop's Liberty, OpenSTA's wire delay meets the Elmore delay of the SPEF at 500 um" (within 2.8 % rising and 3.7 % falling of 7.56 ps).
   * - The convergence report printed ``u = 0.00000`` for a study without pattern b, such as the lowv pushout sweep, which measures no glitch, so it gave a u that no run had measured.
     - low
     - The report of a study without pattern b says that the noise ratio, its u and the glitch step were not measured and gives no line of u, so a noise study that names it is refused. Built.
     - Unit test "a study without pattern b reports no u and no glitch step, and a noise study can't read u from it".
   * - A derate class whose training pushouts were +0.0218 and -0.0324 ps, the lowv rising class at 500 and 700 um, was called resolved, because both exceed 3u in magnitude, and its pushout gate failed at 1.219 at 600 um, in a run of ``haloop bench --corner lowv --only derate`` with the binary of commit 02dd12e on a lowv block trained at 500 and 700 um that was not committed.
     - medium
     - A class whose training pushouts differ in sign is not resolved, whatever their size, because no one derate fits a slow-down at one end of its range and a speed-up at the other. The bench prints it as a sign change and leaves it out of the derated SDC. Built.
     - Unit test "a class whose training pushouts differ in sign is not resolved, in either order".
   * - The layering study, bench, analysis, report could not hold. The benches call the opposite-factor fit, the derate fit and the crossing search between their rounds, ``haloop plan`` needed the run lists that the benches held, the bench called the report while the report included the benches, and src/lib included the bench headers for the side states of a cell function and the pool settings.
     - medium
     - The order is study, analysis, bench, report. The run lists of every section and the bisection rule are in src/study, run_study is in src/main.cpp, the result record of a corner is a bench type that the report reads, pool_settings is in src/spice, and arc_sides and when_tag are in src/kit. Built.
     - The include lines of every folder, read from the tree of the split (the closing note of that change lists them), with no folder including a later one.
   * - With run_study in src/main.cpp, the unit tests that held ``haloop run`` to refuse a study of Haloop's own Liberty alone and a --corner that is not the study's could no longer call it, and would have been dropped.
     - low
     - The two refusals of ``haloop run`` are tested on the command itself, in an empty folder with no ngspice on the path. Built.
     - Ctest ``cli_run_refusals`` (tests/cli/test_run_refusals.sh), which demands exit status 2, the one message, no output and an empty folder for the study of tests/cases/cli/only-liberty.toml and for studies/default.toml with --corner nokit, ff and lowv.
   * - A section written as a plain value instead of a table, such as ``bus = 3`` or ``convergence = "x"``, was left out as a missing section is, so a study could run without the part that its file names.
     - low
     - A table section given as a value or an array is refused, naming the key (``FILE: bus must be a table, [bus]``). Built.
     - Unit test "a section given as a plain value is refused, not left out", for [bus], [convergence] and [liberty].
