Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases
through it at the worst corner. A second review of the plan added the SPEED
kick case, and a read of the first cut's netlists and runs added the cases
after it, with the layout's. Each finding names the run that covers it and how
that run stands. The figures of the first twelve rows are from ``signoff run
signoff/monitor.toml`` on the schematic (commit 5bd4ffd). The rows after them
are from the same command with the extracted bank, as ``.ci/run`` ran it on
commit af29e5c, and the last seven rows, from the second review of the plan,
as it ran on commit 1b18233, apart from the rows of the bank's wiring, the
large pin move, the CI time and the SPEED-toggle park, whose figures come from
the run of commit cc5e526 that the README lists. A review of the design as
built added the last eight rows. Their figures come from the clean-clone run of
``.ci/run`` on commit d30789c, and from the ``signoff sim`` runs that the design
notes name, on the same netlists.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - Hysteresis at 3.00 V falls under 15 mV at ss, 3.0 V, 0 °C: DIBL of a
       short pair and a slope factor of 1.15 to 1.25 give 10 to 15 mV with
       alpha = 8/7.
     - serious
     - NMOS cascodes at VCAS on the pair drains, pair 80/4 um (40/2 um since the
       large-move rows' second attempt), alpha = 7/6.
     - ``hysteresis_300_slow`` and ``_fast`` at every corner. Met, 25.0 mV
       at worst (slow corner, fast mode).
   * - Gate-drain kickback at TAP425 and TAP440 when the latch flips in fast
       mode opposes the flip and can make it re-trip.
     - serious
     - The cascodes hold the pair drains still. The function bench counts
       every edge and prints the largest input kick at a transition.
     - ``function`` at every corner. Met at all three, largest kick at a
       transition 0.05 mV at the comparator input (tt).
   * - Speed-up capacitors of a few pF let TAP300 jump, swing back and
       settle over 100 us, so a 4.40 to 2.70 V brown-out switches ABOVE_3V00
       three times.
     - serious
     - A compensated pair, tuned with the string's own capacitance. It came
       out at 45 and 63.6 pF (see the design notes).
     - ``function`` brown-out and hot-plug edges in fast mode. Met at all three
       corners.
   * - The slow-mode delay budget rested on loads and a bias current the plan
       could not give (1 pF load nodes, I = UT ln(8)/R without n).
     - serious
     - Long narrow load units near IC = 1, each output node under 0.3 pF; R
       set for UT ln(8)/R = 20 nA.
     - ``delay_slow`` at every corner. Met, 23.5 us at worst (slow).
   * - The start-up row could not pass a 1 ms supply ramp when time was
       counted from the start of the ramp.
     - serious
     - Time is counted from VDD crossing 3.0 V (or reaching its final value
       where that is 3.0 V), EN rising or VREF arriving.
     - ``startup`` at every corner. Met then, 368 us at worst (slow), on the
       schematic bank; the later start-up bench, which counts every wrong
       level, misses the row (see below).
   * - The planned noise method read 2 to 8 times low and left the latch
       state to chance.
     - serious
     - ``inoise_total`` over 1 Hz to 100 kHz with the cell source as input,
       the latch held low by ``.nodeset`` 5 mV above the centre.
     - ``noise`` at every corner. Met, 0.41 mV at worst (slow). The bench
       reads the latch states, the bias current and the gain back after each
       analysis and refuses a figure where one is wrong.
   * - The trip ramp rate was not given, and a fast ramp adds twice rate times
       lag to the hysteresis.
     - minor
     - 2 mV/ms in slow mode and 3.5 mV/ms in fast mode, from 6 mV before each
       threshold to 38 mV past it, where every trip of the sampled runs lies
       (7.6 to 32.2 mV past its threshold), with 50 us steps and trtol 1.
     - ``trip_slow`` and ``trip_fast``.
   * - SPEED changing inside a window was never exercised.
     - minor
     - The function bench parks the cell and toggles SPEED both ways.
     - ``function``, together with the last case below.
   * - VREF missing or late leaves the outputs undefined.
     - minor
     - VREF must be valid before EN. The start-up bench has a case with VREF
       arriving after EN.
     - ``startup``. Open: with VREF 0.2 ms after EN the outputs go high with
       EN and the last wrong output falls 0.39 ms after VREF at tt.
   * - The centre budget was optimistic (rhigh width term, load units near
       IC = 1).
     - minor
     - Random total 14 mV at 4.40 V (3 sigma), 11 mV margin.
     - ``centre_*`` rows with 30 samples at three corners. Met, worst
       4.3839 V at 4.40 V (slow corner, 3 sigma).
   * - The hysteresis is sensitive to load mismatch (1 % on alpha moves it by
       6.5 %).
     - minor
     - Load stacks keep sigma(alpha) near 1.4 %.
     - The spread over the mismatch samples goes into the datasheet, which is
       not written yet.
   * - A SPEED change at 4.40 V with ABOVE_4V40 high drops the tail 12.5
       times, so the pair's sources and drains move about 70 mV and pull
       TAP440 through the pair's overlap capacitance. Near a trip this flips
       the output, and a bench that parks only at the centre misses it.
     - serious
     - The bench toggles SPEED both ways in both output states, at the centre
       and 5 mV inside each trip. Sub-tap capacitor pairs alone were not
       enough: 5.5 fC a toggle still flipped ABOVE_4V40 parked 5 mV above its
       lower trip. REF425 and REF440 now reach their comparators through an
       RC matched to the sub-tap, so the kick is common mode.
     - ``function`` at every corner, and the project's own row
       ``speed_toggle_kick`` (at most 1.36 mV at the comparator input). Met,
       1.33 mV at worst (fast corner).
   * - Power-up, EN and a late VREF raise outputs falsely. Node x of each
       output stage starts at 0 V, and the pairs' channel charge kicks the
       taps when the tails start (ABOVE_4V40 high from 96 to 360 us after a
       1 us ramp with the cell at 4.30 V, slow corner).
     - serious
     - None yet. Three repairs failed (see the design notes): a qualified
       enable from the bias block met tt and slow but not fast and stopped
       transient operating points; a copy of the sub-tap network on the REF
       side with a timed bank enable met tt, slow and fast but lost the
       function bench's operating point; the same with REF ties and a softer
       release missed the late-VREF case at 4.32 V at tt and lost the
       function bench's operating point again.
     - ``startup`` with the cell at 2.90, 4.10, 4.32 and 4.55 V after both
       supply ramps, EN, a late VREF and a fast-mode ramp, where a wrong
       level or a second edge is a miss. Open, with misses at every corner.
   * - SPEED rising connects the 23 fast-mode gates at 0 V to the reference
       node and starves every tail for over 10 us, and SPEED falling turns
       both gate switches on at once.
     - serious
     - The fast-mode units keep their gates on the reference, and one switch
       grounds their sources. The step bench adds a step 5 us after SPEED
       rises.
     - ``speed_toggle_kick`` and ``delay_fast`` at every corner on the
       extracted bank. Met, 1.263 mV at worst (fast corner), and ``function`` clean at every corner.
   * - The noise bench linearised a circuit with no current at the slow
       corner and printed volts.
     - serious
     - Each state is reached by a DC sweep from outside its window and held
       by a ``.nodeset`` of every node of the swept solution, with Newton
       alone. The bench reads the pair and load currents, OUTB-OUTA, the
       outputs, the bias current and the gain back after each analysis.
     - ``noise`` at every corner on the extracted bank, 1 mV inside each trip
       in both states. Met, 0.3957 mV at worst (slow corner).
   * - Chatter on a slow ramp or after a step was only a note.
     - serious
     - The trip benches print the most edges on one slow crossing and the
       step bench the most edges after one step.
     - Own rows ``edges_per_crossing_slow`` and ``_fast`` (every corner and
       sample) and ``edges_per_step``. Met, one edge on every crossing and step.
   * - Instances with m= share one mismatch draw (fast-mode units, xwide,
       TAP300 MIM units).
     - minor
     - Every unit is its own instance.
     - ``centre_*`` rows with 30 samples.
   * - The cell is a ramped source, where the specification has a capacitor
       with series resistance.
     - minor
     - A 1 uF cell behind 1 kOhm, moved by a current source, gave the same
       trips within 0.13 mV at tt, so the source stays, because the transient
       operating-point fallback cannot keep a capacitor's charge.
     - One trip_slow run at tt, outside CI.
   * - The function bench's pin source had repeated PWL time points.
     - minor
     - Every PWL time is now strictly increasing.
     - The run logs of every bench, read once.
   * - In the drawn bank the TAP track ran beside a pair-drain track (30.5 fF)
       and the REF track beside VCAS, so a SPEED change kicked the taps more
       than the references (1.669 mV against 1.36 mV at the fast corner).
     - serious
     - Each input track runs between VCAS and one pair drain.
     - ``speed_toggle_kick`` on the extracted bank. Met, 1.263 mV at worst (fast corner), and ``function`` clean at every corner.
   * - ngspice finds the running monitor's operating point only through its
       transient fallback (``optran``): the function bench lost its point at
       sf, 3.0 V, 0 °C, and the step bench started a dead reference at fs,
       3.0 V, 0 °C.
     - serious
     - Every transient bench starts with VDD, VREF and EN at 0 V and raises
       them with real edges, then holds the cell for 12 ms before its
       stimulus. The ``optran`` line is gone. The stability bench and the
       model bench's bank runs get a starting guess for every latch and node x.
     - Every bench at tt, slow and fast, none through the fallback. The
       function bench at sf_cold and the step bench at fs_cold now run
       (``doc/crossings.rst``).
   * - The extracted bank is 3 to 4 times slower than its schematic, and the
       slow-mode delay was judged at ss, 3.0 V, 0 °C, where ss, 3.6 V, 0 °C
       is worse.
     - serious
     - The bank is redrawn with each channel's nets inside the channel: units
       in columns with their tracks over the gates and drains, Metal3 straps,
       Metal4 risers, and only ports and rails on the spines. OUTA carries
       42.8 fF (about 24 fF of metal, the rest the load gates' poly), x 4.9 fF
       and the tail 27.8 fF. The delay rows are also judged at ss, 3.6 V, 0 °C.
     - ``delay_slow_high_supply`` and ``delay_fast_high_supply``. Met, 26.7
       and 3.07 us. The step bench at tt gives 1.23 and 1.19 times the
       schematic's delays with the 40/2 um pairs, and gave 1.20 and 1.16
       with the 80/4 um pairs (design notes).
   * - A large pin move leaves TAP300 13 mV off at the pin for 100 us, so a
       brown-out landing 10 mV past the 3.00 V trip is seen 0.5 ms late.
     - serious
     - The string's strip bodies are split between VSS and a VBAT well so that
       their capacitance divides like the resistors, and shorted rhigh strips
       balance the comparator gates, and the input pairs are 40/2 um, with a
       quarter of the gate charge. The function bench lands the pin 10 mV
       past the 3.00 V lower trip after 4.40 V and past the 4.40 V upper trip
       after 0 V, and gives the tap error 20 us after every step.
     - ``landing_delay`` and ``tap_settling`` at every corner. Both missed
       after three recorded attempts (6.5 to 43.5 us and 1.2 to 5.9 mV), and
       met since each tap's ratio is set by MIM alone (last rows): 11.05 to
       17.75 us and 0.697 to 1.46 mV.
   * - A fourth channel would take CI over 120 minutes on a machine with two
       cores.
     - minor
     - The physical start, a function bench of three runs, trip benches with
       nine latch flips a run, a start-up fault aimed at the supply bench, and
       dummies drawn so that they form no device, which took a quarter of
       every run's time.
     - The time of ``.ci/run``, in the README. With three channels it took 24.4
       minutes and 151 CPU-minutes on 8 cores at commit 1b18233 (78.1 minutes
       pinned to two cores), and 29.3 minutes and 174 CPU-minutes at commit
       7ff2f4e, whose benches park in both modes, land the pin after large
       moves and take shorter steps where latch flips stopped runs. At commit
       cc5e526 it took 22.8 minutes and 131 CPU-minutes on 8 cores, and 65.9
       minutes pinned to two cores. Met for three channels.
   * - The supply bench can pass with the reference dead.
     - minor
     - It reads the voltage across the bias loop's resistor and gives no
       figure below 5 mV.
     - ``supply_slow`` and ``supply_fast``; the planted start-up fault now
       aims at ``supply_slow`` and was caught.
   * - A SPEED-toggle park can sit past the trip of the mode it enters.
     - minor
     - The parks bench finds the standing trips of both modes and parks 5 mV
       inside each, starting in the other mode, and judges the distance left
       to the trip of the mode that SPEED enters.
     - ``speed_toggle_margin``, ``speed_toggle_clean`` and
       ``speed_toggle_kick``. Met, with 2.3 mV left at worst (slow corner);
       with the 80/4 um pairs only 0.012 mV was left at the fast corner
       (design notes).
   * - The hysteresis rows included the ramp lag.
     - minor
     - The trip benches pass each band up at two rates and take the standing
       trips from them. What lag remains is in the design notes.
     - ``hysteresis_*`` rows at every corner. Met, 25.67 to 45.83 mV.
   * - The sub-tap MIM pairs divided 1.8 % below their resistor ratio and
       rhigh bodies with no corner made up the rest, so 20 us after a large
       move the sub-taps were 5.4 mV off at the pin at the slow corner and
       5.9 mV at the fast corner, and a landing above 4.40 V was seen after
       43.5 us.
     - serious
     - MIM and cparasitic alone divide every tap at its resistor ratio. The
       loads with no MIM corner (gates, strip bodies, MIM perimeters, the
       bank's wiring) are balanced by rhigh bodies over the VBAT well at
       a/(1 - a) times their load, trimmed once between the slow and fast
       corners. The sub-tap pairs and REF filters are 12 pF, since the
       pairs' charge still moves with the MOS corner.
     - ``tap_settling`` and ``landing_delay`` at every corner, and the
       function bench at ss, 3.0 V, 0 °C with cap bcs and at ff, 3.6 V,
       70 °C with cap wcs (``make crossings``). Met, 1.467 mV and 18.05 us
       at worst, both at ss with cap bcs (design notes).
   * - The MIM bottom plates' parasitics were missing and sat on the taps:
       about 221 fF on TAP300 and 20 fF on each sub-tap took the tap error to
       17.8 mV and the landing to 171 us at tt.
     - serious
     - Each bottom plate is on the stiffest node its capacitor touches
       (VBAT, TAP300, VSS), and every plate's Metal5 to substrate capacitance
       is a cparasitic in ``cells/ladder.sp`` (221 fF on VBAT, 82.9 fF on
       TAP300), within TAP300's MIM ratio.
     - The same rows. Met.
   * - The 2.00 V pair works in triode over most of the cell's range, and its
       charge (0.35 pC from 1.2 to 2.64 V) is too large for a 6 pF sub-tap.
     - serious
     - Not built yet. TAP200 is to get a MIM pair of its own, sized for that
       charge and built by the two rows above, with landings 10 mV past the
       2.00 V trips.
     - Open, with the fourth threshold in ``signoff/pending``.
   * - The VBAT wells' junction to the substrate was not in the netlist, and
       the pin table said only the ladder and its capacitors touch VBAT.
     - minor
     - Two wells in ``cells/ladder.sp``, 47 by 422 um and 21.5 by 218 um, as
       the kit's n-well to substrate junction (an isolbox with its p-well tied
       to the well, since the kit has no plain well diode). The pin tables name
       it.
     - ``battery_current`` (fast corner, 70 °C). Met, 87.1 nA against 87.0 nA
       without the wells.
   * - The balance strips assume the kit's rhigh body capacitance, which has
       no corner and no voltage dependence, while poly over a depleted n-well
       has less.
     - minor
     - No element of the kit with a modelled corner follows the gates
       without the MIM corner, so the assumption is stated. A 20 % error in
       every balance strip takes the tap error to 8.4 to 12.2 mV and the
       landing to up to 82 us.
     - Scratch runs of the function bench at tt, slow and fast with the
       strips 20 % smaller and larger (design notes). Unmet in those runs;
       the rows hold with the kit's model as it is.
   * - Every bench decouples VDD with 1 nF, about 0.7 mm2 of MIM, and the
       datasheet did not say so.
     - minor
     - The datasheet states the supply source and decoupling behind its
       figures.
     - The function and start-up benches at tt with 20 pF. Function clean
       with the same figures, start-up with the same wrong-level edges as
       with 1 nF and none added (design notes).
   * - Small asymmetries in the extracted bank: da 12.7 against db 14.7 fF,
       TAP to da 3.16 against REF to db 3.58 fF.
     - minor
     - The second pair row takes its tracks in the mirrored order.
     - ``signoff run signoff/bank.toml``: 13.5 against 14.0 fF and 3.28
       against 3.47 fF. Reduced, not removed (design notes).
   * - VBAT at 5.5 V with VDD present has no row.
     - minor
     - None needed. The pins bench is in ``make crossings``.
     - The pins bench at tt gave all three outputs high and 73.9 nA at the
       pin at 5.5 V.
