# Design failures

Each entry is a failure met while building the column, with its cause and the fix. Every
figure here is from the schematic: from a block's own testbench while it was being sized
(those decks were not kept), or from the bench that the entry names.

## Op-amp and feedback capacitor

- **GBW of 3.07 MHz and 56 deg at ss, 70 C.** The 6.9 pF Miller capacitor was too large for
  the input pair's gm. It is now 5.05 pF with a 6.5 k nulling resistor.
- **The input pair needed about 1.5 V of gate drive.** Its wells were on VDD, so the body
  effect raised the threshold and ate the tail's headroom. The wells are tied to the tail node.

## Trimmed string, taps and logic

- **Every rppd came out 0.4% low.** The model's effective width is w + 12 nm, not the
  w + 6 nm of the symbol's formula. The lengths were recomputed with w + 12 nm, and each step
  is now 1.562 k.
- **Code 16 read +1.3% at tt.** A 75 k base plus five switch resistances of about 250 ohm
  overshot nominal. The base is cut to 73.74 k, which gives 100.00 k at code 16.
- **The decoder failed with "device already exists".** A NAND gate and an output inverter
  shared transistor names. The output inverters are renamed SELk and BARk.

- **A gain change kicked the electrode by 89 mV.** The decoder's 24u/8u output inverters
  closed a force tap in about 1 ns, which joined O to a tap node I x dR away (0.45 V at
  0.5 uA) faster than the loop could answer, and Cf carried O's jump onto IN (89.3 mV at tt,
  modechange bench on the extracted channel). Long devices with their gates at the rails now
  starve the output inverters to about 1.4 uA, so every line swings in about 2 us and the loop
  holds IN within 5.2 mV.
- **Long output devices coupled the decoder's edges onto its lines.** The first slow decoder
  used long-channel devices as the output inverters themselves. Their gate-to-drain
  capacitance coupled the NAND gates' nanosecond edges onto the weakly held lines (0.35 V
  kicks, 3.1 mV on IN). Small switches with the long devices in series, gates at the rails,
  removed the kicks (1.3 mV).
