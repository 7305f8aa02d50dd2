# Controller

The controller is synthesisable SystemVerilog under rtl/. It starts the loop, picks the oscillator band and the hold tap, closes the loop, checks lock and watches the reference. Most of it runs on the reference (clk_ref, 4 ns). Counting of the divided clock and the reference watch run on clk_div. The enable pin en resets every flop asynchronously while it is low, except the two phase samplers and the two pair checks after them, whose data comes from a flop that en resets.

| Module | File | Function |
|---|---|---|
| jinrel_ctrl | rtl/jinrel_ctrl.sv | top, resets, override multiplexers and the registered code outputs |
| jinrel_seq | rtl/jinrel_seq.sv | start-up sequencer, retry rules, delay line reset and pair enable |
| jinrel_search | rtl/jinrel_search.sv | band search and level search |
| jinrel_lockdet | rtl/jinrel_lockdet.sv | clk_div counter, check and lock windows, phase monitor, reference watch, the locked and ref_absent pins |
| jinrel_regs | rtl/jinrel_regs.sv | register port |
| jinrel_sync, jinrel_reset_sync | rtl/jinrel_sync.sv, rtl/jinrel_reset_sync.sv | two-flop synchroniser and reset synchroniser |

## Ports

| Port | Direction | Width | Description |
|---|---|---|---|
| clk_ref | in | 1 | reference, 250 MHz |
| clk_div | in | 1 | divided clock from the core (f_out/N) |
| en | in | 1 | IP enable, active high, low resets every flop asynchronously |
| vc_hi, vc_lo | in | 1 each | window comparator outputs, asynchronous |
| reg_we | in | 1 | register write strobe, sampled on clk_ref |
| reg_addr | in | 4 | register address |
| reg_wdata | in | 8 | write data |
| reg_rdata | out | 8 | read data, combinational from reg_addr |
| therm | out | 15 (15:1) | thermometer lines t1 to t15, therm[k] = (band >= k), band 0 is the fastest |
| s0, s1 | out | 1 each | div345 ratio: /3 (0, 0), /4 (1, 0), /5 (0, 1), so N = 6, 8, 10 |
| hold | out | 1 | forces vc and vcap to the selected tap |
| level | out | 4 | hold tap l0 to l3, tap k at (0.3 + 0.4 k/15) VDD |
| locked | out | 1 | lock flag, from a clk_div flop that the lock state and the phase monitor clear asynchronously |
| ref_absent | out | 1 | absent reference, from a clk_div flop |
| out_of_range | out | 1 | the reference lies outside what the bands reach |
| dll_rst_n | out | 1 | delay line reset, active low: low holds the DLL at its shortest delay |
| pair_en | out | 1 | high engages the second detector of the quadrature pair |

After reset the outputs select band 8 (therm = 0x00ff), level 8, hold high and N = 8, with dll_rst_n and pair_en low. The bias and the oscillator start from en in this setting, so clk_div runs before any reference edge arrives.

