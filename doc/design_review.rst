Design review
=============

The plan of the wespa receiver slice was reviewed before any circuit existed, by working concrete cases through it at the worst corner with real loads. A second reading of the plan and the specification added four cases. The first transistor lane was then reviewed from its netlists, its benches and short block runs, and the revised plan was read once more. Each fault that held is listed below with its failing case, its severity, the fix, and the test or run that covers it. Where that run does not exist yet, the table says so, and the item stands in ``signoff/pending``.

Faults in the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The threshold DAC steered its current into the preamp's own loads. A gain of 2 over the DAC's range needed 1.5 kohm loads, which left the preamp output and the sampler input near 0.23 V on a 0.665 V supply.
     - fatal
     - The preamp compares two matched degenerated pairs that share one pair of loads, the signal on one and the threshold on the other. Only fixed tail currents flow in the loads, and the output common mode sits at VDD - 0.12 V.
     - The preamp bench prints ``out_cm_v`` and the saturation margin at every threshold. The trim bench prints ``preamp_cm_v`` and ``read_vds_v`` over mismatch seeds at tt, ss and ff, 0.533 V and 67 mV at the worst.
   * - 2
     - With one steered pair, the step per code grew from 2 mV to over 7 mV towards the outer eyes, so the midpoint code missed the eye centre and the DAC railed for about one outer slicer in eight.
     - fatal
     - The two-pair preamp balances where the input equals the threshold, so the threshold follows a linear DAC voltage.
     - The preamp bench prints ``balance_error_mv`` at five thresholds, and the DAC bench prints its span, LSB and DNL. The trim bench runs the logic's search over mismatch seeds 1 to 10 at tt, ss and ff with ``dac_span_mv``, ``dac_lsb_mv`` and ``dac_dnl_lsb`` (row ``threshold_error``). It railed no DAC.
   * - 3
     - The model took the preamp's gain but not the threshold against code, so codes trained on the model could sit 12 to 51 mV from the eye centre on transistors.
     - fatal
     - The model takes each slicer's threshold against code from a DC sweep on transistors at the same corner, and the lane prints both thresholds at each chosen code.
     - The model takes each slicer's threshold curve from the block simulations at the lane's corner, and the lane prints ``threshold_mismatch_mv``, the model's threshold against the transistors' at the logic's codes.
   * - 4
     - The CTLE gates swung +/-0.19 V about 0.40 V, which crushed the low-side tail at ss and compressed the outer eyes in a way a small-signal model cannot show.
     - serious
     - Each termination leg is tapped at its middle, so the gates swing at most +/-0.1 V, and the outer eyes must stay at least 90% of the middle one.
     - The CTLE bench prints ``outer_eye_ratio`` from a large-signal PAM4 staircase at every corner.
   * - 5
     - The 100 nF coupling capacitors held whatever level the operating point stored, which moved every PAM4 level at the pads by 133 to 400 mV.
     - fatal
     - The testbench transmitter holds zero differential through the operating point, and the preamble starts after it.
     - The lane prints ``pad_offset_mv`` before the preamble.
   * - 6
     - The map ``d2g[4*s+k]`` reached only 12 of the 24 bits, so the Gray decode would mix slicers and symbol times while a bench built on the same map still passed.
     - serious
     - ``d2g[8*s+k]``, with stream ``k`` holding symbol ``8n+k``, in one table traced from the netlist.
     - The unit tests trace the table from the netlist and decode a known pattern through it. The lane decodes through the same table, and the logic bench's model of the slice places its decisions through it.
   * - 7
     - The kit's DFFHQNx1 has only QN, so the capture flops inverted every bit and all 127 symbols came out wrong.
     - serious
     - Each capture flop is followed by an INVx1, as synthesis maps it.
     - The lane captures with DFFHQNx1 and INVx1 from the kit's netlist and prints ``preamble_errors`` over the known preamble before the comparison.
   * - 8
     - The PRBS7 checker locked on the decoded word before any threshold was searched, so lock timed out on a working lane with the outer DACs outside their eyes.
     - serious
     - The checker locks on the middle slicer's stream alone, the middle threshold is trained first, each outer search scans inward from the rail, and a slicer with no error-free code is flagged.
     - The logic bench holds cases with reset codes outside the eyes, three-sigma offsets and a closed eye that ends in fail with its flag.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - A subtracting preamp with a gain of 2 saturates at about 60 mV of input, because its shared loads drop only 0.12 V. At the outer thresholds both pairs are steered hard, and the upper and lower slicers have almost no gain there.
     - fatal
     - The subtracting stage keeps a gain near 0.5 over the input range, and an undegenerated CML gain stage follows it inside the preamp. Each stage carries a weak cross-coupled pair, which raises the gain alike at every threshold and moves no balance point.
     - The preamp bench prints the gain at 8 GHz at thresholds of 0, +/-150 and +/-250 mV.
   * - 10
     - The 0.6 VDD divider charges the two 100 nF coupling capacitors through 8.4 kohm, so the pads take about 5 ms to settle after power-up, while a 16-bit time-out at 1 GHz gives up after 66 us.
     - serious
     - Bring-up waits a programmable, prescaled time before lock, 10 ms by default and shortened in simulation.
     - The start-up bench ``benches/cm_settling.sp`` prints the settling time with the capacitors empty, and the logic bench's settling case checks that bring-up honours the programmed wait.
   * - 11
     - A main cursor near 0.65 puts the upper eye's top edge near 236 mV, so a 7-bit DAC of +/-240 mV rails on a good eye at a few percent more gain or 20 mV of offset.
     - serious
     - The DAC and its code ports are 8 bits, with a span of at least +/-320 mV at every corner and an LSB of at most 4 mV.
     - The DAC bench prints ``dac_span_mv`` and ``dac_lsb_mv``.
   * - 12
     - The register port is clocked by clk_2g, but the registers run on the 1 GHz enable, so a one-cycle write in the wrong enable phase is lost without any sign.
     - serious
     - The port takes a request on every clk_2g edge and holds it for the 1 GHz logic.
     - The logic bench writes and reads single-cycle requests in both enable phases.