- **The 1 M power-up stopped on a time step too small at 5.3 us.** With the long devices on
  the rail side of the switches, the node between a switch and its limiter was held by
  neither while the supply ramped, and the model drove it to 5.5 V at a 0.8 V supply (tt,
  a copy of the powerup deck with the decoder's nodes saved). Smaller time steps did not help.
  The long devices now sit on the output side of the switches, so that node follows the
  output or the rail.
- **The power-up ramp then stopped in the column buffer.** With the starved decoder the
  force taps close late in the supply ramp, and the column buffer's folding nodes fall at
  10 V/us at some point of its start-up. The transient stopped there on a time step too small
  at some corner and gain each time (tt at 100 k, ss at 1 M), whatever the largest step, and
  a 1 Gohm shunt or a larger gmin moved the 1 M operating point by 0.3 V. A relative
  tolerance of 1e-5 in the power-up deck alone carries every corner and gain through, for
  about 10% more run time (`signoff sim` runs of copies of the deck at tt, ss and ff).
- **The power-up runs made CI 31 minutes long.** The power-up rows come after every locked
  row, so their three runs of 430 to 570 s started last and ran on a nearly idle machine
  (clean-clone CI runs of f673401 and dd61c29, 1829 and 1861 s). Each gain is now a run of
  its own (`at = {gainbits = [0, 1]}`), so six runs of 220 to 310 s share the tail. Source
  stepping in the mux deck, tried for the same end, was no faster than gmin stepping there
  (480 s against 520 s at tt).
- **CI still took 33 minutes.** The clean-clone run of 6eea450 took 2000 s: 1584 s of the
  column's rows, whose locked part alone ran to 1037 s, and 368 s of planted faults, whose
  Miller fault keeps the column buffer's deck at ff for 366 s. The noise deck now takes the
  in-band noise from its 1 M sweep to 20 MHz instead of a run of its own (31.45 against
  31.50 pA at tt, 103 s against 169 s), the loop deck starts its loop-gain sweeps at 100 Hz
  instead of 1 Hz, and the checks of the noise generator and of VREF's density in the
  divider deck were moved out of CI, since each costs a whole operating point. The
  clean-clone run of d79c70f then took 1875 s (rows 1456 s, faults 375 s), still over the
  30 minutes. The three attempts did not reach it, and the miss stands in the open items.
  Every operating point of the column falls back to gmin stepping because the saved start
  names none of the extracted channel's op-amp nets. A start taken from the extracted cells
  mended it (under Benches), and the clean-clone run of a652752 took 788 s.
- **A trim change kicked the electrode by 38 mV.** Each trim bit's pin edge, and its TRIMB
  edge one driver delay later, inject gate charge from the 20 TGs that the bit drives across
  the ten units, and five bits switching together add up (37.7 mV at tt). The drawn channel
  stays as it is. The trim bits change one at a time from TRIMk_4 down, 2 us apart, which
  gives 11.1 mV, and the controller will follow that order.
- **A four-row column's select lines would have swung 0.93 V beyond the rails.** The
  starved decoder's limiters were 30 um and 100 um long with their gates at the rails, and
  their channel charge reached the lines as they turned on. On the modechange testbench's
  four-row load the old decoder gave 0.93 V and 0.42 to 0.71 us edges at tt (schematic foot).
  The output stages are now current-starved inverters with 0.45 um switches on the line and
  2 um current sources on the rails, mirrored from a reference inside the decoder, and the
  lines stay within 7 mV of the rails.
- **The first starved decoder moved IN by 36.3 mV.** Without a capacitor of its own and with
  a reference of about 2.4 uA, its lines swung in 0.08 to 0.1 us on the four-row load. The
  closing tap joins O to a node about I x dR away, and Cf carries that jump onto IN. A MIM on
  every line (0.5 pF on GSEL, 1 pF on GSELB) and half the current (the reference's long device
  from 20 um to 40 um) gave 5.4 mV at tt.

## Column buffer and bias

- **Negative phase margin.** A Miller capacitor was sized in the wrong unit and came out a
  million times too small.
- **40 dB of DC gain at low input.** The summing stage's current sources were almost out of
  saturation with 0.25 V of cascode margin. The margin is now 0.39 V (78 k) and the mirror is
  8u/2u.
- **VBP units carried 5.25 uA instead of 5 uA.** The N unit feeding the P diode sat at 2.4 V
  of Vds. It is cascoded from a stacked IREF diode and now carries 5.00 uA.
- **Lowest phase margin at low input.** The quiescent current falls when the NMOS pair is off.
  A 6 k resistor in series with each Miller capacitor adds a zero near crossover.
- **GBW of 2.92 MHz at ss, 3.0 V, 70 C.** Degeneration went from 3 k to 2.5 k and the Miller
  capacitors from 1.6 pF to 1.45 pF, giving 3.29 MHz.

## Benches

- **The loop bench printed the same figures at all four gains.** Its save list left out the
  supply node, so the gain alters read no supply level and did nothing. The node is saved.
- **The noise bench ran no .noise.** A `save` line left the noise analysis with no data. The
  noise deck saves nothing.
- **The linearity sweep read 91.7%.** It started cold at -5 uA, and that operating point came
  only through the transient fallback, into a false state with O at 0 V. The bench sweeps both
  halves from zero and joins them.
- **A settled value lost its last digits.** A value copied through `set $&` keeps six
  digits, which rounded OUT to 10 uV in the mux bench. Such values stay in vectors.
- **The trim bench took nine minutes for one sample.** Every operating point of the column
  needs about 2000 Newton iterations of gmin stepping (40 s). The trim readings now come from
  one planned transient per set of codes, with KLU, instead of one operating point a reading.
- **Resumed transients lost convergence.** Trim pins and currents altered in a stopped
  transient collapsed the time step at the next edge, because the sources register their
  corners only at accepted time points. Every change is now planned before the transient
  starts.
- **KLU gave a false operating point.** With KLU in the plain decks, the mux bench at tt
  started from a state 2.4 V off and the linearity and crosstalk benches at ss found no
  operating point at all. The decks solve with the default sparse solver again. The trim,
  function and drift sessions keep KLU, whose readings agree with operating points found
  without it.
- **The time step collapsed on the supply node.** With 1 ohm in series with VDD, code edges
  late in a long transient failed to converge. The trim benches use a stiff supply.
- **Every operating point still took about 30 s.** With KLU and the 1 Tohm shunt, the column's
  first solution at 1 M and code 16 took 28 to 32 s of dynamic gmin stepping at tt, ss and ff
  (one operating point alone, in the trim session). Option changes did not help: spice3 gmin
  stepping and source stepping failed, and a larger iteration limit took longer. Nodesets
  written by hand from the tt solution brought tt to 5 s but left ss and ff at 28 s, since
  their bias lines sit 0.1 to 0.3 V away. The column benches now load a saved operating point
  of their corner (`make start`), taken at 1 M, code 16, row 0 and +0.2 uA. It holds every
  net outside the channel's leaves except the gain logic and channel 0's trim nets, which the
  benches change between transients. The first solution then takes 4 to 7 s, and one trim
  sample on the schematic went from 100 s to 53 s at tt (no gmin stepping left). At ff the
  saved point does not keep gmin stepping away: every subset that left any logic net out
  fell back to it there, while a set with the logic nets stalled the 100 k transient at the
  other corners. The ff runs keep their 30 s solutions.
- **A 300 us trim slot did not settle at ss.** OUT still moved 12 uV over the last 100 us of
  a slot, against the 5 uV that a reading allows, so a tail slower than the loop's 22 us
  time constant remains. The slot stays at 600 us.
- **The extracted channel ran three times slower than the schematic.** One trim sample took
  164 s of CPU time at tt against 55 s, because Magic extracts every finger as a transistor of
  its own (929 in a channel, 246 once each transistor's fingers are joined). The column benches now
  simulate the extraction with each transistor's parallel fingers joined again, with widths
  and junction areas summed and every capacitor kept. The same sample took 77 s of CPU time,
  and its trimmed errors moved by less than 0.001%.
- **The plain decks stalled on the extracted channel.** The loop and noise decks had used
  more than 17 minutes of CPU time each before they were stopped, because the trim nodes
  that the drawn channel leaves on off switches made the first matrix singular and the
  default solver is slow on the larger matrix. The column decks now solve with KLU and a
  shunt on every node, and start from the saved operating points, chosen by the supply. The
  loop deck then took 3 minutes at tt and the noise deck 2 (the noise deck keeps the default
  solver, since KLU breaks .noise). The power-up deck needs a 10 Gohm shunt, because with
  1 Tohm its supply ramp stopped on a time step too small at ss.

- **Sign-off took 66 minutes, against 30.** The 60 trim runs took 30 minutes of the run and
  the function bench 22 to 26 minutes a corner, most of it in new operating points of the
  whole column. The trim and drift benches now read channel 0 on a column whose three idle
  channels are their off mux halves and measured gate loads (lerpot_column_single), and their
  figures agree with the whole column within 2e-5%. Each transient reads fewer codes, the
  plus and minus readings of neighbouring codes alternate so that half of the code changes
  come alone, and the saved operating points leave out the row, trim and mux-half nets, which
  had pushed every transient away from code 16 or row 0 back to gmin stepping. The column's
  28 off halves are four instances with m=7. In `signoff sim` runs outside CI on the
  extracted channel, a trim sample at tt fell from 1.5 to 0.3 minutes and the function bench
  from 17 to 9, and the clean-clone CI run of 6e2a197 took 25 minutes.
- **Four channels read in one transient was slower.** Stepping the row selects through the
  four channels at each slot's end (`signoff sim` runs at tt outside CI, extracted channel)
  stopped on a time step too small at the first row change.
  With breakpoints before each change it ran, but each change cost about 250 time points and
  kicked OUT_CH by about 130 mV. One slot with four row changes took 148 s against about 7 s
  for a slot of the sequential bench, so the function bench trims the channels one after
  another.
- **Coarser steps did not pay.** Trim-pin edges of 1 us instead of 10 ns gave more points at a
  code change (155 against 120). A slot step limit of 100 us instead of 40 us saved 9% of
  the points but read 1 uV of interpolation error in the 100 us settling check, which allows
  5 uV.
- **ff still falls back to gmin stepping on the whole column.** About 60 s a transient, even
  at row 0 and code 16, and no subset of the saved nets avoided it. The one-channel column
  converges from the same file in 1 to 5 s. At ss the function bench's two-frame transient
  (0 C, codes 10, currents on) falls back too.

- **The power-up ramp stopped at tt.** After the column's off halves became m=7 instances,
  the 100 k power-up transient stopped on a time step too small at 14 us, at node vdd, in
  the clean-clone CI run of fa11c9c. Its largest step is now 0.5 us instead of 2 us, and the
  rows were met at tt, ss and ff (`signoff sim` runs).

- **Adjacent-channel isolation stays near 75 dB, against the 80 dB stretch row.** The
  aggressor's current returns through the shared RE and the 50 ohm taken for the ramp
  source, and the victim's double layer (340 k at 625 Hz) turns the 20 uV on RE into 59 pA.
  Three runs at tt on the schematic separate the paths: the shared RE alone gave 76.6 dB, the
  neighbours' wire coupling alone 92.1 dB, and both with a 10 ohm source 85.3 dB. The column
  cannot reach 80 dB with a 50 ohm source, since the loss is outside it. A source of about
  25 ohm or less at 625 Hz is set down for the later on-chip ramp generator.

- **The noise decks spent a minute on each operating point.** Dynamic gmin stepping took
  1027 iterations (66 s at tt, 113 s at ss, extracted channel), and a second analysis in the
  same run took 911 more. Source stepping alone (`noopiter gminsteps=0`) reaches the same
  point, with OUT within 5 nV, in 18 s at tt and 39 s at ss, and a reset before each further
  analysis halves its iterations.
- **Fixed source stepping gave a false operating point.** With srcsteps of 5 to 20 the
  stepping failed and ngspice went on from its transient operating point without an error,
  with OUT at 1.724 V instead of 1.650 V. The decks use the default, adaptive source
  stepping, and no run log at any corner shows a transient operating point.
- **A failed noise analysis left the previous plot current.** A run whose input source had
  no AC value stopped with a warning, and later lines read the previous run's vectors. Every
  run now starts from `destroy all` and reads its plots by name, so a failed run prints
  nothing and voids the bench.
- **VREF's ripple set the supply rejection.** With 100 nF on the application divider (pole
  at 32 Hz), 1 V of ripple read as 183 nA at 100 Hz at 1 M and 1.53 uA at 100 k (tt, an
  early run outside the benches whose log was overwritten). OUT is referred to VREF, and
  with RE held steady VREF's ripple also falls across the double layer. With 1 uF (3.2 Hz)
  it reads 20 and 161 nA/V.
- **The in-band noise stopped at 4.79 kHz.** A sweep of 50 points a decade from 10 Hz has
  no point at 5 kHz, and ngspice's total ends at the last point. The noise decks now finish
  the band to 5 kHz at the last point's density, which gives 9.0948 pA for 1 M alone against
  9.0948 pA by hand.
- **The mux bench's scaled currents were refused.** A vector made with `let const.scale`
  before any vector of that name existed is an error in ngspice's control language. The
  vector is now made in the const plot before the first analysis, as the settled outputs
  are, and the bench prints the step it makes (2.000 V at ff, where it was 1.81 V).
- **Every column deck stopped on a nodeset after the foot became one instance.** The saved
  start still named the shared blocks' nets at the column level (v(xcol.vbnc)), and in a deck a
  nodeset on a missing net is an error. The saved points were made again, and a new start must
  follow every change of the column's hierarchy.
- **The saved start still left the column to gmin stepping.** It was taken from the schematic
  leaves, while the benches simulate the extracted channel and foot, whose nets have other
  names. The start bench now simulates the configuration's own cells, so the nodesets name the
  benches' nets. The first operating point of the column fell from 24.3 s and 1573 iterations
  to 3.1 s and 54 at tt, the function bench from 471 s to 231 s, and the clean-clone CI run
  from 1875 s to 788 s.
- **Every nodeset slowed every Newton iteration.** About 0.23 ms for each nodeset on the
  column: 547 nodesets made the first operating point 11.8 s against 4.1 s at the same 91
  iterations, and with the string's nets (551) gmin stepping came back (1018 iterations). The
  start keeps only the 169 nets that hold still while the gain, trim and row pins change.
- **Leaving the decoder out by name dropped its reference nets.** Without PG, NG and the
  starved stages' rail nodes, 109 nets failed and the linearity deck fell back to gmin
  stepping. Nets are now chosen by whether they move across four pin states.
- **A start taken with +0.2 uA failed the 100 k linearity operating point.** The plain decks
  start with no input current and at the corner's own temperature (ss runs at 0 C, up to
  55 mV from a 27 C start), so each corner now has two saved points.
