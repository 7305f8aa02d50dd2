Design review
=============

The plan was reviewed before design work by reading and hand calculation. Each finding below was worked as a concrete failing case, and the plan was changed for it. No limit was eased. The cases numbered 11 to 15 came from a second reading of the plan and the specification, and no simulation was run for them. The last column names the test or run that covers each finding. Where that part is not built yet, the finding also stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Spur at 500 MHz offset at ff_cold, N = 8, lock at 90 deg. R and C at 0.8 move the ripple pole from 51 to 80 MHz and leave 8.4 mV on vc, which gives -34.6 dBc at the highest Kv. The ripple had been budgeted with typical passives.
     - fails spur_500
     - Ripple budgeted at ff_cold with the highest Kv. C = 15 pF, R1 = 100 kOhm, R2 = 13 kOhm, C3 = 1.0 pF and a lower Kv/f give 2.3 mV and -45 dBc there.
     - loop bench, rows spur_250 and spur_500 at every corner
   * - 2
     - Bandwidth at K/2pi = 96 MHz is 14.5 to 15.5 MHz, because the -3 dB point lies 1.3 to 1.45 times above m K and not at m K.
     - fails bandwidth_high
     - Bandwidth and peaking are taken from the exact closed loop with C3. K/2pi is held to 27 to 68 MHz, which gives 4.4 to 11.2 MHz and at most 1.8 dB of peaking.
     - model bench, rows bandwidth_low, bandwidth_high and peaking (not built, pending)
   * - 3
     - Overlap of the two top codes at ss_hot with a linear binary bank is 20.4 % of the upper band's span.
     - fails band_overlap
     - 15 thermometer units in geometric progression, so every step is about 12 % and overlap about 50 %.
     - osc bench, row band_overlap at every corner
   * - 4
     - Band ends within 1 % of the targets at the extreme corners, and an RVT follower that is off at vc = 0.3 VDD at ff_cold.
     - fails band_low, blocks N = 6 at ff_cold
     - Bank spans 0.82 to 4.4 GHz at tt. The follower is SLVT with vc - Vgs of at least 50 mV at 0.3 VDD.
     - osc bench, rows band_low and band_high; crossings run (not built, pending)
   * - 5
     - Cold start at ss_hot, N = 10, top band: eight taps, a count of +-1 in 64 and the lag of C during hold leave up to 6 % error against a lock-in of 2.7 %, and a second search brings lock to 5.95 us.
     - fails lock_time
     - 16 taps chosen from counts over 128 cycles, hold switches on vc and vcap, a nearest-of-two band step, and only the level search repeated after a failed check.
     - vc_hold bench (hold switches on both nodes); model bench row lock_time and the logic bench retry case (not built, pending)
   * - 6
     - At ss_hot, N = 10, the search ends at code 0 with a count of 55 to 57 and flags a reachable target as out of range.
     - blocks lock
     - Out of range only when band and level are both at an end and the count is still off on that side.
     - logic bench cases at both edges (not built, pending)
   * - 7
     - With no reference the sequencer never leaves reset, a lost reference freezes the status at locked, and a level-sampling detector raises false alarms.
     - fails logic_bench
     - Bias and oscillator start from the enable pin with band 8, a reference toggle flop is watched from clk_div, and the pins locked and ref_absent come from the clk_div domain.
     - logic bench cases (not built, pending)
   * - 8
     - A 2 % frequency step from a lock phase of 126 deg swings the phase past the detector's fold at 180 deg.
     - cycle slip, voids agreement rows
     - Lock point kept between 72 and 108 deg, window comparator thresholds at 0.25 and 0.75 VDD, relock after a flagged window.
     - rows window_high and window_low of the win_comp bench; step bench agreement rows and model assertion (not built, pending)
   * - 9
     - The NAND latch's q has a duty of 50 % plus one gate delay over the period, about 52 %, and 56 % with the 3 sigma spread at ss_hot.
     - fails duty_high
     - The output is taken from matched events of q and qb by the differential stage in clk_buf.
     - rows clk_buf_duty_2000 and clk_buf_duty_2500 of the clk_buf bench (systematic duty); duty bench rows duty_low and duty_high (not built, pending)
   * - 10
     - An 800 ns loop run at 2.5 ps is at least 320 k steps, 11 to 22 minutes before step cuts.
     - erodes CI time
     - Split into a loop deck (about 600 ns) and a step deck (about 450 ns) that run in parallel.
     - CPU time of the loop deck at tt and ss_hot recorded in the loop reference; step deck (not built, pending)
   * - 11
     - The reference runs at 200 MHz during the band search and then settles at 250 MHz. The band found tops out near 1.8 GHz, the level search ends at the top tap, the check fails, and the sequencer repeats only the level search, forever.
     - blocks lock
     - The band search is repeated when the level search ends at an end tap with the count still off, after a second failed check, and after any loss of lock.
     - logic bench case with a reference that settles after the band search (not built, pending)
   * - 12
     - After a reference gap the clk_ref lock state was never cleared, so locked rises as soon as the reference returns. With enable low, the clk_div flop behind locked has no clock and stays high.
     - wrong status
     - ref_absent clears the clk_ref lock state asynchronously and a fresh check is needed. The clk_div locked flop is cleared asynchronously while enable is low.
     - logic bench cases: reference lost and returning, enable falling while locked (not built, pending)
   * - 13
     - Duty cycle is judged only at 2.0 GHz, but the fixed skews of latch, steering and buffer give 55.6 % at 2.5 GHz with the same 22.5 ps.
     - fails duty_high at 2.5 GHz
     - The duty bench runs its mismatch seeds at 2.0 and 2.5 GHz and prints the worst figures. The duty budget is set at 2.5 GHz.
     - duty bench (not built, pending)
   * - 14
     - A hold released near the unstable point of the XOR's falling slope (270 deg) makes the phase cross 360 deg inside the check window, the check fails, and the retry takes cold start to 4.56 us.
     - fails lock_time
     - A count off by one repeats the 64-cycle check before any new level search (812 cycles, 3.25 us). Lock time is measured over closing phases, including the unstable point.
     - model bench lock_time over closing phases; logic bench case (not built, pending)
   * - 15
     - The absent-reference toggle flop has an 8 ns period. With clk_div near 125 MHz (band 8 at N = 10 between tt and ss_hot) it is sampled at the same level every time, and ref_absent rises with a healthy reference.
     - false alarm, start-up can repeat
     - The clk_div domain watches the reference divided by 8 (32 ns period), so it always samples both levels, with the same 32-cycle timeout.
     - logic bench case with clk_div at half the reference (not built, pending)

One suggestion was not taken: feeding the loop bench from the model bench's results, because benches share no results. The loop bench characterises the band that it uses instead.