Review of the first transistor lane
-----------------------------------

The first lane (no symbol error at tt and ff, 34 of 127 symbols wrong at ss) was reviewed by reading its netlists and benches and by short block runs at one corner each. The block benches were also run at four crossings that the specification's ranges allow. The faults found are these.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - At 105 degC the off read switch of a 4 GHz coupled latch, driven by the replica's slow 0.27 V clock, leaks about a tenth of the hold current into the holding latch. The odd slave's held level falls to 0.08 V, and it flips in some holds. Cold corners leak 30 times less, which is why only ss failed.
     - fatal
     - In the 4 GHz stages the hold source carries as much as the read source.
     - The coupled-latch bench prints ``held_level_v``, the worst level that a holding odd slave keeps. The ``prbs`` row holds the lane at every corner. The bench with the real clock path at every crossing comes with the corners.
   * - 14
     - Every tail current follows 1 / rscale, so at ss with passives 15% low each fin carries 35% more than at ss. The sampler's read tails fall into triode, its block bench loses 33 of 76 bits, ``bias_gen`` misses its unit by 6.8%, and the CTLE and preamp tails leave saturation on the outer levels.
     - fatal
     - The headroom rule of the plan at ``ss_low_rc`` and ss at -40 degC, by loads whose swing does not follow the resistors or by stacks sized for that density.
     - ``make crossings`` runs every block's shortest bench at the four crossings and records them in ``doc/crossings.md``. The sign-off run holds rows of the project's own at the crossings where a block missed: ``ctle_headroom_ss_low_rc`` and ``ctle_headroom_ss_cold``, ``preamp_headroom_ss_low_rc`` and ``preamp_headroom_ss_cold``, ``latch_errors_ss_low_rc``, ``latch_headroom_ss_low_rc`` and ``latch_headroom_ss_cold``, ``dac_common_mode_ss_low_rc``, ``clock_swing_ss_low_rc`` and ``clock_swing_ff_hot_low``, and ``bias_unit_ss_low_rc``. ``bias_unit_ss_low_rc`` and ``dac_common_mode_ss_low_rc`` stay in ``signoff/pending`` with their figures and attempts, and so does the headroom inside ``bias_gen``'s own amplifier. The lane at ss, and the lane once at each crossing outside CI (``lane-ss_cold``, ``lane-ff_hot_low``, ``lane-ss_low_rc`` and ``lane-ff_high_rc``).
   * - 15
     - The 4 GHz edge is a chain of resistor-loaded stages, so it follows the passives. No bench measured the clock's distance from the centre of the 1:2 data on the real clock path, and it reaches 11 to 14.5 ps at some crossings.
     - serious
     - A clock bench drives the whole clock path from a real source with every real load and finds the centre from the error-free window of a swept clock. The chain's stages take loads that do not follow the resistors.
     - The clock bench (``wespa/clock_bench.py``) and the row ``clock_centre`` at tt, ss and ff in the sign-off run, the crossings in ``make crossings`` and doubled wires in ``make wires2x``. The fault ``clock_path_phase.patch`` feeds the chain from Q and must fail ``clock_centre``.
   * - 16
     - clk_2g came from the inverted Q phase of the divider, which left the CMOS 1:2 input 48 ps of hold at ss against the planned 60 ps.
     - serious
     - clk_2g comes from the inverted I phase through its own minimum buffer, and the chain is trimmed by the delay of the second load on I.
     - The lane prints ``cmos_setup_ps`` and ``cmos_hold_ps`` at every corner, and so does the clock bench on the whole clock path with its real loads.
   * - 17
     - The preamp's input offset has a sigma of 19 mV, and the DAC's binary mid-scale carry under the middle slicer has up to 3.3 LSB of DNL over mismatch seeds, which moves the searched midpoint by 5.2 mV of the 8 mV row.
     - serious
     - The DAC's carries are made to match, and the outer slicers' threshold pairs stay in saturation to about 190 mV.
     - The trim bench (``wespa/trim.py``) over mismatch seeds 1 to 10 and 63 with the real CTLE common mode and the logic's search on the sampler's decisions, row ``threshold_error``: 3.66, 4.38 and 2.68 mV at tt, ss and ff on the DAC of eight-high cells (runs ``trim-tt``, ``trim-ss`` and ``trim-ff``). The DAC's DNL stands in ``signoff/pending`` as ``dac_mismatch_dnl``.
   * - 18
     - The block benches biased from an ideal reference that does not follow the resistors, so they showed ss better than it is, and some loaded their block with estimates of blocks that exist.
     - serious
     - Every block bench biases from ``bias_gen`` and loads its block with its real next stage.
     - Every block bench biases from ``bias_gen`` and loads its block with its real next stage: the CTLE bench with the three preamps and their DACs, the preamp bench with a sampler's read pairs. The coupled-latch bench takes its clocks from the real clock path, and the CMOS stage bench its clock from the real converter and divider. The block benches' rows in the sign-off run.
   * - 19
     - A linear model overstates the lane's smallest eye by 5 to 8%, because the CTLE compresses the outer levels. At the higher CTLE codes the eye rises steeply just before its best phase, so jitter costs much of the eye at 1e-12, and sampling at the pulse peak costs about a fifth of it.
     - serious
     - The model takes the outer levels' compression from the CTLE's large-signal step and each slicer's threshold curve at the CTLE's common mode, and chooses code and phase by the eye at 1e-12.
     - The model bench prints ``eye_1e12_mv`` at every corner (``model_eye_1e12``), and the lane prints ``model_error_pct`` against the transistors at the logic's codes (``model_agreement``).
   * - 20
     - With every wire doubled at ss the eye at the preamp inputs barely moves, while the 4 GHz stages lose bits and the lane makes errors, so the eye alone hides the failure.
     - serious
     - ``make wires2x`` reruns the coupled-latch bench with its real clock and the clock bench as well as the lane, and prints the held level, the centre error and the handoff beside the eye.
     - ``make wires2x`` (``wespa/wires2x.py``) runs the lane, the coupled-latch bench and the clock bench at ss with the estimated and with doubled wires and writes the moves to ``doc/wires2x.md``. The stretch row ``eye_wires2x`` and the lane's errors at that point in the sign-off run.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - Training with the default 10 ms common-mode wait would simulate 2 x 10^7 clk_2g cycles with a model call in each, and a trim bench that searched on transient decisions over ten seeds would cost about 65 CPU minutes a corner.
     - serious
     - Training and the logic bench write a wait of microseconds through the register port. The trim bench searches each seed's DC threshold curve.
     - Training and the logic bench write the wait in microseconds, and the logic bench's settling case checks that the wait is honoured. The README gives the CI time. The trim bench runs DAC operating points, balance sweeps and one ramp a seed, 247 CPU seconds at tt for ten seeds.
   * - 22
     - The plan first took the crossing ``ss_low_rc`` as 18% more current than ss, while the tails carry 1.35 times as much, so the margins it asked for were short.
     - serious
     - The plan gives the right ratio and the margins that follow from it.
     - The crossing rows of the block benches in the sign-off run, and ``doc/crossings.md``.
   * - 23
     - The model answered a code change in the same clk_2g cycle, while on the slice a new code reaches the first registers about 2 ns later. A dwell that starts at once counts symbols decided at the old code, which stops a search one code early on transistors while every model run passes.
     - serious
     - The model applies a code after the slice's latency, taken from the block simulations, and the logic waits longer than that after every code change before it counts.
     - The block simulations measure the latency and the model applies it. The logic bench's latency case checks that the searched thresholds do not move, and the lane prints ``threshold_mismatch_mv``.
   * - 24
     - Three unary DAC bits still switch 63 units at the mid-scale carry, which leaves about 1.6 LSB of DNL under the middle slicer.
     - serious
     - Segment until no step switches more than about 8 units, or enlarge the unit devices.
     - The DAC is not segmented. Its unit devices are enlarged, eight in series at 5.6 uA a LSB, and the trim bench prints ``dac_dnl_lsb`` over the steps within each searched window, 0.71, 0.63 and 0.79 LSB at tt, ss and ff (runs ``trim-tt``, ``trim-ss`` and ``trim-ff``), so ``dac_mismatch_dnl`` stands in ``signoff/pending``.
   * - 25
     - A CML clock swing of 0.45 VDD is below 0.3 V at the low supply, and a chain that follows the resistors spends more of the 15 ps than the budget holds.
     - serious
     - Clocks that drive coupled latches or the divider swing at least 0.47 VDD, and the divider, minimum buffers and chain take PMOS triode loads fed from ``iref``.
     - ``clock_load_bias`` holds the swing of the divider, the minimum buffers, the chain and ``ckbuf_cml`` on loads fed from ``nbias``. The rows ``clock_swing`` and ``clock_edge`` at every corner and ``clock_swing_ss_low_rc`` and ``clock_swing_ff_hot_low`` on the clock chain bench, and ``clock_centre``.