- **The divider noise deck read 219,987 pA.** With `noopiter gminsteps=0` source stepping
  alone failed once the foot was drawn, and ngspice took its transient operating point in a
  wrong state without a word. The supply-rejection deck read 72,753 nA/V at 10 kHz the same
  way. Both decks, and the noise deck, keep ngspice's default order and read 31.3 pA and
  92.1 nA/V at tt.
- **Gmin stepping remains in three decks.** The linearity deck at ss (56 s), the noise deck at
  ss (116 s) and the crosstalk deck at tt (34 s) still step gmin from the saved start, though
  they reach the intended state. With every one of the column's 1,291 nets set exactly the
  solution converges in 50 iterations, while small changes of the saved set flip the outcome.
  The cause is not found.
- **The mode-change bench would not load with its line load.** The row's value reaches the
  header as `.param lines=four`, and ngspice stopped on the undefined parameter four. The bench
  reads the value from the environment and leaves that one header line out.

## Model

- **The model's bandwidth read 5% low at 100 k.** The op-amp fit took the unity-gain crossing
  (3.46 MHz) as the GBW, while the op-amp's gain-bandwidth product in band is 5.7 MHz, so the
  model's loop gain was 39% low at the closed-loop corners. A least-squares two-pole fit from
  1 kHz to 1 MHz brought the 100 k bandwidth within 0.6% of the drawn channel's.
