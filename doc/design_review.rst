Design review
=============

The plan was reviewed before design by reviewers who had no part in it and were given only
the specification and the plan. Each finding below comes with the case that failed, how much
it mattered, what was changed and which test or run now covers it. A second reading of the
plan later added cases S1 to S3. "Not tested yet" means exactly that: no bench covers the
case today, and the part it needs is on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The kit varactor's C-V step near 0.3 V makes its local slope 0.03 to 9 times its chord
       over 0.4 to 1.4 V at ss, so loop gain spreads 0.1 to 9.
     - serious
     - Four AC-coupled varactor sections biased 0.25 V apart.
     - The ``vco`` bench prints each band's least and greatest slope-to-chord ratio in 0.05 V
       steps at every corner: 0.82 to 1.20 at tt, 0.28 to 1.14 at ss and 0.80 to 1.36 at ff
       (development runs). Fails. The lowered top tap of L7 costs the slope near 1.4 V at ss
       (``vco_slope_ratio``). The ``model`` bench takes Kvco from each corner's measured table
       at the lock the logic chooses at 3.12, 3.2 and 3.28 GHz, and its bandwidth and peaking
       rows hold at tt, ss and ff (2.21 to 2.95 MHz, at most 1.18 dB, CI run of b1fc0ab). The
       lock points lie between 0.76 and 1.11 V, away from the worst slope near 1.4 V.
   * - R2
     - A 0.3 ns pulse and 0.2 ns gap cannot cross starved stages of 156 to 312 ps, so the
       decoder sees one pulse and swaps refr and divr.
     - serious
     - About 20 stages of 60 ps a tap. W, Ts and Ts' are 2.5, 6 and 6 copies of the trimmed
       stage.
     - ``benches/blocks/randomizer_pairs.sp`` at tt, line code 46, on the rebuilt randomizer:
       two ordered pulses at every tap and at taps 8 and 9 with the divider in step, 50, 100
       and 150 ps ahead and 100 ps behind, no edge faults. Skews with the divider in step -14.7
       to -9.9 ps over the 8 taps (1.45 ps rms, mean -12.2 ps); the leads ran 4 taps each and
       spread 5.4 to 17.9 ps peak to peak, over the deck's 5 ps in four cases (4 faults).
       Listed miss. On the first randomizer the divider 150 ps ahead gave 7 edge faults.
   * - R3
     - At 102.5 MHz with a 5% long span, the tap 7 pair ends after the next reference enters
       tap 0, so a 7 to 0 select change cuts or merges pulses.
     - serious
     - Pair occupancy budgeted against the shortest last slot. Select and bypass changes are
       retimed into the idle gap.
     - ``benches/blocks/randomizer_select.sp`` at tt on the rebuilt randomizer, pairing edges:
       turn-on, 0 to 7, 7 to 0, steady and turn-off pass at 100 and 102.5 MHz (skews -11.1 to
       -14.0 ps), and so does 102.5 MHz with the span 4.7% long (code 43) and the divider 100 ps
       ahead and behind (-7.6 to -14.6 ps, no ``lost``). Not run at ss and ff, because the
       deck's transient start did not finish there in 12 CPU minutes. On the first randomizer
       this deck failed.
   * - R4
     - A 15 ps worst-tap allowance is a 4.9 ps rms spread, which gives 1.24 ps of output jitter
       alone.
     - serious
     - The spread is budgeted at 1.0 ps rms and 15 ps stays for the static phase error.
     - A loop model test (``model/tests``): a 0 to 15 ps ramp over the 8 taps gives 1.24 ps
       of output jitter at nominal gain from the linear view's noise bandwidth, and 1.20 ps in
       the event model with random taps over 19000 cycles. The ``jitter`` row takes each
       sample's own 16 skews and held at 0.60 to 1.06 ps over tt, ss and ff with seeds 1 to 3
       (CI run of 3af5049), its tap-skew share 0.25 to 0.94 ps.
   * - R5
     - Ts acts at the reference edge and Ts' up to 8.75 ns later, so 99 MHz ripple aliases to
       1 MHz (7.6 ps pp at tt, more at ss).
     - serious
     - Budget at ss with an alias gain of 1.2. Line and pulse widths run on a VDD-proportional
       current. Reference and divider path sensitivities are balanced.
     - The ``model`` bench's pushing decks (``benches/supply``: VCO, clock buffer, divider and
       reference paths) at tt, ss and ff, and its supply sweep of 10 to 100 MHz with fr less
       the loop's peak frequency at 97.5 and 102.5 MHz (row ``supply_jitter``). The paths are
       not balanced: -1.85 and -2.60 ps/mV at ss, and the sweep reads 25.1 ps pp there
       (CI run of 3af5049, ``doc/notes/supply-jitter.md``). Listed miss.
   * - R6
     - A one-bit force cannot set 0.6 and 1.2 V, and a 256-cycle count reads Kvco to 21%.
     - serious
     - force[1:0] ladder in the pump, 4096-cycle counts, 5-bit Icp in 10 uA steps.
     - The ladder is measured by ``benches/blocks/cp_current.sp`` at tt. The calibration is
       built, and ``tb/pll_ctrl_start_tb.sv`` sweeps Kvco over 100, 120, 150, 180 and 220 MHz/V
       against a behavioural VCO, each with the count started at 8 phases of the divider: the
       chosen Icp times Kvco is within 6% of 200 uA times 150 MHz/V, and the code clamps at 8
       and 31. The logic bench (``tb/logic-bench.sh``, the Verilated logic in the loop model)
       sweeps Kvco from 100 to 220 MHz/V in 10 MHz/V steps with the reference phase moved over
       8 values before the first count: worst +2.7% (development run).
   * - R7
     - The varactors add up to 1.2 pF to Cp and move the pole from 4.7 to 2.7 MHz at ss.
     - serious
     - Cp counts the varactor and pump capacitance, and the MIM part shrinks to near 2 pF.
     - The loop bench and the ``vco`` bench measure the vctrl capacitance at every corner
       (1.29, 1.05 and 1.52 pF at tt, ss and ff in the vco bench's development runs). The
       ``model`` bench measures it at its own lock point and counts it in Cp, and its peaking
       row holds: 0.94, 0.78 and 1.18 dB at tt, ss and ff (CI run of b1fc0ab).
   * - R8
     - A binary band search can keep a band whose range never reaches the target.
     - serious
     - Count both bracketing bands and keep the nearer, restart after 8192 cycles, band_fail
       on the third restart.
     - ``tb/pll_ctrl_start_tb.sv`` against a behavioural VCO: targets above, below and
       exactly between two bands keep the nearer, a target swept across one band step in 5 MHz
       steps at 100, 150 and 220 MHz/V leaves 3.2 GHz inside 0.45 to 1.35 V every time, and an
       unreachable target returns to band search after 8192 cycles and sets band_fail on the
       third return. The logic bench runs the same sweep in the loop model on the tt tuning
       table of the vco bench (3.185 to 3.260 GHz, 16 targets, vctrl at lock 0.70 to 1.09 V),
       starts from reset on the tt, ss and ff tables, and ends an unreachable target in
       band_fail (development run).
   * - R9
     - From a 1 ns step the loop locks too late for a full PRBS period in 2 us, and the
       sequencer takes 12 us before acquisition.
     - serious
     - Warm start into acquisition, a 0.3 ns start, at least 127 randomized cycles, and the
       two-run form where a corner takes over 30 minutes.
     - The ``loop`` bench prints lock time, randomized cycles, residual and its CPU time, and
       gives ``locked = 0`` with the randomizer off in any of the 64 judged cycles. The lock
       count is a register that the warm start sets to 16 (finding L16), so the judged cycles
       replace the full PRBS period. It locks at tt and ss in sign-off (README). The
       model replay is not built yet.
   * - R10
     - The runs add to 290 CPU minutes, about 40 minutes of CI on 8 cores.
     - moderate
     - Three mismatch samples a row, faults on short benches, bench minutes set.
     - ``.ci/run`` prints its wall time and each configuration's wall and CPU time. The loop
       bench prints its own CPU time, 89 to 125 minutes at tt with the settling run at a 20 ps
       step, over its 45-minute share. It took 43.7, 42.9 and 52.9 CPU minutes at tt, ss and ff
       in the CI run of 74a7b27.
   * - S1
     - The 50 ps lock window is narrower than the 60 ps static phase error allowed, so a part
       in lock may never assert win at ff.
     - serious
     - The PFD's window is set near 100 ps at tt, to stay above 60 ps plus jitter and below
       the 200 ps where line pulses merge.
     - ``benches/blocks/pfd_window.sp`` at tt: window edges at +120.7 and -120.7 ps. Not run at
       the corners or under mismatch, and not yet a row of the configuration (pending).
   * - S2
     - Nothing restarts the decoder's pulse order, so a lone or merged pulse can leave it
       expecting the second pulse and swap refr and divr when the randomizer turns on.
     - serious
     - The decoder's flip-flops are cleared shortly after every reference edge, between the
       last tap's pair of one cycle and the first tap's pair of the next.
     - ``benches/blocks/randomizer_order.sp`` at tt on the rebuilt randomizer: after three lone
       reference pulses the pair is ended at its window (divr 1.13 to 1.20 ns after refr) and
       the next cycles recover. After a divider pulse laid on the reference pulse at tap 7, the
       ended tap-7 pair's divr comes about 0.15 ns before the next cycle's tap-0 refr and that
       cycle loses its divr (5 faults). Listed miss (``randomizer_tap7_end``). The
       ``trim_mode`` input now blocks div during line trim; the logic does not drive it yet.
   * - S3
     - The line is trimmed only at start-up, so warming from -40 to 105 degC in lock can close
       the last idle gap and cause endless loss of lock.
     - serious
     - Keep trimming in lock from the filtered bang-bang output, and trim again after a loss
       of lock with the randomizer on.
     - Built. ``tb/pll_ctrl_trim_tb.sv``: a sustained answer moves the code one step after 16
       net answers, balanced answers hold it, the code stops at 0 and 127, tracking holds with
       its enable clear and in acquisition, and the sum is cleared on every relock. The
       transistor loop does not carry the logic's trim code (``loop_codes_from_logic``).

Review of the first transistor loop
-----------------------------------

The first loop on transistors was read the same way, by a reviewer who had no part in it, with
its own block runs of the line at ss and of Ts at two supplies, reruns of the loop bench and
of the VCO, divider and buffer benches. Its findings L1 to L10 changed the plan of the
randomizer, the pump's steering and the VCO bias. The randomizer has been rebuilt and the VCO
has not, and most rows below are still open.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The line is not starved: at ss the taps are 1.65 to 1.69 ns apart (span 13.3 ns at the
       fastest code) against 9.76 to 10.26 ns, so trim cannot reach the period and the tap-7
       pair lands in the next cycle.
     - serious
     - The starving current sets at least two thirds of the stage delay at every corner, with a
       trim that reaches the period at 97.5 and 102.5 MHz with 10% to spare, in steps of at
       most 1.5%.
     - Rebuilt: both edges starved, 12 stages a tap, a 7-bit trim with a coarse band bit. The
       stage's design runs (span against code at tt, ss and ff with seeds 0 to 3, on a later
       bias variant than the landed one) reach 9.756 and 10.256 ns with codes 25.6 to 104.3 of
       0 to 127, inside the 10% spare.
       The two-thirds rule is not met: with the starving devices fully on the span is 0.58, 0.76
       and 0.44 of the locked span at tt, ss and ff against at most 0.33 (the stacked stage's
       own delay is 44 to 76 ps of 104 ps). Listed miss (``randomizer_starving``).
       The ``line`` bench (``make line``) covers the trim's reach and the span after trim under
       mismatch (row ``randomizer_span``). With seed 1 it spans 19.14 and 7.13 ns at codes 0
       and 127 at tt, 21.67 and 9.16 ns at ss and 16.62 and 5.57 ns at ff, and settles at
       -2.77, -3.28 and -2.72% (development runs, 40 ps step). In its one sign-off run (CI of
       de89225) it gave no figure at ss seed 3 (bias in its slow state) or ff seeds 1 and 2
       (no convergence), and the trim's spare range at ss is 4.1 to 4.8% against 10%.
   * - L2
     - At 102.5 MHz the second tap-7 pulse reaches the decoder at the next clear, and with the
       span 5% long 0.43 ns after it, so refr comes without divr and the pump holds up for most
       of a period.
     - serious
     - Two sets of tap gates, mux and decoder used on alternate cycles, each tap's enable
       loaded by the line's own pulse past that tap.
     - Built. Development runs at 102.5 MHz with the span 5% long (ss) and 4.4% long (ff), the
       divider 100 ps ahead and behind and the select jumping 7 to 0 and 0 to 7 gave one refr
       and one divr edge every cycle, with 0.53 ns or more between each pair's end and its
       enable register's clock (randomizer ping-pong note). At ss the step from tap 7 to the
       next cycle's tap 0 fails: the PFD misses the tap-0 edge and holds up or dn for about
       18.8 ns (``randomizer_tap7_step``). Listed miss. The loop holds lock at tt at a 40 ps
       step (README).
   * - L3
     - The tap-skew spread is 5.7 ps rms at tt and 9.7 ps rms with the divider 100 ps ahead,
       mostly tap 0 (+17 ps) meeting a decoder still recovering from its clear.
     - serious
     - Ping-pong removes the clear and the select change from every tap's pulses.
     - Built. Development runs of the rebuilt randomizer without mismatch: 1.7 ps rms at tt in
       step, 1.5 ps rms at 102.5 MHz with the divider 100 ps ahead, 2.3 to 3.3 ps rms at ss and
       ff, worst tap 10.2 ps. Still over the 1.0 ps rms budget. The ``phase`` bench
       (``make phase``) measures all 16 pairs of tap and set at leads of 0, 50 and 100 ps:
       2.55 ps rms at tt without mismatch and 5.3 to 58.2 ps rms over tt, ss and ff with seeds
       1 to 3 (CI of de89225), mostly a difference between the two sets
       (``randomizer_set_mismatch``). Listed miss.
   * - L4
     - Static phase error is 23.8 ps of pump offset plus 39 ps of worst tap skew at tt before
       mismatch, over 60 ps. The mean skew comes from unlike refr and divr paths balanced by a
       5 fF load.
     - serious
     - Same cells on the refr and divr paths, Ts and Ts' one cell, and the pump's steering nodes
       at vctrl before turn-on.
     - The decoders' refr and divr paths are now the same cells and Ts and Ts' one cell, with
       the two inputs of the entry gate in symmetric stacks. The mean skew over taps 0 to 7 is
       -12.2 ps at tt in ``randomizer_pairs.sp`` and -1.2 ps in a development run of the same
       circuit, -5.4 to 6.1 ps at ss and ff in development runs; the two tt figures have not
       been reconciled. The pump holds 7.3,
       13.0 and 18.2 ps at tt, ss and ff without mismatch and -31 to -57 ps with seed 1 at
       tt (``pump_offset_mismatch``). The ``phase`` bench (row ``static_phase_error``) reads
       25.1 ps at tt without mismatch (development run) and 50.0 to 224.1 ps over tt, ss and
       ff with seeds 1 to 3 (CI of de89225), within 60 ps only at ff seed 1. Listed miss.
   * - L5
     - Ts moves 0.68 ps/mV at tt, so 20 mV of ripple near fr aliases to about 14 ps pp in the
       loop band against 5 ps pp.
     - serious
     - Truly starved stages on a VDD-proportional current, a local regulator if 20 mV still
       moves Ts more than 0.7 ps at ss.
     - The rebuilt stage's design runs read Ts at -1.49 to -1.53, -1.16 to -1.31 and -1.60 to
       -1.63 ps/mV at tt, ss and ff, worse than the first line, because the stage's own delay is
       most of its delay. No regulator
       is built. Listed miss (``randomizer_regulator``).
   * - L6
     - The oscillator is fitted to 14 ns runs whose varactor gates have not settled, so the
       settling run locks at 0.656 V against 0.882 V settled, and the ten-cycle run starts
       about 108 ps off in bypass.
     - serious
     - Fit to settled tuning with the divider, buffer and spine as load; the ten-cycle run
       starts in lock with the randomizer on.
     - Fixed. The fit uses settled points of ``benches/loop/vco_point.sp`` with the filter's MIM
       on vctrl, and the transistor run starts from their settled node voltages with the
       randomizer turned on by the logic. At ff the operating point left the divider partway
       through a count and the run could not start in lock, so the deck now imposes the
       divider's count as well, and the bench reads the reference driver's delay at the corner
       (``doc/notes/loop-transistor-reference.md``). The run then started 40 ps late at every
       corner and locked at tt, ss and ff in sign-off (README). The randomizer serves only the
       run's last six or seven of twelve cycles (``loop_transistor_randomized``).
   * - L7
     - The top varactor gate reaches 2.03 to 2.10 V at tt and 2.12 to 2.19 V at ff against 1.95 V.
     - serious
     - Ladder taps from a supply-independent reference, or a lower top tap.
     - Fixed with a lower top tap (1.50 V at 1.8 V) and a smaller coupling MIM on the top
       section. The ``vco`` bench's highest gate is 1.851, 1.802 and 1.876 V at tt, ss and ff,
       and the highest voltage across any tank device 1.897 V at ff (development runs,
       ``doc/notes/vco-corners.md``). The slope near 1.4 V paid for it (R1).
   * - L8
     - The settling run's 40 ps step makes the line 2.6% slow (tap 7 at 8.42, 8.47 and 8.64 ns
       at 10, 20 and 40 ps).
     - serious
     - Timing benches use a step at which halving moves the span by under 0.2%; the settling
       run uses the longest step whose span error stays under a third of the pair margin.
     - The settling run is at 40 ps on the rebuilt randomizer, checked against a 20 ps run
       (README). The rebuilt line's span moves 0.200% from 20 to 10 ps in
       ``randomizer_line.sp`` at tt, at the rule's limit. The loop bench prints its own step's
       span error from a short run of the line at 40 and 20 ps (+0.66%, +0.68% and +0.54% at
       tt, ss and ff).
       The shorter settling run's residual and worst cycle moved by at most 4.2 ps at a 20 ps
       step (``make loop-halfstep`` at tt, ss and ff), less than their margins; the line's
       span moved +0.228% from 20 to 10 ps at ff, past the 0.2% rule (``halfstep_checks``).
   * - L9
     - A lost second pulse costs a whole cycle of pump current: vctrl jumped from 0.658 to
       1.087 V and the divider slipped.
     - serious
     - A pair not finished by the end of its set's window is ended there, and the event is
       counted in a sticky status bit.
     - Built. With one divider edge removed at tap 0 (``randomizer_order.sp`` at tt) or at
       tap 3 (a development run at 102.5 MHz) divr comes 1.16 to 1.20 ns after refr at the
       window end, ``lost`` rises and the next cycles are normal. At tap 7 the ended pair's divr
       lands just before the next cycle's tap-0 refr and that cycle loses its divr, a cycle of
       pump current again. Fails at tap 7; listed miss (``randomizer_tap7_end``). The logic counts
       ``lost`` in a saturating register and a sticky bit (``tb/pll_ctrl_lock_tb.sv``).
   * - L10
     - At ss the least band overlap is 22%, band steps reach 118 MHz and the slope-to-chord
       ratio spans 0.61 to 1.11; at ff the top gate reaches 2.18 V; the tank swing at ss is
       0.73 to 0.86 V against 0.6 V needed by the divider.
     - serious
     - A band step near 70 MHz at tt and a varactor bias that holds the slope within 10% of the
       chord at ss.
     - The band unit is 170 fF, a 70 MHz step at tt. The ``vco`` bench in sign-off gives the
       least overlap as 131%, 67% and 178% at tt, ss and ff (development runs). The slope is not
       held (R1). At ss the one-stage buffer needed a 1.0 V tank swing to drive the spine past a
       quarter of the supply either side of mid-supply against 0.47 to 0.90 V from the tank,
       which L24 repairs.
   * - L13
     - The supply rule of L5 judges Ts alone, but the divr and refr paths cross the same starved
       stages over the same interval, so what reaches the PFD is the residual of the gates they
       cross at different times (encoder, tap buffers, mux, decoder). A regulator for the line
       alone would break that cancellation.
     - serious
     - Every gate from the encoder inputs to the merge gates runs on the line's supply. 20 mV pp
       at fr - 1 MHz and at 10 MHz may move the tap skew by at most 0.6 ps pp at the PFD at ss
       and ff, and a local regulator for all of these is the fallback.
     - ``benches/supply/randomizer_ripple.sp`` in the ``model`` bench at tt, ss and ff (taps 3
       and 7, 100 mV pp scaled to 20 mV pp), whose figures feed ``supply_jitter``: 6.45 ps pp at
       ss and 4.73 ps pp at ff at 99 MHz on tap 7 (CI run of 3af5049). Listed miss
       (``randomizer_regulator``).
   * - L16
     - The loop bench costs 124 CPU minutes at tt, 81 of them in a settling run of 2.1 us, and
       three corners would pass CI's two hours.
     - serious
     - A register-set lock count that the warm start sets to 16, the last 64 randomized cycles
       judged, warm-start codes for ss and ff, and the two runs in parallel.
     - The bench prints the CPU of each run. In the sign-off run of ``.ci/run`` on a clean clone
       of 1c30743 it took 50.0, 49.5 and 61.8 CPU minutes and 24 to 30 minutes of wall time at
       tt, ss and ff, and the whole of ``.ci/run`` took 1834 s.

