Design review
=============

The plan of the wespa receiver slice was reviewed before any circuit existed, by working concrete cases through it at the worst corner with real loads. A second reading of the plan and the specification added four cases. Each fault that held is listed below with its failing case, its severity, the fix, and the test or run that covers it. Where that run does not exist yet, the table says so, and the item stands in ``signoff/pending``.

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
     - The preamp bench prints ``out_cm_v`` and the saturation margin at every threshold. The trim bench with ``preamp_cm_v`` and ``read_vds_v`` is not built yet.
   * - 2
     - With one steered pair, the step per code grew from 2 mV to over 7 mV towards the outer eyes, so the midpoint code missed the eye centre and the DAC railed for about one outer slicer in eight.
     - fatal
     - The two-pair preamp balances where the input equals the threshold, so the threshold follows a linear DAC voltage.
     - The preamp bench prints ``balance_error_mv`` at five thresholds, and the DAC bench prints its span, LSB and DNL. The trim bench over mismatch seeds is not built yet.
   * - 3
     - The model took the preamp's gain but not the threshold against code, so codes trained on the model could sit 12 to 51 mV from the eye centre on transistors.
     - fatal
     - The model takes each slicer's threshold against code from a DC sweep on transistors at the same corner, and the lane prints both thresholds at each chosen code.
     - The lane prints the transistor threshold at each code it uses. The model and ``threshold_mismatch_mv`` come with the model.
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
     - The unit tests trace the table from the netlist and decode a known pattern through it. The lane decodes through the same table. The logic bench comes with the logic.
   * - 7
     - The kit's DFFHQNx1 has only QN, so the capture flops inverted every bit and all 127 symbols came out wrong.
     - serious
     - Each capture flop is followed by an INVx1, as synthesis maps it.
     - The lane captures with DFFHQNx1 and INVx1 from the kit's netlist and prints ``preamble_errors`` over the known preamble before the comparison.
   * - 8
     - The PRBS7 checker locked on the decoded word before any threshold was searched, so lock timed out on a working lane with the outer DACs outside their eyes.
     - serious
     - The checker locks on the middle slicer's stream alone, the middle threshold is trained first, each outer search scans inward from the rail, and a slicer with no error-free code is flagged.
     - Not built yet. The logic bench must hold cases with reset codes outside the eyes, three-sigma offsets and a closed eye that ends in fail.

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
     - The start-up bench ``benches/cm_settling.sp`` prints the settling time with the capacitors empty. The wait comes with the logic.
   * - 11
     - A main cursor near 0.65 puts the upper eye's top edge near 236 mV, so a 7-bit DAC of +/-240 mV rails on a good eye at a few percent more gain or 20 mV of offset.
     - serious
     - The DAC and its code ports are 8 bits, with a span of at least +/-320 mV at every corner and an LSB of at most 4 mV.
     - The DAC bench prints ``dac_span_mv`` and ``dac_lsb_mv``.
   * - 12
     - The register port is clocked by clk_2g, but the registers run on the 1 GHz enable, so a one-cycle write in the wrong enable phase is lost without any sign.
     - serious
     - The port takes a request on every clk_2g edge and holds it for the 1 GHz logic.
     - Not built yet. The logic bench must write and read in both enable phases.