- **The 1 M bandwidth then read 6.5% low.** The string's own capacitance, about 0.85 pF a unit,
  acts like a sixth of itself taken off Cf. The string is now a uniform RC line with the
  unit's capacitance from a block run, and the 1 M bandwidth agrees within 2%.
- **The model's noise read 21% low.** It stopped at OUT_CH, but the channel is read at OUT,
  where the column buffer adds about 19 pA in quadrature at 1 M. The buffer's noise as a
  follower is now a model parameter, and the noise agrees within 2.2%.
- **A measure failed inside the model bench with "bad syntax of WHEN".** Sent as a command
  through the shared library, `at = 10` with spaces does not parse, though it does in a deck's
  `.control` block. The bench writes `at=10` and names each measure after its gain, so a
  failed measure leaves no vector and the bench fails.
- **The drawn channel's noise run took 26 s.** KLU breaks `.noise`, and the default solver
  stepped gmin on the trim nodes that off switches leave alone. After its DC readings the
  bench sets `option sparse` and a 1 Tohm shunt on every node, which takes 8 s for the same
  result.
- **Noise tests passed with any value.** `pytest.approx` allows 1e-12 absolute by default,
  the size of a density in A/rtHz. Those tests now pass `abs=0`.

## Antennas

- **The PDK's antenna deck exits 1 whenever it finds a violation.** Its exit code alone
  cannot tell a finding from a failure, so the antenna bench accepts a non-zero exit only
  when the report lists violations, and prints their count for the row to judge.

