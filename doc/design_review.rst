Design review
=============

The plan was read against the specification in three independent passes, each given only
the requirements and the plan, and each hunting one kind of fault: ordinary operation, limits
and mode changes, and the budgets. Concrete cases were worked through by calculation on the
PDK's model figures (headroom, range, stability and start-up at the worst corner, with real
loads, and the CPU time of the longest run), and only faults shown by a failing case were
kept. No circuit was simulated in the review. The plan was fixed as below and no limit was
eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With a single bypass TG per trim element a unit carries 5 - popcount(code) switch
       resistances, so the step from code 15 to 16 is one LSB plus three switch resistances.
       At 0.33 to 0.45 k a switch (5 to 7 um TGs) that step is 2.4 to 2.8% of nominal, and
       the typical die trims to +1.2% at best before the ratio and measurement terms, which
       misses the 1.5% limit at 100 k. The switch resistance also moves 0.6x to 1.7x over
       VREF +-0.45 V.
     - blocking
     - A series TG and a bypass TG of equal size for every element, driven in antiphase, so
       every unit carries five switch resistances at every code. Element values include
       their contact heads. The trim procedure measures the computed code and both of its
       neighbours and keeps the best.
     - The trim bench's code sweep (codes 0 to 31 at 1 M, first sample at tt, ss and ff,
       27 C) prints the largest step between codes 8 and 24 (step_max_pct, held against
       1.9% of nominal) and whether the sweep is monotonic. The trim rows with 20 samples.
       A run outside CI with the rppd sheet resistance swept from 234 to 286 ohm/sq.
   * - DR2
     - Trimming at +-0.5 uA at 1 M reads OUT at 1.0 V and 2.0 V at ss, 3.0 V, where each
       reading passes through one buffer input pair alone. The reading then carries the
       difference of the two pairs' offsets (2.6 to 3.7 mV sigma, 0.26 to 0.37% of the span)
       and a systematic part from line drop and the row switch, so the ss code flips between
       10 (-0.31%) and 11 (+1.41%) for a 1.6 to 2.3 sigma sample.
     - blocking
     - Trim at +-0.2 uA at 1 M and check at the same output levels (+-0.2 uA at 1 M,
       +-2 uA at 100 k), inside the range where both pairs conduct (at least VREF +-0.3 V
       at ss). Split tails, so the column lines carry no DC current at balance. Always-on
       dummy row switches in the shared half.
     - The trim bench prints the trimmed error at OUT and at OUT_CH for every sample at tt,
       ss and ff. The colbuf bench prints the follower offset at VREF - 0.5 V, VREF and
       VREF + 0.5 V.
   * - DR3
     - The 100 k loop relied on the electrode's series resistance for its margin. With a
       tenth of it (250 ohm), 3 MHz of GBW and Cf of 15 pF (13.5 pF at the fast capacitor
       corner) the margin is 42 to 49 deg, under the 50 deg limit.
     - serious
     - Cf of 20 pF nominal and an op-amp GBW of at least 3 MHz at every corner. The 1 M
       bandwidth stays above 6.6 kHz with +10% R and +10% C.
     - The loop bench at all four gains on every corner. One run outside CI at 100 k with
       250 ohm of series resistance, slow transistors and fast passives, recorded against
       50 deg.
   * - DR4
     - With both buffer input pairs on in the middle of the range the unity-gain frequency
       doubles to about 6 MHz, and the 32-row drain lines put a pole near 20 MHz. A buffer
       sized for 55 deg at the ends keeps about 37 deg in the middle. Mending it with the
       output stage alone needs about 41 uA of class-AB quiescent current.
     - serious
     - Hold the input gm constant over the range, or size the output stage for the
       mid-range GBW. Buffer budget of 120 uA, 325 uA in all. Channel pitch at most 100 um
       and the line capacitance of 32 rows in the benches.
     - The colbuf bench at low, middle and high input on every corner with 28 off halves and
       the wire load. The mux bench at tt, ss and ff. The supply current row at tt.

Second round
------------

