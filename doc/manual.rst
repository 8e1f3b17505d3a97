Haloop reference manual
=======================

Haloop measures how far the RC and the RLC model of a coupled on-chip bus differ in far-end delay and glitch. The bus copies the two-layer structure of Qi et al., "Simulation of Interconnect Inductive Impact in the Presence of Process Variations in 90 nm and Beyond" (IEEE Electron Device Letters, 2006, Section II and Figs. 1 and 2), and uses the per-micron wire values given there. ASAP7 standard cells drive and receive each signal, and ngspice simulates them at transistor level with the BSIM-CMG models of the kit. All figures come from ngspice runs that Haloop writes and runs. A failed run is reported with its reason, and no default value takes its place.

From the RC runs Haloop also writes a Verilog netlist, a SPEF and an SDC of the bus that OpenSTA reads, and holds OpenSTA's stage and path delays to ngspice. It fits a net derate for each wire class into a derated SDC, sweeps the noise ratio against length and bisects the lengths at which it crosses its levels, and writes a report of each study with gnuplot figures. It also characterises the study cells in ngspice and writes its own NLDM Liberty, whose tables reach past the kit's and down to 0.50 V, and the sta and derate benches read that Liberty to time the bus at 0.50 V and past the kit's tables. The process variation study is not built, and signoff/pending lists it with the other open items.

Bus window
----------

Each run simulates one window of two parallel bus layers, m6 above m4, between a return grid above and a return grid below. The layer names follow the letter and stand for wire classes of the study, not for the metal layers of the kit. Each layer holds 15 signals in five groups of three. Power and ground wires alternate between the groups, and each is shared by the two groups beside it, so one layer carries 21 wires in the order P S S S G S S S P and onwards. Counting the 14 grid strips, the window has 56 conductors.

.. list-table:: Conductors of the window
   :header-rows: 1

   * - Conductor
     - Names
     - Count
     - Ends
   * - signal
     - m6_0 to m6_14, m4_0 to m4_14
     - 30
     - driver output at the near end, receiver input at the far end
   * - power
     - m6_p0, m6_p2, m6_p4, m4_p0, m4_p2, m4_p4
     - 6
     - vdd at both ends
   * - ground
     - m6_g1, m6_g3, m6_g5, m4_g1, m4_g3, m4_g5
     - 6
     - ground at both ends
   * - grid strip
     - gt0 to gt6 above m6, gb0 to gb6 below m4
     - 14
     - ground (even index) or vdd (odd index) at both ends

.. list-table:: Geometry and wire values
   :header-rows: 1

   * - Quantity
     - Value
     - Source
   * - resistance of a bus wire
     - 0.25 ohm/um
     - the letter, Fig. 1
   * - ground capacitance of a bus wire
     - 0.10 fF/um
     - the letter, Fig. 1
   * - coupling capacitance
     - 0.07 fF/um to each adjacent wire of the same layer
     - the letter, Fig. 1
   * - pitch
     - 0.6 um
     - the letter, Fig. 1
   * - thickness
     - 0.33 um
     - the letter, Fig. 1
   * - width
     - 0.3 um
     - assumed, half the pitch
   * - layer separation
     - 1.2 um from m6 to m4, centre to centre
     - assumed
   * - grid strips
     - 1.2 um wide, 0.5 um thick, 2.4 um pitch, 0.02 ohm/um
     - assumed
   * - grid position
     - centres 1.2 um above m6 and 1.2 um below m4
     - assumed

The letter states resistance and capacitance for the victim wire. Haloop applies them to all bus wires of both layers, power and ground wires included. The two layers do not couple because a routing layer lies between them, and the grid strips carry no capacitance of their own.

Slot 7, the middle signal of the middle group (m6_7 or m4_7), is the victim, and its two neighbours are therefore signals. A study names the layer of the victim.

Wire model
----------

Each conductor is a ladder of N sections. The default count follows the six sections per 1500 um of the letter (Fig. 1).

::

   N = max(2, ceil(l / 250 um))

The ``sections`` key of a study sets another count. The convergence study below keeps the letter's count. In the RC model a section is a series resistor. In the RLC model it is a series resistor followed by a series inductor. The ground and coupling capacitance of a section is split in half between its two end nodes.

The partial self and mutual inductances below are taken over the whole length l and shared equally by the N sections.

::

   Lself = mu0 l / (2 pi) [ ln(2 l / (w + t)) + 1/2 ]
   M     = mu0 l / (2 pi) [ ln(2 l / d) - 1 ]

Here w and t are the width and thickness of the conductor and d is the centre-to-centre distance of the pair. Taking the formulas per section instead would lose the mutual inductance between sections of the same wire, and the total would then shrink as N grows. Each pair of conductors gets a K element in each section with k = M / sqrt(L1 L2), where L1 and L2 are the self inductances of the pair. That makes 1540 K elements per section.

Ground capacitance of a bus wire ends on the node of the same index on the nearest grid strip, not on the ideal ground node, so the return current of each loop flows through conductors that carry partial inductance. Wires of m6 return through the strips above and wires of m4 through the strips below. At both ends of the window the power, ground and grid conductors connect to the ideal supply nodes, which play the part of the power bays in the letter. The cells take their supplies from the same ideal nodes.

The formula for M is positive only for d < 2 l / e. The widest pair of the window, two grid strips at opposite corners, lies 14.8 um apart, so the shortest legal length is 20.2 um. The longest length accepted is 5000 um. Every element value is rounded to the six significant digits that the deck prints. In the RLC model the inductance matrix of each section is then rebuilt from the written elements, signs included, and factorised with Cholesky (Eigen). If the matrix is not positive definite the run stops, and the message gives the least eigenvalue and the three conductors with the largest share of its eigenvector. A pair with M <= 0 stops the run with the names of the pair.

Patterns
--------

E is a rising or falling edge at the far end of the victim. Patterns are stated for the wire edges. Each driver input gets the edge that produces the wanted wire edge through that driver, which is the opposite edge for an inverting driver. A signal that is held stays at the level it starts from.

.. list-table:: Switching patterns
   :header-rows: 1

   * - Pattern
     - Victim
     - Two adjacent signals
     - All other signals of both layers
   * - a, worst delay
     - edge E
     - opposite to E
     - same as E
   * - b, peak noise
     - held at the final level of E
     - opposite to E
     - same as E
   * - c, all quiet
     - edge E
     - held
     - held

In pattern b the adjacent edges pull the victim away from its rail, which is the harmful glitch.

Each signal has a driver and a receiver, and each receiver output drives a capacitor of ``load_ff`` (2 fF by default). A switching input holds its initial level for 20 ps and then ramps linearly across the full supply in ``ramp_2080_ps`` / 0.6. The default of 48 ps from 20 to 80 % (the letter, Fig. 2) is 80 ps from 0 to 100 %. All ramps start at the same time. A driver must have one input, and a receiver switches on its first input in alphabetical order. Side inputs take the first values, counting up from all zeros, that make the output follow the switching pin in the Liberty function of the cell. This gives B = 1 on NAND2, A2 = 1 and B = 0 on AOI21 with A1 switching, and B = 0 on XOR2.

Cells and kit files
-------------------

The study pairs its cells by threshold flavour, and each pair is tagged by its flavour in lower case. A pair of mixed flavours takes both tags (rsl), and two pairs of one tag in a study are refused because their figures would share names. The readers take any ASAP7 cell of the R, L or SL flavour, and the flavour is read from the suffix of the cell name.

.. list-table:: Flavour pairs
   :header-rows: 1

   * - Tag
     - Driver
     - Receiver
   * - r
     - BUFx10_ASAP7_75t_R
     - NAND2xp5_ASAP7_75t_R
   * - l
     - INVx8_ASAP7_75t_L (inverting)
     - XOR2xp5_ASAP7_75t_L
   * - sl
     - BUFx4f_ASAP7_75t_SL
     - AOI21xp5_ASAP7_75t_SL

.. list-table:: Kit files
   :header-rows: 1

   * - File
     - Path
     - Use
   * - cell netlists
     - $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_{R,L,SL}.sp
     - subcircuits of the cells, by flavour
   * - model cards
     - $PDK_ROOT/asap7/models/ngspice/7nm_{TT,FF,SS}.pm
     - included by each deck
   * - OSDI library
     - $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi
     - BSIM-CMG, loaded by the .spiceinit of each run folder
   * - Liberty
     - $FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_GROUP_VT_PROCESS_nldm_DATE.lib.gz
     - thresholds, units, pin functions, max_capacitance and timing tables

The netlist reader copies the subcircuit of the cell and each subcircuit that it calls (the PM\_ subcircuits) into the deck. ngspice binds an OSDI model only to an instance whose name starts with N, so the reader puts an N in front of each transistor name. BSIM-CMG sizes a device by nfin and rejects a W parameter, so W is removed. Comments and $ annotations are dropped and continuation lines are joined. A device whose model does not end in the suffix of the flavour (_rvt, _lvt or _slvt) is refused, so an L cell built from nmos_slvt is refused as well. The CDL files are not read.

A resistor below 1 mohm is written as a zero-volt source of the same name with a V in front (``r72 7 19 1e-05`` becomes ``Vr72 7 19 0``). The kit's extraction joins some diffusion nodes by 10 uohm resistors, two of them in the first stage of BUFx4f (r72 and r73 of its PM\_ subcircuit of the internal net), and its smallest real resistor is 30.9 mohm. A 10 uohm resistor is 1e5 S in the matrix, and with its nodes near the supply one unit in the last place of a node voltage (1.1e-16 V at 0.7 V) is 1.1e-11 A through it, eleven times ngspice's current tolerance abstol of 1e-12 A, so Newton's iteration can fail to converge at a quiescent point. The source is the same short with a row of unit entries. A loop of such shorts would make the matrix singular, so the reader refuses one, as it refuses a resistor value that is not a number. Of the six study cells only BUFx4f holds such resistors, so the decks of the other pairs are unchanged.

Liberty file names carry a date that differs from file to file, so the file is found by a pattern. VT is RVT, LVT or SLVT after the flavour, and PROCESS is the process of the corner. Of two dates of one group the newest is taken. Two files of one date, and a cell found in no group or in more than one, are refused with the file names. Haloop reads nom_voltage, nom_temperature, time_unit, capacitive_load_unit, the input and output thresholds, the slew thresholds and slew_derate_from_library (1 where absent). A missing header field is refused with its name. The driver and the receiver must share their input threshold, and each library must have equal slew thresholds for rise and fall. The libraries of the kit put the input and output thresholds at 50 % and the slew thresholds at 10 and 90 %, in units of 1 ps and 1 fF.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Model card and Liberty
     - Supply
     - Temperature
   * - tt
     - TT
     - 0.70 V
     - 25 C
   * - ff
     - FF
     - 0.77 V
     - 0 C
   * - ss
     - SS
     - 0.63 V
     - 100 C
   * - lowv
     - TT
     - ``supply_v`` of the study
     - 25 C

A corner other than lowv refuses a study supply that differs from the one in the table, because the Liberty tables of the kit are characterised at that supply. lowv refuses a study without ``supply_v``. Under signoff the supply of the corner is $SIGNOFF_VDD, and a study supply that differs from it is refused (section "Timing at the lower supply and past the kit's tables").

Outside signoff, Haloop writes the deck header itself as an .include of the model card, a .temp line and a .param vdd line. Under signoff (when $SIGNOFF_HEADER is set) the corner comes from $SIGNOFF_CORNER, the header text from $SIGNOFF_HEADER and the cell subcircuits from $SIGNOFF_NETLIST, so that signoff knows which circuit the figures belong to. That header must load a model card and set .temp and .param vdd, and its vdd must equal the supply of the corner. The kit's Liberty is always taken from $FLOW_HOME, and Haloop's own from build/lib. Because the header and subcircuit text go into the deck itself, neither the deck nor its cache key depends on where signoff runs.

Decks and measures
------------------

Decks are filled from four templates.

.. list-table:: Deck templates
   :header-rows: 1

   * - Template
     - Title line
     - Analysis
     - Use
   * - templates/bus.sp
     - haloop bus NAME
     - .tran STEP STOP, STEP 5 ps except in the convergence study
     - bus runs
   * - templates/cell.sp
     - haloop cell NAME
     - .tran 1p STOP
     - cell runs of the cells bench
   * - templates/linear.sp
     - haloop linear NAME
     - .tran 1p STOP
     - the RC delay check
   * - templates/loop.sp
     - haloop loop NAME
     - .ac lin 3 F/2 3F/2
     - the loop inductance check

The .tran line gives no largest internal step, so ngspice takes the smaller of STEP and a fiftieth of STOP. A bus run whose window is shorter than 250 ps therefore steps more finely than 5 ps. Of the R pair's runs on m6 at tt only those at 100 um (a window of 185 ps) and the noise study's bisection runs below 200 um are such runs. The bus and convergence reports state the rule. A largest step written into the line (``.tran 5p STOP 0 5p``) would make the step independent of the window. The sweep of studies/noise.toml was run with it at commit 72489b4 and without it at commit edcbeaa. Every figure at 200 um and longer was equal. At 100 um the explicit limit moved delay by at most +0.04 %, path delay +0.06 %, the glitch -1.06 %, the receiver's glitch +1.17 % and the slews up to +1.05 %, and the falling noise ratio from 1.01327 to 1.01730, three times u. The default limit is therefore the finer and the better converged one at the shortest lengths. The explicit limit was also kept out because the noise study's bisection run at 150 um, pattern b rising, RC and RLC, then stopped with "Timestep too small" at 107.5 ps on node xdm6_0.n_m0_d, the first stage of a driver whose input ramp had ended at 100 ps. The same deck ran with a largest step of 4 ps, 2.5 ps or the default 4.54 ps, and with a 5 ps limit under ``xmu`` of 0.49 or Gear integration, which move every figure. With a 5 ps limit it stopped in the same way under a limit of 4.99 ps, ``itl4`` of 100, ``gmin`` of 1e-15, ``rshunt`` of 1e12, ``abstol`` of 1e-13, ``reltol`` of 5e-4, ``trtol`` of 1, ``bypass`` of 0 and the SPARSE solver. Under the default limit it ran in a window of 250 ps and stopped in one of 300 ps. The failure follows the step history and not the largest step alone, so the decks of today can meet it at another length (``plan:deck:step_history``).

The bus and cell templates set ``.options klu`` and carry the header, the cell subcircuits and the supply source. A field is written as {{name}}, and a field without a value or a value without a field is an error. A template that does not start with a title line, or that holds a .control block, is refused, because a ``run`` in a .control block would simulate the circuit a second time in batch mode with another step history. Numbers are written with six significant digits in a format that ignores the locale, so equal inputs give equal decks.

The stop time of a bus deck is 20 ps plus the 0 to 100 % ramp plus five Elmore delays of the victim's path. The Elmore delay takes the wire capacitance at 0.38 fF/um (ground capacitance and both couplings at factor 2), the receiver output load, and a driver resistance equal to the steeper slope of the rise and fall delay tables of the driver between their two largest loads at the smallest input slew. A slow corner therefore gets a longer window. The tables of tt, ff and ss give the driver at the corner's own supply. lowv reads the TT tables of 0.70 V, so its driver resistance is multiplied by 1.788, the ratio of delay plus slew of BUFx10_ASAP7_75t_R at 0.50 V and at 0.70 V that ``haloop characterise studies/ci-lib.toml`` measures for its own lowv window (section "Haloop's own Liberty"). The L and SL pairs slow down less than the R pair at lowv (their delays at 1000 um grow by 1.56 and 1.39 times against 1.92, in the runs of the table of m6 at 1000 um in section "Signoff benches"), so their windows are longer than they need. The characteriser's run of that ratio at 0.50 V gives 1.7876, and a run that gives a ratio more than 0.0005 from 1.788 fails, so the bus window cannot rest on a figure that the models no longer give. A lowv supply below 0.50 V has no measured ratio, and its bus decks are refused. With the tt window, 10 of the R pair's 16 runs of patterns a and c at lowv, 100 and 200 um, ended before the receiver switched ("measure path failed ... out of interval"), every one at 100 um and the rising edge of pattern a at 200 um, RC and RLC, while the L and SL pairs ran (``haloop bench studies/lowv-short.toml`` at commit 9c61d8c). With the lowv window (249.87 ps at 100 um against 184.98 ps, 406.85 ps at 200 um against 270.59 ps) all 72 runs of the three pairs at 100 and 200 um, patterns a, b and c, RC and RLC, both edges, gave every measure, and the R pair's receiver output crossed half the supply at 220.00 ps at the latest, 29.87 ps before the window ends (``haloop bench studies/lowv-short.toml`` at commit 1f6a975). The 264 figures of ``haloop run studies/lowv.toml`` at 1000 and 1500 um were equal to their six printed digits with the tt window (commit 9c61d8c) and with the lowv window (commit 1f6a975). The stop time of a cell deck is 20 ps plus the ramp plus ten times the sum of the delay and slew in the table.

All measures are taken on the victim, and the far end is the input pin of its receiver. Delays and slews use the last crossing at the far end and at the receiver output, because an RLC far end can ring through a threshold more than once. The run fails if a measure finds no crossing or if the log gives one measure two different values. A bus figure is named PAIR_LAYER_LENGTH_PATTERN_MODEL_EDGE_QUANTITY_UNIT, with the pair's tag and the length in um (for example r_m6_1000_a_rc_rise_delay_ps).

.. list-table:: Bus figures as printed by the benches
   :header-rows: 1

   * - Figure
     - Patterns
     - Definition
     - Unit
   * - ..._delay_ps
     - a, c
     - driver input at its input threshold (first crossing) to the far end at the same threshold (last crossing)
     - ps
   * - ..._path_ps
     - a, c
     - driver input at its input threshold to the receiver output at its output threshold (last crossing)
     - ps
   * - ..._slew2080_ps
     - a, c
     - far end from 20 % to 80 % of the supply (last crossings)
     - ps
   * - ..._slew1090_ps
     - a, c
     - far end between the Liberty's slew thresholds (last crossings)
     - ps
   * - ..._glitch_mv
     - b
     - largest excursion of the far end from the victim's rail, in either direction, between 20 ps and the stop time
     - mV
   * - ..._rxglitch_mv
     - b
     - largest excursion of the receiver output from its rail in the same window
     - mV
   * - PAIR_LAYER_LENGTH_EDGE_pushout_ps
     - a
     - RLC delay minus RC delay
     - ps
   * - PAIR_LAYER_LENGTH_EDGE_noise_ratio
     - b
     - RLC glitch over RC glitch
     - none

Pushout and noise ratio are printed where both models ran for the same pair, layer, length, pattern and edge. An RC glitch of zero stops the bench, because the ratio then has no value.

Pool and cache
--------------

A pool of C++ threads runs the decks of a batch, ``-j`` at a time (2 by default). Each worker runs one ngspice process at a time in batch mode (``ngspice -b deck.sp``) in a run folder that it holds for as long as it works. The .spiceinit of the folder sets ``num_threads=1`` and loads the OSDI library, and the child runs with OMP_NUM_THREADS=1 and without SPICE_USERINIT_DIR. The ngspice version line is read once per batch. One progress line is printed on standard error for every finished run, with its time, "cached", "failed" or "not run".

A run folder is held by an exclusive flock on its file named lock. A worker takes the first of build/runs/w0 to w255 whose lock it can get, so two studies, or a study and a signoff run, can share a checkout without writing into each other's folders. The kernel drops the lock when its holder ends, so a crashed process blocks nothing. The lock is also inherited by the ngspice child as its descriptor 3. A folder whose haloop was killed with SIGKILL therefore stays held until the orphaned ngspice ends, and a new process takes another folder meanwhile.

Each ngspice child leads a process group of its own. On SIGTERM or SIGINT haloop kills the groups of all its running children (a signal that its parent set to be ignored, as a shell does for a background job, stays ignored), starts no further run, writes no cache entry for a run that was under way, and ends by the same signal (exit status 143 for SIGTERM, 130 for SIGINT). The decks left are reported as "not run".

A run fails when ngspice cannot be found or started, is killed by a signal, exits with a non-zero status or prints an error line (for example "Timestep too small" or "simulation(s) aborted"). It also fails when the log does not echo the deck's title, or when an expected measure is missing, reported as failed, not a finite number, or printed twice with different values. The reason names the log. There is no wall-clock limit on a run.