## Foot layout

- **Seven latch-up errors (LU.a) in the class-AB control.** Its PMOS row lay more than 20 um
  from any n-well tap. A VDD tap row now runs beside it, with its own way to the rail.
- **MIRROR came out as two nets.** The summing stage mirror's gate bus started right of the
  MIRROR riser and missed it. The bus now reaches the riser.
- **G1B and G0B were left unconnected.** Their tracks in the decoder's channel started right
  of the input inverters. They now start at each inverter's output strip.
- **Pin errors on Metal4 before the decoder was drawn.** The GSEL labels had no metal under
  them until the decoder's lines reached the top edge.

## Faults

- **The first model fault gave the row no value.** Its build remade every netlist, so the
  channel's own netlist took the short element 3 too, and signoff refused the drawn
  channel's extraction as no longer matching it. The model row then printed nothing, which
  is no catch. The fault's build now remakes only the unit's netlist, which the model's block
  runs read, and the row reads -6.36% at code 15 and -5.07% at code 31 at tt.

## Flow

- **Leaf netlists came out without a `.subckt` line.** `set top_is_subckt 1` given with
  `--tcl` runs after the kit's xschemrc and has no effect in xschem 3.4.7. It is now given
  with `--preinit`, and the Makefile refuses a netlist without the `.subckt` line.
- **The trim session could not find the PSP models.** The shared ngspice library does not
  read the start-up file that the sign-off writes, so the OSDI models were never loaded.
  The session now sends the lines of that file as commands before the netlist.