Review of the trained lane over corners
---------------------------------------

The slice as it stood after the training loop, the corners work, the logic's flow, the trim bench and the datasheet was reviewed by reading its netlists, benches, RTL and flow, and by short runs on copies of the tree outside the project's CI: block decks at ``ss_low_rc`` and ``ss_cold``, the RTL in Icarus on noiseless tables with a DAC step and with a restart, a count of the logic's registers after synthesis, and the step logs of a whole clean-clone CI run of 58 minutes.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - The threshold search took the first error-free run of codes that it met. At ff, seed 4's lower DAC falls 4.2 LSB from code 63 to 64 next to the eye's lower edge, so the clean codes were 61 to 63 and 66 to 105, the search set code 62, and on a noiseless table with that step the RTL left the lower threshold 45 mV from the eye centre, inside the level, and ended ready with no flag.
     - fatal
     - The search keeps the widest error-free window, confirms each edge with a second dwell, flags a window that touches a rail or is narrower than ``min_span``, and reports each slicer's edges in the register block.
     - The logic bench's case ``dac_step``, which the previous RTL failed with the lower code 49.3 mV from the centre and which now ends on the widest window, 66 to 95, with the code 2 mV from the centre (run ``logic``). The trim bench's ``threshold_error`` at tt, ss and ff, where seed 4's lower slicer at ff now sits 0.48 mV from its centre (run ``trim-ff``). ``tests/test_trim.py`` runs the RTL's bring-up in Icarus on a table with a falling step at an eye edge and compares codes, edges and flags with the Python copy of the search.
   * - 27
     - A restart or a time-out left both searches running, so a restart during the CTLE search resumed on the spans from before and chose CTLE code 3 instead of 2, and ended ready with no flag.
     - serious
     - A restart or a time-out returns both searches to idle and clears their results, and a time-out returns the codes to their reset values.
     - The logic bench's cases ``restart_ctle``, ``restart_middle``, ``restart_upper`` and ``restart_lower``, and ``time_out_ctle`` to ``time_out_lower``, each against an undisturbed run. The previous RTL ended at CTLE 3 or 0 in every one of them (run ``logic-old``). The present RTL ends each as the undisturbed run (run ``logic``).
   * - 28
     - The binary DAC is not monotonic over mismatch, and the segmented DAC that met 0.42 LSB took the lane from 783 to 2,115 CPU seconds, so it was never run in the trim bench.
     - serious
     - A DAC that is monotonic with DNL within 0.5 LSB over the seeds, segmented within about 100 instances a slicer, matching bought with fins.
     - The DAC of eight-high cells has 96 FinFETs and no falling carry over the trim bench's draws (the offset_dac note), and the trim bench meets ``threshold_error`` at every corner (row 17). Its DNL misses 0.5 LSB and stands in ``signoff/pending`` as ``dac_mismatch_dnl``.
   * - 29
     - The logic held 1,282 registers where about 500 serve, because its 1 GHz part was timed at the full 500 ps and every step and compare was pipelined, and with the tie cells of its reset registers the routed flow took 2,430 s, the critical path of a 58-minute CI run, so its layout fault stayed out of the sign-off run.
     - serious
     - The 1 GHz part loads on an enable and is timed with a multicycle of two on exactly the paths among its own registers, the data path has no reset, and the flow runs within 10 minutes on up to 4 threads.
     - The flow bench prints ``flops`` and its wall time, 753 registers routed in 528 s on 4 threads with every slack row met (run ``build/runs/flow``), and ``multicycle_registers``, the 502 registers under the multicycle. The layout fault ``flow_dont_use_override.patch`` now runs in the sign-off run. ``tests/test_rtl_clocking.py`` checks that every register block of the four 1 GHz modules loads on the enable alone. The logic note gives the register count by module before and after, and the README the CI time.
   * - 30
     - Every register had an asynchronous reset, so synthesis mapped the 24 capture registers to DFFASRHQNx1 while the lane and the CMOS stage bench measure the hand-off on DFFHQNx1 with an INVx1.
     - serious
     - The data path has no reset, so the capture registers map to the cell that the lane measures.
     - The flow bench's row ``capture_cell``, the registers driven from ``d2g`` that are not DFFHQNx1, 0 in run ``build/runs/flow``. The layout fault ``flow_dont_use_override.patch`` drops the list of cells kept out of use, maps the 24 to DFFHQx4 and must fail that row (24 in run ``build/runs/flow-fault-dont-use``). The routed cell is the LVT DFFHQNx1 while the lane's is the RVT one, which ``capture_register_flavour`` in ``signoff/pending`` records.
   * - 31
     - ``bias_gen``'s amplifier drives ``ncml`` itself, so its PMOS pair and tail sit in triode, and its unit misses 3% by 7.0% at ``ss_low_rc``, which flatters every row there.
     - serious
     - The amplifier drives a source into an ``ncml`` diode at the unit density and compares at taps where its pair has room, and it starts from a supply ramp with a mismatch seed.
     - Not covered yet. ``bias_gen_headroom`` and ``bias_unit_ss_low_rc`` stand in ``signoff/pending``.
   * - 32
     - The ``iref`` pin sits 0.133 V below VDD at ss and 0.169 V at ``ss_low_rc``, where no cascoded PMOS source of the SoC can work, and the bench's ideal 10 Mohm source hides it.
     - serious
     - A wide-swing cascoded mirror puts the pin at least 0.25 V below VDD at ss and every crossing.
     - Not covered yet. ``iref_headroom`` stands in ``signoff/pending``.
   * - 33
     - The coupled-latch bench took the tails' saturation only with the clocks settled. At ``ss_low_rc`` the 4 GHz read and hold tails keep 30 mV settled but 3.9 and 4.2 mV at the clock crossing, where the latch begins to regenerate.
     - serious
     - The headroom rule holds at the clock crossing too, and the tails run at a lower density where needed.
     - Not covered yet. ``latch_headroom_clock_crossing`` stands in ``signoff/pending``.
   * - 34
     - The clock-chain, CMOS stage and coupled-latch benches load the 4 GHz trunk with 3.0 fF a side for each stage, while the clock bench measures 3.2 to 4.3 fF, so ``clock_edge`` is judged on about a fifth too little load.
     - serious
     - Benches load the trunk with its real stages, or the clock rows are judged on the clock bench.
     - Not covered yet. ``trunk_real_loads`` stands in ``signoff/pending``.
   * - 35
     - The logic bench never ran the cases of rows 26 and 27, the lock-failed path or the middle and lower slicers' flags, and its case with the outer reset codes outside the eyes could not differ from the nominal one.
     - serious
     - Each path of the sequencer and each flag has a case that can fail.
     - The logic bench's 31 cases (run ``logic``), among them ``lock_failed``, ``middle_flags`` and ``lower_flags`` with each flag alone, ``min_span_edge`` and ``dwell_zero``. ``outer_reset_outside`` stays as the check that the trained codes do not depend on the outer reset codes, and it now matches the nominal run cycle for cycle. The logic note lists which cases the previous RTL failed.