Every run is bounded by a count of its time points instead. The pool writes a deck to its run folder with a few lines before its .end line: a transient deck gains the measure ``reached``, the last time that the run stored, and every deck gains a .control block that holds only ``stop after N+1``, where N is the bound. ngspice counts the points that it stores and pauses the run at that count. The block holds no ``run`` command, so batch mode simulates the circuit once, prints its measures and ends. A log that shows ngspice's "condition met: stop" fails the run with the bound and the simulated time that it reached, and nothing of the run is cached. A run that ends within its bound records its count, ngspice's "No. of Data Rows", as ``points=`` in times.csv. The bound is 97,840 points, ten times the most that a run of the CI sample or of the convergence study took. That is 9,784 points, for the arc from A of INVx8_ASAP7_75t_L rising at the last slew and load of the cells bench at ss, which runs at a 1 ps step. The most for a bus deck was 6,002 points, at 3000 um with the 1 ps step of the convergence study. The counts were read from the logs of ``haloop run`` on every CI study and on studies/convergence.toml at commit 42701ad. The lines are part of the text that the cache key hashes, so a cached run holds for the bound that it ran under. The bound is a count and stops a crawl only slowly. The RLC run of the SL pair's pattern c rising at ff, made with the cell reader before its zero-volt sources and a bound of 5,000 points, stopped after 1,972 s at 31.7 ps of simulated time, so the bound of 97,840 points would have ended it after about 10 hours (``plan:spice:crawl_time``). The templates hold no .control block, and a template that holds one is refused.

The cache key is the SHA-256 digest of the cache format, the deck text below its title line, the contents of each file that the deck loads (model card and OSDI library), the .spiceinit text and the version line of ngspice. The title line is written to the run folder with the key appended (``haloop bus m6_1000_a_rc_rise key 3f9c...``). ngspice echoes it as ``Circuit: ...`` in lower case, and a log that shows another title, or none, fails the run with both titles named. The key cannot be part of the text it hashes, which is why the title line is left out.

Each run that ends well also adds a line to build/runs/times.csv with its name, its wall time in seconds, the worker count of its pool and the facts that its deck gives about its cost, followed by its count of time points. A bus deck gives its length, section count, step, stop time and model (``length_um=3000 sections=12 step_ps=5 stop_ps=2071.3 rlc=1 points=934``), and other decks give only the count. The line is appended in a single write, so that the lines of several processes don't interleave. ``haloop plan`` fits its cost law to a copy of such a file (section "Commands").

A successful run stores its measure lines under the key, and nothing else. The entry is written to a temporary file, flushed and renamed, so an interrupted run leaves no entry. Measures are parsed again on every read, and an entry that lacks an expected measure is run again. Decks of one batch that share a key are simulated once. A failed or stopped run is not cached.

A pool looks in the cache when its batch starts, and signoff runs the benches of a configuration at once, so two processes can need one deck at the same time. A worker therefore takes an exclusive lock on the deck's key (build/cache/locks/KEY.lock) before it runs the deck, and looks for the entry again under the lock. A process that needs a deck that another is running waits for that run and reads its entry, and the progress line says "cached by another process". The lock file is opened close-on-exec, so ngspice does not hold it, and the kernel releases the lock when a process ends. A run that fails stores no entry, so a process that waited for it runs the deck again. In the run of .ci/run at commit 72489b4, before the lock, the sta and derate benches of signoff/haloop.toml both ran the 8 RC decks of pattern a at 400, 475, 550 and 575 um, which cost 135 s of ngspice. No other deck text ran twice in that run, apart from a unit test that runs a failing deck twice to show that it is not cached.

Decks under signoff are not shared with plain runs. signoff's header adds a line with the corner's name (``* tt``) and ``.option seed=1``, and its cell netlist writes the length parameter of each transistor in lower case (``l=2e-08``) where the kit's netlist has ``L=``, so every deck under signoff differs from the plain one in those lines and has a key of its own. These lines are signoff's own text, and Haloop writes them as they come. The benches of one configuration share the header and netlist, so they share decks with each other. In the same CI run the bus bench found four decks that the reference bench had run (1000 um, patterns a and b, rising) and two of the sta bench (500 um, pattern c), and the sta and derate benches share the 8 RC decks above. Plain studies share decks with each other: of the 36 decks of studies/ci-bus.toml, 12 are runs of studies/default.toml (1500 um) and 8 of studies/convergence.toml (1000 um, patterns a and b). These are the 20 that a plain ``haloop plan studies/ci-bus.toml`` once found cached after signoff's bus bench had run, and signoff's bench had added none of them.

An entry cannot show by its content which deck produced it, so a stale entry is recognised by its key alone. The cache format is raised whenever older entries can no longer be trusted, and every entry written under an older format is then never looked up again. Format 2 was introduced because entries of format 1 were written while two processes could share a run folder, and a few of them hold another deck's figures. They stay on disk until build/cache is deleted.

.. list-table:: Files of the pool
   :header-rows: 1

   * - Path
     - Contents
   * - build/runs/wK
     - lock, .spiceinit, deck.sp and one log per deck of the worker that holds the folder (under signoff, $SIGNOFF_DIR/runs/wK)
   * - build/runs/ngspice-version.log
     - output of ``ngspice -v``, written by each batch under a name of its own and renamed
   * - build/cache/XX/KEY.meas
     - measure lines of one successful run, XX being the first two hex digits of the key
   * - build/runs/times.csv
     - one line for each run that ended well: name, seconds, workers and the deck's facts

Cost of a long RLC run
----------------------

A bus run with ``.options acct`` prints where its time goes. At 3000 um and tt the RC and RLC decks of pattern b take the same 934 time points, 5 ps apart because the print step caps the internal step, with about 2.2 Newton iterations each and no rejected point. The RLC run spent 420 of its 460 s factoring the matrix. Each section holds a dense block of 56 x 56 mutual inductances, and KLU's ordering merged the blocks of all twelve sections into one, so the fill-in grew with the square of the section count (71,058 at 1000 um, 214,887 at 2000 um and 456,778 at 3000 um) and one factorisation took about 190 ms against about 1.6 ms for RC. Writing the lines of a deck in another order left the fill-in as it was.

Every RLC deck therefore gets a capacitor of value 0 between each pair of conductors at each inner node position (CZ lines, 1540 a position). They add no value to the matrix and change only its structure, and KLU then orders each section's block on its own. RC decks are written as before, so their cache entries hold.

.. list-table:: ngspice accounting, pattern b at tt, with ngspice 45 on this machine class while other cores ran ngspice
   :header-rows: 1

   * - Deck
     - Time points
     - Equations
     - Fill-in
     - Factor time
     - Total time
   * - RC, 1000 um
     - 239
     - 10,851
     - 33,969
     - 1.1 s
     - 12.5 s
   * - RLC, 1000 um
     - 241
     - 11,299
     - 71,058
     - 5.8 s
     - 17.9 s
   * - RLC, 1000 um, zero capacitors
     - 241
     - 11,299
     - 52,237
     - 2.8 s
     - 13.1 s
   * - RC, 3000 um
     - 933
     - 11,299
     - 40,365
     - 3.9 s
     - 35.2 s
   * - RLC, 3000 um
     - 934
     - 12,643
     - 456,778
     - 420.1 s
     - 459.8 s
   * - RLC, 3000 um, zero capacitors
     - 934
     - 12,643
     - 103,757
     - 25.6 s
     - 66.7 s

The RLC runs of patterns a and b took 18.7 and 19.7 s at 1000 um, 95.5 and 106.6 s at 2000 um and 460.0 and 416.8 s at 3000 um before the change, and 14.6 and 14.8 s, 30.5 and 34.8 s and 67.8 and 63.9 s after it, on a copy of the tree at commit 62e40fc. Every measure of the twelve decks of patterns a and b, RC and RLC, rising edge, at 1000, 2000 and 3000 um came out equal in every digit that ngspice prints, but the RLC path of pattern a at 1000 um (309.5558 ps against 309.5560 ps), and every figure of figures.csv was equal. The convergence study run again at commit f9d2f0c wrote a report equal in every figure to the one of commit 8af9858 (section "Convergence study"), and the noise sweep run again at that commit moved no figure of reports/noise.md and no CSV value by more than 1 in its sixth digit. That sweep took 516 s at ``-j 4`` against 1137 s before the change.

Other changes were tried on the 3000 um RLC deck of pattern b and kept out. A ``.save`` of the two vectors that the measures read took 429 s, ``method=gear`` 415 s (and moved the receiver glitch by +0.50 %), ``.options noopiter`` 413 s, ``interp`` 443 s and ``tmax`` of 5 ps 445 s, against 417 to 460 s for the deck as it was. The SPARSE solver took 383 s with a fill-in of 174,128. With ``pivrel`` of 0.01 its fill-in did not change, and with 0.1 the operating point had not converged after 15 minutes.

Views for OpenSTA
-----------------

Haloop writes the RC bus in the three views that a timing engineer loads into OpenSTA: a structural Verilog netlist, a SPEF and an SDC. The views come from the same window and ladder as the bus deck, so OpenSTA times the circuit that ngspice simulates, with the cells taken from their Liberty in place of their transistors.

The Verilog module ``bus`` has the ports in_LAYER_SLOT and out_LAYER_SLOT for the 30 signals of the window (in_m6_0 to in_m4_14). Each signal has a driver instance XDLAYER_SLOT from its input port to the wire net LAYER_SLOT, and a receiver instance XRLAYER_SLOT from the wire net to its output port, named as in the deck. Side inputs of a receiver are tied to 1'b0 or 1'b1 at the levels that the deck holds them at (NAND2 B = 1, AOI21 A2 = 1 and B = 0, XOR2 B = 0), so that OpenSTA disables the arcs whose ``when`` condition those constants rule out.

The SPEF follows IEEE 1481 with the units PS, FF and OHM. Each signal wire is one D_NET. Node 0 of the ladder is the driver's output pin (XDm6_7:Y), node N the receiver's input pin (XRm6_7:A), and the nodes between are m6_7:1 to m6_7:N-1. The nets are read from the elements of the RC ladder by their node names: a resistor between two nodes of one wire is a resistance of its net, and a resistor that joins two wires is refused. A capacitor between two signal wires is a coupling capacitance, listed on both nets. A capacitor from a signal wire to any other node (a grid strip, a power or ground wire, or a supply node) is a ground capacitance, because those conductors are not nets of the netlist and are AC ground. Pin capacitance is left out, because OpenSTA takes it from the Liberty. The total of each D_NET is the sum of its ground and coupling capacitance, 0.24 fF/um for every signal wire of the window, since each lies beside two signal or supply wires.

OpenSTA grounds a coupling capacitance at its full value, so the plain SPEF times pattern c and cannot see the Miller effect of pattern a. For pattern a Haloop also writes a decoupled SPEF for each edge of the victim, in which every signal-to-signal coupling is grounded on both of its nets with a switching factor taken from the two wires' waves in pattern a.

.. list-table:: Switching factors of the decoupled SPEF
   :header-rows: 1

   * - Waves of the two wires
     - Factor
   * - both rise or both fall
     - 0
   * - one of them held
     - 1
   * - one rises and the other falls
     - k_E, fitted for the victim's edge E

The victim therefore carries (0.10 + 2 x 0.07 k_E) fF/um. The header of each decoupled SPEF gives k_E, the training lengths that fitted it, and the study file, corner and commit of the run.

The base SDC holds no derate. The derated SDC and the late SPEF that a study with [[derate]] adds are described in section "Net derate of each wire class".