The first cut was then read whole (every leaf and level netlist, every testbench, the command
benches and the sign-off configuration, with the figures of a clean-clone sign-off run). The
plan's new parts for the drawn channel, the model and the extra checks were read in a separate
pass, given only the requirements, the plan and the netlists. Two runs were made to test suspicions: the column's operating point at
-5 uA and 100 k, and a power-up transient at tt. Each finding below changed the plan, and no
limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR5
     - The crosstalk testbench injected the aggressor's current straight into IN, held RE with
       an ideal source and had 1 ohm rails and no coupling between neighbouring channels, so it
       printed 148.6 dB of isolation. With the current returned through a shared RE of only
       10 ohm, the victim sees about 4 uV across its 0.75 nF double layer, or about 90 dB at 1 M.
     - serious
     - The aggressor's current flows through its electrode and returns through the shared RE
       and the ramp source's output resistance. Neighbouring channels' IN, O and OUT_CH wires
       couple through their estimated capacitance, and the extracted channel is simulated.
     - The crosstalk testbench (stretch row) at every corner.
   * - DR6
     - The linearity testbench once reached O = 0 V through the transient fallback, and nothing
       showed that the column powers up into its intended state. One power-up at tt and 100 k
       settled to the DC solution after about 40 us, but ss, ff and 1 M were not run.
     - serious
     - A power-up testbench with VDD ramped from 0 V, VREF from a divider, IREF through a
       resistor and input currents of both signs present.
     - The powerup testbench at every corner, held as a project row.
   * - DR7
     - Every operating point of the whole column took about 2000 Newton iterations of gmin
       stepping (about 30 s), and the trim testbench finds two or three a sample. CI took 34 and
       37 minutes before the drawn channel was added.
     - serious
     - A saved operating point of each corner (nodesets) starts the column testbenches near
       their own bias and loop voltages. The longest testbenches start first.
     - The times in the failure notes, and the README's time for a clean-clone CI run.
   * - DR8
     - O and the op-amp's inverting input are inner nets of the flat extracted channel, so a
       loop probe cannot be placed for the channel's own phase margin row.
     - serious
     - The loop gain is read as v(IN)/(v(VREF) - v(IN)) with the AC source on VREF.
     - The chloop testbench, and one comparison with a loop probe on the schematic channel.
   * - DR9
     - Unit halves placed at k and k + 10 instead of k and 21 - k are wired the same and pass
       DRC, LVS and every extracted row, since simulated mismatch has no position. The unit
       centroids then spread over rows 6 to 15.
     - serious
     - A product test reads the built GDS, matches the rppd bodies to the placement table and
       checks every unit's and every tap's centroid against the array centre within one row.
     - tests/test_layout.py in CI, and the planted layout fault aimed at it.
   * - DR10
     - Once the column simulates the extracted channel, a patch to a channel leaf reaches the
       column testbenches only if the layout is rebuilt from it, so a circuit fault aimed at the
       trim rows is not caught.
     - minor
     - The model-moving fault is aimed at the model row, whose block runs use the leaves, and
       the other circuit fault at a block that stays schematic.
     - The planted faults element3_length (model row) and miller_digits_swapped (column
       buffer phase margin), in CI.
   * - DR11
     - The 100 k loop sets Cf near 20 pF, so 32 channels hold about 0.53 mm2 of MIM, three
       times the PDK's recommended total for a chip (MIM.gR, 174,800 um2).
     - minor
     - None for the four-channel column. A 32-row column records the excess and its reason.
     - Later work.

Third round
-----------

