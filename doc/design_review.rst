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
     - The DAC is segmented, and the outer slicers' threshold pairs stay in saturation to about 190 mV.
     - The trim bench (``wespa/trim.py``) over mismatch seeds 1 to 10 with the real CTLE common mode and the logic's search on the sampler's decisions, row ``threshold_error``. On the binary DAC it is met at tt and ss and missed at ff, and the row stands in ``signoff/pending`` until the DAC is segmented.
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
     - The segmentation is not built yet and ``dac_mismatch_dnl`` stands in ``signoff/pending``. The trim bench prints ``dac_dnl_lsb`` over the steps that each search takes, 4.1 to 5.2 LSB on the binary DAC at tt, ss and ff.
   * - 25
     - A CML clock swing of 0.45 VDD is below 0.3 V at the low supply, and a chain that follows the resistors spends more of the 15 ps than the budget holds.
     - serious
     - Clocks that drive coupled latches or the divider swing at least 0.47 VDD, and the divider, minimum buffers and chain take PMOS triode loads fed from ``iref``.
     - ``clock_load_bias`` holds the swing of the divider, the minimum buffers, the chain and ``ckbuf_cml`` on loads fed from ``nbias``. The rows ``clock_swing`` and ``clock_edge`` at every corner and ``clock_swing_ss_low_rc`` and ``clock_swing_ff_hot_low`` on the clock chain bench, and ``clock_centre``.