The level outputs l0 to l3 end at the select tree of the hold circuit, whose levels carry 512 to 1536 fins of gate. The hold circuit buffers each code bit itself, so each code port presents 4 fins of gate (control voltage blocks' reference), and the controller's outputs are plain flops with no special drive. therm, level and hold are flops, so the codes change together on one clk_ref edge.

## Registers

Registers are written on clk_ref when reg_we is high and read combinationally.

| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0 | CTRL | read, write | bit 0 restart (write 1, reads 0), bits 2:1 nsel (0: N = 6, 1: N = 8, 2: N = 10, 3: reserved, a write of 3 leaves nsel unchanged) | 0x02 |
| 1 | BAND_OVR | read, write | bit 4 band override enable, bits 3:0 band | 0x08 |
| 2 | LEVEL_OVR | read, write | bit 5 hold while overridden, bit 4 level override enable, bits 3:0 level | 0x08 |
| 3 | STATUS | read only | bit 0 locked, bit 1 ref_absent, bit 2 out_of_range, bit 3 fail, bits 7:4 sequencer state | |
| 4 | RESULT | read only | bits 3:0 band in use, bits 7:4 level in use | |
| 5 | COUNT | read only | last window count: the check or lock window in states CHECK and LOCKED, the search window otherwise (low 8 bits) | |
| 6 | ATTEMPTS | read only | bits 2:0 calibration attempts since the last lock or restart | |
| 7 | PAIR | read only | bit 0 pair_en, bit 1 dll_rst_n | 0x00 |
| 8 to 15 | | read only | read as 0 | |

STATUS bits 0 and 1 are the locked and ref_absent pins brought into clk_ref through two-flop synchronisers. While the reference is stopped the register port has no clock, so STATUS cannot be read then, and the pins are the only status.

A written setting reaches the core only once the sequencer has spent 8 cycles in START after the restart that the write caused. By then locked has fallen at the pin, so a new ratio or band never moves the divided clock under a raised lock flag. Reads of CTRL, BAND_OVR and LEVEL_OVR return the written values at once.

## Sequencer

| Code | State | hold | What happens | Next |
|---|---|---|---|---|
| 0 | START | high | band 8 and level 8 (or the overrides) applied, 40-cycle wait for the bias and for vcap to settle, delay line held in reset | BAND, or LEVEL with the band overridden, or CLOSE or PARK with both overridden |
| 1 | BAND | high | band search | LEVEL, or CLOSE or PARK with the level overridden |
| 2 | LEVEL | high | level search | CLOSE, or START or FAIL when the search ends at an end tap with the count off |
| 3 | CLOSE | low | 64-cycle wait for the loop to pull in | CHECK |
| 4 | CHECK | low | 64-cycle check window | LOCKED, CHECK again, LEVEL, START or FAIL |
| 5 | LOCKED | low | back-to-back 64-cycle lock windows, pair engaged once the DLL's wait has passed | START on loss of lock |
| 6 | FAIL | high | stays at the last band and level, fail set | START on a restart |
| 7 | PARK | high | band and level held at the override, no lock | START on a restart |

Codes 8 to 15 are not used.

### Delay line and pair

The controller drives the reset of the quadrature pair's delay-locked loop (DLL) and the switch that engages the second detector. dll_rst_n is low while en is low, while ref_absent is high, while out_of_range is high and in every cycle of START, which covers every calibration start, retry and restart. en and ref_absent clear it asynchronously through the sequencer reset. It rises on the clk_ref edge on which the sequencer leaves START, so the line starts from its shortest delay at every calibration.

The ruler line of the DLL follows N/4 oscillator periods, which are a quarter of the reference period only once the loop has locked. The DLL's wait is therefore counted from the start of CLOSE, the clk_ref edge on which hold falls. pair_en rises on the first edge on which the sequencer is in LOCKED and at least DLL_WAIT = 192 reference cycles (768 ns) have passed since hold fell. It falls on the edge on which the sequencer leaves LOCKED, which it does only toward START, so it falls with dll_rst_n. Until it rises, the first detector drives both resistors, so the loop pulls in and passes its check on the first detector alone, and the pair is engaged on a locked loop.

DLL_WAIT covers CLOSE and CHECK (128 cycles) and 64 cycles (256 ns) more, 8.5 time constants of a DLL of 30 ns after the check has shown the loop locked. After a first check that passes, pair_en therefore rises about 60 cycles into LOCKED, because the check's result reaches the sequencer a few cycles after its window. After a repeated check the wait has already passed when LOCKED is entered, and pair_en rises on the next edge. A check that fails reopens the loop, and the count starts again at the next CLOSE. A failed check that sends the sequencer back to LEVEL keeps dll_rst_n high.

| Condition | dll_rst_n | pair_en |
|---|---|---|
| en low or ref_absent high | low at once | low at once |
| START (every calibration start, retry, restart and loss of lock) | low | low |
| FAIL with out_of_range | low | low |
| BAND, LEVEL, PARK and FAIL without out_of_range | high | low |
| CLOSE, CHECK, and LOCKED before the wait has passed | high | low |
| LOCKED, at least DLL_WAIT cycles after hold fell | high | high |

Register 7 (PAIR) reads both outputs, so bit 0 low with STATUS in LOCKED means that the loop is locked on the first detector and the DLL's wait still runs. The wait does not lengthen the lock time, and in the slowest cold start pair_en rises under 4 µs after en (see Cold-start timing).

### Band search

The band search holds level 8 and makes four binary steps over the code, starting at band 8. Each step waits 4 cycles and then counts clk_div rising edges over 64 reference cycles. The target is 64 for every N, because clk_div = f_out/N. A trial band whose count is at or above 64 is fast enough and is kept, so the search moves to a higher (slower) code after a count above target. The binary steps end with a band c whose count is at least 64 and with c + 1 below it. The nearest-of-two step then picks whichever of c and c + 1 has its count closer to 64. Both counts are already known unless c = 0, and in that case band 0 is counted in a fifth step. If the search ends at band 15 with its count still at or above 64, band 15 is used.

### Level search

The level search counts over 128 reference cycles at taps 0 and 15 (vc = 0.3 and 0.7 VDD), after a 42-cycle wait at each tap. The tap whose linear interpolation between the two counts lies nearest the target of 128 is found in five cycles: four binary steps for the largest tap at or below the target, then a choice between that tap and the next. The chosen tap is applied and held for another 42 cycles before the sequencer releases hold.

The search ends at an end tap with the count off when the tap is 0 and the count at tap 0 exceeds 129 (the band is too fast even at the bottom of the window), or when the tap is 15 and the count at tap 15 is below 127 (the band is too slow at the top).

### Check and lock

After hold falls, the loop has 64 cycles to pull in. The check then counts clk_div over 64 reference cycles. It passes with a count of exactly 64 while neither window comparator flag was seen and the phase monitor saw the phase between 0° and 180° throughout the window. In LOCKED the same count runs back to back. Lock is lost when a window counts more than one away from 64, when vc_hi or vc_lo is asserted for a whole window, or at once when the phase monitor sees the phase leave 0° to 180°.

### Lock monitor

The count of the lock windows watches the frequency, and the phase monitor watches for a cycle slip. The phase is the delay from a rising edge of clk_ref to the next rising edge of clk_div, and in lock it lies inside the tuning window's 54° to 126°. div_toggle, a clk_div flop, changes at every rising edge of clk_div. One flop samples it at the rising edge of clk_ref and one at the falling edge, and a second stage on the rising edge of clk_ref takes both samples of the same reference period. For any phase from 0° to 180° the toggle changes between the two samples, and for any phase from 180° to 360° it does not. A slip must pass 0° or 180°, so it changes the comparison.

| Signal | Clock | Function |
|---|---|---|
| div_toggle | clk_div, rising | inverts at every edge, reset by en |
| rise_sample, fall_sample | clk_ref, rising and falling | sample div_toggle, no reset |
| rise_held, fall_held | clk_ref, rising | second synchroniser stage |
| phase_inside | | rise_held differs from fall_held |
| rise_agrees | clk_ref, falling | the last rising sample equals the falling sample before it, no reset |
| fall_differs | clk_ref, rising | the last falling sample differs from the rising sample before it, no reset |
| pair_kept | clk_ref, rising | cleared asynchronously while either check is low, armed again only outside LOCKED, reset by en |

The samplers take a flop and not clk_div itself because the flow's repair does not act on a clock net, so the delay from the clk_div pin to the samplers could not be held to the bound in flow/jinrel_ctrl.sdc (see Design notes). Only rising edges of clk_div are compared, so its duty cycle does not matter. The duty cycle of the reference does, because the falling sample is taken at the falling edge of clk_ref: a duty error of d % moves the 180° boundary by 3.6·d degrees.

The pair checks read the samplers half a reference cycle after each sample. The toggle does not change between a falling edge of clk_ref and the next rising edge, so at the falling edge rise_agrees finds the last rising sample equal to the falling sample before it. It does change between a rising edge and the next falling edge, so at the rising edge fall_differs finds the last falling sample different from the rising sample before it. Both checks stay high for any phase from 0° to 180°, and a phase that leaves that range clears one of them. Either check low clears pair_kept asynchronously, and pair_kept low clears the locked flop asynchronously, so locked falls a few gate delays after the clock edge of the check.

In LOCKED, phase_inside low or pair_kept low is a loss of lock in the same cycle. The sequencer goes to START and lock_state falls at the next reference edge, which also clears the locked flop. pair_kept is armed again only on a reference edge with lock_state low, so locked stays low until a new check has passed and lock_state rises. locked then rises as before, three clk_div edges after lock_state. Both clears are released only while the clk_div synchroniser of lock_state still holds a low, so the flop's D equals its Q at the release. STATUS bit 0 follows the pin through its two-flop synchroniser two reference cycles later.

| Phase leaves 0° to 180° | Sample that sees it | Check that clears locked |
|---|---|---|
| falling through 0° (reference slower than clk_div) | rising sample at the reference edge where clk_div's edge has moved ahead | rise_agrees at the next falling edge, D reference cycles after that sample |
| rising through 180° (reference faster than clk_div) | first falling sample taken before the toggle changes | fall_differs at the next rising edge, 1 − D reference cycles after that sample |

D is the duty cycle of the reference. The second stage and lock_state see the same exits one reference cycle later, and before the pair checks were added locked fell 2 and 1.5 cycles after the sample.

Both boundaries are folds of the detector, 90° from the middle of the tuning window, and past either of them the loop pushes the phase further away. A slip is therefore counted half a cycle from the middle of the window, at 270° (the same as −90°), which is 90° past either fold. The model's cycle_slip assertion and the logic bench count the clk_div edges in periods that start 270° after each reference rise. Counted from the reference rise itself, a slip downward would count at the fold at 0°, the very instant at which the phase leaves the monitor's range, and a slip upward only 180° past its fold, at 360°.

#### Guard band

The samplers see the phase at the controller's pins. Each sample is in doubt while the edge of div_toggle reaches the sampler's D within its setup and hold time of the sampling edge. The SDC bounds the delay from the clk_div pin through the clk_div tree and div_toggle to each sampler against the clk_ref tree's latency at that sampler, with set_max_delay and set_min_delay of +100 and −100 ps that keep the clock latency. With the SDC's clock uncertainty of 20 ps (setup) and 10 ps (hold), met bounds hold the window of doubt within −80 to +90 ps of 0° and of 180° (−7.2° to +8.1° at 250 MHz). A positive offset is a phase after the boundary.

The routed layout's own window follows from the samplers' slacks. With the set_max_delay bound M, the set_min_delay bound m and the uncertainties, the window runs from (setup slack − M + 20 ps) to (−m − 10 ps − hold slack). The flow run of commit 99fbfd1 (doc/flow.md) gives:

| Corner (5 % derate) | Setup slack | Hold slack | Window of doubt | In degrees |
|---|---|---|---|---|
| slow | 5.1 ps (rise_sample) | 70.1 ps (fall_sample) | −74.9 to +19.9 ps | −6.7° to +1.8° |
| fast | 48.3 ps (fall_sample) | 75.9 ps (fall_sample) | −31.7 to +14.1 ps | −2.9° to +1.3° |

So the guard band is −6.7° to +1.8° about both 0° and 180°. The flow run of commit 56ba226, with the pair checks, gives −75.3 to +19.1 ps at the slow corner and −32.6 to +12.7 ps at the fast corner, a guard band of −6.8° to +1.7° for that layout. The flow run of commit d69a8ff, with the DLL's wait counted from CLOSE, gives −73.4 to +20.5 ps and −31.5 to +13.8 ps, a guard band of −6.6° to +1.8°. A phase from 0° to 1.8° or from 173.3° to 180° may be read as outside and drop locked. A phase from −6.7° to 0° or from 180° to 181.8° may still be read as inside, which delays the drop. Any skew between the controller's pins and the detector's inputs in the core adds to these figures. The paths are in the timing logs of the flow bench (report_slow.log and report_fast.log, printed by flow/report.tcl).

#### Asynchronous clear

The clear of pair_kept is the AND of the en reset and the two checks, all of them flop outputs. The checks change on opposite edges of clk_ref, and while the phase stays inside 0° to 180° neither changes, so the clear net is quiet in lock and a loss of lock is a single flop falling. Taking the clear from the samplers or from the second stage directly would not work, because each of those flops changes every cycle in lock, and a comparison of two flops that change on the same edge can glitch.

A sampler goes metastable when the edge of div_toggle falls inside its window of doubt, which the guard band already covers. Its check takes it half a reference cycle (2 ns) later, so the check flop itself is not expected to go metastable. A sampler that settles to the outside reading clears locked at a phase inside the guard band, which is the safe side. One that settles to the inside reading leaves the exit to the next sample, which is also what the second stage would see.

pair_kept is armed only by a clk_ref edge with lock_state low, where lock_state still holds the locked flop clear, so no release of pair_kept reaches the locked flop while D can be high. The same SDC exception as for lock_state covers the path from pair_kept to the flop's RESETN pin (800 ps from clk_ref, no removal check). pair_kept's own clear comes from clk_ref flops (the two checks and the en reset synchroniser), so its recovery and removal are timed as ordinary clk_ref checks. With lock_state high its D equals its Q at the release, and with lock_state low the release is a plain synchronous reset release.

pair_kept is reset by en and not by the sequencer reset. ref_absent resets lock_state, which keeps locked clear, and pair_kept is armed again on the first reference edges after the reference returns, long before a new check can pass. The checks have no reset, like the samplers, because en holds the locked flop clear through its own reset until both have taken real samples.

#### Reach

A slip is committed once the phase passes the detector's unstable point, which lies as far past the fold as the lock point lies inside it. The monitor therefore has the least time when drift has moved the lock point toward the fold that a reference step drives it to. The reach is the largest reference frequency step up to which every step drops locked before its first slip, with slips counted as the model's cycle_slip assertion counts them.

The drift limit is a lock point 0.005·VDD inside the window comparator's trip on the side that the step moves toward, with the reference's duty at 49 or 51 %. Each parameter set is run with two windows: the trips that the win_comp bench measured (0.248 to 0.257·VDD and 0.740 to 0.776·VDD) and the bound of the comparator's spread over dies (0.20 and 0.80·VDD, 0.05·VDD beyond the nominal trips). The lock point then lies 39.0° to 49.5° and 34.7° to 38.7° from the detector's fold.

With locked cleared by lock_state alone, steps down reached only 9 % from the spread's bound (model, `signoff sim signoff/jinrel.toml logic` at commit 6625034, monitor_reach_pct = 9). The pair checks were added for that reason, and with them every group reaches at least 12 %, the largest step of the sweep (model, the same command at commit 56ba226, monitor_reach_pct = 12). Each group's reach was the same at N = 6 and 10 and in every set.

| Window | Step | Duty | Margin to the fold | Reach with lock_state alone | Reach with the pair checks | Least time from the fall of locked to the first slip |
|---|---|---|---|---|---|---|
| measured | down | 49 % | 47.3° to 48.8° | 10 % | 12 % or more | 1.26 cycles |
| measured | down | 51 % | 43.8° to 45.2° | 10 % | 12 % or more | 1.24 cycles |
| measured | up | 49 % | 39.0° to 45.9° | 12 % or more | 12 % or more | 1.75 cycles |
| measured | up | 51 % | 42.6° to 49.5° | 12 % or more | 12 % or more | 1.75 cycles |
| spread | down | 49 % | 38.4° to 38.7° | 9 % | 12 % or more | 1.26 cycles |
| spread | down | 51 % | 34.8° to 35.1° | 10 % | 12 % or more | 1.24 cycles |
| spread | up | 49 % | 34.7° to 35.1° | 12 % or more | 12 % or more | 1.75 cycles |
| spread | up | 51 % | 38.3° to 38.7° | 12 % or more | 12 % or more | 1.75 cycles |

The margin is taken to the detector's fold, which a duty of D moves to 360·D − 180° and 360·D. Without the pair checks, one slip came 0.25 reference cycles before locked fell in every step beyond the reach. With them no reach case slipped before locked fell, and the last column is the least time by which locked falls ahead of the first slip over the group's 66 cases.

### Retry rules

| Event | Action |
|---|---|
| check count off by one (63 or 65), comparators quiet, first time for this close | the 64-cycle check is repeated |
| first failed check after a band search | level search again |
| second failed check | band search again (through START) |
| level search ends at an end tap with the count off, band not at the matching end | band search again (through START) |
| level search ends at tap 0 with the count high at band 15, or at tap 15 with the count low at band 0 | FAIL with out_of_range |
| loss of lock, by the count, the window comparators or the phase monitor | band search again (through START) |
| a fifth calibration attempt would start | FAIL without out_of_range |

Calibration attempts are counted at each band search, or at each level search started from START while the band is overridden. The count clears at lock and on a restart. With the band overridden, a level search that ends at an end tap goes to FAIL, because no other band may be tried. out_of_range is set only without a band override.

## Mode changes

| Event | In states | Effect |
|---|---|---|
| en low | any | every flop reset asynchronously, locked and ref_absent low at once, outputs at band 8, level 8, hold high, N = 8, dll_rst_n and pair_en low |
| ref_absent rises | any | sequencer, search, lock state, code outputs, dll_rst_n and pair_en reset asynchronously to the start-up setting, registers kept |
| ref_absent falls | any | START two reference cycles later, so a fresh calibration and check are needed |
| CTRL write with restart = 1 | any | START, locked drops |
| CTRL write with a new nsel (0 to 2) | any | START, new N applied in START, locked drops |
| CTRL write with nsel = 3 or the same nsel, restart = 0 | any | none |
| BAND_OVR or LEVEL_OVR write with a new value | any | START, new override applied in START, locked drops |
| BAND_OVR or LEVEL_OVR write with the same value | any | none |

A band override fixes the band for the whole calibration, so only the level search runs. A level override without its hold bit sets the tap at which the loop closes and skips the level search. With the hold bit set the sequencer parks in PARK with hold high, so the oscillator runs open loop at the chosen band and tap. Releasing an override is a change of value, so it starts a fresh calibration.

## Cold-start timing

The waits are set by the hold circuit. vcap settles to within 1 mV in 116 ns at ss_hot (hold_settle_ns of the vc_hold_tran bench with the resistor DAC, 149 ns with the earlier ladder), and the counts reach the search about three cycles after the code outputs change (output flop, two-flop synchroniser and count register). Every wait after a level change is therefore 42 cycles, which leaves at least 39 cycles (156 ns) of settling before a count window opens. The first band count follows reset release by 44 cycles (176 ns), with vc and vcap rising from 0 V to tap 8 in that time. A band step needs only 4 cycles, because the band switches capacitance while vc stays held.

| Phase | Reference cycles |
|---|---|
| reset release (two-flop synchroniser on en) | 2 |
| START wait | 40 |
| band search, four steps of 4 + 64 | 272 |
| level search, two taps of 42 + 128, interpolation 5, final wait 42 | 387 |
| CLOSE | 64 |
| CHECK | 64 |
| handshakes between modules and the locked synchroniser on clk_div | about 5 |
| cold start to the locked pin | 834 (3.34 µs) |
| with a fifth band step | 902 (3.61 µs) |
| with a fifth band step and one check retry | 966 (3.86 µs) |

dll_rst_n rises as START ends, after 42 cycles. CLOSE is entered at about cycle 701, and pair_en rises DLL_WAIT later, 61 cycles after the locked pin. In the slowest cold start, with a fifth band step and one check retry, the wait has passed when the sequencer enters LOCKED, and pair_en rises on the next edge. The logic bench (model, see Results) gives these times from en to pair_en in every parameter set:

| Cold start | Reference cycles to pair_en | At 250 MHz |
|---|---|---|
| coldstart_n6, coldstart_n10, range_slow_inside | 894 | 3.58 µs |
| coldstart_n8, close_270 | 895 | 3.58 µs |
| range_fast_inside (fifth band step) | 962 | 3.85 µs |
| slowest_start (fifth band step and one check retry) | 965 | 3.86 µs |

The range cases and slowest_start run at the reference just inside the reach of band 0 (493, 343 and 732 MHz at tt, ss_hot and ff_cold) or of band 15, so their cycle counts are what compare with the 4 µs of the specification, which is 1000 cycles at 250 MHz.

The totals of 834 and 902 cycles are the locked times of the logic bench (model) for N = 8 at 250 MHz and for a reference that needs band 0. The last row adds one 64-cycle check window to the second, so the worst calibration without a failed check stays under the specification's 4 µs.

## Layout

`signoff sim signoff/jinrel.toml flow` at commit 2ee44fd, whose rtl/ and flow/ are those of the final commit, gave route_violations = 0, slack_slow_ns = 0.0128 (setup, the bound into rise_sample, hold 0.0625 ns), slack_fast_ns = 0.0231 (hold, setup 0.0517 ns), 3334 cells, 381.70 µm² of cells, a core of 1168.38 µm² and 0.2374 mW, in 570.7 CPU seconds by the bench's count. dll_rst_n and pair_en are budgeted in flow/jinrel_ctrl.sdc as code outputs to the core, a quarter of the reference period after clk_ref. The run at commit 56ba226 (doc/flow.md) gave 3334 cells, 380.13 µm² and a core of 1166.55 µm². `signoff sim signoff/jinrel.toml flow --out build/flow` at commit d69a8ff, with the DLL's wait counted from CLOSE and without the PAIR state, gave route_violations = 0, slack_slow_ns = 0.0066 (setup, the bound into rise_sample, hold 0.0631 ns), slack_fast_ns = 0.0242 (hold, setup 0.0485 ns), 3382 cells, 386.28 µm² of cells, a core of 1185.06 µm² and 0.2403 mW, in 571.1 CPU seconds by the bench's count.

## Clock-domain crossings

| Signal | From | To | Crossing |
|---|---|---|---|
| clk_div count, 12 bits | clk_div | clk_ref | Gray-coded counter, two-flop synchroniser, decoded to binary and registered |
| vc_hi, vc_lo | analog | clk_ref | two-flop synchroniser |
| reference divided by 8 | clk_ref | clk_div | toggle chain (3-bit counter) in clk_ref, two-flop synchroniser and edge detector in clk_div |
| lock state | clk_ref | clk_div | two-flop synchroniser into the locked flop for its rise, asynchronous clear of the locked flop for its fall |
| pair_kept | clk_ref | clk_div | asynchronous clear of the locked flop, released only while lock_state also holds it clear |
| div_toggle | clk_div | clk_ref | samplers at both reference edges and a second stage, path bounded against the clk_ref tree |
| locked, ref_absent | clk_div | clk_ref | two-flop synchronisers for STATUS |
| en | pin | clk_ref, clk_div | asynchronous assertion, release through a two-flop reset synchroniser in each domain |
| en and not ref_absent | clk_div flop | clk_ref | asynchronous assertion of the sequencer reset, release through a two-flop reset synchroniser |

Only one bit of the Gray counter changes on each clk_div edge, and clk_div edges are at least about 1 ns apart, so a sample taken during a change reads either neighbour. A window count is the difference of two samples and is exact to one count.

The reference watch counts clk_div cycles since the last edge of the synchronised reference/8 signal and raises ref_absent after 32 cycles without one. The signal toggles every 16 ns at 250 MHz, so clk_div samples both of its levels at any frequency the bands give (above about 58 MHz). A plain reference toggle (8 ns period) would be sampled at the same level every time with clk_div at 125 MHz, and would raise a false alarm. The signal changes every 4 reference cycles, so a running reference is seen as present while it is faster than about an eighth of clk_div (125 MHz for the fastest clk_div the bands give, about 1 GHz at ff_cold with N = 6). The reference divider is reset by en alone. A reset by ref_absent would stop the toggle that clears ref_absent, and the flag could never fall.

locked is a clk_div flop that follows the synchronised lock state, falls at once when lock_state or pair_kept falls, and falls on the same clk_div edge as ref_absent rises, so it never reads high while the reference is missing. Because the sequencer reset includes ref_absent, a reference that returns starts a full calibration.

## Logic bench

benches/logic_tb.sv closes the controller's loops around the real-number model (jinrel_model, which wraps the unchanged jinrel_ctrl). benches/logic.py builds it with Verilator in one job, runs every case once for each parameter set in tests/cases, and then runs the reset bench benches/reset_tb.sv with Icarus (`iverilog -g2012`). It prints `failures = N`, the sum of failed checks over all runs, and `reset_unknowns = N`, the number of unknown output bits of jinrel_ctrl (reg_rdata read at all 16 addresses) while en is low and again after en has been high for 8 cycles of each clock. Each failed check is listed under its case as a missed check. A check that compares a figure typed from a transistor bench with that bench's own row is printed apart, as a listed miss with its reason, and `listed_misses = N` counts those that missed. They do not count in `failures`, which the specification's logic_bench row reads. Each run with a slip after a reference step also gives the fall of locked in reference cycles from the first slip and from the phase leaving 0° to 180°, and `unlock_latency_max_cycles = X` and `exit_latency_max_cycles = X` are the largest of these. A run that exits non-zero, prints an unparsed protocol line or figure, or misses its summary stops the script with an error and no figure. It runs as the command bench `logic` of signoff/logic.toml, with no corners.

### Parameter sets

tests/cases/logic_tt.params, logic_ss_hot.params and logic_ff_cold.params are written by tests/cases/make_logic_params.py from the bands.csv of `signoff sim signoff/jinrel.toml osc --corner CORNER`. The other values are typed: the supply, the loop filter of the loop_filter subcircuit scaled by the corner (its two resistors of 2·R1 read as R1 = 100 kΩ, with R2 = 13 kΩ, C = 8 pF and C3 = 0.5 pF), detector levels at the rails, ideal hold taps, hold_r, the delay line's figures and the window comparator thresholds measured by the win_comp bench. Each file names its runs in its first comment lines.

The sets must follow the oscillator, because the band search and the out-of-range rule are only tested against the band table that the circuits give. Whenever a change to cgm_bias, vi_conv, ramp_core, cap_bank, inv_comp or sr_latch moves a row of the osc bench, the three sets are written again from new osc runs at tt, ss_hot and ff_cold, with `--source` naming the commit of the circuits, and the logic bench is rerun. The present sets come from the osc benches of `signoff run signoff/jinrel.toml --only =spec` on commit f12c7e5, the compensated converter, which moved band 0 at tt to 4.12 to 5.08 GHz over the tuning window and band 8 at 0.5·VDD from 1.996 to 2.006 GHz. With them the logic bench (`signoff sim signoff/jinrel.toml logic`, same commit) gave failures = 0 and reset_unknowns = 0.

hold_r and the delay line's figures are those that the model bench printed in `signoff sim signoff/jinrel.toml model --corner CORNER` on commit 11d5d95 (schematic, model bench reference, Results), with the filter above and the pair:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| hold_r (Ω) | 931.3 | 1179.6 | 712.9 |
| dll_min_delay (ps) | 307.929 | 514.846 | 182.887 |
| dll_max_delay (ps) | 2500.837 | 2467.873 | 2209.010 |
| dll_tau (ns) | 29.467 | 44.623 | 19.941 |
| dll_ref_delay (ps) | 1000.147 | 1013.058 | 988.771 |
| dll_div_delay (ps) | 1000.769 | 1014.304 | 989.168 |

dll_period is the lock deck's 4 ns. Every set carries dll_enable = 1, because the pair is the loop's detector, and the driver stops with an error on a set without it or without one of the line's figures. The sets were written by `python3 tests/cases/make_logic_params.py CORNER OLD tests/cases/logic_CORNER.params --table-from` at each corner on commit 5c27cfe, with OLD a copy of the set before, which keeps the band table and its source line, so the oscillator table is still that of commit f12c7e5.

### Cases

Every case runs on each of the three parameter sets. Lock times are from the rising edge of en (or of the event) to the locked pin. A lock time limit of 4 µs holds at 250 MHz and scales with the reference period.

| Case | Stimulus | Checks |
|---|---|---|
| coldstart_n6, _n8, _n10 | en rises with the reference at 250 MHz, nsel written 3 cycles later | locked within 4 µs, clk_div within 0.1 % of the reference over 256 cycles, no slip and no lock drop over 2 µs, pair_en high within 4 µs, out_of_range and ref_absent low |
| range_fast_beyond | N = 10, reference 3 % above the top of band 0 divided by 10 | out_of_range, FAIL in STATUS, locked never rises |
| range_fast_inside | N = 10, reference 3 % below the top of band 0 divided by 10 | as coldstart |
| range_slow_beyond | N = 6, reference 3 % below the bottom of band 15 divided by 6 | out_of_range, FAIL in STATUS, locked never rises |
| range_slow_inside | N = 6, reference 3 % above the bottom of band 15 divided by 6 | as coldstart |
| slowest_start | as range_fast_inside, with one reference edge left out 16 cycles into the first check | as coldstart, and the check repeated once with no new search |
| ref_absent_start | en rises with no reference, which starts 1 µs after ref_absent | ref_absent within 44 clk_div edges of en, locked low, dll_rst_n and pair_en low while the reference is absent, ref_absent clear within 24 reference cycles of the return, lock and pair_en within 4 µs of the return, the line's delay at a quarter period (listed) |
| ref_absent_long | as ref_absent_start, with the reference starting 3 µs after en | as ref_absent_start |
| ref_lost | reference stopped 1 µs after lock, back 2 µs later | ref_absent within 44 clk_div edges, locked falls no later than ref_absent rises, start-up setting on the outputs, no lock while absent, ref_absent clear within 24 cycles, no lock before 128 cycles (a fresh check), relock within 4 µs, and the pair checks of ref_absent_start before the reference stops, while it is absent and at the end |
| en_fall | en falls 500 ns after lock, rises 200 ns later | locked low 1 ps after en falls, start-up setting on the outputs, relock within 4 µs |
| ref_settles_late | reference at 200 MHz until the level search starts, then glides to 250 MHz over 50 cycles | lock, a second band search, clk_div within 0.1 %, no slip |
| close_270 | N = 8, clk_div placed 270° behind the reference as hold falls (the detector's unstable point) | as coldstart |
| half_ref | N = 10, band and level overridden with hold at the band nearest 1.25 GHz, reference set to exactly twice the measured clk_div | PARK, no ref_absent over 4 µs |
| check_off_by_one | one reference edge left out 16 cycles into the first check | the check is repeated once with no new search, lock within 4 µs |
| check_failed | eight reference edges left out in the first check | one more level search and no more band searches, lock |
| check_failed_twice | eight reference edges left out in the first two checks | two level searches after the first, a second band search, lock |
| override | lock, then band (the one found) and level forced with hold, then the level override released, then the band override | locked drops, PARK with the forced codes at the pins, lock with the band kept, relock after release |
| restart | lock, a CTRL write with no change, then a restart | no drop on the unchanged write, START and locked low after the restart, restart reads back 0, relock within 4 µs |
| nsel_change | lock at N = 8, nsel = 3 written, then nsel = 2 | no drop on the reserved value, locked drops, relock within 4 µs, clk_out at 10 times the reference |
| step_up2_n6 to step_down10_n10 | lock at N = 6 or 10 with the reference at 250 MHz, then 1 µs later a step of the reference frequency by +2, −2, +4, −4, +10 or −10 %, watched for 12 µs | no slip with locked high, locked down within 8 reference cycles of the first slip, no lock drop while the phase stays inside 0° to 180° with the comparators quiet, and in the end locked at the new frequency (clk_div within 0.1 %, no slip over 1 µs) or out_of_range in FAIL, as the band table decides |
| hold_phase_late45, hold_phase_early45 | lock at N = 8, then every later reference edge 45° later (or earlier) | as the steps, and no slip, no lock drop and the phase inside 0° to 180° throughout |
| hold_step_up2, hold_step_down2 | lock at N = 8, then a reference step of +2 or −2 % | as hold_phase_late45 |
| jump_late120_n6 to jump_early170_n10 | lock at N = 6, 8 or 10, then every later reference edge 120° or 170° later (late) or earlier (early), watched for 12 µs | as the steps, judged beyond the reach (below), and locked again in the end |

A slip is a period from 270° after one reference rise to 270° after the next that holds other than one rising edge of clk_div, and a slip with locked high is one with locked high at both of the period's ends, as the model's cycle_slip assertion counts it (see Lock monitor). One latency runs from the end of the first slipping period after the step to the fall of locked, and is negative when locked fell first. The other runs from the reference edge at which the bench first reads the phase outside 0° to 180° to the fall of locked. The bench's own phase check reads clk_div at both reference edges with no delay. The driver decides the end of each step from the parameter set's band table, whose slowest entry (band 15 at 0.3 VDD) and fastest (band 0 at 0.7 VDD) bound the reach. A new output N·f_ref more than 3 % inside the reach must end locked, one more than 3 % beyond it must end out of range, and within 3 % of either end both are accepted. In the present sets every step ends inside, because the reach is 0.79 to 5.05 GHz at tt, 0.58 to 3.61 GHz at ss_hot and 1.21 to 7.45 GHz at ff_cold.

Every case runs with the delay line and the pair in the model. The model's line starts at the set's shortest delay at every rise of dll_rst_n and moves toward T/4 with the set's time constant. Two checks of the logic act on every case, sampled at each falling reference edge with en high (and at each falling clk_div edge while ref_absent is high):

| Check | Fails when |
|---|---|
| dll_reset | dll_rst_n is high in START, with out_of_range high, or with ref_absent high, or pair_en is high with ref_absent high |
| pair_order | pair_en is high with hold high or outside LOCKED, or it rises fewer than DLL_WAIT (192) falling edges after hold fell |

The bench takes DLL_WAIT from the model, not from the controller. ref_absent_start, ref_absent_long and ref_lost also read the model's line delay with pair_en high and compare it with a quarter reference period ± 10 ps (analog checks ending in _line_quarter). That delay is typed into the set from the transistor DLL's lock run, and ± 10 ps is the dll bench's own row (dll_delay_error), so the comparison is a listed miss with that reason and not a failure.

Each case also counts the model's own assertions (cycle slip while locked, lock point outside the control window, band order, divider input range, locked with ref_absent, and the four pair checks on pair_en and dll_rst_n) as one check. The range cases and the cases that can't lock are meant to leave the control window, so there the count is printed as a note and not checked, and dll_reset and pair_order still hold there. In `signoff sim signoff/jinrel.toml logic` at the commit that widened the divider range to 0.45 to 8.0 GHz (model) every range case noted 0 assertions in every set. With the earlier range of 0.8 to 4.0 GHz the fast cases had noted 2 to 7 divider assertions and the slow ones at ss_hot 5. The model's count of lock points outside the middle half of the window is printed as a note in every case.

The reach cases start from the drift limit. After lock and 1 µs of settling, the model's oscillator is shifted at every vc in 500 equal steps over 5 µs, as by a die that heats or cools, until the lock point sits 0.005·VDD inside the window comparator's trip on the side that the step moves toward. After 1 µs more the phase is averaged over 64 periods and the reference is stepped as in the step cases. The end of each step is decided from the band table shifted by the same amount. Every reach case is run twice, with the set's measured trips and with a copy of the set whose trips are at 0.20 and 0.80·VDD (the names of the second run end in _spread). The driver writes that copy to the run folder.

| Case | Stimulus | Checks |
|---|---|---|
| reach_up2_n6_duty49 to reach_down12_n10_duty51_spread | lock at N = 6 or 10 with the reference's duty at 49 or 51 %, the lock point moved to the drift limit, then a reference step of 2 to 12 % in steps of 1 %, up or down | no lock drop and the lock point inside the window through the shift, then the checks of the steps with the slip checks below |

The driver groups the cases by set, window, N, sign and duty, and a group's reach is the largest step up to which every step drops locked before the first slip (0 when the 2 % step does not). Within the reach a case keeps the checks of the steps, with no slip under a raised lock flag and the model's assertions, cycle_slip among them. Beyond the reach the bench counts the slips that come before locked falls and checks that locked falls within 2 reference cycles of the first slip, in place of the cycle_slip assertion, and the model's other assertions are still counted. A reach case starts at the window's edge, so the model's lock_point_outside_window assertion fires in the first periods of a step toward the fold. After the step it is printed as a note, and during the shift it fails the case. A case cut short by a failed check gives no figures, and it is listed as a missed check (monitor_measured) that ends its group's reach.

The driver prints `monitor_reach_pct = X`, the least reach over the sets, windows, N, sign and duty, and `reach_unlock_latency_max_cycles = X`, the latest fall of locked after a first slip in the reach cases. It writes the reach of each group to stderr and a table of every reach case to reach.txt in the run folder. The exit latencies of the reach cases stand in that table only, and they are odd only after the 2 % steps. There the loop can rest on the detector's fold for many cycles with an edge of clk_div at the reference's falling edge, and the bench's read at that edge can then report an exit long before the samplers see one (91.5 cycles at ff_cold, reach_down2_n6_duty51). In other 2 % steps the lock window dropped lock before the phase left 0° to 180°, because the step holds vc beyond the comparator's trip, and the latency is negative.

A reference phase jump of 120° or 170° carries the phase past one of the detector's folds at once from any lock point in the window, so the jump cases lie beyond the monitor's reach at every size and take the checks of that side: locked must fall within 2 reference cycles of the first slip, and the model's assertions other than cycle_slip are counted. The bench does not count the slip period that ends 270° after the first moved reference rise, because that period is shorter (early jump) or longer (late jump) than the others by the jump itself. At N = 6 a jump of −170° leaves it without a clk_div edge before any edge has moved. The model's cycle_slip assertion, whose periods follow the gap between reference rises, finds no edge in the shortened period of every early jump and fires once there. The driver writes a table of the jump cases to jumps.txt in the run folder and prints `jump_unlock_latency_max_cycles = X`, the latest fall of locked after a first slip.

### Results

#### With the pair engaged after lock

`signoff sim signoff/jinrel.toml logic --corner tt --out build/logic` on commit c480c1d (model): failures = 0 and listed_misses = 8 over 675 runs and 6515 checks, reset_unknowns = 0, unlock_latency_max_cycles = −2.25, exit_latency_max_cycles = 1.00, monitor_reach_pct = 12, reach_unlock_latency_max_cycles = −1.24 and jump_unlock_latency_max_cycles = −1.75, in 180.5 CPU seconds. The logic_bench and logic_reset rows are met.

| Listed miss | Sets | Cases | Reason |
|---|---|---|---|
| pair_engaged_line_quarter | ss_hot, ff_cold | ref_absent_start, ref_absent_long, ref_lost | the line delay of 1013.06 ps at ss_hot and 988.77 ps at ff_cold, typed from the model bench's transistor lock runs on 11d5d95, lies outside 1000 ± 10 ps, the dll bench's row dll_delay_error |
| pair_before_loss_line_quarter | ss_hot, ff_cold | ref_lost | as above |

At tt the line delay was 1000.15 ps in all four comparisons. Every check of the logic passed, the 44 downward reach cases of ff_cold among them (see Design notes). The cold-start times to pair_en are given under Cold-start timing. Every lock time of the cases that the run of commit 67e12d6 also held was the same to 0.1 ns, so closing on the first detector and engaging the pair in LOCKED changed no lock time.

No jump case counted a slip before locked fell, so each gives the time by which locked fell ahead of the first slip. locked fell 0.5 reference cycles after the phase left 0° to 180° in every late jump and 1.0 cycle in every early one, and every jump case locked again at 250 MHz. The lock phases before the jump were 89.2° to 107.2°.

| Jump | N | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| late 120° | 6 | 3.25 | 18.25 | 3.25 |
| late 120° | 8 | 21.25 | 5.25 | 3.25 |
| late 120° | 10 | 7.25 | 5.25 | 4.25 |
| early 120° | 6 | 5.75 | 6.75 | 4.75 |
| early 120° | 8 | 75.75 | 3.75 | 4.75 |
| early 120° | 10 | 4.75 | 3.75 | 7.75 |
| late 170° | 6 | 3.25 | 21.25 | 3.25 |
| late 170° | 8 | 7.25 | 6.25 | 3.25 |
| late 170° | 10 | 8.25 | 5.25 | 3.25 |
| early 170° | 6 | 3.75 | 22.75 | 3.75 |
| early 170° | 8 | 88.75 | 2.75 | 2.75 |
| early 170° | 10 | 3.75 | 3.75 | 1.75 |

The cells are reference cycles from the fall of locked to the end of the first slipping period.

On commit 67e12d6, the controller that waited for pair_en in a state of its own before CLOSE, the same command gave failures = 6 and dll_case_failures = 6: the line-delay comparisons of ref_absent_start and ref_lost at ss_hot and ff_cold were counted as failures, and their copies in the dll_ cases, which the driver ran on copies of the sets that differed from them in nothing, were listed.

#### With the filter of 1 pF and 15 pF

This run is of the controller that counted DLL_WAIT (then 256 cycles) from the release of the line and waited in PAIR before CLOSE.

The figures below are from the model, made by `signoff sim signoff/jinrel.toml logic --corner tt` at commit 94ed04c: failures = 0 and dll_case_failures = 0 over 639 runs and 4895 checks, reset_unknowns = 0, unlock_latency_max_cycles = -2.25, exit_latency_max_cycles = 1.00, monitor_reach_pct = 12 and reach_unlock_latency_max_cycles = -1.24. The run took 143.6 CPU seconds. The same command on commit 88c750d, the controller before the delay line outputs, gave the same six figures over 633 runs and 4823 checks (the dll_ cases did not exist) in 143.7 CPU seconds, and each of its 633 case logs equals the new run's log of the same case line for line, Verilator's closing report left out. The delay line outputs and the PAIR state therefore changed no case. Times are from en (or from the event that the case names) to the locked pin.

| Case | Checks per set | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| coldstart_n6 | 5 | 3.33 µs | 3.33 µs | 3.33 µs |
| coldstart_n8 | 5 | 3.34 µs | 3.34 µs | 3.34 µs |
| coldstart_n10 | 5 | 3.33 µs | 3.33 µs | 3.33 µs |
| range_fast_beyond | 3 | out_of_range | out_of_range | out_of_range |
| range_fast_inside | 4 | 1.83 µs (493 MHz) | 2.63 µs (343 MHz) | 1.23 µs (732 MHz) |
| range_slow_beyond | 3 | out_of_range | out_of_range | out_of_range |
| range_slow_inside | 4 | 6.11 µs (136 MHz) | 8.86 µs (94 MHz) | 3.94 µs (212 MHz) |
| ref_absent_start | 8 | 3.37 µs | 3.37 µs | 3.36 µs |
| ref_lost | 11 | 3.35 µs | 3.36 µs | 3.35 µs |
| en_fall | 8 | 3.34 µs | 3.34 µs | 3.34 µs |
| ref_settles_late | 6 | 6.48 µs | 6.48 µs | 6.48 µs |
| close_270 | 6 | 3.34 µs | 3.34 µs | 3.34 µs |
| half_ref | 3 | passed (258.7 MHz) | passed (253.5 MHz) | passed (286.9 MHz) |
| check_off_by_one | 5 | 3.60 µs | 3.60 µs | 3.60 µs |
| check_failed | 5 | 5.44 µs | 5.44 µs | 5.44 µs |
| check_failed_twice | 5 | 8.79 µs | 8.79 µs | 8.79 µs |
| override | 11 | 3.33 µs | 3.33 µs | 3.33 µs |
| restart | 8 | 3.33 µs | 3.33 µs | 3.33 µs |
| nsel_change | 8 | 3.33 µs | 3.33 µs | 3.33 µs |
| dll_absent_start | 10 | 3.36 µs | 3.37 µs | 3.36 µs |
| dll_ref_lost | 14 | 3.35 µs | 3.36 µs | 3.35 µs |

Every check of these cases passed. The ref_absent_start, ref_lost, dll_ cases, en_fall, override, restart and nsel_change times are those of the relock after the event. The range cases run at the reference shown, so their cycle counts (901 and 833) are what compares with the limit. The ref_settles_late time runs from en at 200 MHz and includes the second band search. In the two inside range cases the model noted the lock point outside the middle half of the window (72° to 108°) in every set. That is expected at the edge of the bands' reach and is not counted.

The cold-start times hardly move over the sets because the sequence has fixed lengths and the model locks at the first check. No check had to be repeated except where the case forced it, so the 270° close pulled in within the 64-cycle CLOSE wait and held the phase inside 0° to 180° through the check. With the band overridden (override, lock_band_forced) the level search alone took the sequencer from START to CLOSE, and the relock came 2.24 µs after the write, so the PAIR wait did not lengthen it either.

In the dll_ cases the model's line delay was 1000.0 ps, a quarter of the reference period, before the reference stopped and at the end, in every set. dll_rst_n and pair_en were low while the reference was absent, every close of the loop came with pair_en high, and the relock after the return took 3.36 to 3.37 µs (dll_absent_start, with the reference starting 3 µs after en) and 3.35 to 3.36 µs (dll_ref_lost, 2 µs without a reference), the same as the cases without the line. The model's assertions, cycle_slip and pair_line_dead among them, did not fire.

The reference steps gave the following in the same run. A held step gives the phase range while locked. Otherwise the cell gives the fall of locked in reference cycles from the phase leaving 0° to 180° and from the first slip, and the time from the fall of locked to the next lock. The table replaces one from commit a697bdf, before the parameter sets were written again from the compensated converter, which differed in four cells (ss_hot step_up4_n6, ff_cold step_down4_n6 and ff_cold step_up4_n10 now hold, and ff_cold step_up4_n6 now falls) and in the latencies, which the pair checks of the lock monitor shortened.

| Case | tt | ss_hot | ff_cold |
|---|---|---|---|
| step_up2_n6 | held, 104° to 150° | held, 77° to 126° | held, 106° to 146° |
| step_down2_n6 | held, 55° to 100° | held, 24° to 74° | held, 62° to 102° |
| step_up4_n6 | fell +1.0 / -6.75, relocked 3.21 µs | held, 78° to 178° | fell +1.0 / -4.75, relocked 3.21 µs |
| step_down4_n6 | held, 8° to 98° | fell +0.5 / -83.25, relocked 3.47 µs | held, 21° to 100° |
| step_up10_n6 | fell +1.0 / -2.75, relocked 3.03 µs | fell +1.0 / -2.75, relocked 3.03 µs | fell +1.0 / -2.75, relocked 3.03 µs |
| step_down10_n6 | fell +1.0 / -2.25, relocked 3.70 µs | fell +1.0 / -2.25, relocked 3.70 µs | fell +1.0 / -2.25, relocked 3.70 µs |
| step_up2_n10 | held, 91° to 136° | held, 93° to 147° | held, 98° to 138° |
| step_down2_n10 | held, 41° to 88° | held, 36° to 90° | held, 54° to 94° |
| step_up4_n10 | fell +0.5 / -4.75, relocked 3.21 µs | fell +1.0 / -3.75, relocked 3.21 µs | held, 100° to 179° |
| step_down4_n10 | fell +1.0 / -8.25, relocked 3.47 µs | fell +1.0 / -5.25, relocked 3.47 µs | held, 11° to 92° |
| step_up10_n10 | fell +0.5 / -2.75, relocked 3.03 µs | fell +0.5 / -2.75, relocked 3.03 µs | fell +0.5 / -2.75, relocked 3.03 µs |
| step_down10_n10 | fell +0.5 / -2.25, relocked 3.70 µs | fell +0.5 / -2.25, relocked 3.70 µs | fell +1.0 / -2.25, relocked 3.70 µs |
| hold_phase_late45 | held, 44° to 95° | held, 47° to 98° | held, 49° to 100° |
| hold_phase_early45 | held, 84° to 134° | held, 85° to 136° | held, 88° to 138° |
| hold_step_up2 | held, 91° to 136° | held, 94° to 146° | held, 96° to 135° |
| hold_step_down2 | held, 41° to 87° | held, 38° to 90° | held, 53° to 92° |

Every step that slipped ended locked at the new frequency, and in every one locked fell 0.5 to 1.0 reference cycles after the phase left 0° to 180° and 2.25 to 83.25 cycles before the first slip was counted, so no slip had locked high. Every step that the loop rode without a slip kept locked high, and no_false_drop passed in every case, so the monitor never dropped lock while the phase stayed between 0° and 180°. The lowest phase of a held step was 8° (tt, step_down4_n6), and the highest 179° (ff_cold, step_up4_n10), both outside the guard band. In eight step runs the model noted the lock point outside the middle half once (not counted): in four that held (tt step_up2_n6, ss_hot step_down2_n6, ff_cold step_up2_n6 and ff_cold step_up4_n10), where the step moved the lock point, and in four that slipped and locked again.

With slips counted from the reference rise, as first written, the same controller gave 20 failures: two checks (no_slip_while_locked and model_assertions) in each of the ten steps down that slipped, because a slip downward was counted at the fold itself, two reference cycles before locked could fall. In ff_cold step_down4_n6 the phase also came back over 0° two periods later and was counted as a second slip, although no cycle was lost. Counting from 270° treats both signs alike and counts a lost cycle once.

The count monitor alone does much worse on the same cases. `python3 benches/logic.py --only step` on a copy of commit 402476e with rtl/ of commit e43dbad (the controller before the phase monitor) gave 19 of the 36 steps with 1 to 8 slips under a raised lock flag. locked fell 43 to 69 reference cycles after the first slip, and in tt step_down4_n10, ss_hot step_up4_n10 and ff_cold step_down4_n6 the loop pulled in through 1 or 2 slips and locked never fell.

The reach cases were added at commit 5015716 and the runs with the spread's trips at commit 6625034. `signoff sim signoff/jinrel.toml logic` at commit 56ba226, with the pair checks, gave failures = 0 over 633 runs and 4823 checks, reset_unknowns = 0, unlock_latency_max_cycles = -2.25, exit_latency_max_cycles = 1.00, monitor_reach_pct = 12 and reach_unlock_latency_max_cycles = -1.24 (model). The run took 118.2 CPU seconds. The same command at commit 6625034, the controller before the pair checks, gave failures = 0 over the same runs and checks, unlock_latency_max_cycles = -0.75, exit_latency_max_cycles = 2.50, monitor_reach_pct = 9 and reach_unlock_latency_max_cycles = 0.25 in 109.2 CPU seconds. The lock points below are those of N = 6 with the measured trips, and at N = 10 the lock phases differ by at most 0.2°. With the spread's trips the lock phase was 34.8° to 35.1° (down, 49 %), 38.4° to 38.7° (down, 51 %), 141.3° to 141.7° (up, 49 %) and 144.9° to 145.3° (up, 51 %) over the sets.

| Set | Step | Duty | Lock phase | Margin to the fold |
|---|---|---|---|---|
| tt | down | 49 % | 44.6° | 48.2° |
| tt | down | 51 % | 48.2° | 44.6° |
| tt | up | 49 % | 133.2° | 43.2° |
| tt | up | 51 % | 136.8° | 46.8° |
| ss_hot | down | 49 % | 45.2° | 48.8° |
| ss_hot | down | 51 % | 48.8° | 45.2° |
| ss_hot | up | 49 % | 137.4° | 39.0° |
| ss_hot | up | 51 % | 141.0° | 42.6° |
| ff_cold | down | 49 % | 43.7° | 47.3° |
| ff_cold | down | 51 % | 47.4° | 43.8° |
| ff_cold | up | 49 % | 130.5° | 45.9° |
| ff_cold | up | 51 % | 134.1° | 49.5° |

Without the pair checks, locked fell at least 0.75 reference cycles before the first slip within the reach. Beyond it, in the steps down of 11 and 12 % and, from the spread's trips with 49 % duty, of 10 %, one slip came 0.25 cycles before locked fell, inside the 2 cycles allowed. With the pair checks locked fell at least 1.24 cycles before the first slip in every reach case. At ff_cold and N = 6 the shift toward the lower fold (+312.5 MHz with the measured trips, +357.9 MHz with the spread's) lifts the bottom of band 15 above every new output of a step down, so those 44 cases ended out of range in FAIL. The other 484 reach cases locked again at the new frequency.

### Fault

tests/faults/search_wrong_way.patch makes the band search keep a trial band whose count is below the target, so each binary step moves the wrong way. signoff/logic.toml runs it as fault_search against the row logic_bench. `python3 benches/logic.py` on a copy with the patch applied gave failures = 133 (27 CPU seconds) at commit fe40cd4, against 0 on the clean tree. On a copy of commit 99fbfd1 the patch still applies (`patch -p1 --dry-run`), and the bench gave failures = 150 (38 CPU seconds). With slips counted from 270° it gave failures = 150 again, against 0 on the clean tree. On a copy of commit 5015716, with the reach cases, the patch still applies and the bench gave failures = 678 (60 CPU seconds), and monitor_reach_pct = 0 because no reach case locks. On a copy of commit 73e1b17, with the pair checks and the runs from the spread's trips, the patch still applies and `python3 benches/logic.py` gave failures = 1206 and monitor_reach_pct = 0 (78.7 CPU seconds). On a copy of commit d69a8ff, with the pair engaged after lock and the jump cases, the patch still applies and `signoff sim signoff/jinrel.toml logic --corner tt` gave failures = 1329 and monitor_reach_pct = 0 (146.5 CPU seconds), 657 of them lock_time.

tests/faults/pair_early.patch sets the controller's DLL_WAIT to 128 cycles, so the pair is engaged as soon as the check has passed, and tests/faults/dll_free_in_start.patch releases the delay line whatever the state, so START no longer resets it. tests/test_logic.py applies each to a copy, builds the logic bench there and runs coldstart_n8 on the tt set, which fails pair_order (pair_early) or dll_reset (dll_free_in_start) and its model_assertions check, with the model's pair_too_early or dll_free_in_start assertion. On copies of commit d69a8ff `signoff sim signoff/jinrel.toml logic --corner tt` gave failures = 1314 with pair_early (660 pair_order and 654 model_assertions) and failures = 1335 with dll_free_in_start (675 dll_reset and 660 model_assertions), so either fails logic_bench. These patches are not [[fault]] entries of signoff/logic.toml, because each would add a whole run of the bench (about 210 CPU seconds) to CI.

The same tests run the clean tree's ref_absent_long, which passes with the line at 1000 ± 1 ps, ref_lost with the ss_hot line ratio, which lists both line comparisons and fails no check, and a coldstart with the line's delays at 20 and 40 ns, whose stages swallow every edge, which fires pair_line_dead.

### Tools

Verilator 5.046 and Icarus Verilog 13.0 come with the machine image (/opt/sim, linked from /usr/local/bin), not from Debian packages, and the older copies in /usr/bin are not the ones on PATH. CI runs on the same machine image, so it uses the same two. benches/logic.py fails with an error when either is missing from PATH.

## Design notes

**Lock lost at the low drift limit at ff_cold with C3 = 0.5 pF.** On commit 5c27cfe, whose parameter sets left dll_enable out, the 44 downward reach cases of the measured window at ff_cold lost lock while the lock point was moved to its drift limit (failures = 88, monitor_reach_pct = 0). Those cases ran with the first XOR alone, whose 500 MHz ripple the pair cancels. One case (N = 6, −5 %, duty 49 %) held through the drift with C3 at its former 0.8 pF (1 pF scaled by ff_cold's 0.8) and every other value of the new set, and failed with C at 12 pF and C3 at 0.4 pF, so C3 is the cause. Since commit 486fc47 every set carries dll_enable = 1, and these cases hold through the drift with the pair engaged (Results).

**Line delay compared with the DLL's own row.** From commit 486fc47 the logic bench counted the comparison of the model's line delay with T/4 ± 10 ps as a failure in ref_absent_start and ref_lost, and the ss_hot and ff_cold sets, whose line delays are typed from the transistor DLL, missed it six times. logic_bench failed on a figure that the dll bench's own row dll_delay_error already judges, and its fault could not be judged. The comparison is now a listed miss with its reason, and failures count the logic's own checks.

**Search start lost to the start-up wait.** In the first version the search's init input, which is high for the whole START state, had priority over the band start pulse given in the last START cycle, so the search never began and the sequencer waited in BAND. A start now has priority over init.

**Combinational loop between search and sequencer.** The search's done output was combinational, and the sequencer's start of the level search depended on it in the same cycle, which Verilator reported as a circular combinational path (UNOPTFLAT). done is now a registered pulse, which adds one cycle to each search.

**Cycle slip under a raised lock flag.** A change of nsel while locked switched the divider on the next clk_ref edge, while the locked pin stayed high for about five more cycles, and the model's slip assertion fired in nsel_change. Written settings now reach the core 8 cycles into START, after locked has fallen.

**Phase samplers on the clock net.** The first phase monitor sampled clk_div itself. Clock tree synthesis put the samplers' D pins on the clk_div tree, 78 to 98 ps from the pin, while the clk_ref tree reached their clock pins after 140 to 216 ps (slow corner, after the tree, placement parasitics), so a set_min_delay of −50 ps failed by about 90 ps. The flow's hold repair reported no hold violation (RSZ-0033), because it does not act on a path inside a clock network, and the violation would have stayed in the routed layout. A copy of clk_div rebuilt from a rising and a falling clk_div flop and an XOR gate was data, but its edges arrived over a spread of about 80 ps (two flop types and the gate's rising and falling delays), more than a window of ±50 ps holds. The samplers now take the QN output of div_toggle, a single flop with no gate after it, and the bound is ±100 ps.

**Slow fall of locked through the clk_div synchroniser.** While the phase loss reached the pin only through the synchroniser of lock_state into clk_div, locked fell 3.9 to 5.6 reference cycles after the phase left 0° to 180°. In three steps up (tt step_up10_n10, ss_hot step_up4_n10 and ss_hot step_up10_n10) the slip at 360° came first, so one slip had locked high. lock_state now clears the locked flop asynchronously, and locked falls 1.5 to 2 cycles after the crossing.

**Slips before locked fell at the drift limit.** With locked cleared by lock_state alone, a step down of 10 % from a lock point 38.4° to 38.7° from the fold (window trips at the spread's bound, 49 % duty) slipped once 0.25 reference cycles before locked fell, in every set and at N = 6 and 10, so the reach was 9 %. The pair checks clear locked a reference cycle earlier than the second stage and the sequencer can, and every reach case then dropped locked at least 1.24 cycles before its first slip.