The signed-off column was read as a designer reads it at a design review, with short runs
outside the project on the schematic channel and on the project's testbenches at added
corners. The plan's additions (the drawn foot and column, the ramp generator, the controller
and level shifters) were then read by one reviewer with only the requirements and the plan,
by hand calculation. Findings whose part is not built yet say so in the last column. No limit
was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR12
     - The trim rows hold at 27 C at the corner's own supply, but the datasheet said 1.5% at
       every corner. With slow transistors, fast passives and 3.0 V, a die trimmed at 27 C
       read +1.64% at 70 C. The rppd body rises 0.8% from 27 C to 70 C, the five switches of a
       unit rise 13 to 14%, and their gate drive is VDD/2, so a die trimmed at 3.3 V reads up
       to 0.4% higher at 3.0 V. The datasheet's typical drift was the median of -0.52% and
       +0.95%.
     - serious
     - The accuracy line names the trim's temperature and supply. A trim-once row: the drift
       testbench trims at 27 C and 3.3 V, then reads the same die at 3.0 V and 3.6 V at 0 C
       and 70 C, within 3%, which is the trim rows' 1.5%, 1.0% for temperature and 0.5% for
       supply. The datasheet gives the temperature and supply coefficients and the drift for
       each temperature.
     - The drift testbench at tt, ss and ff, 0 C and 70 C (trim_once_100k, trim_once_1m,
       drift_100k, drift_1m and the printed absolute errors and coefficients). A run outside
       CI at the crossings ss_fastpassive and ff_cold_high.
   * - DR13
     - The noise testbench held RE with an ideal source and fed VREF through 1 k from an ideal
       source. VREF noise refers to the input through Cdl + Cf and RE noise through Cdl, about
       1 pA rms for each nV/rtHz over 10 Hz to 5 kHz, and the power-up divider (10 k, 10 k,
       1 nF) passes half of the supply's noise.
     - serious
     - The datasheet bounds the noise density of VREF and RE. A noisevref testbench takes VREF
       from the datasheet's application divider and capacitor, fed from a supply with a stated
       noise density. RE from the ramp generator is for that block.
     - The noisevref testbench at every corner (project row noise_vref_divider), and the noise
       testbench's printed pin contributions. RE from the ramp generator: not built yet.
   * - DR14
     - The noise row integrates 10 Hz to 5 kHz, but each channel is sampled once a frame, so
       noise up to the loop crossover folds into every sample: about 0.2 nA at 1 M and 1.6 nA
       at 100 k per sample, against 30 pA in band.
     - serious for use
     - The noise testbench prints the per-sample noise at 100 k and 1 M from .noise at OUT to
       20 MHz, marked as an estimate, and the datasheet sets it beside the published front
       end's figures.
     - The noise testbench's printed figures at tt, ss and ff.
   * - DR15
     - All four phase margin rows read the crossover that the electrode's 3.2 k sets. At 100 k
       with low Rs the gain-dependent crossover appears: 55.5 deg at ff with 10 ohm.
     - moderate
     - Project rows at 100 k with 320 ohm and 10 ohm of Rs, at least 50 deg at every corner.
     - The loop testbench's rows pm_100k_rs320 and pm_100k_rs10.
   * - DR16
     - The channel's DRC runs without density and antenna rules, while the README reported
       DRC with 0 errors and said nothing of them.
     - moderate
     - The channel is a cell inside a column, so the global density rules are left to the
       chip's fill. The README and the channel configuration say what is not run and why, with
       the densities of one run with density on.
     - The README's layout section. Density on the drawn column, a finished macro: not built
       yet.
   * - DR17
     - An RE driver sized for 1 to 32 electrodes at 3.2 k loses its margin with low Rs: about
       12 deg at 32 electrodes of 320 ohm and 4 deg with dummy cells of 10 ohm.
     - serious
     - Load of 1 to 32 electrodes with Rs from 10 ohm to 3.2 k, phase margin at least 45 deg at
       codes 0, 512 and 1023, output impedance at most 25 ohm at 625 Hz, 100 uA budget.
     - The ramp generator's rows: not built yet.
   * - DR18
     - The shifters' overlap row ran only with VDDD tied to the process corner. A ratioed
       latch is worst at ss, 0 C, 3.6 V with 1.08 V, and an HV inverter on 1.08 V runs below
       threshold.
     - serious
     - Two more corners in the shifters' locked limits (ss_cold_high, ff_hot_low), and both
       polarities from the 1.2 V cells.
     - The shifters' rows at five corners: not built yet.
   * - DR19
     - RE noise was budgeted from 10 Hz to 5 kHz only, while it reaches a sample up to the
       driver's bandwidth: 60 nV/rtHz gives 0.7 to 0.8 nA per sample at 1 M.
     - serious
     - RE and VREF at most 15 nV/rtHz from 5 kHz to the driver's bandwidth, in the datasheet.
       The noise testbench with the ramp generator prints RE's share of the per-sample noise.
     - The noise testbench's printed pin contribution above 5 kHz. RE from the ramp generator:
       not built yet.
   * - DR20
     - The added runs (a full scan, a DNL sweep, the four-row column, a mixed-signal run) do
       not fit a 30-minute CI in sequence.
     - serious
     - Full scan and DNL sweep as make targets, CI with a window of codes, the four-row column
       finger-joined with a saved start, and every configuration run at once.
     - ``make check`` runs the configurations at once, and the README records the
       clean-clone CI time. The other runs: not built yet.
   * - DR21
     - A configuration of kind block for the controller was proposed.
     - not taken
     - The sign-off gives the logic no configuration of kind block here. Its bench, reset test
       and flow are command benches with rows at one corner, read at each review.
     - The ctrl rows: not built yet.
   * - DR22
     - Code 0 is the hold level for about 91% of each frame and lies where a PMOS input pair
       stops at ss.
     - minor
     - Complementary driver input, with margin and output impedance at codes 0, 512, 1023.
     - The ramp generator's rows: not built yet.
   * - DR23
     - The driver's bandwidth moves from 1.1 MHz to 150 kHz with the load, so it cannot
       spread the code steps.
     - minor
     - A filter at the DAC output, with its resistor, capacitor, area and noise budgeted.
     - The ramp generator's background ripple row: not built yet.
   * - DR24
     - An end code written below the current code during an up-scan wraps the counter to 0, a
       1.7 V step on RE.
     - minor
     - Shadow registers loaded during the hold, saturating compares, a bench case that writes
       mid-scan.
     - The controller bench: not built yet.
   * - DR25
     - A SAMPLE strobe 76 cycles of 64 MHz into the slot reads before the settling row's
       1.2 us.
     - minor
     - SAMPLE 77 cycles (1.203 us) into the slot.
     - The controller bench: not built yet.
   * - DR26
     - The shared RE route from the generator to the electrodes lies in no extracted cell.
     - minor
     - A sense line RES from the electrode's pad, so the route lies inside the loop.
     - The ramp generator's ports and output impedance row: not built yet.
   * - DR27
     - Moving the column buffer's planted fault to the foot's layout would leave one circuit
       fault.
     - minor
     - The colbuf testbench keeps the leaves and the fault stays; the foot's own row reads the
       extracted foot.
     - The miller_digits_swapped fault in CI, whose build remakes the buffer's netlist alone.
       The foot configuration's row foot_colbuf_pm on the extracted foot.
   * - DR28
     - With VREF up before the references, RE sits near 0 V and every electrode sees +1.5 to
       +1.8 V, and with every row low in reset OUT sits at a rail.
     - minor
     - References that follow VREF, a stated power-up order, reset with ROW0 high and the DAC
       at code 0.
     - A power-up run of the ramp generator and the controller's reset test: not built yet.
   * - DR29
     - A gain change while recording put about +100 mV on IN for about 5 us, with 18 us for
       OUT to settle within 1 mV and about 120 us back to 1 M. A trim change from 16 to 15
       put -30 and +42 mV on IN. Nothing said when gain and trim may change.
     - moderate
     - The datasheet states that gain and trim change during the hold between scans, and the
       recovery after each. The gain decoder's outputs are starved to about 2 us edges, and the trim bits change one at a time from TRIMk_4 down, 2 us apart.
     - The modechange testbench's rows at tt, ss and ff, at both ends of the select lines'
       load.

