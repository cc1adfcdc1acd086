Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification, the limits and the plan. Each fault below was shown with a
failing case. All were accepted, and no limit was eased. A second reading of
the plan against the specification added R-1 to R-3. The first cut was then
reviewed by reading its netlists, benches and posts, re-running its CI on a
clean clone, a probed run of the cells bench and whole-converter runs at two
crossings, which gave RV-1 to RV-8. A reading of the plan for the corners, the
layout and the model against the specification gave W-1 to W-5. The converter
with its current source and array drawn (commit 2ae6499) was reviewed by a
clean-clone CI run, probed runs of the cellcharge bench and of a power-up deck,
and one reading of the design for faults between its parts, which gave RV-9 to
RV-14, and a later reading of the read side gave RV-15. RV-9, RV-12 and RV-15
are below. RV-10, RV-11, RV-13 and RV-14 (STOP's timing,
power-up, the benches' interval range and the datasheet's limits) are not
built yet (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Integer codes: a true LSB of 61.88 ps with a pedestal fraction of 0.85
       gives nine codes exactly 8 apart, so a fit reads 60.94 ps and fails a
       circuit that meets the row. An integer test difference is off by up to
       1.64 LSB.
     - high
     - LSB, INL, test mode, cell spread and model agreement use the unrounded
       code (CMP crossing less the RUN edge, over the counter period). The
       counter samples CMP on both edges, so codes carry a half bit. Integer
       codes are printed beside and checked against the unrounded ones.
     - gain, sweep and cells posts; unit tests of the line fits on staircases
       of known LSB and phase
   * - DR-2
     - The two test pulses land in two cells, and up to 0.5 LSB of cell
       offset adds to their difference.
     - medium
     - Hold mode keeps both pointers on one cell, and both test pulses are
       written to it, each read before the next.
     - gain (testmode); logic bench
   * - DR-3
     - The nine sweep frames rotate through four cells, so offsets of
       0, 0.10, 0.04 and 0.50 LSB give 0.92 LSB of INL before any
       nonlinearity.
     - high
     - The sweep and gain benches run in hold mode on one cell. The cells
       bench alone measures cell offsets.
     - sweep (inl), cells (cell_spread)
   * - DR-4
     - One VRST serves the armed cell and the cells being cleared. A freed
       cell dumps 40 to 70 fC into it and the armed cell dips 1 to 2 LSB;
       after a timeout the dip is 10 to 15 LSB.
     - high
     - VCLR takes the charge of freed cells and of RBUS. VRST holds only the
       armed cell, which settles on it for 16 cycles before ARM. A cell is
       cleared for 64 cycles after a timeout, and a run ends as a timeout at
       count 127, so that the sink mirror is not left in triode for long.
     - convert (a frame just after cell 0 is freed and armed again); timeout
       (convert_timeout, a frame after a read timed out with CMP held high)
   * - DR-5
     - The write handshake reads a stale TAKEN, so a blank cell is marked
       full after every frame; write-done can fire while P is high; the
       clear can close on a full cell.
     - high
     - Four-phase handshake: write-done 3 cycles after TAKEN is seen high,
       WSEL falls before ARM, ARM low clears TAKEN, and the next cell is
       selected only once TAKEN is seen low. The hold switch is WSEL and not
       TAKEN, and CLR is a separate line.
     - convert (frames 3 to 4 cycles after each re-arm, the earliest that the
       guard of R-2 accepts, and a fifth frame into a reused cell); logic
       bench
   * - DR-6
     - The decision offset D was never measured, and sweep ends 50 ps from
       the falling CLKTS edge can be caught a period late (6.05 ns instead
       of 2.05 ns).
     - high
     - External intervals stay 150 ps or more clear of the falling edge.
       Each interval is read on the waveform from the FRAME crossing to the
       CLKTS edge that ended P, and a post fails if P ended on another edge.
       The meta bench prints D.
     - meta (D); gain, sweep, cells and convert posts
   * - DR-7
     - The operating point is solved with bridges at an undefined level and a
       1 ns default delay, so P, TAKEN or a latch can start high and a
       pedestal-only code appears.
     - high
     - WRST from the logic's reset clears the width generator, CLR is high on
       every cell during reset, and every deck sets out_undef = 0 and the
       d_cosim delay.
     - convert (no valid before the first frame); logic reset test
   * - DR-8
     - The headroom lines and the mismatch sizing assumed different
       transistors, and at the assumed saturation voltages the LSB total
       became 2.7%.
     - high
     - Every current device is sized at the gm/ID its headroom allows (PMOS
       units 11, NMOS pair 15, cascodes 20) with 50 mV of margin, and the
       areas follow (150 um2 a PMOS unit, 860 um2 a mirror side). C is
       1.8 pF and VREF about 0.36 V.
     - gain (lsb at ss_cold with samples)
   * - DR-9
     - The CPU budget was half the real cost (6 to 8 minutes per simulated
       microsecond, not 3).
     - medium
     - The gain bench carries lsb, testmode and conversion_time at every
       corner, the sweep runs at tt alone, and mismatch rows use 3 samples.
     - CPU time per bench in the README
   * - DR-10
     - The conversion-time budget left out comparator offset, switch charge
       and read start, which bring the total to 244 to 249 ns.
     - medium
     - Every term is budgeted (241.5 ns). The comparator must answer a
       1.26 mV/ns ramp within 10 ns at ss_cold, and VRST is held within
       5 mV of VREF.
     - gain (conversion_time at ss_cold); comparator block bench
   * - R-1
     - Nothing says which CLKTS edge ended P. With D of +100 ps, a frame
       50 ps before a falling edge reads 6.05 ns while the timestamp unit
       latches the coarse count one period early, so the timestamp is 4 ns
       wrong for 2.5% of frames.
     - high
     - The logic gives a STOP strobe a fixed number of counter cycles after
       the edge that ended P, for latching the coarse count.
     - logic bench (stop latency); races (stop_edge, a frame 48 ps before
       and one 42 ps after the decision point at tt)
   * - R-2
     - A frame just before ARM rises is refused by the width generator but
       seen by the logic after ARM, so it is neither converted nor counted;
       a frame racing ARM can start P late and give a short but valid code.
     - high
     - A frame whose synchronised edge is seen within 3 cycles after ARM
       rose is counted as lost and its conversion is discarded. The width
       generator also latches its enable while FRAME is high, so an ARM edge
       inside the frame's set pulse waits for the next frame.
     - logic bench (guard); races (arm_race, frames 1 ns before to 3 ns
       after ARM's rise at tt)
   * - R-3
     - A 16-cycle reset with four charged cells leaves them charged, and the
       first cell selected dumps its residue into VRST.
     - high
     - CLR stays high on all four cells for 256 cycles after reset before
       the first WSEL.
     - logic bench (256-cycle clear); restart (reset_full_cells at tt)
   * - RV-1
     - X moves: it steps 25 mV up as a write begins and then follows the cell
       at 0.086 V/V, so the LSB reads 63.50 to 64.91 ps at the three corners
       and 64.07 and 64.72 ps at two crossings.
     - high
     - An amplifier in the current source holds X on unit 33's drain through
       the conducting write cascode (VGW), the write dummy drains into a diode
       near a cell's level, and VBPC no longer takes the steering charge. X
       is held within 1 mV at rest, but peaks 10 to 18 mV at the start of a
       write (charge bench at commit 1325f46; design notes, "LSB 2% long at
       tt").
     - lsb at every corner with samples; charge.lsb_ps on the drawn current
       source; xloop (x_loop_margin); ff_hot_lv in make crossings
   * - RV-2
     - The four cells read 71.10, 70.97, 70.92 and 70.78 codes at tt without
       mismatch, and the spread reaches 1.16 LSB at ss_cold.
     - high
     - VBPC, which unit 33's cascode takes, is no longer kicked by the
       steering. The first read after an idle start still reads about 0.6 LSB
       high and the first write about 0.4 LSB (scratch decks of the cellcharge
       bench at commit 1325f46); three attempts are recorded in
       the design notes and the row stays open.
     - cell_spread at every corner with samples; cellcharge.spread_lsb on the
       drawn array
   * - RV-3
     - The comparator decides 8 ns after RBUS crosses VREF at tt on a
       1.2 mV/ns ramp, with about 10 mV of overdrive.
     - medium
     - A cascoded input pair into two resistor-loaded gain stages and a
       matched push-pull output. It decides 2.90, 2.91 and 2.97 ns after the
       crossing at tt, ss_cold and ff_hot with 3.4 to 4.2 mV of overdrive,
       for 60 uW at tt (cmp bench at commit 643c0fd; design notes,
       "Comparator too slow on the rundown ramp").
     - conversion_time; the comparator's block bench
   * - RV-4
     - D is 112 ps at ss_cold against a 100 ps budget, and no transistor bench
       shows that STOP and the code come from the same decision.
     - medium
     - The benches keep frames 150 ps clear of the falling CLKTS edge, which
       covers D at every corner (meta prints D). The races bench checks STOP
       and the code together on both sides of the decision point at tt.
     - meta (D); races (stop_edge)
   * - RV-5
     - The fourth cell of a full-scale burst waits about 650 ns behind three
       rundowns, which no bench exercised.
     - medium
     - The hold bench writes four 6 ns intervals and reads cell 3 after
       three full-scale rundowns, 684 ns after its write. Its droop is 0.09
       to 0.11 LSB at the three corners in the CI of commit c0ae733 (limit
       0.25 LSB), measured on that
       cell in that run as its change from the end of P to RSEL, in codes of
       the run's own rundown slope.
     - hold at every corner
   * - RV-6
     - Once X is held, what is left of RV-1 scales with X's capacitance,
       which the layout sets.
     - medium
     - X runs between grounded tracks in both drawn blocks; it extracts to
       99 fF in the array and 201 fF in the current source (signoff extract
       at commit 1325f46). Every bench runs
       the extracted blocks.
     - charge.lsb_ps and lsb on the extracted netlists
   * - RV-7
     - CI took 31.5 minutes and 186 CPU minutes on 8 cores, and a later
       machine may have 2.
     - medium
     - The block rows run on benches without the counter clock and the
       logic, and the whole-converter benches other than restart start
       from a shorter clear (README, Speed).
     - the README's speed table and the CI wall time
   * - RV-8
     - hantic_bias holds about 55 pF of MIM against 7.2 pF in the four
       cells.
     - low
     - The README gives each block's area. The decoupling has not been
       resized yet.
     - the README's area table
   * - RV-9
     - The code depended on the traffic before it: cellcharge at tt on
       2ae6499 read 69.38 to 68.71 codes in read order, each read's end
       pulling VBNC 23 mV down.
     - high
     - One read cascode on VBNC, each cell chosen by a switch at its drain,
       R held on VRD between reads (design notes, "Read path without
       history").
     - cell_spread at every corner with samples; repeat at every corner;
       fault_history; convert's residuals in make convert
   * - RV-12
     - hantic_cmp had four gain stages against the specification's
       two-stage comparator.
     - medium
     - Two gain stages: the cascoded input pair on 30 kOhm loads, a second
       pair onto an nmos mirror whose output E is the one high-impedance
       node, and an inverter. 3.23 to 3.39 ns of delay and 44 to 65 uW at
       the three corners against 2.90 to 2.97 ns and 47 to 76 uW (design
       notes, "Two-stage comparator").
     - the cmp and cmp_offset benches; conversion_time, noise and
       cell_spread; the model refits from it
   * - RV-15
     - LSB 64.1 ps at ff, 1.08 V, 85 C and 60.9 ps at 1.32 V,
       -20 C.
     - high
     - Mirror input follower, resistor in the VSD replica, 2.4 pF cells,
       gate pre-rails, faster X loop (design notes).
     - lsb_crossings and lsb_crossings_gain
   * - W-1
     - New locked limits for the drawn current source and array fail every
       configuration's lock check until the project copies them.
     - medium
     - Both limits files are copied and both analog configurations written,
       their rows pending, in the first commit of the corners work.
     - signoff's lock check in every configuration
   * - W-2
     - Drawing the blocks early would draw what the gain fix changes (units,
       mirror, cell size, array ports).
     - medium
     - The blocks were drawn beside the gain fix and merged after it, and
       the regulation amplifier and its VGW line were drawn into
       hantic_isrc once the fix had landed (commits d97e8df and 964410c).
     - drc, lvs and pex of both drawn blocks
   * - W-3
     - A circuit slip cannot fail model_agreement, because the model is
       fitted from the same patched transistors, and a slip that only scales
       the sink leaves the model's INL alone.
     - medium
     - fault_model puts the RBUS clear switch's pmos on the wrong gate, so it
       leaks the cell into VCLR more strongly the higher the cell sits. The
       model bench at tt on a patched copy read 2.64 LSB of model INL before
       the entry was added. The plan's slip (the read cascode's gate on the
       wrong bias) leaves the 26 um sink mirror saturated and bends nothing
       (design notes, "Model fit").
     - fault_model (model_inl at every corner)
   * - W-4
     - The CI budget covered the corners work alone, and the model,
       agreement, logic and flow benches come after it.
     - medium
     - Whole-converter decks on KLU at xtrtol 2, saving only what they
       read; block decks step up to 1 ns. CI is still over 200 CPU minutes
       (signoff/pending, ci_time; design notes, "CI time over the
       commits").
     - the CI's CPU and wall time
   * - W-5
     - A hold check against the same interval read at once takes its
       reference in the condition of RV-2, so read history would count as
       droop.
     - medium
     - Droop is measured on the same cell in the same run, as its change
       from the end of P to RSEL, in codes of that run's rundown slope.
     - hold at every corner