Review of the plan revised for rows 26 to 35
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 36
     - At ss the lowest CTLE codes leave the middle eye closed or narrower than the minimum span, so a CTLE search that flags each middle search would fail a slice whose best code meets every row, and with a middle offset of three sigma the reset code errs at every CTLE code, so every middle search scans its range and a fixed time-out expires.
     - serious
     - The CTLE search scores a closed or narrow code as zero without a flag, the middle search starts at the code at which lock came and scans its range once if that code errs, and each state's time-out is sized from the dwells that it may take.
     - The logic bench's case ``ss_table`` on the model's ss table, whose CTLE code 0 closes the middle eye, and on a copy whose code 1 is narrowed below ``min_span``, both ready at CTLE 2 with no flag. The case ``middle_offset``, ready within its time-outs with every middle search scanning its range. The case ``dead_slice`` checks the words state's time-out against its 16 slots (run ``logic``).
   * - 37
     - The register port held one request, so a write followed by a request on the next clk_2g edge could be lost, depending on the divider's phase.
     - serious
     - Every request is registered on the edge that samples it and applied on the next, whatever the phase, and a read on the edge after a write returns the written value.
     - The logic bench's case ``register_port`` writes three registers on consecutive edges from each phase and reads on the edge after a write in each phase (run ``logic``). The previous RTL also passed these checks (run ``logic-old``), so the loss was not reproduced on it.
   * - 38
     - The chain's delay follows ``iref``, which had no stated tolerance, and a reference made on an untrimmed resistor would move the 62.5 ps by about 9.4 ps.
     - serious
     - ``iref`` is 20 uA +/-5% from a bandgap over a trimmed resistor, and the clock bench runs at both ends.
     - Not covered yet. ``clock_centre_iref_tolerance`` stands in ``signoff/pending``.
   * - 39
     - The lane's budget of 900 CPU seconds was below the lane without the new DAC under load, and the plan's own segmented DAC would take each lane to about 2,500 s and the whole run to about 61 minutes.
     - serious
     - The DAC is chosen within about 100 instances a slicer, the lane's budget is 1,100 CPU seconds alone on the machine, and the run's time is written down with the flow fault in it.
     - The README gives the CI time with the flow fault in the sign-off run and the lanes' CPU time with the DAC of 96 FinFETs a slicer.
   * - 40
     - An outer search that ended at the middle slicer's code ended at a different threshold in its own DAC, so with opposite three-sigma offsets the upper window was cut and its midpoint landed 13 to 18 mV high, in ready with no flag.
     - serious
     - An outer slicer scans its whole range, and a window that touches a rail is flagged.
     - The logic bench's case ``opposite_offsets`` puts each outer threshold at its own eye centre with its window's edges within a code of the eye's (run ``logic``). The previous RTL passed it too in the model (run ``logic-old``), so the cut window was not reproduced there. ``railed_dac``, ``middle_flags`` and ``lower_flags`` check the rail flag.