Review of the accuracy work
---------------------------

The landing that added the trim-once, low-Rs, divider-VREF, per-sample noise, supply-rejection
and mode-change rows was read with a clean-clone CI run of it, and with runs outside the
project that loaded the decoder with one channel instead of four and ran the PDK's antenna
deck on the channel. One more pass checked the fixes against the plan by hand calculation on
the decoder's netlist and the column levels, and found DR33 and DR34. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR30
     - The starved decoder's limiters (0.45 x 30 um P, 0.45 x 100 um N, gates at the rails)
       put their channel charge on the select lines as they turned on. With one channel on
       the decoder a gain change kicked GSEL3 to 5.14 V and moved IN by 29.5 mV at ff, and a
       drawn four-row column's own lines (about 0.2 pF) would have seen about 0.45 V beyond
       the rail.
     - moderate
     - The decoder was redrawn. Each select line has its own current-starved inverter, with
       0.45 um switches on the line and 2 um current sources on the rails, mirrored from a
       reference inside the decoder whose only long device sits on a static node. The
       reference runs from the rails, so the lines are defined before IREF arrives. A MIM on
       every line (0.5 pF on GSEL, 1 pF on GSELB) narrows the spread of edge times between
       four and 32 channels.
     - The modechange testbench at both ends of the lines' load (four drawn rows, and 32
       channels' gates with the 3.2 mm line) at tt, ss and ff: rows select_lines (at most
       0.2 V beyond either rail) and the six mode-change rows. A power-up run outside CI with
       IREF 100 us late.
   * - DR31
     - The rule that keeps a trim change within 25 mV on IN (trim bits one at a time from
       TRIMk_4 down, 2 us apart, gain bits together, only in the hold) stood in the datasheet
       alone, while the controller would load every bit at a frame boundary.
     - serious
     - The controller applies a new gain and trim in the hold in that order.
     - The controller bench and a mixed-signal run: not built yet.
   * - DR32
     - No antenna check had been made on a drawn cell.
     - minor
     - The PDK's KLayout antenna deck runs alone on every drawn cell as a command testbench.
     - The antenna testbench on the channel and the foot, row antennas (no violation).
   * - DR33
     - A gain change followed by a trim change 2 us later lands the trim steps on select lines
       that are still moving, because GSELB followed GSEL through a second starved stage. The
       two excursions add to 21.2 mV at ff.
     - moderate
     - GSEL and GSELB each come from their own starved stage, driven at the same moment. The
       trim steps start 16 us after the gain bits, which the controller will follow.
     - The combined change (1 M at code 16 to 100 k at code 15 in that order) at both loads,
       rows combined_change_in and combined_change_settle. The controller's order: not built
       yet.
   * - DR34
     - RST_N defined every output at once, so a reset while recording would switch every
       trim and gain bit together, about 43 mV on IN.
     - minor
     - The applied gain and trim keep their values through RST_N, or the datasheet allows
       RST_N only at power-up and in the hold.
     - The controller's reset test and the datasheet's reset section: not built yet.