.. list-table:: Base SDC
   :header-rows: 1

   * - Line
     - Value
   * - ``set_units -time ps -capacitance fF``
     - checked by OpenSTA against the library's units
   * - ``create_clock -name vclk -period 10000``
     - virtual clock
   * - ``set_input_delay 0 -clock vclk [all_inputs]``
     -
   * - ``set_output_delay 0 -clock vclk [all_outputs]``
     -
   * - ``set_input_transition 64 [all_inputs]``
     - the ramp's slew between the Liberty's slew thresholds, divided by slew_derate_from_library (64 ps for the 48 ps 20-80 % ramp and the kit's 10-90 % thresholds)
   * - ``set_load 2 [all_outputs]``
     - the receiver's output load, fF

A study with [[sta]] writes its views to build/STUDY/CORNER/TAG: bus.v, base.sdc, TAG_LAYER_LENGTH_plain.spef for each pattern c length and TAG_LAYER_LENGTH_a_EDGE.spef for each pattern a length and edge. A study with [[derate]] writes bus.v, base.sdc, derated.sdc, the decoupled SPEFs of its lengths and TAG_LAYER_LENGTH_late.spef for each check length.

OpenSTA against ngspice
-----------------------

tcl/sta.tcl is the OpenSTA script. It reads the Liberty files that the bench names for the pair, the kit's (the newest date of each group) or Haloop's own (section "Timing at the lower supply and past the kit's tables"), the Verilog, one SPEF and the base SDC, and takes the arnoldi delay calculator. The kit's SIMPLE libraries put timing groups on output pins, and OpenSTA warns about each with message 1212. That message is suppressed while a file whose name holds _SIMPLE_ is read and is restored after it. The script sets ``set_cmd_units -time ps -capacitance fF`` before it reads the SDC. For each far-end edge of the victim it writes, as JSON, the path delay from the input port to the output port through the far end with that edge, the stage delay from the input port to the receiver's input pin, the wire delay from the driver's output pin to the receiver's input pin, and the far-end slew. It also writes every max_capacitance and max_slew violation of the design that ``report_check_types -violators`` lists, with the two violation counts, and the wire capacitance of the victim net. OpenSTA 3.1 crashed on a pin's arrival property read before any timing search, so the script finds the paths first. Haloop refuses a report with an empty file, a missing section or path, a garbled or missing number, an unknown edge or check, or a list of violations that differs from the counts, and fails the run with the log named. Every line of the log that starts with Warning or Error is counted and printed on standard error.

An [[sta]] sample names a driver and receiver pair, the victim's layer and edges, and three lists of lengths. The bench runs ngspice on the RC bus for pattern c at the plain lengths and for pattern a at the training and check lengths, at each edge. Pattern c is then timed with the plain SPEF, with nothing fitted. For pattern a the factor k_E of each edge is fitted so that OpenSTA's stage delays at the training lengths match the ngspice stage delays in least squares. The fit is Gauss-Newton with the slope of each delay taken as a secant through the last two factors. It starts from 2 and 3, ends when a step is below 0.0001, and refuses a factor outside 0 to 10 or a fit that has not settled after eight calls of OpenSTA per training length. Each call writes a decoupled SPEF at the trial factor for every training length. The decoupled SPEF of each training and check length is then written with the fitted factor and timed again. The training points are printed and not judged.

A point is compared only where it lies inside the tables of the Liberty that OpenSTA reads. Its load on the driver, the SPEF total of the victim plus the receiver's input pin capacitance, must be within the driver's max_capacitance. Its ngspice far-end slew must be within the last input slew index of the receiver's tables from the switching pin, and OpenSTA's report must show no violation anywhere in the design. A value equal to its limit is inside. A point outside is printed with each limit it passed and counted in ``paths_beyond_table``, and a training point outside fails the bench, because its fit would rest on OpenSTA's extrapolation. OpenSTA reports each pin's slew at its worse edge, so a falling point whose rising slew passes the limit is left out as well. The headroom of a point is the least of 1 - value / limit over its load, its ngspice slew and its OpenSTA slew. The samples of the project keep 10 % on every point, and a [[goal]] of both configurations holds ``least_table_headroom_pct`` to at least 10, so that a small shift cannot move a point in or out unseen.

The error of a compared path is (STA - ngspice) / ngspice, for the path delay and for the stage delay, and the worst of each is the greatest magnitude over every pattern and sample. The specification bounds both at 10 %, the bound for whole timed paths. Every sample of the project runs at the default input ramp of 48 ps from 20 to 80 %, and its figures hold at that ramp only, because the error moves with the ramp. A pattern of a sample with no compared path fails the bench.

.. list-table:: Figures of the sta bench
   :header-rows: 1

   * - Figure
     - Definition
     - Unit
   * - ``worst_path_error_pct``
     - greatest \|STA - ngspice\| / ngspice of the path delay over the compared paths
     - %
   * - ``worst_stage_error_pct``
     - the same for the stage delay
     - %
   * - ``opensta_warnings``
     - warning and error lines of every OpenSTA run of the bench, the runs of the fit included
     - none
   * - ``paths_compared``
     - compared paths of patterns a and c
     - none
   * - ``paths_beyond_table``
     - paths of pattern c and check paths of pattern a outside the tables
     - none
   * - ``least_table_headroom_pct``
     - least headroom over the paths inside the tables, training paths included
     - %
   * - ``TAG_opposite_factor_EDGE``
     - the fitted k_E
     - none
   * - ``NAME_sta_stage_ps``, ``NAME_spice_stage_ps``
     - stage delay in OpenSTA and in ngspice, for each run NAME (for example r_m6_550_a_rc_rise)
     - ps
   * - ``NAME_sta_path_ps``, ``NAME_spice_path_ps``
     - path delay
     - ps
   * - ``NAME_sta_wire_ps``
     - OpenSTA's wire delay
     - ps
   * - ``NAME_sta_slew_ps``, ``NAME_spice_slew_ps``
     - far-end slew between the slew thresholds
     - ps

.. list-table:: Samples
   :header-rows: 1

   * - Study
     - Pair and corners
     - Pattern c
     - Pattern a, training
     - Pattern a, check
   * - studies/ci-sta.toml
     - R, tt
     - 500, 600, 750 and 900 um
     - 400 and 575 um
     - 475 and 550 um
   * - studies/ci-sta.toml
     - L, tt
     - 500, 600, 750 and 900 um
     - 400 and 575 um
     - 475 and 550 um
   * - studies/ci-sta.toml
     - SL, tt
     - 300, 500 and 625 um
     - 200 and 300 um
     - 250 um
   * - studies/ci-corners-sta.toml
     - R, ff and ss
     - 400, 500 and 600 um
     - 250 and 350 um
     - 300 um
   * - studies/ci-lib-sta.toml, on Haloop's CI sample
     - R, tt
     - 1250 and 1500 um
     - 575 and 1000 um
     - 700, 850 and 1900 um
   * - studies/ci-lib-sta.toml, on Haloop's CI sample
     - R, lowv
     - 500 and 700 um
     - 900 and 1150 um
     - 500 and 700 um
   * - studies/sta.toml, on Haloop's full library, outside CI
     - R, tt
     - 1000, 1250, 1500, 2000, 2500 and 3000 um
     - 400 and 575 um
     - 700, 850, 1000, 1500, 2000, 2500 and 3000 um

The plan trained the R pair at 400 and 700 um. At the fitted factor of 2.63 the rising far end of 700 um reads 352 ps in OpenSTA, against 263 ps in ngspice, so OpenSTA flags a max_slew violation on the receiver's input and the point lies beyond the table. 575 um took its place, where OpenSTA reads 286 ps, 10.6 % inside the limit. OpenSTA reads the far-end slew of pattern a 4 to 34 % slower than ngspice, because one grounded factor that matches the delay cannot also match the shape of an edge whose neighbours switch against it. The slew is reported and not judged. The SL pair's drivers end their tables at 184.32 fF, so its wires are shorter, and its last pattern c length is 625 um, because the rising far end of 650 um kept less than the 10 % margin on the receiver's 320 ps. At ss the rising far end of pattern a passes 288 ps in OpenSTA near 375 um, so the corners sample trains at 250 and 350 um.

The figures below come from ``haloop run studies/ci-sta.toml`` and ``haloop run studies/ci-corners-sta.toml`` at commit 9087ad0, when the SL pair ran pattern c on the falling edge alone, at 300, 500 and 650 um.

.. list-table:: OpenSTA against ngspice on the RC bus, worst over the compared paths
   :header-rows: 1

   * - Pair
     - Corner
     - k_rise
     - k_fall
     - Compared
     - Worst stage error
     - Worst path error
   * - R
     - tt
     - 2.644
     - 2.242
     - 12
     - +3.40 % (900 um, c, fall)
     - +3.63 % (750 um, c, fall)
   * - L
     - tt
     - 2.483
     - 2.068
     - 12
     - +8.48 % (500 um, c, rise)
     - +6.61 % (750 um, c, fall)
   * - SL
     - tt
     - 2.627
     - 2.264
     - 5
     - +4.40 % (500 um, c, fall)
     - +4.63 % (500 um, c, fall)
   * - R
     - ff
     - 2.556
     - 2.272
     - 8
     - +3.74 % (600 um, c, fall)
     - +3.81 % (300 um, a, fall)
   * - R
     - ss
     - 2.771
     - 2.300
     - 8
     - +1.44 % (400 um, c, fall)
     - +2.91 % (300 um, a, rise)

At the check lengths of pattern a the stage delay agrees within 0.4 % at every corner, and the path delay reads 0.3 to 3.8 % slow. Pattern c reads the stage 1.0 to 8.5 % slow. The L pair reads slowest, 6.8 to 8.5 %, and the cause of its larger error has not been looked into. ``haloop run studies/sta.toml`` at the same commit, when that study read the kit's files, compared pattern c at 1000 um within 3.6 % and placed nine paths beyond the tables, from r_m6_1250_c_rc_rise (ngspice far-end slew 367 ps) to r_m6_1000_a_rc_rise (load 470.6 fF against 368.64 fF). The sta bench of signoff/haloop-lib.toml compares those nine paths on the CI sample of Haloop's own Liberty, whose tables end at 1280 ps and 1474.56 fF. In ``haloop bench studies/ci-lib-sta.toml --corner tt --only sta`` at commit 0ed254b the seven judged ones read the stage within -0.27 and +6.07 % of ngspice and the path within +3.85 and +7.13 %, and 1000 um of pattern a trains the factor (section "Timing at the lower supply and past the kit's tables").

Unit tests hold the views, and OpenSTA's reading of them, against references of another kind. The victim's SPEF total at 1000 um is 0.24 fF/um times the length in the plain SPEF and (0.10 + 2 x 0.07 k) fF/um in the decoupled one, as the letter's values give. OpenSTA's report of the victim's wire capacitance equals the SPEF total within 0.1 %, which catches a unit slip. At 500 um OpenSTA's wire delay lies within 10 % of the Elmore delay R (C / 2 + Cl), 7.56 ps, and its far-end slew of each edge within 10 % of an ngspice run of pattern c. The rising and falling slews of that run differ by about a fifth, so a swapped edge misses as a factor of 2 would. Yosys reads the Verilog against the kit's cells and finds 30 drivers and 30 receivers.

Net derate of each wire class
-----------------------------

OpenSTA times the RC bus, so the inductance of the wires reaches it only through a late net derate in the SDC. A wire class is a bus layer, a driver cell, an edge at the far end and a range of lengths, and each class gets one derate on the wire delay of its nets. The two edges are classes of their own, because the pushout of the RLC bus over the RC bus differs by edge: 0.107 ps rising against 0.016 ps falling at 400 um on m6 with the R pair.

The derate of a class is

.. code-block:: text

   d = 1 + (t_RLC - t_RC) / t_net

where t_RLC and t_RC are the ngspice stage delays of pattern a, from the input port to the receiver's input pin, and t_net is OpenSTA's wire delay of that stage on the decoupled SPEF of the edge and the base SDC. Over the training lengths the fit is least squares, d - 1 = sum(t_net p) / sum(t_net^2), where p = t_RLC - t_RC is the measured pushout. The fit reads the base SDC only, so that a derate never feeds its own fit. The bench holds to that by making its fit, its views and their validation twice from the same ngspice runs. The second pass writes the same files into the views folder, and every derated SDC, every SPEF and every figure that it writes otherwise is counted in ``repeat_differences``, which the row ``derate_repeat`` of signoff/haloop.toml holds to 0. The second pass costs OpenSTA's runs alone, about 20 s for the CI sample. The planted fault ``derate_feeds_fit`` times every SPEF that is given no SDC with the views' derated SDC where one exists, so that a derated SDC written before, by an earlier run or by the first pass, feeds the fits of k_E and of the derate. In a copy of commit c218dd1 with the fault applied, starting from the derated SDC of a clean run, the first pass fitted k_E of the rising edge at 2.63838 and the second at 2.63842, and 30 views and figures differed. The range of a class is the span of its training lengths, and its check lengths must lie inside that span. k_E of the decoupled SPEF is fitted at the same training lengths, as in section "OpenSTA against ngspice", so the check lengths are unseen by both fits.

The pushout at these lengths is a fraction of a ps, so its numerical uncertainty u decides whether a class can be judged at all. u is the largest change of the pushout under 2N sections and under a 1 ps step, at the class's training lengths and corner, and the bench runs both refinements of both models there. A class whose least training pushout in magnitude is below 3u is unresolved. It is printed with its pushouts, left out of the derated SDC, and stands on signoff/pending by name. The rule takes the magnitude, because long rising wires have negative pushouts (-1.92 ps at 3000 um). A class whose training pushouts differ in sign is not resolved either, however large they are, because no one derate fits a slow-down at one end of its range and a speed-up at the other. The bench prints it on a line ``# sign change: ...`` with its pushouts and leaves it out of the derated SDC. The lowv rising class at 500 and 700 um (+0.0218 and -0.0324 ps) is such a class (section "Timing at the lower supply and past the kit's tables"). A derate below 1 is written as measured, and the bench and the SDC comment call it a speed-up.

.. list-table:: Files of a study with [[derate]], in build/STUDY/CORNER/TAG
   :header-rows: 1

   * - File
     - Contents
     - Read by
   * - base.sdc
     - the base SDC of section "Views for OpenSTA", without a derate
     - the fits of k_E and of the derate
   * - derated.sdc
     - base.sdc, comment lines naming the study, corner and commit, then one ``set_timing_derate -late -rise`` or ``-fall`` ``-net_delay`` line for each resolved class, with six decimals, on the class's nets
     - the validation, and a user with either SPEF below
   * - TAG_LAYER_LENGTH_a_EDGE.spef
     - the decoupled SPEF of the edge, with k_E in its header
     - timing one edge with derated.sdc
   * - TAG_LAYER_LENGTH_late.spef
     - every signal-to-signal coupling grounded on both nets with the late factor, given in its header
     - bounding the whole bus with derated.sdc

A derate line reads ``set_timing_derate -late -rise -net_delay 1.009907 [get_nets {m6_0 m6_1 ... m6_14}]`` and names the 15 signal nets of the layer in the window. OpenSTA multiplies the interconnect delay of those nets at a rising load pin and leaves the slew as it is. A unit test derates the rising wires of a 500 um decoupled bus by 1.1 and finds the rising wire delay 1.1 times as long, the stage longer by a tenth of the base wire delay, and the falling path unchanged. The validation reads derated.sdc back, and refuses it when a resolved class has no line, a number is garbled or not positive, a class is given twice, a line derates no expected class, or a set_timing_derate line has another form.

The late SPEF is a bound, not a model. Its factor is the least one, not below 2 or the fitted k_E of either edge, at which OpenSTA with the late SPEF and the derated SDC reads no stage or path at a training length faster than ngspice RLC. The search starts at the larger of 2 and either k_E, steps up by 0.05 in doubling steps until the least training slack is not negative, then bisects to 0.001 and keeps the end that meets it, in at most 16 calls of OpenSTA per training length. The plan took the starting factor itself. k_E matches the RC stage delays only in least squares, and at that factor OpenSTA read the rising stage at 475 um 0.024 ps faster than ngspice RLC.

At each check length OpenSTA reads the decoupled SPEF of the edge and the derated SDC, the pair that a user reads to time that edge, and three figures are held against ngspice RLC.

.. list-table:: Checks of the derate at the check lengths
   :header-rows: 1

   * - Row
     - Figure
     - Bound
   * - ``derate_stage_error``
     - \|STA - RLC\| over the larger of 5 % of RLC and 2 ps, for the stage delay, worst over every edge
     - at most 1
   * - ``derate_path_error``
     - \|STA - RLC\| / RLC for the path delay, worst over every edge
     - at most 10 %
   * - ``derate_pushout_gate``
     - \|predicted - measured\| over (25 % of \|measured\| + u), where predicted is the derated minus the base OpenSTA stage delay and measured is t_RLC - t_RC, worst over the resolved classes
     - at most 1
   * - ``derate_classes_judged``
     - resolved classes with a judged check length
     - at least 1
   * - ``derate_late_not_optimistic``
     - points of every edge and check length at which OpenSTA with the late SPEF and the derated SDC reads the stage or the path faster than ngspice RLC
     - at most 0
   * - ``derate_warnings``
     - warning and error lines of every OpenSTA run of the bench
     - at most 0

The stage and path rows take the check lengths of every edge, resolved or not, because an unresolved edge is timed with the same files and no derate. The pushout row is the one that sees a wrong derate. A derate that is dropped, doubled or inverted moves the stage by about the pushout, far inside 5 % or 2 ps, and misses the pushout gate by a ratio near 3. A point is judged only inside the tables of the Liberty that the block reads, by the rule of section "OpenSTA against ngspice". A training point outside the tables fails the bench, and so do a resolved class with no judged check length and a late point outside. The late SPEF is not held to 5 % or 2 ps, because one factor for every coupling reads the falling stage about 8.5 % slow. Each derated point is also printed with the base SDC, so that a derate that changes nothing shows.

.. list-table:: Figures of the derate bench
   :header-rows: 1

   * - Figure
     - Definition
     - Unit
   * - ``worst_stage_bound_ratio``, ``worst_path_error_pct``, ``worst_pushout_gate_ratio``
     - the worsts of the table above, printed only when a point was judged, so that a row with nothing to judge fails as missing
     - none, %, none
   * - ``classes_judged``, ``late_optimistic_points``, ``opensta_warnings``
     - counts
     - none
   * - ``TAG_opposite_factor_EDGE``
     - the fitted k_E
     - none
   * - ``PREFIX_EDGE_derate``, ``PREFIX_EDGE_u_ps``, ``PREFIX_EDGE_least_pushout_ps``, ``PREFIX_EDGE_resolved``
     - the class's fitted derate, u, least training pushout in magnitude, and 1 when resolved, for PREFIX such as r_m6
     - none, ps, ps, none
   * - ``PREFIX_late_factor``
     - the factor of the late SPEF
     - none
   * - ``PREFIX_LENGTH_EDGE_pushout_ps``, ``PREFIX_LENGTH_EDGE_wire_ps``
     - p and t_net at each training length
     - ps
   * - ``PREFIX_LENGTH_EDGE_measured_pushout_ps``, ``..._predicted_pushout_ps``
     - the two pushouts at each check length
     - ps
   * - ``..._stage_bound_ratio``, ``..._base_stage_bound_ratio``, ``..._path_error_pct``, ``..._base_path_error_pct``
     - the stage and path figures with the derated and with the base SDC
     - none, %
   * - ``..._late_stage_pessimism_pct``, ``..._late_path_pessimism_pct``
     - (late - RLC) / RLC for the stage and the path
     - %

studies/ci-derate.toml holds the CI sample, the m6 class of the R pair at tt, both edges, trained at 400 and 575 um and checked at 475 and 550 um. The plan trained at 400 and 700 um and checked at 550 and 625 um. At the fitted k_E the rising far end of 700 um reads 352 ps in OpenSTA, past the receiver's last slew index of 320 ps, and 625 um lies past the 10 % margin, so the sample takes the lengths of the R pair in studies/ci-sta.toml. The bench makes 32 ngspice runs, of which the 8 RC runs at 5 ps share cache entries with the sta bench, and about 45 OpenSTA runs. signoff/haloop-lib.toml judges the m6 classes of the R pair on Haloop's own Liberty, at 1000 to 1500 um at tt and at 200 to 300 um at lowv (section "Timing at the lower supply and past the kit's tables").

The figures below come from ``haloop bench studies/ci-derate.toml`` at commit 328e9aa. The signoff run of signoff/haloop.toml at that commit recorded the same worst figures.

.. list-table:: Wire classes of m6 driven by BUFx10_ASAP7_75t_R at tt
   :header-rows: 1

   * - Edge
     - k_E
     - Pushout and t_net at 400 um
     - Pushout and t_net at 575 um
     - u
     - Derate
     - Resolved
   * - rise
     - 2.6436
     - 0.1071 ps over 9.878 ps
     - 0.2004 ps over 20.674 ps
     - 0.0119 ps
     - 1.009907
     - yes
   * - fall
     - 2.2419
     - 0.0158 ps over 8.785 ps
     - 0.0859 ps over 18.440 ps
     - 0.0205 ps
     - 1.004129, not written
     - no, 0.0158 ps against 3u = 0.0615 ps (``plan:derate:r_m6_fall``)

.. list-table:: Check lengths, decoupled SPEF of the edge with the derated SDC against ngspice RLC
   :header-rows: 1

   * - Point
     - Pushout measured / predicted
     - Gate ratio
     - Stage bound ratio, derated / base
     - Path error, derated / base
     - Late SPEF, stage / path
   * - 475 um rise
     - 0.1475 / 0.1390 ps
     - 0.175
     - 0.0036 / 0.0243
     - +1.53 / +1.45 %
     - +0.15 / +1.68 %
   * - 550 um rise
     - 0.1846 / 0.1870 ps
     - 0.041
     - 0.0054 / 0.0194
     - +1.43 / +1.34 %
     - +0.20 / +1.59 %
   * - 475 um fall
     - 0.0292 / 0 ps
     - not judged
     - 0.0102 / 0.0102
     - +3.47 / +3.47 %
     - +8.55 / +11.09 %
   * - 550 um fall
     - 0.0763 / 0 ps
     - not judged
     - 0.0105 / 0.0105
     - +3.06 / +3.06 %
     - +8.90 / +11.19 %

The late factor came out at 2.6514 against the starting 2.6436, with a least training slack of +0.019 ps, and the late SPEF read no point faster than ngspice RLC. The predicted pushout at 550 um rising agrees with the hand product of the derate and the base wire delay, (1.009907 - 1) x 18.873 ps = 0.1870 ps. The fault ``derate_dropped`` writes every derate as 1.000000, and the predicted pushout then vanishes, which the gate sees at a ratio of 3.18 at 550 um rising in the signoff run of signoff/haloop.toml at commit 328e9aa.

Noise ratio and threshold length
--------------------------------

The noise ratio is the RLC over the RC far-end glitch of the quiet victim in pattern b. A study with [noise] reads it at every length of its [bus] for each pair, layer, corner and edge, and searches each curve for the first length at which the ratio exceeds 1, 1 + u and each level that the study lists. u is the noise ratio's convergence uncertainty, read from the line ``u = ...`` of the convergence report that ``uncertainty_report`` names. A ratio equal to a level does not exceed it. The sweep's runs take the letter's section count and the 5 ps step, which the convergence study kept (section "Convergence study").

Every crossing of a level between two neighbouring lengths of the sweep is bisected. Each step runs pattern b, RC and RLC, at the middle of the bracket rounded to 1 um, and the new length takes the place of the end on its side of the level. Bisection stops once the bracket is at most 25 um wide or after seven steps, which take the widest bracket of a sweep from 100 to 3000 um below 25 um. All brackets of a corner are narrowed in rounds, so that the runs of one round share the workers, and a length that several levels of one curve need is run once. The length of a crossing is interpolated linearly between the ends of its last bracket. A run that fails stops the search, and no threshold of that corner is reported.

.. list-table:: Shapes of a curve against a level
   :header-rows: 1

   * - Curve
     - Reported threshold
   * - crosses once inside the sweep
     - the refined length with its last bracket, for example ``292 um (282 to 298 um)``
   * - above the level at the first length
     - ``at or below 100 um``, then any later crossing
   * - never above the level
     - ``none up to 3000 um``
   * - crosses several times
     - the first upward crossing as the threshold, then every crossing with its direction

The window of Ismail, Friedman and Neves (Figures of merit to characterize the importance of on-chip inductance, IEEE Transactions on VLSI Systems, 1999), tr / (2 sqrt(LC)) < l < (2 / R) sqrt(L / C), is printed beside the threshold for each layer. L is the victim's loop inductance per um from the loop check of the victim alone at 5 GHz and 1000 um (section "Independent checks"), which is run and judged again for the purpose, C the victim's capacitance per um to ground and to every neighbour, R its resistance per um and tr the 10 to 90 % time of the input ramp, 0.8 of the ramp's 0 to 100 % time (64 ps for the 48 ps ramp from 20 to 80 %). A window whose lower bound exceeds its upper one is printed as empty with both bounds. For the m6 victim, R = 0.25 ohm/um, L = 0.570 pH/um and C = 0.24 fF/um give an empty window, 2736 um above 390 um. The plan's estimate of about 1200 um against 700 um took other values of L and tr.

.. list-table:: Figures of a study with [noise], for each curve PAIR_LAYER_EDGE and level TAG (1, 1_plus_u, 1_05)
   :header-rows: 1

   * - Figure
     - Definition
     - Unit
   * - ``PAIR_LAYER_EDGE_crossing_TAG_um``
     - length of the first crossing, interpolated in its last bracket; printed only where the sweep crosses the level
     - um
   * - ``PAIR_LAYER_EDGE_bracket_TAG_um``
     - width of that crossing's last bracket
     - um
   * - ``PAIR_LAYER_EDGE_steps_TAG``
     - bisection steps of that crossing
     - none
   * - ``PAIR_LAYER_EDGE_sweep_gap_TAG_um``
     - \|crossing - the linear interpolation between the sweep's two lengths that bracket it\|
     - um
   * - ``LAYER_window_lower_um``, ``LAYER_window_upper_um``
     - bounds of the window of Ismail, Friedman and Neves
     - um
   * - ``noise_bisection_runs``
     - ngspice runs of the bisection
     - none

A comment line names each threshold in words. studies/ci-noise.toml holds the CI sample, the R pair on m6 at tt, rising edge, at 250 and 500 um, with the level 1.01, whose crossing lies well clear of u on either side. The crossings of 1 and of 1 + u lie at or below 250 um there, and the ratio at 100 um (1.00018) lies within u of 1 + u, so neither is a CI case. ``haloop bench studies/ci-noise.toml`` at commit b928e3c read the ratio at 1.00798 at 250 um and 1.02016 at 500 um, and bisected the crossing of 1.01 in four steps (375, 313, 282 and 298 um) to 291.55 um between 282 and 298 um, in eight runs. The bench also computes the crossing on the straight line through the sweep's two ratios, 291.54 um, and the row ``noise_sweep_gap`` holds the bisected crossing within 25 um of it (the gap was 0.018 um).

studies/noise.toml runs lowv, 0.50 V with the TT models, beside tt, so its report names both supplies in its title (``# Study noise at 0.70 V (tt) and 0.50 V (lowv)``) and each corner with its supply in every table and figure (section "Study report"). The study has not been run with lowv yet, so the runs and thresholds below are those of tt alone.

reports/noise.md, with its figures in reports/noise/, was written at commit 8056cd6 by ``haloop run studies/noise.toml`` from the cache of its run at commit f9d2f0c, whose decks are the same. It was written again at commit edcbeaa from an empty cache, with the sentences on ngspice's largest step and on the patterns, and every figure, CSV and SVG file is as before. It was run again at commit 62a1b2c from an empty cache at ``-j 2`` (628 s, 24 of its sweep runs taken from the convergence run just before) and written at commit e557362 from that cache, and again at commit 2d1e298, with a first comment line in every CSV and gnuplot file, the version named as ngspice 45 and the list of what the study did not compute brought up to date. Every figure and SVG file is as before. The run at commit edcbeaa made the 80 runs of the sweep, 24 bisection runs and the two runs of the loop check in 516 s at ``-j 4`` from an empty cache, while the convergence study ran on four other cores. A run at commit f634b76, before RLC decks got their zero capacitors, gave the same thresholds in 1137 s. They are these.

.. list-table:: Threshold lengths of the m6 victim driven by BUFx10_ASAP7_75t_R at tt, run of studies/noise.toml at commit f9d2f0c
   :header-rows: 1

   * - Edge
     - 1
     - 1 + u = 1.00126
     - 1.05
   * - rise
     - at or below 100 um (1.00018)
     - 119 um (100 to 125 um, two steps)
     - 1626 um (1625 to 1641 um, five steps)
   * - fall
     - at or below 100 um (1.01327)
     - at or below 100 um
     - 1185 um (1173 to 1188 um, five steps)

The rising ratio at 100 um lies within u of 1 + u, so the crossing of 1 + u at 119 um is no firmer than the model's own uncertainty. The glitch of the RC model lies 0.02 to 6.1 % below that of the RLC model over the 20 lengths and edges, while its far-end delay of pattern a lies within -0.37 and +0.23 % of RLC. The pushout peaks at 0.61 ps (1500 um) rising and 1.60 ps (2500 um) falling and turns negative on the rising edge between 2000 and 2500 um (-1.92 ps at 3000 um), where the RLC far end rises faster than the RC one. The largest noise ratio is 1.065 (3000 um, falling), against the letter's 2.1 at 90 nm, and the largest pushout 0.37 % against its 9.6 %.

Study report
------------

``haloop run`` writes build/NAME/report.md and its figures in build/NAME/report/. A study with the top-level key ``report`` writes the same report to that Markdown file too, with its figures in a folder of the same stem beside it. Each figure is an SVG that gnuplot (Debian's gnuplot-nox) draws from a CSV file beside it, by a script ``NAME.gp`` beside both. A gnuplot that is missing or fails stops the command. No report is written when a run failed.

A study that gives a corner its supply (``supply_v``, as lowv needs) names the supply of every corner that ran in the report's title, as in ``# Study noise at 0.70 V (tt) and 0.50 V (lowv)``. Every table with a corner, the letter's table and the legend of every figure drawn by corner then print the corner with its supply, as in ``lowv (0.50 V)``. The report of a study without such a corner keeps the title ``# Study NAME`` and the bare corner names, and gives the supplies in its header alone. The supply is the one that the corner's runs used. A corner whose supply is zero, negative, infinite or not a number is refused, and no report is written.

.. list-table:: Sections of the report
   :header-rows: 1

   * - Section
     - Contents
   * - header
     - the study file, the commit (``git describe --always --dirty``, or a tree that git does not name), the ngspice version, the corners with their supplies, and the bus's pairs, layers, lengths, patterns, edges, section count, step, ramp and load, with ngspice's largest step
   * - Pushout
     - RC and RLC delay of pattern a and their difference for every length, corner, pair, layer and edge, pattern c's delays alike, and the pushout against length where the study has two lengths or more. Each pattern is named with what it does to the victim, its two adjacent signals and the others, in words that a unit test holds to the waves of the bus builder
   * - Noise ratio
     - RC and RLC glitch of pattern b and their ratio, and for a study with [noise] a figure for each corner, pair and layer with the ratio of each edge against length (sweep and bisection runs), the levels as dashed lines and the crossings marked
   * - Threshold length
     - the threshold of each curve and level in words, with its crossings and steps, and the window of Ismail, Friedman and Neves for each layer
   * - Errors
     - histograms of the RC model's error against RLC, (RC - RLC) / RLC, in far-end delay (pattern a) and glitch (pattern b) over every point of every corner, of the cells' delay and slew against the kit's tables where the study runs cells, and of OpenSTA's stage and path delays against ngspice where it has [[sta]], each with its count, range and median
   * - Net derate
     - the derate figures of each corner, where the study has [[derate]]
   * - Beside the letter
     - the letter's 9.6 % pushout and noise ratio of 2.1 at 90 nm beside the study's largest pushout and noise ratio, for comparison only
   * - Not computed
     - every stage that the study did not compute, with the study file that computes it

Histogram bins are 1, 2 or 5 times a power of ten wide, about ten over the range of the values. The report of studies/default.toml lists the noise sweep and the threshold, the inductance window and the pushout against length (studies/noise.toml), the cells against the kit's tables (studies/ci-cells.toml), OpenSTA against ngspice (studies/ci-sta.toml), the net derate (studies/ci-derate.toml), the convergence study (studies/convergence.toml), Haloop's own Liberty (studies/ci-lib.toml and studies/lib.toml), OpenSTA on that Liberty at lowv and past the kit's tables (studies/ci-lib-sta.toml and studies/sta.toml), the noise sweep at lowv (studies/noise.toml) and the wire classes, which no study computes yet (``plan:study:classes``). A study with a [[sta]] block on Haloop's Liberty leaves out the line of that timing, and a study with [noise] at lowv the line of the lowv sweep.

Study files
-----------

A study is a TOML file. An unknown key, a value of the wrong type or a value out of range is refused with the name of the key. A study needs a [bus], [cells], [checks] or [liberty] table or an [[sta]] or [[derate]] sample, and a [reference], [convergence] or [noise] table needs [bus]. [noise] also needs pattern b with both models at two lengths or more.

The study's name becomes a folder under build/, so it must be a plain file name. It may hold letters, digits, ``-``, ``_`` and ``.`` and must not start with a dot, and any other name (for example one with a slash or a space, an empty one or ``..``) is refused. A value given twice in any list of the file is refused with the name of the list (for example ``[bus]: lengths_um holds 1000 twice``). Lengths are compared as numbers, so 1000 and 1000.0 are the same length, and a pair is given twice only when both its driver and its receiver repeat. Two entries of [[bus.leave_out]] for one run, and two entries of [[convergence.refine]] that add the same refined run, are refused in the same way. A report that the study writes (the top-level ``report`` and that of [convergence]) must be a relative path with no ``..``, so that it lies inside the checkout.

.. list-table:: Study file keys
   :header-rows: 1

   * - Table
     - Key
     - Value
     - Default
   * - top
     - ``name``
     - name of the study and of its folder under build/, a plain file name
     - file name without .toml
   * - top
     - ``corners``
     - list of tt, ff, ss and lowv, not empty
     - required
   * - top
     - ``supply_v``
     - supply for lowv, 0.3 to 1.0 V, either a number for a study of one corner or a table by corner (``supply_v = {lowv = 0.50}``), whose corners the study must run
     - none
   * - [bus]
     - ``pairs``
     - list of [driver, receiver] cell names, not empty
     - required
   * - [bus]
     - ``layers``
     - victim layers, m6 or m4
     - required
   * - [bus]
     - ``lengths_um``
     - wire lengths, above 0 and at most 5000 um
     - required
   * - [bus]
     - ``patterns``
     - a, b or c
     - required
   * - [bus]
     - ``models``
     - rc or rlc
     - required
   * - [bus]
     - ``edges``
     - rise or fall, the victim's edge at the far end
     - required
   * - [bus]
     - ``ramp_2080_ps``
     - input ramp from 20 to 80 %, 1 to 1000 ps
     - 48
   * - [bus]
     - ``load_ff``
     - receiver output load, 0 to 1000 fF
     - 2
   * - [bus]
     - ``sections``
     - sections per conductor, 1 to 200
     - the letter's count
   * - [[bus.leave_out]]
     - ``pair``
     - tag of a pair of the study
     - required
   * - [[bus.leave_out]]
     - ``pattern``
     - a, b or c, one of the sweep's
     - required
   * - [[bus.leave_out]]
     - ``edge``
     - rise or fall, one of the sweep's
     - required
   * - [[bus.leave_out]]
     - ``reason``
     - why the runs are left out, not empty
     - required
   * - [cells]
     - ``cells``
     - cell names, not empty
     - required
   * - [cells]
     - ``grid``
     - table positions taken on both axes, 0 or more
     - required
   * - [reference]
     - ``file``
     - reference results that the [bus] figures are compared with
     - required
   * - [convergence]
     - ``report``
     - Markdown file that ``haloop run`` writes
     - required
   * - [[convergence.refine]]
     - ``sections``
     - section count as a whole multiple of the bus's, 2 to 16
     - 1
   * - [[convergence.refine]]
     - ``step_ps``
     - transient step, 0.1 to 5 ps
     - 5
   * - [[convergence.refine]]
     - ``lengths_um``
     - lengths of the [bus] at which the refined runs are added
     - required
   * - [[convergence.refine]]
     - ``edges``
     - edges of the [bus] at which the refined runs are added
     - every edge of the [bus]
   * - [[convergence.refine]]
     - ``corners``
     - corners of the study at which the refined runs are added
     - every corner of the study
   * - [checks]
     - ``layer``
     - victim layer, m6 or m4
     - m6
   * - [checks]
     - ``length_um``
     - wire length of the three checks
     - 1000
   * - [checks]
     - ``driver_ohm``
     - resistance of every linear driver
     - 200
   * - [checks]
     - ``load_ff``
     - far-end load of the RC delay check
     - 20
   * - [checks]
     - ``holder_ohm``
     - resistance of the victim's driver in the glitch check
     - 20000
   * - [checks]
     - ``pin_ff``
     - input capacitance of the linear receiver
     - 1
   * - [checks]
     - ``frequency_ghz``
     - frequency of the loop inductance check
     - 5
   * - [[sta]]
     - ``pair``
     - [driver, receiver], one sample for each flavour tag
     - required
   * - [[sta]]
     - ``layer``
     - victim layer, m6 or m4
     - m6
   * - [[sta]]
     - ``edges``
     - rise or fall, the victim's edges at the far end
     - required
   * - [[sta]]
     - ``plain_edges``
     - the edges of pattern c, a part of ``edges``
     - ``edges``
   * - [[sta]]
     - ``plain_reason``
     - why pattern c runs fewer edges, required with ``plain_edges``
     - none
   * - [[sta]]
     - ``plain_lengths_um``
     - lengths of pattern c on the plain SPEF
     - required
   * - [[sta]]
     - ``train_lengths_um``
     - lengths of pattern a that fit the opposite-edge factor
     - required
   * - [[sta]]
     - ``check_lengths_um``
     - lengths of pattern a that judge it, none of them a training length
     - required
   * - [[sta]]
     - ``ramp_2080_ps``
     - input ramp from 20 to 80 %, 1 to 1000 ps
     - 48
   * - [[sta]]
     - ``load_ff``
     - receiver output load, 0 to 1000 fF
     - 2
   * - [[sta]]
     - ``liberty``
     - the Liberty that OpenSTA reads, ``"kit"`` or ``"haloop"`` (Haloop's own file of the corner); a block that runs at lowv must name ``"haloop"``
     - ``"kit"``
   * - [[sta]]
     - ``corners``
     - corners of the study at which the block runs, not empty
     - every corner of the study
   * - [[derate]]
     - ``pair``
     - [driver, receiver], one sample for each flavour tag
     - required
   * - [[derate]]
     - ``layer``
     - victim layer, m6 or m4
     - m6
   * - [[derate]]
     - ``edges``
     - rise or fall, one wire class each
     - required
   * - [[derate]]
     - ``train_lengths_um``
     - two lengths or more that fit k_E and the derate, whose span is the class's range
     - required
   * - [[derate]]
     - ``check_lengths_um``
     - lengths inside that span that judge the derate, none of them a training length
     - required
   * - [[derate]]
     - ``ramp_2080_ps``
     - input ramp from 20 to 80 %, 1 to 1000 ps
     - 48
   * - [[derate]]
     - ``load_ff``
     - receiver output load, 0 to 1000 fF
     - 2
   * - [[derate]]
     - ``liberty``
     - the Liberty that OpenSTA reads, ``"kit"`` or ``"haloop"`` (Haloop's own file of the corner); a block that runs at lowv must name ``"haloop"``
     - ``"kit"``
   * - [[derate]]
     - ``corners``
     - corners of the study at which the block runs, not empty
     - every corner of the study
   * - top
     - ``report``
     - a Markdown file that ``haloop run`` writes besides build/NAME/report.md, with its figures in a folder of the same stem beside it
     - none
   * - [noise]
     - ``uncertainty_report``
     - the convergence report whose line ``u = ...`` gives u
     - required
   * - [noise]
     - ``levels``
     - further levels above 1 and below 10, searched besides 1 and 1 + u
     - none
   * - [liberty]
     - ``slew_to_ps``
     - the slew index is doubled from the kit's last entry up to this, 320 to 20480 ps, as one number or as a table by corner
     - 1280
   * - [liberty]
     - ``driver_load_to_ff``
     - a driver's load index is doubled from the kit's last entry up to this, 10 to 20000 fF, as one number or as a table by corner
     - 1500
   * - [[liberty.cell]]
     - ``name``
     - a kit cell, at most once
     - required
   * - [[liberty.cell]]
     - ``driver``
     - true for a bus driver, whose load index is extended
     - false
   * - [[liberty.cell]]
     - ``added_slew_ps``, ``added_load_ff``
     - points that the midpoint rule adds, each inside the index and not already in it
     - none

Each entry of [[convergence.refine]] sets either ``sections`` or ``step_ps``, so that every refined run differs from its bus run in one respect. An entry that names ``edges`` or ``corners`` runs only there, and its column in the report is headed with them (for example 2N (fall, tt)). A refined run is named after its bus run with ``_nK`` for K sections or ``_tSps`` for a step of S ps appended (for example r_m6_1000_a_rlc_rise_n8).

Corner names are checked when a corner is used. A length below the shortest legal length of 20.2 um is refused when its ladder is built, and a grid position beyond a cell's table is refused when the cells are planned. Each list of [bus] is swept in full, so a study runs the product of its pairs, layers, lengths, patterns, models and edges at each corner. An entry of [[bus.leave_out]] removes the runs of one pair with one pattern and edge, at every layer, length and model. ``haloop run`` and ``haloop bench`` print each entry with its reason on a comment line, and every entry in a study of the project has its row on signoff/pending. A reason must not quote an ngspice error message, because signoff takes such a line in a bench's output for a failed simulation and records none of the bench's figures.

.. list-table:: Studies of the project
   :header-rows: 1

   * - Study
     - Contents
     - Runs at one corner
   * - studies/default.toml
     - the R pair on m6 at 1500 um, patterns a, b and c, RC and RLC, both edges, tt
     - 12
   * - studies/ci-bus.toml
     - the same at 500, 1000 and 1500 um
     - 36
   * - studies/ci-cells.toml
     - the six cells at table positions 0, 3 and 6, tt, ff and ss
     - 306
   * - studies/ci-corners-bus.toml
     - the three pairs on m6 at 1000 um, patterns a, b and c, RC and RLC, rising edge, ff, ss and tt
     - 18
   * - studies/lowv.toml
     - the three pairs on m6 at 1000 and 1500 um, patterns a, b and c, RC and RLC, both edges, lowv at 0.50 V
     - 72
   * - studies/lowv-short.toml
     - the three pairs on m6 at 100 and 200 um, patterns a, b and c, RC and RLC, both edges, lowv at 0.50 V, where the bus window must cover the receiver's switching
     - 72
   * - studies/lowv-sweep.toml
     - the R pair on m6 at 300 to 1500 um, pattern a, RC and RLC, both edges, with 2N and a 1 ps step at every length, lowv at 0.50 V (section "Timing at the lower supply and past the kit's tables")
     - 96
   * - studies/ci-reference.toml
     - m6 at 1000 um, patterns a and b, RC and RLC, rising edge, against tests/cases/reference/tt.toml
     - 4
   * - studies/convergence.toml
     - the R pair on m6 at 100, 1000 and 3000 um, patterns a and b, RC and RLC, both edges, tt, ss and lowv at 0.50 V. The rising edge has 2N at every length, 4N at 100 and 1000 um and a 1 ps step at every length, and the falling edge 2N and a 1 ps step at 100 and 1000 um at tt and lowv
     - 72 at tt and lowv, 56 at ss
   * - studies/checks.toml
     - the three checks against an independent reference, m6 at 1000 um
     - 4
   * - studies/ci-sta.toml
     - OpenSTA against ngspice, the R, L and SL pairs on m6, RC, tt (section "OpenSTA against ngspice")
     - 44
   * - studies/ci-corners-sta.toml
     - the same for the R pair at ff and ss
     - 12
   * - studies/sta.toml
     - the R pair on m6 up to 3000 um on the full library of studies/lib.toml, and the derate of its 2500 to 3000 um classes, tt, outside CI
     - 58
   * - studies/ci-derate.toml
     - the net derate of the m6 class of the R pair, both edges, tt (section "Net derate of each wire class")
     - 32
   * - studies/ci-noise.toml
     - the crossing of 1.01 by the noise ratio of the R pair on m6, rising edge, tt, bisected between 250 and 500 um (section "Noise ratio and threshold length")
     - 4, and 8 bisection runs
   * - studies/noise.toml
     - the R pair on m6 at 100, 200, 300, 500, 750, 1000, 1500, 2000, 2500 and 3000 um, patterns a and b, RC and RLC, both edges, tt and lowv at 0.50 V, with the levels 1, 1 + u and 1.05; writes reports/noise.md
     - 160 (80 a corner), and the bisection runs
   * - studies/ci-lib.toml
     - Haloop's own Liberty of BUFx10_ASAP7_75t_R, NAND2xp5_ASAP7_75t_R and INVx8_ASAP7_75t_L at tt and lowv (section "Haloop's own Liberty")
     - 288 arc runs and 8 leakage runs, and 2 runs for the lowv window ratio
   * - studies/ci-lib-sta.toml
     - OpenSTA and the net derate of the R pair on m6 on that Liberty, tt and lowv at 0.50 V (section "Timing at the lower supply and past the kit's tables")
     - 42 at tt, 26 at lowv
   * - studies/lowv-sta.toml and studies/lowv-short-sta.toml
     - OpenSTA and the net derate of the R pair on m6 on the CI sample's lowv file past the CI sample and at 200 to 300 um, outside CI (section "Timing at the lower supply and past the kit's tables")
     - 56 and 24
   * - studies/lib.toml
     - Haloop's own Liberty of the six study cells at tt, ff, ss and lowv, outside CI; the ss load index stops at 1474.56 fF (section "Timing at the lower supply and past the kit's tables")
     - 1498 arc runs at tt and ff, 1602 at ss and 1635 at lowv, 22 leakage runs a corner, and 2 runs for the lowv window ratio

The counts of studies/lowv-sweep.toml, studies/sta.toml and studies/convergence.toml at lowv are those of ``haloop plan STUDY --corner C`` at commit 5f2a7b6, and those of studies/ci-lib-sta.toml (at commit 0ed254b), studies/lowv-sta.toml and studies/lowv-short-sta.toml at commit 0af6a90.

Commands
--------

Haloop is built in build/cmake by setup.sh, and the binary is build/cmake/bin/haloop.

.. list-table:: Commands
   :header-rows: 1

   * - Command
     - Action
     - Output
   * - ``haloop run STUDY``
     - runs the study at each of its corners, or at ``--corner`` alone, with the kit's files, or with Haloop's own Liberty for a [[sta]] or [[derate]] block that names it
     - the figures as ``name = value`` after a ``# corner C`` line, and build/NAME/figures.csv with the columns corner, figure and value
   * - ``haloop plan STUDY``
     - counts the runs of all corners of the study and looks them up in the cache
     - ``runs``, ``cached`` and ``estimate_minutes``
   * - ``haloop bench STUDY``
     - runs the study at one corner, the one signoff gives under signoff and otherwise ``--corner`` or the first of the study, and with ``--only sta`` or ``--only derate`` only the study's [[sta]] or [[derate]] blocks
     - the figures as ``name = value``, after comment lines starting with # that name the Liberty file of each cell and any older date passed over, the Liberty file and table limits of each [[sta]] and [[derate]] block, each run left out with its reason, and at lowv the supply and the process of the models and header
   * - ``haloop characterise STUDY``
     - characterises the cells of the study's [liberty] at each of its corners, or at ``--corner`` alone; with ``--refine`` it also runs the edge midpoints and cell centres of each grid and writes no Liberty
     - build/lib/CORNER/haloop_asap7_CORNER.lib, and comment lines with the run counts, the runs each point took to settle and the lowv window ratio; with ``--refine`` a line for each miss and for the points each cell needs, and status 1 while any is needed
   * - ``haloop goals STUDY BENCH``
     - lists every bus figure and every sta figure but the worst errors and the warning count that the study gives
     - a stretch [[spec]] row with no bound and a [[goal]] row for each figure

``run``, ``plan`` and ``bench`` take ``-j N`` (1 to 64, default 2) and ``--corner C``, and ``bench`` also takes ``--only sta`` or ``--only derate`` (section "Timing at the lower supply and past the kit's tables"). They refuse a study that holds only [liberty] and name ``haloop characterise``, which takes ``-j N``, ``--corner C`` and ``--refine``. ``bench --write-reference`` writes the reference file of the study from the run instead of comparing with it. It leaves out pushout and noise ratio, and it is refused when a run failed. Figures are printed with six significant digits.

``haloop run`` ends with the paths of figures.csv and of the report, whose last section names the stages that the study did not compute (section "Study report"). A study with [[sta]] or [[derate]] also writes its views under build/NAME/CORNER, and ``haloop bench`` does the same. A study with [convergence] also writes its report, but only when every run succeeded and every corner of the study ran, and the report names the commit (``git describe --always --dirty``), so ``haloop run`` fails outside a git checkout. ``haloop plan`` charges each bus run by a cost law fitted, each time it runs, to reports/run-times.csv, a copy of the pool's times.csv (section "Pool and cache"), and a run without bus facts (a cell on a lumped load or a check) 1.5 s. For each model apart the law is the least-squares fit of ln t to

.. code-block:: text

   t = a (stop / 1 ns)^p sections^q (5 ps / step)^r

A model needs eight runs or more whose stop times, section counts and steps each vary, and the file's runs must share one worker count, or the plan is refused. ``estimate_minutes`` is the wall time of the runs that are not cached, taken in deck order by ``-j`` workers, each run as soon as a worker is free, as the pool takes them, and ``empty_cache_estimate_minutes`` the same for every run. A study with [noise] adds its bisection runs, which only the sweep's ratios decide. The plan takes each level of each curve to cross once, in each interval of the sweep alike, and charges each interval's bisection steps of RC and RLC runs at its middle length by its share.

reports/run-times.csv holds the 106 runs of ``haloop run studies/noise.toml -j 4`` (80 sweep runs, 24 bisection runs and the two AC runs of the loop check) and the 128 runs of ``haloop run studies/convergence.toml -j 4``, each from an empty cache at commit f9d2f0c, the two at once on four cores each. The fitted law is

.. list-table:: Cost law fitted to reports/run-times.csv
   :header-rows: 1

   * - Model
     - a
     - p
     - q
     - r
     - Runs
     - Largest factor off the law
   * - RC
     - 9.289 s
     - 0.421
     - 0.213
     - 0.761
     - 116
     - 1.86
   * - RLC
     - 7.315 s
     - 0.391
     - 0.599
     - 0.734
     - 116
     - 1.85

.. list-table:: Estimates from an empty cache at ``-j 4`` against the runs at commit f9d2f0c
   :header-rows: 1

   * - Study
     - Estimate
     - Measured
     - Ratio
   * - studies/noise.toml
     - 11.5 minutes
     - 516 s (8.6 minutes)
     - 1.34
   * - studies/convergence.toml
     - 20.5 minutes
     - 1662 s (27.7 minutes)
     - 0.74

The plan assumes 46.7 bisection runs for studies/noise.toml, where the sweep's ratios called for 24, so most of its excess over the measured time is the bisection's. Fitted to the runs of commit f634b76, before RLC decks had their zero capacitors, the law estimated 19.0 minutes for the noise sweep against the 18.95 that it took, but it missed single RLC runs by up to a factor of 2.59 and gave 41.2 minutes for the convergence study, which had taken 689 run-minutes. Its cached count is 0 when ngspice cannot be run.

The exit status is 0 when all runs succeeded and 1 when any run failed. An error that stops the command, such as a refused study file, a missing kit file or a matrix that is not positive definite, is printed as ``haloop: MESSAGE`` and gives status 2. After SIGTERM or SIGINT the command ends by that signal once its ngspice children have ended.

Signoff benches
---------------

signoff runs every bench at every corner of a configuration, so the corners are split between configurations. The reference rows hold tt values and stay in the tt configuration, and so do the planted faults of the bus model, its views and the derate. The two faults of Haloop's own Liberty and of the timing on it belong to signoff/haloop-lib.toml.

.. list-table:: Signoff configurations
   :header-rows: 1

   * - Configuration
     - Includes
     - Corners
     - Benches
   * - signoff/haloop.toml
     - signoff/haloop.limits.toml, signoff/haloop-sta.limits.toml and signoff/haloop-derate.limits.toml (locked), signoff/haloop-bus.toml, signoff/haloop-sta-paths.toml
     - tt
     - cells, bus, reference, sta, derate, noise, and the planted faults
   * - signoff/haloop-corners.toml
     - signoff/haloop-corners.limits.toml and signoff/haloop-sta.limits.toml (locked), signoff/haloop-corners-bus.toml, signoff/haloop-corners-sta-paths.toml
     - ff, ss
     - cells, bus on the thin sample, and sta on the R pair
   * - signoff/haloop-lib.toml
     - signoff/haloop-lib.limits.toml, signoff/haloop-sta.limits.toml and signoff/haloop-derate.limits.toml (locked)
     - tt, lowv
     - sta and derate on studies/ci-lib-sta.toml; the lib of each corner, written by ``haloop characterise studies/ci-lib.toml``, its committed sample as [[rebuilt]], and the planted faults ``liberty_rise_fall_swapped`` and ``plain_view_tt_liberty``
   * - signoff/haloop-lib-full.toml, outside CI
     - signoff/haloop-lib.limits.toml (locked)
     - tt, lowv
     - no bench; the lib of each corner, written by ``haloop characterise studies/lib.toml``, with the six cells (section "Haloop's own Liberty")

signoff/haloop.toml and signoff/haloop-corners.toml list the six cells of the library and ``no_liberty``. Its reason says that these configurations judge the bus model by the [[spec]] rows of their own benches and that Haloop's own Liberty is judged by signoff/haloop-lib.toml, which lists the three cells of the Liberty sample. signoff runs a bench only for a [[spec]] row, so every bus figure has a stretch row that gates nothing and a [[goal]] row that records it. ``haloop goals studies/ci-bus.toml bus`` writes signoff/haloop-bus.toml and ``haloop goals studies/ci-corners-bus.toml bus`` writes signoff/haloop-corners-bus.toml. ``haloop goals studies/ci-sta.toml sta`` and ``haloop goals studies/ci-corners-sta.toml sta`` write signoff/haloop-sta-paths.toml and signoff/haloop-corners-sta-paths.toml in the same way. lowv is judged in signoff/haloop-lib.toml, by the checks of Haloop's own Liberty and by the sta and derate benches that read it.

CI runs .ci/run, which builds Haloop with setup.sh and prints signoff/pending. The script .ci/pending_guard then refuses every row of that list whose key names a check that signoff runs (each name that ``signoff help checks`` prints, among them arcs, liberty and reference) or a [[spec]] row of a locked limits file (every signoff/*.limits.toml), at any corner and with or without a ``*``, and CI prints the refused row and fails. A row under ``plan:`` is the project's own and passes. So does a row ``NAME:liberty:CELL/CORNER/present`` or ``NAME:liberty:CORNER/present`` at a corner of a locked file, because such a row names a cell or corner left out of a written library, which is absent from it and not failing in it. A row without a reason, a key that is not NAME:CHECK or NAME:CHECK:ITEM, a key listed twice, a missing or unreadable file and a ``signoff help checks`` that fails or lists nothing all fail the guard. The ctest ``pending_guard`` holds each of these cases. CI then runs the unit tests with ctest, whose ngspice runs are the checks' linear decks, the loop decks, small decks of the pool's tests, the two pattern c runs at 500 um of the OpenSTA slew test and the eight pattern a runs of the R pair at lowv, 100 and 200 um, of the lowv window test. Of these only the two loop decks of the victim alone and all in phase are also run by the noise bench, with the same text below the title and another cache key, because the test's pool loads no OSDI library and so writes another .spiceinit. CI then characterises the Liberty sample with ``haloop characterise studies/ci-lib.toml``, runs the mapping check on both files it writes, and runs ``signoff run signoff/haloop.toml``, ``signoff run signoff/haloop-corners.toml`` and ``signoff run signoff/haloop-lib.toml``. Only SIGNOFF PASS is signed off.

.. list-table:: Benches of signoff/haloop.toml
   :header-rows: 1

   * - Bench
     - Study
     - Runs
     - Prints
   * - cells
     - studies/ci-cells.toml
     - 306
     - ``kit_median_error_pct``, ``kit_worst_point_error_pct``, the greatest median of each cell and one median per group
   * - bus
     - studies/ci-bus.toml
     - 36
     - the bus figures of the sample, and the pushout and noise ratio of each length and edge
   * - reference
     - studies/ci-reference.toml
     - 4, the same decks as four bus runs, so they share cache entries
     - its bus figures and the four shift figures
   * - sta
     - studies/ci-sta.toml (studies/ci-corners-sta.toml at ff and ss)
     - 44 RC runs and about 80 OpenSTA runs (12 and about 25 at each of ff and ss)
     - the figures of section "OpenSTA against ngspice"
   * - derate
     - studies/ci-derate.toml
     - 32 ngspice runs, 8 of them shared with the sta bench, and about 45 OpenSTA runs
     - the figures of section "Net derate of each wire class"
   * - noise
     - studies/ci-noise.toml
     - 4 bus runs, 8 bisection runs and the two AC runs of the loop check
     - the bus figures and the figures of section "Noise ratio and threshold length"

The cells bench runs each timing group of the six cells, rising and falling, at table positions 0, 3 and 6 of both axes (the corners, edges and centre of the 7 by 7 tables of the kit). A group with a ``when`` condition holds its side inputs at the first values, counting up from all zeros, that the condition allows and that let the related pin through. A group without one is run in every side state that the function allows, and each point takes the figures of the state with the greatest delay, because a group that several states share must hold for the slowest. Only the group of AOI21xp5_ASAP7_75t_SL from B has more than one such state (A1 and A2 at 00, 01 and 10), so the bench makes 306 runs. A side state that makes a group invert against its ``timing_sense``, or a group without a condition that inverts in some states and not in others, is refused. Each cell drives a lumped capacitor of the table's load from a linear ramp whose slew between the slew thresholds equals the input slew of the table, scaled by slew_derate_from_library. Delay runs from the input at its threshold (first crossing) to the output at its threshold (last crossing), and slew runs between the slew thresholds of the output (last crossings). The error of each point is (ngspice - table) / \|table\|. A slow input on a small load can give a negative delay in the kit's table (AOI21xp5_ASAP7_75t_SL from A2, falling, at 320 ps and 0.36 fF is -1.15 ps at tt), so the magnitude keeps the sense of the error, and a table delay of zero is refused. The bench takes the median of absolute error for each group of cell, arc, edge and quantity, and prints two comment lines naming the group with the greatest median and the worst single point. A single median over all points would hide an arc that is wrong at every point, which the fault ``arc_axes_swapped`` plants.

.. list-table:: Figures of the cells and reference benches
   :header-rows: 1

   * - Figure
     - Definition
     - Unit
   * - ``kit_median_error_pct``
     - greatest median over the groups
     - %
   * - ``kit_worst_point_error_pct``
     - largest absolute error of a single point, delay or slew
     - %
   * - ``kit_median_CELL_pct``
     - greatest median over the groups of one cell
     - %
   * - ``kit_median_CELL_PIN_OUTPUT_EDGE_QUANTITY_pct``
     - median absolute error of one group (for example kit_median_BUFx10_ASAP7_75t_R_A_Y_fall_delay_pct, or kit_median_XOR2xp5_ASAP7_75t_L_A_Y_when_nB_rise_delay_pct for the group under !B)
     - %
   * - ``LAYER_LENGTH_MODEL_delay_shift_pct``
     - largest \|fresh - reference\| / \|reference\| over the delay rows of patterns a and c
     - %
   * - ``LAYER_LENGTH_MODEL_glitch_shift_pct``
     - the same over the glitch rows of pattern b
     - %

A reference row of any pair counts toward the shift of its layer, length and model, so the shift names carry no pair. tests/cases/reference/tt.toml holds the reference results. Its first line says that ``haloop bench --write-reference`` wrote it from studies/ci-reference.toml, and its [figures] table holds the 12 bus figures of that sample. A row missing on either side fails the reference bench. Path, slew and receiver glitch rows are compared for presence only.

.. list-table:: Gated rows
   :header-rows: 1

   * - Row
     - Figure
     - Bound
   * - ``kit_median``
     - cells.kit_median_error_pct
     - at most 25 %
   * - ``m6_1000_rc_delay_shift``
     - reference.m6_1000_rc_delay_shift_pct
     - at most 1 %
   * - ``m6_1000_rlc_delay_shift``
     - reference.m6_1000_rlc_delay_shift_pct
     - at most 1 %
   * - ``m6_1000_rc_glitch_shift``
     - reference.m6_1000_rc_glitch_shift_pct
     - at most 2 %
   * - ``m6_1000_rlc_glitch_shift``
     - reference.m6_1000_rlc_glitch_shift_pct
     - at most 2 %
   * - ``sta_path_error``
     - sta.worst_path_error_pct
     - at most 10 %, also at ff and ss
   * - ``sta_stage_error``
     - sta.worst_stage_error_pct
     - at most 10 %, also at ff and ss
   * - ``sta_warnings``
     - sta.opensta_warnings
     - at most 0, also at ff and ss
   * - [[goal]] ``spec.sta_least_table_headroom``
     - sta.least_table_headroom_pct
     - at least 10 %, the project's own, also at ff and ss
   * - ``derate_stage_error``
     - derate.worst_stage_bound_ratio
     - at most 1
   * - ``derate_path_error``
     - derate.worst_path_error_pct
     - at most 10 %
   * - ``derate_pushout_gate``
     - derate.worst_pushout_gate_ratio
     - at most 1
   * - ``derate_classes_judged``
     - derate.classes_judged
     - at least 1
   * - ``derate_warnings``
     - derate.opensta_warnings
     - at most 0
   * - ``derate_late_not_optimistic``
     - derate.late_optimistic_points
     - at most 0
   * - ``noise_bracket``
     - noise.r_m6_rise_bracket_1_01_um
     - at most 25 um, the project's own
   * - ``noise_steps``
     - noise.r_m6_rise_steps_1_01
     - at most 7, the project's own
   * - ``noise_sweep_gap``
     - noise.r_m6_rise_sweep_gap_1_01_um
     - at most 25 um, the project's own

signoff/haloop-lib.toml runs the sta and derate benches on Haloop's own Liberty at tt and lowv, and holds them at both corners to the locked rows of signoff/haloop-sta.limits.toml and signoff/haloop-derate.limits.toml, which are not narrowed to one corner. The lengths and figures of both benches are given in section "Timing at the lower supply and past the kit's tables".

.. list-table:: Benches of signoff/haloop-lib.toml
   :header-rows: 1

   * - Bench
     - Command
     - Prints
   * - sta
     - ``haloop bench studies/ci-lib-sta.toml --only sta``
     - the figures of section "OpenSTA against ngspice"
   * - derate
     - ``haloop bench studies/ci-lib-sta.toml --only derate``
     - the figures of section "Net derate of each wire class"

The configuration adds the stretch row ``sta_least_table_headroom`` on sta.least_table_headroom_pct, with a [[goal]] of at least 10 %, so that its lengths keep a tenth of headroom on the last load and slew index of Haloop's file at each corner. Its fault ``plain_view_tt_liberty`` is aimed at ``sta_stage_error`` (section "Planted faults").

The greatest median of each cell below comes from ``haloop run studies/ci-cells.toml`` at commit 1a29fbd, with the kit's netlists and the Liberty files that the bench names. lowv has no kit table, so it has no median.

.. list-table:: Greatest group median of each cell against the kit's tables, run of studies/ci-cells.toml at commit 1a29fbd
   :header-rows: 1

   * - Cell
     - tt
     - ff
     - ss
   * - BUFx10_ASAP7_75t_R
     - 3.64 %
     - 2.48 %
     - 5.92 %
   * - INVx8_ASAP7_75t_L
     - 2.86 %
     - 3.17 %
     - 5.30 %
   * - BUFx4f_ASAP7_75t_SL
     - 3.44 %
     - 2.86 %
     - 3.62 %
   * - NAND2xp5_ASAP7_75t_R
     - 5.26 %
     - 3.11 %
     - 8.13 %
   * - AOI21xp5_ASAP7_75t_SL
     - 5.36 %
     - 4.76 %
     - 5.58 %
   * - XOR2xp5_ASAP7_75t_L
     - 4.37 %
     - 3.43 %
     - 6.69 %

The greatest group of tt and ff is the fall delay of AOI21xp5_ASAP7_75t_SL from B without a condition, which the kit characterises in a faster side state than the slowest. At ss it is the fall delay of NAND2xp5_ASAP7_75t_R from A. The worst single points are those where the table's delay is within a few ps of zero, at the largest input slew and smallest load (AOI21xp5_ASAP7_75t_SL from A2, falling, 2.91 ps against -1.15 ps at tt). No cell misses 25 %, so every cell stays in the study's pairs.

The figures below for m6 at 1000 um with a rising edge come from ``haloop run studies/ci-corners-bus.toml`` (tt, ff and ss) and ``haloop run studies/lowv.toml`` (lowv at 0.50 V), both at commit 1a29fbd. The R pair's figures at tt equal those of tests/cases/reference/tt.toml.

.. list-table:: m6 at 1000 um, rising edge, runs of studies/ci-corners-bus.toml and studies/lowv.toml at commit 1a29fbd
   :header-rows: 1

   * - Pair
     - Corner
     - RC delay
     - RLC delay
     - Pushout
     - RC glitch
     - RLC glitch
     - Noise ratio
   * - r
     - tt
     - 252.50 ps
     - 252.93 ps
     - 0.43 ps
     - 167.09 mV
     - 173.18 mV
     - 1.036
   * - r
     - ff
     - 181.54 ps
     - 182.23 ps
     - 0.69 ps
     - 187.69 mV
     - 197.29 mV
     - 1.051
   * - r
     - ss
     - 387.56 ps
     - 387.61 ps
     - 0.06 ps
     - 148.74 mV
     - 151.97 mV
     - 1.022
   * - r
     - lowv
     - 485.29 ps
     - 485.05 ps
     - -0.24 ps
     - 110.92 mV
     - 112.95 mV
     - 1.018
   * - l
     - tt
     - 238.72 ps
     - 239.17 ps
     - 0.45 ps
     - 166.03 mV
     - 172.25 mV
     - 1.037
   * - l
     - ff
     - 177.53 ps
     - 178.24 ps
     - 0.70 ps
     - 183.94 mV
     - 193.27 mV
     - 1.051
   * - l
     - ss
     - 352.66 ps
     - 352.79 ps
     - 0.13 ps
     - 151.24 mV
     - 154.79 mV
     - 1.023
   * - l
     - lowv
     - 372.89 ps
     - 372.89 ps
     - 0.002 ps
     - 118.88 mV
     - 121.80 mV
     - 1.025
   * - sl
     - tt
     - 378.50 ps
     - 378.63 ps
     - 0.13 ps
     - 157.64 mV
     - 160.59 mV
     - 1.019
   * - sl
     - ff
     - 276.57 ps
     - 277.01 ps
     - 0.44 ps
     - 173.96 mV
     - 178.53 mV
     - 1.026
   * - sl
     - ss
     - 562.34 ps
     - 562.08 ps
     - -0.26 ps
     - 146.18 mV
     - 147.82 mV
     - 1.011
   * - sl
     - lowv
     - 524.52 ps
     - 524.29 ps
     - -0.23 ps
     - 115.96 mV
     - 117.49 mV
     - 1.013

The delays are those of pattern a and the glitches those of pattern b. A negative pushout means that the RLC far end crossed 50 % earlier than the RC one. At 1500 um the R pair gave a pushout of 0.61 ps (rise) and 1.01 ps (fall) and a noise ratio of 1.048 (rise) and 1.056 (fall) at tt in the signoff run of signoff/haloop.toml, and -1.01 ps, -0.03 ps, 1.024 and 1.033 at lowv in the run above. The letter reports a pushout of 12 ps (9.6 %) and a noise ratio of 2.1 for its 1500 um bus (Section II).

Pattern c with a rising edge on the SL pair used to stop ngspice with "Timestep too small" at node n_m0_d of a held BUFx4f_ASAP7_75t_SL driver, at t = 0.1125 ps of the RC run at tt and at a corner of the input ramp at ff and ss, while RLC runs at tt and ff went on at steps near 1e-16 s until they were ended. The node is a drain of the driver's first stage, whose diffusion nodes the kit's extraction joins by two 10 uohm resistors. The held drivers sit low only in this case, which puts that internal net at the supply (section "Cells and kit files" gives the arithmetic). The same RC deck ran with the two resistors at 1e-4 or 1e-2 ohm, or with abstol raised from 1e-12 to 1e-10 A, and the earlier tries of reltol, gmin, rshunt, pivrel, vntol, xmu and Gear integration each failed at one corner or more. Since the reader writes such resistors as zero-volt sources, all six runs at 1000 um (tt, ff and ss, RC and RLC) end, and so do those of studies/lowv.toml at 1000 and 1500 um.

.. list-table:: SL pair, m6, 1000 um, pattern c, rising edge, RC / RLC
   :header-rows: 1

   * - Corner
     - Delay (ps)
     - Path (ps)
     - Slew 10 to 90 % (ps)
   * - tt
     - 196.310 / 196.296
     - 233.967 / 233.941
     - 465.130 / 464.460
   * - ff
     - 147.025 / 147.001
     - 174.863 / 174.819
     - 357.148 / 356.422
   * - ss
     - 284.282 / 284.282
     - 341.171 / 341.161
     - 677.221 / 676.742
   * - lowv
     - 267.860 / 267.839
     - 331.632 / 331.599
     - 615.957 / 615.457

The decks of the R pair are byte for byte those of the old reader. The twelve runs of its patterns a, b and c at 1000 um, both edges, RC and RLC, at tt, which hold the reference sample, gave every measure equal to the last digit that ngspice prints. Of the SL pair's decks that ran before, at tt, ff and ss and patterns a, b and c at 1000 um, no figure moved by more than 0.0021 %. That largest move is the RLC delay of pattern c rising at ss, which ran before at that corner alone (284.276 to 284.282 ps). The falling pushout at tt, a difference of two delays, moved from 0.152 to 0.149 ps. These runs were made at commit 3a81168 and with the reader before it.

Convergence study
-----------------

studies/convergence.toml runs the R pair with the m6 victim in patterns a and b, RC and RLC, both edges, at tt, ss and lowv (0.50 V), each at 100, 1000 and 3000 um with the letter's count N. Beside each rising run it adds the same deck with 2N sections at all three lengths, with 4N at 100 and 1000 um, and with a 1 ps step in place of 5 ps at all three lengths. 4N is left out at 3000 um because an RLC run with 24 sections at that length took 74 to 103 minutes before RLC decks got their zero capacitors (section "Cost of a long RLC run"). It now takes about 1.5 to 2.5 minutes, and 4N there has not been run. The falling edge, whose pushout the net derate of each edge is fitted to, has 2N and the 1 ps step at 100 and 1000 um at tt and lowv. ``haloop run studies/convergence.toml`` writes reports/convergence.md, which names its commit, the ngspice version and the corners, and gives every change.

A change is (refined - base) / base. The wire model counts as converged at a length when every change of the far-end delay is within 1 % and every change of the far-end glitch within 2 %, at every corner of the study and in both patterns and models. The count used at a length is the least count whose change to every finer count run there is within these limits, and a length where no count qualifies is reported as "none shown". The step is judged the same way. Path delays, slews and receiver glitches are reported without a limit. u is the largest change of the noise ratio under any refinement, in units of the ratio, and it is the numerical uncertainty that the threshold search will add to 1. A study without pattern b, such as studies/lowv-sweep.toml, measures no glitch, so its report says that the noise ratio, its u and the glitch step were not measured and gives no line ``u = ...``, and a noise study that names that report is refused. The report of such a study used to print ``u = 0.00000`` (unit test "a study without pattern b reports no u and no glitch step, and a noise study can't read u from it").

In the run at commit 8af9858 (ngspice-45, tt and ss), every change stayed within the limits, so the letter's count is kept at every length and so is the 5 ps step. The largest changes of that run are listed below. The rising figures repeat those of the earlier run at commit a8a2f2a to the last digit shown.

.. list-table:: Largest changes, run of studies/convergence.toml at commit 8af9858
   :header-rows: 1

   * - Refinement
     - Far-end delay
     - Far-end glitch
   * - 2N, rising
     - -0.09 % (tt, 1000 um, pattern a, RC)
     - -0.14 % (tt, 1000 um, RLC)
   * - 4N, rising
     - -0.11 % (tt, 1000 um, pattern a, RC)
     - -0.21 % (tt, 1000 um, RLC)
   * - 1 ps step, rising
     - +0.09 % (ss, 100 um, pattern a, RC)
     - +0.79 % (tt, 100 um, RLC)
   * - 2N, falling
     - -0.13 % (tt, 1000 um, pattern a, RC and RLC)
     - -0.14 % (tt, 1000 um, RLC)
   * - 1 ps step, falling
     - -0.06 % (tt, 100 um, pattern a, RC and RLC)
     - +0.09 % (tt, 100 um, RLC)

The noise ratio moved by at most 0.00126, under the 1 ps step on the falling edge at 100 um at tt (1.01327 to 1.01453), so u = 0.00126. The rising edge alone gives 0.00045 (tt, 1000 um, 4N). The receiver output glitch, which has no limit, moved by up to 1.72 % under the 1 ps step. The 128 runs took 11.5 run-hours on six workers, in two processes of three, one for each corner, while other work shared the machine. At 3000 um an RLC run took 393 to 713 s with N, 2020 to 3137 s with the 1 ps step and 4446 to 6180 s with 2N.

The study was run again at commit f9d2f0c, with the zero capacitors in every RLC deck, from an empty cache at ``-j 4`` while the noise sweep ran on four other cores. The report that it wrote, reports/convergence.md, equals the one of commit 8af9858 in every line but the commit. It was written again at commit edcbeaa from an empty cache, with the sentence on ngspice's largest step, and every figure is as before. It was run again at commit 62a1b2c from an empty cache at ``-j 2`` in 2933 s, while other runs loaded the machine, and written at commit e557362, with the version named as ngspice 45, and every figure is as before. At commit edcbeaa the 128 runs took 1662 s (88.8 run-minutes), and at 3000 um an RLC run took 52 to 95 s with N, 258 to 393 s with the 1 ps step and 86 to 150 s with 2N.

lowv joined the study at commit 23eb070, and ``haloop run studies/convergence.toml`` at that commit wrote reports/convergence.md again. u stays 0.00126, and the noise ratio at lowv moves by at most 0.00019 under 2N, 4N and the 1 ps step.

Independent checks
------------------

Three kinds of figure that signoff does not simulate again are held against a reference of another kind, on cases of the m6 class at 1000 um with linear drivers. ``haloop bench studies/checks.toml`` prints their figures and exits with status 1 when a check misses its bound. The unit tests run the same cases, fail when a check misses its bound, and plant each error that the bound must catch. They run under ctest and not as a signoff bench, because signoff requires a bench command to read the cell netlist of its corner and these cases hold no kit cell.

.. list-table:: Checks against an independent reference
   :header-rows: 1

   * - Check
     - Simulated case
     - Reference
     - Bound
     - Planted errors and their effect
   * - loop inductance
     - templates/loop.sp with the resistors, inductors and K elements of the written RLC ladder and no capacitor. Supplies are shorted, 1 A enters the near end of the victim alone or of every signal, and every signal's far end is grounded. The loop inductance is Im(Z) / (2 pi f) at 5 GHz.
     - Z = R + j w L of the whole length, from the formulas, reduced with the returns shorted at both ends and the undriven signals open
     - 2 %
     - every inductor doubled: +87 % alone, +78 % in phase. The victim's K elements negated: -142 % in phase, none alone, because the sign enters the victim's own loop twice.
   * - RC delay
     - templates/linear.sp with the victim's RC ladder as it is written for the bus, every other node grounded, a step with a 1 ps edge through 200 ohm, and 20 fF at the far end
     - 0.69 Rd (C + Cl) + 0.38 R C + 0.69 R Cl, with C the ground capacitance and both couplings
     - 5 %
     - R doubled: +46 %. Ground and coupling capacitance doubled: +94 %.
   * - RC glitch
     - the bus deck of pattern b, rising edge, RC, with 200 ohm linear drivers, a 20 kohm driver holding the victim high and receivers of 1 fF
     - charge sharing, Vdd Cc / (Cc + Cg + Cpin), with Cc both couplings of the victim
     - 10 %
     - coupling doubled: +20 %. Both adjacent aggressors rising with the victim: -100 %.

The loop inductance check takes its deck without capacitors, because a capacitive shunt would add a false imaginary part. Without them every section carries the same currents, so the ladder must equal the lumped matrix up to the rounding of the written K factors. The frequency lies in the middle of a three-point sweep, because ``find ... at=`` fails on a sweep of one point.

The charge-sharing estimate is the glitch of a floating victim. The 20 kohm holder makes the victim's time constant (4.8 ns at 241 fF) long against the aggressors' edges, so the far end falls short of the estimate only by the charge that leaks through the holder while the aggressors switch. The bound of 10 % passes that leak and catches a factor of 2 in the coupling capacitance and a swapped aggressor edge. A factor of 2 in every capacitance leaves the estimate as it is, and the RC delay check catches it. The glitch of this check is the far end's fall below the held rail, so an excursion above the rail counts as none.

.. list-table:: Independent checks, haloop bench studies/checks.toml at tt, commit 6424699
   :header-rows: 1

   * - Check
     - Simulated
     - Reference
     - Error
   * - loop inductance, victim alone
     - 0.570048 nH
     - 0.570048 nH
     - +0.00004 %
   * - loop inductance, all in phase
     - 1.97084 nH
     - 1.97084 nH
     - -0.0004 %
   * - RC delay
     - 63.66 ps
     - 62.13 ps
     - +2.47 %
   * - RC glitch
     - 385.0 mV
     - 406.6 mV
     - -5.32 %

Planted faults
--------------

Each fault is a patch under tests/faults whose first line says that it is a deliberate test bug. signoff applies it to a copy of the project, build folder included, and rebuilds Haloop there in a new CMake folder, because the copied CMake cache names the original folder. Compiles go through ccache, which keeps its cache in build/ccache and takes paths relative to the source root, so the copy recompiles only the files that the patch touches and deck.cpp, which carries the source path. In a copy of commit b897757 on two cores, the fault builds of ``coupling_to_ground`` and ``victim_mutual_sign`` took 26.5 s and 7.1 s, and the same build with ccache disabled took 78.8 s. ccache hashes LANG, LC_ALL, LC_CTYPE and LC_MESSAGES, so the compiler launcher sets LANG and LC_ALL to C.UTF-8 and unsets the other two, and a copy hits the cache whatever the locale of the build that filled it. A clone of commit 9c61d8c, before the launcher fixed the locale, built by setup.sh under ``env -i`` and then run with ``signoff run signoff/haloop.toml --only faults``, rebuilt every object in each fault copy (287 to 393 s a fault on two cores) and took 2902 s for the faults check. A whole .ci/run of commit 6a32a78 started under ``env -i`` gave fault builds of 9 to 40 s and a faults check of 229 s. At commit 617e89e a copy built with LANG=C.UTF-8 and LC_CTYPE=en_US.UTF-8 against a cache filled under ``env -i`` hit 40 of its 41 objects in 10.5 s, the miss being deck.cpp. signoff then expects the named row to fail. The last column gives the figure of that row in the signoff run of signoff/haloop.toml at tt that CI made on commit 1a29fbd.

.. list-table:: Planted faults
   :header-rows: 1

   * - Fault
     - Patch changes
     - Effect
     - Caught by
     - Shift at tt
   * - ``victim_mutual_sign``
     - src/bus/netlist.cpp
     - writes every K element of the victim with the opposite sign, as a reversed orientation of the victim would, and the matrix stays positive definite
     - ``m6_1000_rlc_glitch_shift``
     - 5.38 %
   * - ``inductance_per_um_1000``
     - src/wire/inductance.cpp
     - scales the self and mutual inductance per um by 1000
     - ``m6_1000_rlc_delay_shift``
     - 38.5 %
   * - ``patterns_swapped``
     - src/bus/pattern.cpp
     - exchanges the roles in patterns a and b, so the adjacent signals switch with the edge of the victim and all other signals against it
     - ``m6_1000_rc_delay_shift``
     - 61.1 %
   * - ``coupling_to_ground``
     - src/wire/ladder.cpp
     - writes each coupling capacitance as two capacitors of the same value from its two conductors to ground
     - ``m6_1000_rc_glitch_shift``
     - 99.7 %
   * - ``opposite_coupling_factor_one``
     - src/bench/sta.cpp
     - writes the opposite-edge couplings of each delivered decoupled SPEF with a factor of 1, while the fit itself runs as before
     - ``sta_stage_error``
     - worst stage error 40.9 %, against 10 %, in a signoff run of the faults at commit bac788c
   * - ``derate_dropped``
     - src/sta/views.cpp
     - writes every derate of the derated SDC as 1.000000, so that the file still reads and only the pushout of the wire classes vanishes
     - ``derate_pushout_gate``
     - gate ratio 3.18, against 1, in the signoff run of signoff/haloop.toml at commit 328e9aa
   * - ``liberty_rise_fall_swapped``
     - src/lib/writer.cpp
     - writes each arc's cell_fall table under cell_rise and the reverse, in Haloop's own Liberty; it is a fault of signoff/haloop-lib.toml
     - signoff's arcs check
     - BUFx10_ASAP7_75t_R falling delay at 640 ps and 1475 fF, +14.0 % against 5 %, in the signoff run of signoff/haloop-lib.toml on the tree of commit 9e32c4f
   * - ``plain_view_tt_liberty``
     - src/bench/pair_views.cpp
     - times the plain SPEF of pattern c with Haloop's tt file at every corner, while pattern a and the table range read the file of the run's own corner, so the lowv paths of pattern c are timed with the tables of 0.70 V; it is a fault of signoff/haloop-lib.toml
     - ``sta_stage_error``
     - worst stage error 43.22 % against 10 % at lowv (r_m6_700_c_rc_rise, 114.58 ps against 201.81 ps), and tt unchanged, in ``haloop bench studies/ci-lib-sta.toml --only sta`` at each corner on the patched tree of commit da55b08
   * - ``arc_axes_swapped``
     - src/study/cell_runs.cpp
     - reads the tables of every arc from a pin named B with their axes exchanged, so that the arcs from B of NAND2xp5_ASAP7_75t_R, AOI21xp5_ASAP7_75t_SL and XOR2xp5_ASAP7_75t_L are wrong while the others stay right
     - ``kit_median``
     - greatest median 84.7 %, against 25 %

Negating all mutual inductances instead of those of the victim makes the matrix indefinite, and the matrix check refuses it. The unit test "every mutual negated is refused, one conductor's row and column negated is accepted" covers that case. The fault ``derate_dropped`` writes every derate as 1.000000 rather than dropping the lines, because the validation refuses a derated SDC that lacks a resolved class, and signoff counts a bench that stops as no catch. It runs with the other faults of signoff/haloop.toml. The fault ``plain_view_tt_liberty`` changes nothing at tt, where Haloop's tt file is the right one, so its catch rests on the sta bench at lowv. It leaves pattern a on the right file, because a lowv factor fitted against the tables of 0.70 V does not settle, and the bench would stop, which signoff counts as no catch.

Haloop's own Liberty
--------------------

The kit's tables end at each driver's max_capacitance (368.64 fF for BUFx10_ASAP7_75t_R) and at a 320 ps input slew, and the kit ships no Liberty at 0.50 V. ``haloop characterise STUDY`` therefore characterises the cells of the study's [liberty] in ngspice at each corner of the study and writes NLDM Liberty, build/lib/CORNER/haloop_asap7_CORNER.lib, one library per corner. studies/ci-lib.toml is the CI sample: BUFx10_ASAP7_75t_R, NAND2xp5_ASAP7_75t_R and INVx8_ASAP7_75t_L at tt and lowv (0.50 V with TT models). INVx8_ASAP7_75t_L is in the sample because ABC refuses a library of fewer than three cell functions, and the mapping check needs a library that ABC reads (section "Mapping a design on Haloop's Liberty"). studies/lib.toml holds the six study cells at tt, ff, ss and lowv and is run outside CI. Each run writes over the files of its corners, so the file of a corner is that of the study characterised last. The whole study is checked before the first run. Every corner must be in the corner table (tt, ff, ss and lowv), lowv needs its supply from the study, and tt, ff and ss accept no supply but their own. ``--corner`` must name one of the study's corners. Every cell must be in the kit's Liberty and netlist at every corner of the study, and its added points must fit its index. A study that fails a check is refused, and nothing is run or written. A refused corner, supply or ``--corner`` names the study file. ``haloop run``, ``plan`` and ``bench`` read the study with the same corner and supply checks and refuse the same ``--corner``.

Areas, pg_pin groups, pin directions, functions, related supply pins, ``when`` conditions, timing_sense and timing_type are attributes, and are taken from the kit's Liberty of the corner's process (TT for lowv). A cell whose kit group lacks its area, a pg_pin, a direction, a function, a related_pin or timing_sense, or whose tables do not share one grid, is refused with its name. Every table value comes from Haloop's own runs, and none is copied from the kit.

.. list-table:: Library header
   :header-rows: 1

   * - Attribute
     - Value
   * - units
     - 1ps, 1V, 1mA, 1kohm, 1nW (leakage), 1 ff (capacitive load)
   * - thresholds
     - the kit's: 50 % for delay, 10 and 90 % for slew, slew_derate_from_library 1
   * - nom_process, nom_voltage, nom_temperature
     - 1 and the corner's supply and temperature, with one operating_conditions group of the same values as the default
   * - voltage_map
     - VDD at the corner's supply, VSS at 0
   * - default_max_transition
     - the last slew index
   * - lu_table_template
     - one for each grid, named by its size (delay_template_9x9); every table also states its indices

Each grid starts from the kit's own indices of the cell. The slew index is doubled from 320 ps up to ``slew_to_ps``, and the load index of a driver is doubled from its last entry up to ``driver_load_to_ff``. Each key takes one number for every corner or a table by corner (``slew_to_ps = {tt = 2560, lowv = 5120}``). A table must give every corner of the study and no other, and a missing corner, a corner that the study does not run and a value out of range are refused naming the key and the corner.

studies/ci-lib.toml gives 1280 ps and 1.5 pF at both of its corners, so its slew index ends at 1280 ps and the load index of BUFx10_ASAP7_75t_R and INVx8_ASAP7_75t_L at 1474.56 fF. studies/lib.toml extends the slew index until it covers the far-end slew that OpenSTA reads at 3000 um, where the last length band of the wire classes ends. There ngspice gives the rising far end of pattern a 1438 ps at tt and 1892 ps at ss (report "Convergence of the wire model", ``haloop run studies/convergence.toml`` at commit e557362), and OpenSTA reads the far-end slew of pattern a up to 34 % slower (section "OpenSTA against ngspice"). With the tenth of headroom of the table-range rule the index therefore ends at 2560 ps at tt and ff and at 5120 ps at ss. No committed run gives the far end at 3000 um at lowv, and lowv ends at 5120 ps as ss does, because its driver is 1.788 times slower than at tt (section "Run window"). max_capacitance is the transition reach at the last slew index (below), which for BUFx10_ASAP7_75t_R at tt is already 1298.71 fF with a last slew of 1280 ps, so the drivers' load index of studies/lib.toml is doubled once more, to 2949.12 fF (``driver_load_to_ff = 3000``). That is about twice the load of a 3000 um wire at 0.38 fF/um. Where the transition reach passes it, max_capacitance is the last load index.

Points that the midpoint rule adds are merged in from ``added_slew_ps`` and ``added_load_ff``. Each list must rise and hold every point once, as a finite positive number inside the extended index and on none of its entries, and any other list is refused naming the file, the cell and the key. max_transition of an input is the last slew index, so OpenSTA flags a slower edge.

max_capacitance of an output is the largest load at which no rise_transition or fall_transition entry of the pin, at any arc and any input slew of the index, exceeds the library's max_transition. Along each slew's row the writer finds the first load where the row passes max_transition, interpolates linearly between it and the load before it, and takes the least of these loads over all rows. A heavier load would give an output edge slower than any input of the library accepts, so OpenSTA flags it. Where no entry passes max_transition, max_capacitance is the last load index. An output whose entry at the first load already passes it has no legal load and is refused with the cell and pin named. The rule reads only the written tables and adds no run.

.. list-table:: max_capacitance of the CI sample, from ``haloop characterise studies/ci-lib.toml`` at commit 81c67c5
   :header-rows: 1

   * - Cell
     - tt
     - lowv
   * - BUFx10_ASAP7_75t_R
     - 1298.71 fF
     - 709.739 fF
   * - INVx8_ASAP7_75t_L
     - 1109.36 fF
     - 756.387 fF
   * - NAND2xp5_ASAP7_75t_R
     - 23.04 fF, the last load index
     - 23.04 fF, the last load index

In each driver the rising transition at the 1280 ps input slew passes max_transition first. BUFx10_ASAP7_75t_R at tt rises in 729.5 ps at 737.28 fF and in 1452.4 ps at 1474.56 fF, and at lowv in 671.2 ps at 368.64 fF and in 1329.2 ps at 737.28 fF.

Tables
~~~~~~

Each run drives the cell on a lumped load with a straight input ramp of slew / 0.8 (10 to 90 %), the waveform that signoff uses when a library states no driver waveform. The input first rises and then falls, so one run gives both output edges of an arc. The side inputs are held at the levels that the timing group's ``when`` allows, one run for each allowed side state, and each table entry takes the slowest state's delay and that state's slew, as signoff demands. cell_rise, cell_fall, rise_transition and fall_transition are written for every timing group of the kit. The deck is templates/cell.sp with gear integration and the tolerances of signoff's own runs (reltol 1e-3, chgtol 1e-16, trtol 0.15). With ngspice's default method, and with plain gear, a NAND2xp5_ASAP7_75t_R stack node stopped the run with "Timestep too small" at the start of the input ramp at 0.50 V. The largest time step is 1/25 of the kit's faster output slew at the point, between 0.1 and 10 ps, because a 5 ps step measured a 22 ps slew 1 ps long. Far past the kit's tables the bilinear extrapolation can give an edge a slew below zero, and that edge is then left out of the step. The kit's TT table gives INVx8_ASAP7_75t_L a rising slew of -595.31 ps at 5120 ps and 2949.12 fF, and with the step at its 0.1 ps floor the run of that point at lowv passed the bound of 97,840 time points at 9.8 ns of its 90 ns run (``haloop characterise studies/lib.toml -j 2 --corner lowv`` at commit 5eed198). A point where no edge's slew is above zero is refused with the cell and pin named. The kit's SS table gives INVx8_ASAP7_75t_L -674.3 ps rising and -97.0 ps falling at 5120 ps and 2949.12 fF, so ``haloop characterise studies/lib.toml --corner ss`` with the load index at 2949.12 fF was refused at commit 486030e before any run. studies/lib.toml therefore ends the ss load index at 1474.56 fF (section "Timing at the lower supply and past the kit's tables").

.. list-table:: Measures of an arc run, for each half of the window
   :header-rows: 1

   * - Measure
     - Definition
   * - ``d1``, ``d2``
     - input 50 % to output 50 %, of the first output edge in each half
   * - ``s1``, ``s2``
     - output 10 % to 90 % (rising) or 90 % to 10 % (falling)
   * - ``v1``, ``v2``
     - output voltage at the end of the half
   * - ``i1``, ``i2``, ``j1``, ``j2``, ``hi1``, ``lo1``, ``hi2``, ``lo2``
     - supply current at the end of the half and a tenth of the window before it, and its largest and least value in the half
   * - ``q1``, ``q2``
     - charge that the switching input's source delivers in the half

Pin capacitance is the charge over the swing, rise_capacitance from the rising half and fall_capacitance from the falling half of the run at the first grid point of the first arc from that pin, and capacitance is their mean. leakage_power is written for every state of the inputs with its ``when``, and cell_leakage_power is the mean of the states. Each state's value is the power that every source delivers 20 ps into a transient started from the DC state, before the supply current has settled. In one state at lowv (NAND2xp5_ASAP7_75t_R, A * !B) it was seen to read more than a tenth below the DC power. Internal power is not written, because signoff compares energy only where a library states it (``plan:liberty:internal_power``).

Run window
~~~~~~~~~~

Each half of a run lasts a window from the start of its input ramp. The estimate is the ramp plus twice the kit's delay and slew at the point, the larger edge's, where the kit's table is extrapolated past its last index. A run is accepted once, in both halves, the output lies within 1 % of the supply from its final rail and the supply current has stopped moving, changing by at most 1 % of its peak in that half over the last tenth of the window. The current settles on the leakage rather than on zero, and at ss the leakage of INVx8_ASAP7_75t_L stayed above 1 % of the peak of its falling edge in every window, so a rule of 1 % of the peak alone failed that cell. Passing the 90 % threshold is not enough, because the last 10 % of C V^2 (18 fJ at 368.64 fF and 0.70 V) would then be missing from the supply charge. A run that has not settled, or whose output has not crossed a threshold, runs again with its window doubled, at most three times, and a run still not settled after the third doubling fails with its point named. A run that ngspice stops fails at once. lowv has no kit table of its own, so its estimates are those of tt times the ratio of delay plus slew, both edges, of one run of the study's first cell at the middle point of its grid at lowv and at tt, each with a window of ten times the kit's delay and slew. The command prints the ratio on a comment line (``# window estimates at lowv are tt's times ...``). In studies/ci-lib.toml that point is BUFx10_ASAP7_75t_R at 80 ps and 92.16 fF, and ``haloop characterise studies/ci-lib.toml -j 2`` at commit ba17581, run from an empty cache, gave 1.788. The longer index of studies/lib.toml moves the middle to 160 ps and 184.32 fF, where ``haloop characterise studies/lib.toml -j 2 --corner lowv`` at commit 486030e gave 1.805. The check of the bus window's 1.788 runs only where the ratio run measures 80 ps and 92.16 fF, so it is made by the CI sample and not by the full library.

In the CI run of commit 9847110, on two cores from an empty cache, every one of the 288 arc runs of each corner settled in its first window. The run of BUFx10_ASAP7_75t_R at 320 ps and 368.64 fF took 0.48 s for both edges at tt with two workers, where the cells bench's window of ten times the kit's delay and slew with a 1 ps step took 5.33 s for the rising and 2.49 s for the falling edge, also with two workers. The whole sample, 576 arc runs, 16 leakage runs and the 2 runs of the lowv ratio, took 92 s (44 s at tt and 48 s at lowv), and its 578 transient runs 176 s of ngspice time.

Midpoint rule
~~~~~~~~~~~~~

``haloop characterise STUDY --refine`` also runs every edge midpoint and every cell centre of each grid and compares each with the bilinear interpolation of the table there, the same interpolation that OpenSTA uses. An entry misses where the two differ by more than 5 % of the ngspice value or 2 ps, whichever is more, the bound of signoff's arcs check. A missed edge midpoint adds that midpoint to its own axis, and a missed centre whose four edges pass adds its midpoint to both axes, because at the centre the errors of both axes add. The command prints every miss and the points to add, writes no Liberty and exits with status 1 while any point is called for. The added points are copied into the study file, so that CI characterises a fixed grid.

In the run of ``haloop characterise studies/ci-lib.toml --refine`` at commit 551620d (1020 runs at each corner, 164 s with six workers), and again at commit 2c750cc with today's settle rule (89 s with seven workers), no probe missed at tt or at lowv, so the sample adds no point to the kit's indices and their extension. The refinement of studies/lib.toml at commit 2c750cc (3995 arc runs at each corner, 7.1 minutes with seven workers) missed at three probes, all of AOI21xp5_ASAP7_75t_SL: the falling slew from B at 120 ps and 0.36 fF (-6.67 % at tt, -5.76 % at ss) and at the centre beside it, and the falling delay from A2 at the centre at 960 ps and 8.64 fF at ff (37.28 ps in the table against 39.29 ps, -5.11 %). The points 120 and 960 ps and 8.64 fF were added to that cell, and a second refinement at commit 9b6586a found no miss at any corner. The written files held 1334 arc runs a corner. The index of studies/lib.toml has since been extended to 2560 ps at tt and ff, 5120 ps at ss and lowv and 2949.12 fF for the drivers, and the grid cells past 1280 ps and 1474.56 fF have not been refined (``plan:liberty:full_refine``).

Sign-off of the library
~~~~~~~~~~~~~~~~~~~~~~~

signoff/haloop-lib.toml includes the locked signoff/haloop-lib.limits.toml, adds the ``lib`` of tt and lowv, lists the three cells, and names each committed sample, lib/samples/haloop_asap7_CORNER_sample.lib, as [[rebuilt]] against the fresh build. .ci/run characterises the sample afresh, runs the mapping check on both files and runs the whole configuration. signoff reads both files with OpenSTA and Yosys, simulates each arc at a grid point, between grid points and at the sharpest bend, compares pin capacitance and leakage, and compares the tt tables with the kit's. lowv carries the locked ``unlike_kit``. The configuration also includes the locked signoff/haloop-sta.limits.toml and signoff/haloop-derate.limits.toml and runs the sta and derate benches on both files (section "Timing at the lower supply and past the kit's tables").

.. list-table:: The signoff run of signoff/haloop-lib.toml on the tree of commit 9e32c4f
   :header-rows: 1

   * - Figure
     - tt
     - lowv
   * - median error against the kit's tables (784 entries)
     - 2.45 %
     - not compared (unlike_kit)
   * - worst delay or slew error at a grid point (16 items)
     - 1.01 %, BUFx10_ASAP7_75t_R rising slew at 26.6 ps
     - 1.11 %, BUFx10_ASAP7_75t_R rising slew at 668.5 ps
   * - worst delay or slew error between grid points (16 items)
     - 2.93 %, NAND2xp5_ASAP7_75t_R A to Y rising delay, 364.3 ps in the table against 375.3 ps
     - 2.74 %, INVx8_ASAP7_75t_L rising delay, 37.9 ps against 39.0 ps
   * - pin capacitance against charge over swing
     - within 1.3 % where the output switches
     - within 2 % where the output switches
   * - leakage against all sources in ngspice
     - within 1.5 %
     - within 1.6 %

The full library of studies/lib.toml is judged outside CI at tt and lowv by signoff/haloop-lib-full.toml, which includes the locked signoff/haloop-lib.limits.toml, gives the ``lib`` of both corners in build/lib and lists the six cells, without [[rebuilt]] or fault. Only tt and lowv need to be characterised for it:

.. code-block:: text

   build/cmake/bin/haloop characterise studies/lib.toml -j 2 --corner tt
   build/cmake/bin/haloop characterise studies/lib.toml -j 2 --corner lowv
   signoff run signoff/haloop-lib-full.toml --only liberty,logic,arcs,reference

In that run at commit ba17581, OpenSTA and Yosys read both files, the logic check passed, the 299 items of the arcs check passed, and the median error against the kit's tables at tt was 2.08 % over 3300 entries, NAND2xp5_ASAP7_75t_R furthest at 2.86 %. Of the entries with one side state, the worst were those of the CI sample between grid points (NAND2xp5_ASAP7_75t_R from A, rising delay at tt, 364.3 ps in the table against 375.3 ps, 2.93 %), and at a grid point the falling delay of AOI21xp5_ASAP7_75t_SL from A2 at tt, -1.99 ps in the table against -2.15 ps (7.3 %, inside the 2 ps bound). The files of that run give max_capacitance as the last load index, because they were written before the rule above, which changes no table and no figure of these checks. ff of the full library is written and ss is refused (section "Tables"), and neither is judged by signoff, because no locked limits file holds those corners of the library (``plan:liberty:ff_ss``).

The planted fault ``liberty_rise_fall_swapped`` (tests/faults/liberty_rise_fall_swapped.patch) writes each arc's cell_fall table under cell_rise and the reverse. In that run signoff's arcs check caught it at BUFx10_ASAP7_75t_R at tt, falling delay at 640 ps and 1475 fF, where the table gave 726.6 ps against 637.2 ps in ngspice (+14.0 %, 31.9 ps allowed).

Timing at the lower supply and past the kit's tables
----------------------------------------------------

The kit has no Liberty at 0.50 V, and its tables end at 368.64 fF and 320 ps, so OpenSTA can be compared with ngspice at lowv, and on the R pair's longer wires at tt, only on Haloop's own Liberty. A [[sta]] or [[derate]] block therefore names the Liberty that OpenSTA reads and the corners at which the block runs.

.. list-table:: Liberty keys of a [[sta]] or [[derate]] block
   :header-rows: 1

   * - Key
     - Value
     - Default
   * - ``liberty``
     - ``"kit"`` for the kit's files of the corner, ``"haloop"`` for Haloop's own file of the corner
     - ``"kit"``
   * - ``corners``
     - the corners at which the block runs, each of them one of the study's
     - every corner of the study

A block that runs at lowv must read Haloop's file, and one that would read the kit there is refused:

.. code-block:: text

   corner lowv has no Liberty in the kit, so the block must read Haloop's own (liberty = "haloop")

A corner that the study does not run, an empty list and a Liberty other than ``"kit"`` or ``"haloop"`` are refused as well, and so are two blocks of one kind and one flavour tag that run at the same corner, because their figures would share names. A block of the R pair on the kit's files at tt can therefore stand beside one on Haloop's file at lowv.

Haloop's file
~~~~~~~~~~~~~

A block with ``liberty = "haloop"`` reads build/lib/CORNER/haloop_asap7_CORNER.lib, the file that ``haloop characterise`` writes for the corner (section "Haloop's own Liberty"), for its driver and its receiver. The bench reads the file of every such block before its first run, so a bad file costs no simulation. A missing file is refused with the command that writes it:

.. code-block:: text

   Haloop's Liberty of corner lowv, build/lib/lowv/haloop_asap7_lowv.lib, is missing; `haloop characterise STUDY --corner lowv` writes it from a study whose [liberty] holds CELL (studies/ci-lib.toml, studies/lib.toml)

A file whose library has another name, a file characterised at another supply than the corner's (``is characterised at 0.5 V, and corner lowv runs at 0.55 V``) and a file that lacks the driver or the receiver are refused too. Each ``haloop characterise`` writes over the files of its corners, so a study that needs the full library must be run after ``haloop characterise studies/lib.toml`` and not after the CI sample.

The table-range rule of section "OpenSTA against ngspice" applies unchanged, with the limits of Haloop's file: the driver's max_capacitance as the file states it, which is the transition reach of section "Haloop's own Liberty", and the last slew index of the receiver. The file writes max_transition of every input as its last slew index, so OpenSTA flags a slower edge from its own slew, as it does at the kit's 320 ps. Before its runs the bench prints the file and limits of each block on a comment line:

.. code-block:: text

   # [[sta]] r reads build/lib/tt/haloop_asap7_tt.lib: max_capacitance 1298.71 fF of BUFx10_ASAP7_75t_R, last slew index 1280.00 ps of NAND2xp5_ASAP7_75t_R

``haloop bench STUDY --only sta`` runs the study's [[sta]] blocks alone, and ``--only derate`` its [[derate]] blocks. studies/ci-lib-sta.toml holds both kinds, and signoff runs it as two benches, whose figures would otherwise share names. Any other section, and a section that the study does not hold, is refused.

Supply under signoff
~~~~~~~~~~~~~~~~~~~~

A study that lists tt and lowv gives lowv alone its supply (``supply_v = {lowv = 0.50}``), and tt still refuses any supply but its 0.70 V (section "Cells and kit files"). Under signoff the supply of the corner is $SIGNOFF_VDD, and a study whose supply of that corner differs from it by more than 1e-9 V is refused with both values:

.. code-block:: text

   the study's supply of corner lowv is 0.5 V, and signoff's $SIGNOFF_VDD is 0.55 V

A missing or garbled $SIGNOFF_VDD is refused as well, so no bench runs at a supply that signoff did not set.

Pushout sweep at lowv
~~~~~~~~~~~~~~~~~~~~~

At 0.50 V the pushout of the R pair is a few hundredths of a ps on short wires and changes sign with length, so the training lengths of the lowv derate were chosen from a sweep. studies/lowv-sweep.toml runs the R pair's m6 victim in pattern a, RC and RLC, both edges, from 300 to 1500 um at lowv, with 2N sections and a 1 ps step at every length, so that u is known wherever a class might train. The pushout is the RLC less the RC stage delay to the far end, and u is the largest move of the pushout under 2N sections and under the 1 ps step.

.. list-table:: Pushout of the R pair on m6 at lowv, pattern a, ``haloop run studies/lowv-sweep.toml`` at commit ba771a5
   :header-rows: 1

   * - Length
     - Edge
     - RC delay
     - RLC delay
     - Pushout
     - u
   * - 300 um
     - rise
     - 184.61 ps
     - 184.63 ps
     - +0.025 ps
     - 0.003 ps
   * - 300 um
     - fall
     - 150.99 ps
     - 150.99 ps
     - +0.000 ps
     - 0.005 ps
   * - 500 um
     - rise
     - 269.75 ps
     - 269.77 ps
     - +0.022 ps
     - 0.006 ps
   * - 500 um
     - fall
     - 202.28 ps
     - 202.31 ps
     - +0.035 ps
     - 0.006 ps
   * - 700 um
     - rise
     - 355.18 ps
     - 355.14 ps
     - -0.033 ps
     - 0.003 ps
   * - 700 um
     - fall
     - 254.35 ps
     - 254.41 ps
     - +0.065 ps
     - 0.002 ps
   * - 900 um
     - rise
     - 441.60 ps
     - 441.45 ps
     - -0.151 ps
     - 0.003 ps
   * - 900 um
     - fall
     - 307.81 ps
     - 307.91 ps
     - +0.096 ps
     - 0.006 ps
   * - 1000 um
     - rise
     - 485.29 ps
     - 485.05 ps
     - -0.237 ps
     - 0.003 ps
   * - 1000 um
     - fall
     - 335.19 ps
     - 335.29 ps
     - +0.098 ps
     - 0.002 ps
   * - 1150 um
     - rise
     - 551.20 ps
     - 550.79 ps
     - -0.407 ps
     - 0.001 ps
   * - 1150 um
     - fall
     - 376.80 ps
     - 376.90 ps
     - +0.098 ps
     - 0.006 ps
   * - 1300 um
     - rise
     - 617.79 ps
     - 617.16 ps
     - -0.630 ps
     - 0.001 ps
   * - 1300 um
     - fall
     - 419.34 ps
     - 419.41 ps
     - +0.067 ps
     - 0.006 ps
   * - 1500 um
     - rise
     - 707.76 ps
     - 706.75 ps
     - -1.013 ps
     - 0.002 ps
   * - 1500 um
     - fall
     - 477.65 ps
     - 477.62 ps
     - -0.026 ps
     - 0.007 ps

The rising pushout changes sign between 500 and 700 um. The falling one is positive from 500 to 1300 um and negative at 1500 um. At 1000 um the rising delays and the pushout of -0.237 ps agree with the -0.24 ps of studies/lowv.toml (section "Signoff benches"). The study has no pattern b, so its convergence report gives neither u of the noise ratio nor a glitch step (section "Convergence study").

CI sample on Haloop's Liberty
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

studies/ci-lib-sta.toml times the R pair's m6 victim on the CI sample of Haloop's Liberty (studies/ci-lib.toml), with one [[sta]] and one [[derate]] block at each of its corners. signoff/haloop-lib.toml runs its [[sta]] blocks as the sta bench and its [[derate]] blocks as the derate bench (section "Signoff benches").

.. list-table:: Blocks of studies/ci-lib-sta.toml
   :header-rows: 1

   * - Block
     - Corner
     - Edges
     - Pattern c
     - Pattern a, training
     - Pattern a, check
   * - [[sta]]
     - tt
     - rise, fall
     - 1250 and 1500 um
     - 575 and 1000 um
     - 700, 850 and 1900 um
   * - [[derate]]
     - tt
     - rise, fall
     -
     - 575 and 1000 um
     - 850 um
   * - [[sta]]
     - lowv
     - rise, fall
     - 500 and 700 um
     - 900 and 1150 um
     - 500 and 700 um
   * - [[derate]]
     - lowv
     - fall
     -
     - 500 and 700 um
     - 600 um

At tt the sample holds the nine paths that the kit's tables could not serve in studies/sta.toml (section "OpenSTA against ngspice"): pattern c at 1250 and 1500 um and pattern a at 850 and 1000 um, both edges, and pattern a at 700 um rising, with 1000 um as a training length. It goes on to 1900 um, where OpenSTA reads the rising far end of pattern a with 11.88 % of headroom on the last slew index of 1280 ps. 2000 um was tried first, in ``haloop bench studies/ci-lib-sta.toml --corner tt --only sta`` at commit 02dd12e. Its rising far end read 1191.63 ps in OpenSTA, inside the index but with 6.9 % of headroom, short of the tenth that the samples keep, so 1900 um took its place. At lowv the factor is trained at 900 and 1150 um, where both edges' factors settle, and OpenSTA is judged at 500 and 700 um, because it misses from 900 um on. That reach holds at the default ramp of 48 ps only (section "Reach of the lowv sample").

.. list-table:: sta bench on Haloop's CI sample, ``haloop bench studies/ci-lib-sta.toml --corner C --only sta``, tt at commit 0ed254b and lowv at commit da55b08
   :header-rows: 1

   * - Figure
     - tt
     - lowv
   * - worst path error
     - 7.13 % (r_m6_1500_c_rc_fall)
     - 9.64 % (r_m6_700_a_rc_rise)
   * - worst stage error
     - 6.07 % (r_m6_1500_c_rc_fall)
     - 9.15 % (r_m6_700_c_rc_fall)
   * - paths compared
     - 10, none beyond the tables
     - 8, none beyond the tables
   * - OpenSTA warnings
     - 0
     - 0
   * - least table headroom
     - 11.88 %
     - 19.16 %
   * - k_E
     - 2.5342 rising, 2.1647 falling
     - 2.4623 rising, 1.7755 falling

The seven judged paths past the kit's tables, with 1000 um of pattern a as a training path, read the stage within -0.27 and +6.07 % of ngspice and the path within +3.85 and +7.13 %, and pattern a reads the stage within +2.86 % and the path within +5.20 % at 1900 um. The sample checked pattern a at 1250, 1500 and 1750 um as well before it was cut to keep .ci/run under 45 minutes; those six paths read the stage within +2.30 % and the path within +4.95 % (``haloop bench studies/ci-lib-sta.toml --corner tt --only sta`` at commit 3e85f1a). At lowv pattern a reads the stage 2.0 to 3.7 % fast at 500 and 700 um, and the path +8.09 % (500 um) and +9.64 % (700 um) slow rising and 3.46 and 1.60 % fast falling. Pattern c reads the stage 5.66 to 9.15 % slow and the path 2.19 to 4.81 % slow.

.. list-table:: derate bench on Haloop's CI sample, ``haloop bench studies/ci-lib-sta.toml --corner C --only derate``, tt at commit 3e85f1a and lowv at commit 0ed254b
   :header-rows: 1

   * - Figure
     - tt, rise
     - tt, fall
     - lowv, fall
   * - training lengths
     - 575 and 1000 um
     - 575 and 1000 um
     - 500 and 700 um
   * - training pushouts
     - +0.2004 and +0.4317 ps over wire delays of 19.973 and 62.528 ps
     - +0.0859 and +0.4204 ps over wire delays of 17.902 and 56.384 ps
     - +0.0348 and +0.0652 ps over wire delays of 11.843 and 23.450 ps
   * - u
     - 0.0119 ps
     - 0.0205 ps
     - 0.0058 ps
   * - derate
     - 1.007194
     - 1.007213
     - 1.002813
   * - check length
     - 850 um
     - 850 um
     - 600 um
   * - stage bound ratio
     - 0.0307
     - 0.0214
     - 0.0419
   * - path error
     - +3.97 %
     - +4.05 %
     - +0.76 %
   * - pushout predicted / measured
     - +0.3210 / +0.3522 ps
     - +0.2896 / +0.2833 ps
     - +0.0482 / +0.0515 ps
   * - pushout gate ratio
     - 0.312
     - 0.069
     - 0.179

Both classes of tt are resolved and judged, with no late optimistic point, no OpenSTA warning and no repeat difference. The falling class, whose pushout of 0.0158 ps at 400 um leaves it unresolved at the kit's lengths (``plan:derate:r_m6_fall``, section "Net derate of each wire class"), resolves between 575 and 1000 um, 3u being 0.0615 ps against 0.0859 ps. The tt sample first trained the derate at 1000 and 1500 um, where both classes were judged too (derates 1.004658 and 1.007695, pushout gate ratios 0.610 and 0.111 at 1250 um, ``haloop bench studies/ci-lib-sta.toml --corner tt --only derate`` at commit 8875b22); 575 and 1000 um take a third of its ngspice time, because the 1 ps runs of 1500 um were the longest of the bench. At the kit's own lengths, 400 and 575 um, the derate on Haloop's file leaves one late point optimistic: the late SPEF reads the rising stage of 550 um 0.01 % faster than ngspice RLC (``haloop run studies/lib-derate-short.toml`` at commit 3e85f1a, ``plan:lib:late_550_rise``). At lowv the falling class is resolved, 3u being 0.0174 ps against the least pushout of 0.0348 ps, and judged, with no late optimistic point and no warning. The lowv rising class changes sign between 500 and 700 um, and trained at 900 and 1150 um its path misses (below), so it is left out of the sample. The lowv derate first trained the falling class at 900 and 1150 um, checked at 1000 um (derate 1.001825, pushout gate ratio 0.401, path +0.62 %, at commit da55b08); 500 and 700 um keep .ci/run under 45 minutes.

Reach of the lowv sample
~~~~~~~~~~~~~~~~~~~~~~~~

``haloop run studies/lowv-sta.toml`` at commit c7bf83f times the R pair's m6 victim at lowv on the CI sample's lowv file with the factor trained at 900 and 1150 um, pattern c from 200 to 1150 um and pattern a from 200 to 1150 um, and trains the derate of both edges there, checked at 1000 um. Its misses stand on signoff/pending, and the CI sample at lowv ends at 700 um.

OpenSTA on Haloop's lowv file reads the rising path of pattern a, on the decoupled SPEF, slower than ngspice by more than 10 % from 900 um on, while its stage agrees within 1 % there and pattern c's rising path within 8 %. The error therefore comes from the receiver's delay on the far-end waveform of pattern a, not from the Liberty. OpenSTA's far-end slew of pattern a is about a third slower than ngspice's at both supplies (at tt and 1000 um rising, 512 ps against 381 ps in ``haloop bench studies/ci-lib-sta.toml --corner tt --only sta`` at commit 8875b22, and the calculators dmp_ceff_two_pole, ccs_ceff and prima, tried on that run's view in place of the default dmp_ceff_elmore, gave 484 to 507 ps), and at 0.50 V the delay of NAND2xp5_ASAP7_75t_R grows faster with its input slew. The wire itself reads right. At lowv and 500 um OpenSTA's wire delay meets the Elmore delay of the SPEF, 7.56 ps, within 2.8 % rising and 3.7 % falling, while the stage reads 169.9 ps rising against 89.5 ps at tt (unit test "at lowv on Haloop's Liberty, OpenSTA's wire delay meets the Elmore delay of the SPEF at 500 um") (``plan:lowv:sta_rise_path``).

.. list-table:: Rising edge of pattern a at lowv on Haloop's file, k_E trained at 900 and 1150 um, ``haloop run studies/lowv-sta.toml`` at commit c7bf83f
   :header-rows: 1

   * - Length
     - Stage error
     - Path error
   * - 200 um
     - -3.07 %
     - +4.42 %
   * - 300 um
     - -2.87 %
     - +6.50 %
   * - 400 um
     - -3.04 %
     - +7.69 %
   * - 500 um
     - -2.87 %
     - +8.09 %
   * - 600 um
     - -2.48 %
     - +8.81 %
   * - 700 um
     - -2.02 %
     - +9.64 %
   * - 900 um, training
     - -0.93 %
     - +10.24 %
   * - 1000 um
     - -0.35 %
     - +10.60 %
   * - 1150 um, training
     - +0.57 %
     - +11.35 %

The falling path of pattern a stays within 5.76 % at every length. At the 48 ps ramp, pattern c's stage reads +7.26 % rising and +9.15 % falling at 700 um, and +10.19 % and +13.48 % at 1150 um (``plan:lowv:plain_stage``). With a 10 ps ramp (20 to 80 %) the falling stage at 700 um fails the 10 % bound. No run of the project gives its figure. The derate trained at 900 and 1150 um and checked at 1000 um gave a rising derate of 0.995317, a speed-up written as measured, and a falling derate of 1.001825, with stage bound ratios of 0.071 and 0.070 and pushout gate ratios of 0.597 and 0.401, but it read the rising path +10.70 % from ngspice RLC, the miss above, so the CI derate at lowv judges the falling class alone.

Trained at the short lengths, the factor behaves otherwise. ``haloop run studies/lowv-short-sta.toml`` at commit da55b08 trains it at 200 and 300 um: the rising path then reads +8.88 % at 250 um, and the rising class's derate, 1.004730, is resolved by lowv's own u (3u = 0.0102 ps against the least pushout of 0.0108 ps) and judged at 250 um with a pushout gate ratio of 0.328 and a path error of +8.90 %. The falling edge's opposite-edge factor does not settle there within 8 calls of OpenSTA, its last step being 0.000435, and the run exits non-zero (``plan:lowv:fall_factor``). Between 500 and 700 um the rising pushouts of the sweep, +0.022 and -0.033 ps, differ in sign, and such a class is not resolved (section "Net derate of each wire class").

Reach of the full library
~~~~~~~~~~~~~~~~~~~~~~~~~

The CI sample's index ends at 1280 ps and 1474.56 fF, which at tt serves the R pair to 1900 um with 11.88 % of headroom. The full library of studies/lib.toml sets the limits by corner, ``slew_to_ps = {tt = 2560, ff = 2560, ss = 5120, lowv = 5120}``, and doubles the drivers' load index to 2949.12 fF at tt, ff and lowv (``driver_load_to_ff = {tt = 3000, ff = 3000, ss = 1500, lowv = 3000}``), for the reasons given in section "Haloop's own Liberty". ``haloop characterise studies/lib.toml -j 2 --corner C`` on the tree of commit 486030e made 1498 arc runs in 242 s at tt, 1498 in 200 s at ff and 1635 at lowv, and ``haloop characterise studies/lib.toml -j 4 --corner ss`` at commit f23a0e0 with the ss load index below made 1602 in 107 s, five of them taken from the cache of a start that was stopped.

.. list-table:: max_capacitance of the drivers in the full library, ``haloop characterise studies/lib.toml`` on the tree of commit 486030e
   :header-rows: 1

   * - Cell
     - tt
     - lowv
   * - BUFx10_ASAP7_75t_R
     - 2601.1 fF
     - 2854.94 fF
   * - INVx8_ASAP7_75t_L
     - 2220.08 fF
     - 2949.12 fF, the last load index
   * - BUFx4f_ASAP7_75t_SL
     - 1464.35 fF
     - 2164.72 fF

With the load index at 2949.12 fF the characterisation at ss was refused before any run:

.. code-block:: text

   INVx8_ASAP7_75t_L from A: the kit's tables extrapolated to 5120 ps and 2949.12 fF give no output slew above zero, so they set no time step

The kit's SS table gives -674.3 ps rising and -97.0 ps falling there. The ss load index therefore stops at 1474.56 fF, the CI sample's, and every ss driver's max_capacitance is that last load index. It holds the decoupled load of 3000 um, about 1350 fF, so the ss file reaches every length that a study times. The midpoint rule has not probed the grid cells past 1280 ps and 1474.56 fF, because ``--refine`` has not been run on the extended index (``plan:liberty:full_refine``).

The full library's timing of studies/sta.toml
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

studies/sta.toml times the R pair's m6 victim at tt on the full library, outside CI. It runs pattern c at 1000, 1250, 1500, 2000, 2500 and 3000 um, and pattern a trained at 400 and 575 um, as the kit's CI sample is, and checked at 700, 850, 1000, 1500, 2000, 2500 and 3000 um. Its derate block trains the class from 2500 to 3000 um at both ends and checks it at 2750 um, where the rising pushout is negative, so that the speed-up classes are judged on a file whose tables reach them.

``haloop run studies/sta.toml`` at commit f23a0e0, on the full library that ``haloop characterise studies/lib.toml --corner tt`` wrote on the tree of commit 486030e, compared all 26 paths inside the tables, none beyond them, with the least headroom 17.95 % and no OpenSTA warning. k_E came to 2.5497 rising and 2.1610 falling. Pattern a reads the stage within -0.21 and +7.79 % and the path within +3.27 and +8.37 % of ngspice up to 3000 um. Pattern c reads both within 10 % up to 2000 um, and falling past it misses: the path +10.04 % at 2500 um, and the stage +10.23 % and the path +11.10 % at 3000 um (``plan:sta:full_plain_fall``).

.. list-table:: Speed-up and falling classes of 2500 to 3000 um at tt on the full library, ``haloop run studies/sta.toml`` at commit f23a0e0
   :header-rows: 1

   * - Figure
     - rise
     - fall
   * - training pushouts
     - -0.3437 and -1.9185 ps over wire delays of 394.627 and 567.546 ps
     - +1.6016 and +0.8517 ps over wire delays of 359.903 and 510.173 ps
   * - u
     - 0.0066 ps
     - 0.0244 ps
   * - derate
     - 0.997437, a speed-up
     - 1.002593
   * - stage bound ratio at 2750 um
     - 0.0433
     - 0.0217
   * - path error at 2750 um
     - +1.29 %
     - +3.64 %
   * - pushout predicted / measured
     - -1.2251 / -1.0195 ps
     - +1.1218 / +1.3445 ps
   * - pushout gate ratio
     - 0.786
     - 0.618

Both classes are resolved and judged, with no late optimistic point and no warning. The rising class's derate is below 1 and is written as measured. Its late SPEF reads the stage 1.00 % and the path 2.41 % slow against ngspice RLC at 2750 um, so the speed-up does not make the late view optimistic.

Noise at the lower supply
~~~~~~~~~~~~~~~~~~~~~~~~~

studies/noise.toml runs lowv at 0.50 V beside tt, and its report names each corner's supply in its title, tables and figures (section "Study report"). u comes from reports/convergence.md, whose study runs lowv as well (section "Convergence study"); at lowv the noise ratio moved by at most 0.00019 under 2N, 4N and a 1 ps step, so u stays 0.00126.

.. list-table:: Threshold lengths of the R pair's m6 victim, ``haloop run studies/noise.toml`` at commit 1127e3e (reports/noise.md)
   :header-rows: 1

   * - Level
     - tt (0.70 V), rise
     - tt (0.70 V), fall
     - lowv (0.50 V), rise
     - lowv (0.50 V), fall
   * - 1
     - at or below 100 um
     - at or below 100 um
     - at or below 100 um
     - at or below 100 um
   * - 1 + u = 1.00126
     - 119 um
     - at or below 100 um
     - 131 um
     - at or below 100 um
   * - 1.05
     - 1626 um
     - 1185 um
     - none up to 3000 um
     - none up to 3000 um

At 0.50 V the driver is slower against the same wire, so inductance moves the glitch less: the lowv noise ratio of pattern b reaches 1.0314 rising and 1.0291 falling at 3000 um (reports/noise.md), against 1.0626 and 1.0651 at tt.

Mapping a design on Haloop's Liberty
------------------------------------

Every Liberty that Haloop writes (build/lib/CORNER/haloop_asap7_CORNER.lib) must serve a synthesis flow as well as OpenSTA. The mapping check shows this on a small design. Yosys maps the design with ``dfflibmap`` and ``abc -liberty`` on the Liberty, and OpenSTA reads the mapped netlist back with the same Liberty and times it with ``report_checks``, with no warning from either tool. .ci/run runs the check on the two files that it has just characterised, and ctest runs its tests on lib/samples/haloop_asap7_tt_sample.lib.

The design is the module ``bus4`` in tests/cases/mapping/bus4.v, a four-bit bus. Each bit is driven by an instance of BUFx10_ASAP7_75t_R (driver0 to driver3), which Yosys reads from the Liberty as a black box and keeps by name. The receivers are written as logic, sense = ~(bus & enable), which ABC maps onto NAND2xp5_ASAP7_75t_R. The design holds no flip-flop, because the library has none. ``dfflibmap`` still runs, lists every internal flip-flop type as unmapped and leaves the design as it is.

.. list-table:: Ports of bus4
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Use
   * - ``data``
     - input
     - 4
     - inputs of the drivers
   * - ``enable``
     - input
     - 1
     - second input of every receiver
   * - ``sense``
     - output
     - 4
     - outputs of the receivers

``tests/mapping/check_mapping.sh LIB...`` runs the check on each Liberty given. Yosys runs tcl/mapping_yosys.tcl, which reads the Liberty with ``read_liberty -lib`` and then the design, runs ``synth -top bus4``, ``dfflibmap -liberty``, ``abc -liberty`` and ``opt_clean``, and writes build/mapping/NAME/bus4.v, where NAME is the Liberty's file name without .lib. OpenSTA (``sta``) then runs tcl/mapping.tcl, which reads the same Liberty and the netlist, links ``bus4``, sets the constraints below and reports the worst path. The logs yosys.log and sta.log are kept beside the netlist. Each Liberty takes about half a second, and each tool is stopped after 60 s.

.. list-table:: Constraints of the mapping check
   :header-rows: 1

   * - Command
     - Use
   * - ``set_cmd_units -time ps -capacitance fF``
     - values and report in ps and fF, whatever units the Liberty uses
   * - ``create_clock -name virtual -period 500``
     - virtual clock
   * - ``set_input_delay 50 -clock virtual [all_inputs]``
     -
   * - ``set_output_delay 50 -clock virtual [all_outputs]``
     -
   * - ``set_input_transition 20 [all_inputs]``
     -
   * - ``set_load 1 [all_outputs]``
     -

For a Liberty that passes, the runner prints one line with the count of each cell in the mapped netlist and the data arrival of the worst path, which includes the input delay of 50 ps. On the files that ``haloop characterise studies/ci-lib.toml`` wrote at commit 9e32c4f the worst data arrival is 86.829 ps at tt and 123.411 ps at lowv, and ``haloop characterise studies/ci-lib.toml -j 2`` at commit ba17581 wrote the same files and gave the same arrivals. tests/mapping/kit_liberty.py writes a run-time file of the kit's own TT tables of the three cells under build/, with the header of the kit's INVBUF RVT file and each cell's group from its own kit file, and names the script, the commit and the kit files in its first line. It takes each cell's kit file of the newest six-digit date (YYMMDD) and never one with another tag, such as FAKE. The header groups and the library attributes that set the meaning of a number (the units, the eight threshold percentages, slew_derate_from_library, nom_process, nom_temperature, nom_voltage, delay_model and voltage_map) must be the same in the three files. A default attribute that the files give differently leaves the header, and the copied cell of each file that gives it receives the attribute that the default stands for, on the cell or on every pin concerned that states none. Every cell thus keeps the defaults of its own kit file, and the output of NAND2xp5_ASAP7_75t_R gets max_transition 4000 ps from the SIMPLE RVT file while the outputs of BUFx10_ASAP7_75t_R and INVx8_ASAP7_75t_L get 320 ps from the INVBUF files. The script refuses a missing, unclosed or unreadable kit file, a cell found other than once, anything but cells after the first cell of a file, a header group or one of the attributes above that two files give differently or that one of them lacks, and a differing default that stands for no pin or cell attribute, and names the kit files and the group or attribute. At commit 11ff01c, ``tests/mapping/kit_liberty.py build/kit/kit_tt_mapping.lib`` and then ``tests/mapping/check_mapping.sh build/kit/kit_tt_mapping.lib`` gave 87.060 ps, as at commit ba17581 before the defaults were kept, and 0.27 % more than Haloop's file at tt, which is a second model of the same path. A Liberty fails in the cases below. The runner prints the reason on the Liberty's line, goes on to the next Liberty and exits with status 1 if any failed.

.. list-table:: Failures of the mapping check
   :header-rows: 1

   * - Case
     - Reason printed
   * - the file does not exist
     - ``missing Liberty``
   * - Yosys exits with an error, or is stopped
     - ``yosys:`` and the first error line of its log
   * - Yosys or ABC prints a warning
     - ``yosys:`` and the warning
   * - the netlist holds no BUFx10_ASAP7_75t_R or no NAND2xp5_ASAP7_75t_R
     - ``mapped netlist has no`` and the cell
   * - OpenSTA exits with an error, or is stopped
     - ``sta:`` and the first error line of its log
   * - OpenSTA prints a line that starts with Warning or Error
     - ``sta:`` and the line
   * - OpenSTA reports no path
     - ``sta reported no path``

ABC's ``scorr`` prints ``ABC: Warning: The network is combinational`` for any design without flip-flops, in the ABC pass of ``synth`` and in the mapping alike. That note alone is let through. ABC's ``read_lib`` refuses a library of fewer than three cell classes (groups of cells with one function) with ``Library with only 2 cell classes cannot be used.``, and the mapping stops there. A Liberty that holds BUFx10_ASAP7_75t_R and NAND2xp5_ASAP7_75t_R alone therefore fails the check, and the CI sample holds INVx8_ASAP7_75t_L as a third function for that reason.

ctest runs four tests of the check, and 28 tests of tests/mapping/kit_liberty.py that are described at the end of this section. The good Liberty is the CMake cache variable ``HALOOP_MAPPING_LIBERTY``, lib/samples/haloop_asap7_tt_sample.lib unless it is set otherwise with ``-DHALOOP_MAPPING_LIBERTY=FILE``. The faulty copies are written in the folder mapping of the CMake build folder at test time. Each test demands the runner's exit status and its reason, so a failure for another reason fails the test. mapping_garbled and mapping_no_nand2 need mapping_good as a CTest fixture. Where the good Liberty fails they are reported as not run, which ctest counts as failed, so a missing tool or sample never lets them pass.

.. list-table:: Tests of the mapping check
   :header-rows: 1

   * - Test
     - Liberty
     - Expected
   * - mapping_good
     - the good Liberty
     - status 0 and the line with the worst data arrival
   * - mapping_missing
     - a file that does not exist
     - ``missing Liberty``
   * - mapping_garbled
     - a copy that ends at the opening line of the first ``cell_rise`` group
     - ``yosys: ERROR``
   * - mapping_no_nand2
     - a copy in which NAND2xp5_ASAP7_75t_R is renamed NAND2xp5_renamed
     - ``mapped netlist has no NAND2xp5_ASAP7_75t_R``

The NAND2 cell of mapping_no_nand2 is renamed rather than dropped, because ABC stops with an error on a library without a NAND2 function, and the netlist check would never be reached. On a copy of the kit's cells of the full library without NAND2xp5_ASAP7_75t_R, ABC's ``&nf`` mapper failed an assertion.

The tests mapping_kit_liberty_* run tests/mapping/kit_liberty.py. mapping_kit_liberty_good runs it on the kit in $FLOW_HOME and demands that each copied cell equals its group in the kit file but for the added default lines, that every pin and cell keeps the defaults of its own kit file, and that OpenSTA reads the output without a warning. The other 27 run it without FLOW_HOME, on outputs outside build/, and on fake kits, which are copies of the three kit files under build/kit_liberty/CASE/ with one file missing, truncated, given another date or tag, or altered in a cell, a header group, a header attribute or a default. A case that must be refused demands the script's status 1 and its message, and no output file. A fake kit that must be accepted demands the file of the right date, or that every cell keeps its defaults and that OpenSTA reads the output. The tests that read or copy the kit fail where FLOW_HOME is not set.

Source folders
--------------

Haloop's sources are layered, and a folder includes only the folders above it in the table. src/lib, the characteriser, uses src/study, src/spice, src/kit and src/bus, and no bench. src/main.cpp holds the commands and the loop over a study's corners that ends in the report, so it is the one file that sees every folder.

.. list-table:: Source folders
   :header-rows: 1

   * - Folder
     - Contents
   * - src/kit
     - kit netlist reader, Liberty header and table reader, corner table, cell functions and the side states of their timing groups
   * - src/spice
     - deck writer, cell stimulus and measures, thread pool and its settings, cache, ngspice runner, measure parser
   * - src/wire
     - inductance formulas, matrix checks, multiple-pi ladder, loop inductance
   * - src/bus
     - geometry, window, switching patterns, bus deck
   * - src/sta
     - Verilog, SPEF and SDC writers, table range, OpenSTA runner and report parser
   * - src/study
     - study file reader, the source of a run's models and netlists, bus sweeps, the run list of every section, bisection rule, run plan, cost law, whole-file reads and writes
   * - src/lib
     - characteriser, window rule, grid refinement and Liberty writer
   * - src/analysis
     - fits and statistics on figures: opposite-edge factor, net derate and late factor, threshold crossings and the inductance window, medians
   * - src/bench
     - one corner's runs of each study section (cells, checks, bus, reference, convergence, sta, derate, noise) and the views that the sta and derate benches share
   * - src/report
     - the study report and its gnuplot scripts

The run lists of every section are in src/study, so ``haloop plan`` counts and prices runs without a bench. The fits in src/analysis take figures and no bench type, so the benches call the opposite-factor fit, the derate fit and the crossing search between their rounds. The report reads the result types of the benches.