Review of the loop at every corner
----------------------------------

The loop bench at tt, ss and ff was read again, by a reviewer who had no part in it, with the
waveforms of the CI run of 9e8546e and its own rerun of ``.ci/run`` on a slower machine.
Findings L18 to L23 concern the bench's verdict and what sign-off takes from the machine.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L18
     - ngspice takes about 1 MB for each kit transistor instance, so a deck holding the
       randomizer takes 1.6 to 2.2 GB. The loop bench at three corners held 12 ngspice runs and
       20.3 GB of the machine's 23.5 GB, and with the randomizer benches beside it the kernel's
       out-of-memory killer stopped two runs.
     - serious
     - Every ngspice run of ``pllchar`` holds one of a machine-wide set of slots (a ``flock``
       on a slot file), as many as the machine's memory holds at 2.5 GiB a run and no more than
       its cores, and waits for one to come free.
     - Unit tests of the slot count, the ``/proc/meminfo`` reading and the pool
       (``model/tests/test_slots.cpp``). ``.ci/run`` prints each configuration's peak used
       memory: 13.9 GB of 23.5 GB for ``signoff/pll.toml`` on a clean clone of 4adf68c.
   * - L19
     - The ten-cycle transistor run is not in lock: its oscillator runs about 1.7 MHz slow at the
       fitted lock vctrl, the error climbs from 45.6 to 67.6 ps at tt and to 75.9 ps at ss, and the
       verdict read only the first cycle.
     - serious
     - Two start runs measure the free-running tank and move vctrl to its 3.2 GHz point, the logic
       image is locked before the first reference edge, and every judged cycle must lie inside
       the window (``doc/notes/loop-verdict.md``).
     - Judge tests: the recorded tt sequence and a rise to 75.9 ps give not locked. In the CI
       run of 4adf68c the first divider period read 9.99991, 10.0000 and 9.99921 ns at tt, ss
       and ff, and every randomized cycle lay between 19.7 and 40.1 ps.
   * - L20
     - The ten-cycle verdict never needs the randomizer: it does not read the randomized-cycle
       count, and the pump's charge from the first edge lets the bypass cycles give the sign.
     - serious
     - At least ten randomized cycles, read from the randomizer's output switch, with the mean
       error and the charge taken over them only.
     - Judge tests: no randomized cycle, nine of ten, a charge of the wrong sign or under the
       guard all give not locked. Same CI run: 10, 10 and 11 randomized cycles, +93.7, +43.4
       and +110.3 fC over them.
   * - L21
     - The settling run is judged in its own tail: its last 64 cycles still carry 10 to 29 ps of
       the slow pole's decay, so a loop settling at +70 ps would read about +50 ps and pass.
     - serious
     - A fit of e = e_ss + A·exp(−(t − t0)/τ) over the judged cycles, with τ the slow pole of the
       loop's measured Icp, Kvco, varactor capacitance and filter R and C; |e_ss| plus the fit's
       scatter against the window, and at most 6 ps of drift between the first and last 16
       judged cycles.
     - Judge test: e = 70 − 29·exp(−(t − 0.55 µs)/0.8 µs) over 64 cycles gives not locked (the
       old judge passed it). Same CI run: e_ss −5.8, +20.2 and −28.4 ps with 0.6 to 2.8 ps of
       scatter and at most 0.5 ps of drift, τ 0.765, 1.058 and 0.524 µs.
   * - L22
     - vctrl carries 26 mV pp of ripple at twice the tank frequency, and reading it at single
       instants puts the pump's charge up to about 82 fC off, against a sign guard of about 12 fC.
     - moderate
     - Tank-period means of vctrl and of the zero node, and a 10 fC guard.
     - Judge test: a ramp with 13 mV of 6.4 GHz ripple gives its charge within 1 fC, where the
       single-instant reading is over 10 fC off.
   * - L23
     - ``.ci/run`` of 9e8546e failed after 4830 s on a slower machine because the loop bench at
       ff did not finish in its 80 minutes; at ss Kvco came from a cubic over 0.4 to 1.4 V
       (142.1 MHz/V against 134.3 to 134.8 beside the lock point), and the vctrl capacitance from
       0.9 V.
     - serious
     - Four oscillator points, two on each side of the stored lock vctrl (Kvco from their cubic
       at the lock point, the capacitance interpolated there), a settling run 16 cycles shorter,
       one start run for the ten-cycle run, the transistor deck tried first without gmin
       stepping, and 100 minutes for the bench.
     - Fit test: the ss points give 134.2 MHz/V at 0.7845 V. ``.ci/run`` of 4adf68c took 1978 s
       on 8 cores, and the loop bench 55.8, 52.5 and 65.9 CPU minutes; ff was over its 60. In
       the CI run of 74a7b27 it took 43.7, 42.9 and 52.9.