Runs outside CI
---------------

- DR3: the 100 k loop with 250 ohm of series resistance, slow transistors (mos_ss) with fast
  resistors and capacitors (res_bcs, cap_bcs), 3.0 V and 0 C, on the schematic, gave 70.4 deg
  of phase margin at a 181 kHz crossover, against 50 deg.
- DR1: the trim testbench at tt with the rppd sheet resistance set to 234, 247, 260, 273 and
  286 ohm/sq chose codes 23, 19, 16, 13 and 10, as the trim law predicts, and trimmed to within
  0.48% at 100 k and 1 M. The code sweeps at 234, 260 and 286 ohm/sq were monotonic, with a
  largest step of 1.41%, 1.57% and 1.74% against 1.9%. These runs are on the schematic and are
  recorded in Crossed corners, Sheet-resistance sweep.
- DR8: at 100 k and tt on the schematic channel, the chloop reading v(IN)/(v(VREF) - v(IN))
  gave 117.1 deg at a 2.55 MHz crossover. A Middlebrook voltage injection at the op-amp's
  inverting input gave 116.7 deg at 2.53 MHz, and a large-L, large-C break at the same point
  114.6 deg at 2.60 MHz (that break moves the op-amp's input capacitance off IN). The drawn
  channel gave 116.9, 119.7 and 115.4 deg at tt, ss and ff.
- DR5: at tt on the schematic, the shared RE path alone gave 76.6 dB of isolation, which is
  20 log(340 k / 50 ohm) for the double layer's 340 k at 625 Hz, and the wire coupling alone
  92.1 dB. With a 10 ohm ramp source the two together gave 85.3 dB. The stretch row of 80 dB
  needs a ramp source of about 25 ohm or less at 625 Hz, which is a requirement for the
  later on-chip ramp generator.
- DR6: with RE already at VDD/2 before the supply rises, the input currents charge the double
  layers, and at 1 M the outputs came within 1 mV of the operating point after 0.56 to
  0.67 ms (tt, schematic). The power-up testbench therefore runs 1.2 ms at 1 M.
- The crossings: each block's shortest testbench at slow transistors with fast passives, slow
  and hot, fast and hot at 3.0 V, and fast and cold at 3.6 V with slow passives met every row
  on the schematic. The nearest to their limits were the column buffer's 57.3 deg at fast and
  hot, 3.0 V, low input, and a trimmed error of -0.80% at fast and cold with slow passives.

- DR10: with trim element 3 given element 2's length in the unit's schematic, the model row
  read -6.36% at code 15 and -5.07% at code 31 at tt, while the drawn channel was unchanged.
  With the column buffer's Miller capacitors drawn 13.1 um square instead of 31.1 um, its
  phase margin fell to between -2.5 and 17.9 deg at ss and to -14.7 deg at ff. Both are
  ``signoff sim`` runs of the patched copies outside CI.
- The model bench's own op-amp run holds IN with a source and closes a 1 Gohm, 1 F servo
  around the op-amp to set its DC point, which is the usual open-loop measurement. Neither
  sits between blocks of the IP.

- DR12: the drift testbench at the crossings ss_fastpassive and ff_cold_high, on the
  schematic, trimmed at 27 C and 3.3 V to codes 23 and 10. The same die read +1.65% at 70 C
  and 3.0 V with slow transistors and fast passives (the finding's +1.64%), and -1.29% at
  0 C and 3.6 V with fast transistors and slow passives, inside the 3% of the trim-once row.
- DR16: the channel configuration's DRC with density on missed eight global density rules
  (Activ 12.8%, GatPoly 8.8%, Metal1 to Metal4 3.3 to 8.6%, Metal5 30.0%, TopMetal2 0%), as
  a cell without fill must.
- DR29: before the decoder was starved and the trim bits were ordered, the modechange
  testbench at tt gave 89.3 mV on IN for the gain change from 1 M to 100 k, 10.8 mV back, and
  37.7 mV for the trim change from 16 to 15 with all five bits at once. The starved decoder
  and one bit at a time gave 5.2, 1.3 and 11.1 mV. Stepping the gain through 500 k, or the
  two gain pins 1 us apart, did not help. Trim pins with 1 us edges and all bits at once gave
  4.7 mV, which is a matter for the level shifters.
- Lesser findings of the third round: the centroid test now finds every unit's trim
  strips in its own slot column and the README gives their distance from the centroid
  (unit 1's 84 um from the mean of all units'); the mux bench scales its currents to a 2 V
  step at every corner (1.81 V at ff before); the model's op-amp fit takes the in-band GBW
  and the string's capacitance, and its bandwidth and noise lie within 2.1% of the drawn
  channel's (its second pole stays below the GBW, as the transistor op-amp's does with its
  channel load); ``make typ`` runs every testbench of the configuration and ``make test``
  builds the layout that its tests read.
- DR30: the old decoder on the modechange testbench's four-row load put the select lines
  0.93 V beyond the rails at tt, with 0.42 to 0.71 us edges (schematic foot). A short deck of
  the new decoder, the bias and the two end loads, with VDD ramped from 0 in 20 us, the gain
  pins following it through 1 k and IREF stepping to 10 uA at 120 us, brought every line
  within 5% of its level by 13 to 16 us on four rows and 19 to 24 us on 32 channels at tt, ss
  and ff, at 1 M and 100 k, at most 0.9 mV beyond the rails, about 100 us before VBN rose. At
  the 32-channel load at ss the lines were within 1% of VDD 8.4 us after the gain bits, ahead
  of the trim steps at 16 us (DR33). The project's power-up testbench also passed with the new
  decoder at every corner. These are runs of the schematic decoder outside CI.
- DR33: the trim change from 16 to 15 made alone at 100 k puts 24.7 mV on IN at ff (a
  ``signoff sim`` run of the modechange testbench with the extracted foot), the same as the
  combined change, so the combined change's margin belongs to the trim drivers and not to the
  decoder, whose lines move IN by at most 7.2 mV in the first 16 us. At the crossing of fast
  transistors with slow passives, 3.6 V and 0 C, the combined change put 36.6 mV on IN on the
  schematic, over its row. Trim bits 8 us apart gave the same, trim before gain 22.7 mV and
  trim pins with 1 us edges 10.5 mV, so the mend is set down for the level shifters or the
  controller, and the miss stands in the open items (Crossed corners, Mode changes).
- DR33: modechange runs outside CI at ff, extracted channel and foot, GAIN and TRIM through
  100 ohm: the combined change put 24.5 mV on IN with 10 ns edges, 38.7 mV with 2 ns, 5.8 mV
  with 1 us.

Found sound
-----------

- Supply current of 325 uA against the 400 uA limit.
- Unit mismatch of about 0.09% sigma at 1 um width, so the 100 k to 1 M ratio holds 0.35% at
  4 sigma.
- Ideal trim codes of 10, 16 and 23 at ss, tt and ff, short of either end.
- Noise of about 22 pA rms against 150 pA.
- The op-amp's PMOS input at VREF leaves about 0.45 V for its tail at ss, 3.0 V, 0 C.
- Either order of IREF and VREF at power-up is safe, since nothing is self-biased.
- Row overlaps of 10 to 30 ns are harmless.