Held-out checks of the trained lane
-----------------------------------

An independent link model of the same front end, the lane through a second, dielectric-dominated channel at 6 and 9 dB at tt, and the trim bench over mismatch seeds beyond its own ten were run on the same tree. The link model agreed with the project's model within 5%, the lane made no error through the second channel, and the faults below followed.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 41
     - The model chose the sampling phase that maximises the 1e-12 eye, which lies 1 to 2 ps from a flank where that eye falls 3 to 4 mV per ps, so a few ps of phase error cost about 10 mV of that eye while the clock-centre row allows 15 ps.
     - serious
     - The model chooses the phase whose worst 1e-12 eye over +/-5 ps of phase error is largest and prints the eye at both ends of that window.
     - Not covered yet. ``sampling_phase_margin`` stands in ``signoff/pending``.
   * - 42
     - Beyond seeds 1 to 10 the trim bench stopped on a fair share of seeds, where its balance sweep found no crossing or its ramp's time step collapsed at ff, and two of 26 finished seeds at tt missed 8 mV.
     - serious
     - The trim bench widens its sweep until it finds the crossing and runs on any seed, and a make target runs thirty more seeds at tt and ff.
     - Not covered yet. ``trim_any_seed`` stands in ``signoff/pending``. One of the two misses came from the mechanism of row 26, which the widest-window search now covers.
   * - 43
     - Seed 63's middle DAC fell 12.0 mV at its mid-scale carry, so the searched threshold landed 8.94 mV from the eye centre at tt.
     - serious
     - Eight-high DAC cells at 5.6 uA a LSB.
     - ``threshold_error`` with seed 63.