Review of the jitter and supply estimates
-----------------------------------------

The integrated-jitter and supply-jitter estimates of the ``model`` bench, and the VCO and clock
buffer they rest on, were read again by a reviewer who had no part in them, with the noise and
supply decks, the code that turns them into figures, the loop model's transfers and a run of
``.ci/run`` on a clean clone of 75952e0. Findings L24 to L28 concern the buffer's gain and the
estimates' bookkeeping.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L24
     - At ss the clock buffer needs 1.0 V of differential peak swing to take the spine past a
       quarter of the supply either side of mid-supply, against 0.47 to 0.90 V from the tank
       over the bands. The noise and pushing decks drove the buffer and divider at about 0.97 V
       at every corner, harder than the tank can.
     - serious
     - A second 6/2 µm inverter behind the self-biased input inverter of each side, DC-coupled,
       with the taper's first p device at 17 µm, and the tank-driven decks taken from the
       corner's settled oscillator point. Its first build was taken out again, because the loop
       bench's settling run at ss then found no operating point without a transient start (CI
       run of 0121dc2). It is back with a third settling try that sets the line's bias by
       nodeset from the line-alone run at the same codes.
     - The ``vco`` bench prints ``buffer_need_over_least_swing`` (at most 0.8): 0.456, 0.745 and
       0.169 at tt, ss and ff in the CI run of 74a7b27, where the loop locked at every corner. The tank decks fail a drive at which either
       buffer output does not pass a quarter of the supply either side of mid-supply. The
       divider's need at ss is still open (``div32_swing``).
   * - L25
     - The two sets' offset line was added as \|H(fr/2)\|·a/2 rms. A charge of ±Icp·a on
       alternate cycles has an fr/2 component twice that of the averaged model, so the line is
       √2·\|H(fr/2)\|·\|a\|/2 rms.
     - moderate
     - The line's rms is √2·\|H(fr/2)\|·\|a\|/2 (``set_offset_line_rms``).
     - A test of the loop model's event simulator with +a and −a on alternate cycles
       (``model/tests/test_sample_figures.cpp``). The simulator reads 2·\|H\|·a·π²/8 at the
       divider edges, the extra factor being the lines at 3fr/2, 5fr/2 and above folded onto
       fr/2 by the sampling, and the test holds it within 2%.
   * - L26
     - The reference and divider path noise terms timed the bypass gates, which carry no edge
       in lock, and not the gates that the randomized path crosses.
     - moderate
     - The block-noise run times the encoder's input gates, the pulse cells, the decoders' edge
       cells and the merge and output gates of the path that ``rnd_out`` high selects, each gate
       that one edge crosses alone.
     - The block-noise run prints a sigma for each such gate (0.224 and 0.223 ps for the two
       paths at tt seed 1, development run). The decoders' TSPC flops have no bias point and
       are not timed (``block_noise_flops``).
   * - L27
     - The third supply attempt's residual (0.66 ps pp at 99 MHz) is below what its own RC
       filter allows (0.93 to 1.21 ps pp), and its runs share a 1.1 ps start offset.
     - moderate
     - The study is rerun from an operating point at the raised supply when the supply row is
       next attempted; div32's own pushing is the first block to fix.
     - Not run yet (``supply_jitter``).
   * - L28
     - The ff worst of the supply sweep was read at 101.89 MHz of ripple, outside the row's 10
       to 100 MHz.
     - minor
     - The alias point is min(fr − f_peak, 100 MHz), and 100 MHz is also run with the 102.5 MHz
       reference.
     - A unit test that every swept ripple frequency lies within 10 to 100 MHz
       (``model/tests/test_loop_supply.cpp``).
   * - L29
     - At -40 °C with tt or ss transistors div32 miscounts or stops and clkbuf's output stays low
       from the tank's own swing.
     - serious
     - Low-Vt gain stages, each AC-coupled with its own feedback.
     - ``make crossings`` (``benches/crossings/sweep.sh``).
   * - L30
     - With the divider 250 to 300 ps or more ahead, a pair's two pulses merge on the later taps
       and the window end's divr makes the PFD pump up where down is due.
     - serious
     - None yet: the early-divider guard is not built (``early_divider_guard``).
     - ``make lead-sweep`` (``benches/phase/lead-sweep.sh``).
