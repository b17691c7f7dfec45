Design review
=============

The plan was broken by reading before any circuit existed, and again by a second reading of the plan and the specification. Each row below is a failing case worked through the plan, the fix that the circuit carries, and the bench or run that shows it. Rows R1 to R11 come from the first reading, rows S1 and S2 from the second, and rows K1 to K6 from a reading of the changed correction circuit (proportional branches, keeper, shorter hold and power-up operating points), given only the specification and the changed plan. Every covering bench runs on the schematic in ``signoff run`` at the typical, slow and fast corners, and under mismatch where its row asks for it. Where a row below gives figures, they are from that run. The rows that it still misses are in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 17

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - A correction branch that idles just below its threshold gains only a decade of current for every 84 to 110 mV. Going from 50 nA to 100 uA then needs 280 to 360 mV of droop, and undershoot and overshoot fail at every corner.
     - Each branch has gain ahead of a current threshold. The threshold is a bias current subtracted at the node before the output device, so the branch goes from 14 nA to 34 uA within 30 mV at the output and peaks near 70 uA; the hundreds of microamps of the budget were given up for stability at light load (``doc/nlc.rst``).
     - ``nlc_block`` (transfer, band edges, current 15 mV past the edge); ``load_step``
   * - R2
     - high
     - After the source branch fires on the 5 mA to 50 uA step, the charge left on VG moves VOUT across the opposite threshold through Cc. The branches then take turns and the output rings for microseconds.
     - Each branch is clamped by a replica of the pass device (source branch near 20 uA of pass current, sink branch near 6 mA), a keeper holds the pass current near 15 uA once armed, and the branches turn off about 12 ns after re-entering the band. The output devices are kept at x1 for the sink and x0.25 for the source: larger ones let the feed-through of VG onto VOUT by Cc drive the loop round a limit cycle at 50 uA, 0.2 mA or 0.5 mA (``doc/failures.rst``).
     - ``load_step`` (overshoot, settling, and the fall followed by a rise 200 ns later, printed as ``pair_*``); ``nlc_block`` (``toff_sink_ns``, ``toff_source_ns``)
   * - R3
     - high
     - The divider's 100 kOhm with 0.35 to 0.5 pF on VFB puts a pole near 3 MHz, which takes 13 degrees at 0.75 MHz.
     - ``fb_div`` carries Cff (1 pF cmim) across R1, so R1 Cff exceeds R2 C(VFB), and the VFB node is part of the loop budget.
     - ``loop_ac`` at 50 uA, 0.5 mA and 5 mA
   * - R4
     - high
     - Cc ties VG to VOUT more strongly than Cgs ties it to VIN, so the open loop rejects almost nothing, and a 2 MHz loop gives about 24 dB at 100 kHz.
     - The amplifier tail grows with load through a replica of the pass device, for a unity-gain frequency of 4 MHz or more at 5 mA.
     - ``psr`` (240 Ohm load and ideal sink); ``loop_ac`` prints ``ugf_mhz``
   * - R5
     - medium
     - Voltage injection at the amplifier input misses the correction circuit's own path from the output and reads a few degrees high.
     - VSNS is a pin of its own, joined to VOUT at the load. The loop is broken between VOUT and VSNS and measured by Tian's method, so every feedback path lies inside the break.
     - ``loop_ac``; ``tests/test_measure.py`` checks the loop-gain arithmetic on a known two-pole loop
   * - R6
     - high
     - At enable the output is far below regulation, so a sink branch that senses DC conducts fully and drives VOUT through Cc to about 1.6 V.
     - An arm latch in ``nlc``, cleared while disabled, keeps the source branch off and limits the sink branch to a start current of 10 to 20 uA until VFB first reaches the band.
     - ``startup`` at 50 uA and 5 mA (``vout_peak_v``)
   * - R7
     - high
     - With the Miller loop alone as soft start, releasing the pass gate on a few microamps takes 1 to 2 us, and start-up takes up to 6 us at the slow corner.
     - The start current of R6 releases the gate and sets the ramp to I_start/Cc.
     - ``startup`` (``t_settle_us``)
   * - R8
     - medium
     - Thresholds taken from hv device thresholds spread by about 190 mV over corners against a 20 mV band, so the sink branch either conducts in regulation or fires too late.
     - ``nlc`` takes VREF and VFB, and each threshold is an offset from VREF across matched devices.
     - ``nlc_block`` (band edges); ``regulate``; ``load_step``
   * - R9
     - medium
     - With a failed operating point the bias stays at zero, and a dead regulator passes the supply-rejection and start-up rows.
     - Every bench prints its figure only when the bias core carries 0.5 uA or more and the output lies within 1.176 to 1.224 V. The AC benches find their operating point by a power-up transient (ngspice ``optran``), so the state they linearise is one the regulator reaches by starting, and print the bias current.
     - every bench; ``tests/test_measure.py`` (a dead record prints nothing)
   * - R10
     - high
     - A wide pass device at ff, 85 C and 3.0 V leaks close to the light load inside the amplifier's swing, so the loop loses gain at 50 uA.
     - The pass device is 1500 um at L = 0.5 um, sized at both ends (see ``doc/pass_pmos.rst``), and its light-load gate sits well inside the amplifier's upper swing.
     - ``regulate`` and ``loop_ac`` at the fast corner; ``doc/pass_pmos.rst``
   * - R11
     - medium
     - A light-load unity-gain frequency of 1 MHz at typical rises at the fast corner while the output pole falls, leaving about 34 degrees.
     - The light-load unity-gain frequency is set near 0.6 MHz, half the output pole.
     - ``loop_ac`` at 50 uA, fast corner
   * - S1
     - high
     - EN rises while VOUT is still at 1.1 V between bursts. The divider foot was open, so VFB starts at 1.1 V and decays for about 0.4 us. An NLC that arms at once sets its latch, VFB then drops below the band, and the sink branch gives its full current, so VOUT overshoots past 1.32 V. The start-up rows begin from a discharged output and do not show it.
     - The arm latch cannot be set until the NLC bias is up and a hold of about 0.9 us has passed, by which time VFB has settled to half of VOUT; the hold ends before a start ramp does, so the source branch is armed to catch it.
     - ``startup_charged`` from 0.6 V and 1.1 V, own rows ``startup_charged_time`` and ``startup_charged_peak`` at every corner. At typical the peak from 1.1 V is 1.274 V and the time 1.05 us; the first cut peaked at 1.349 V because its hold outlasted the start ramp (``doc/failures.rst``)
   * - S2
     - high
     - A sample whose amplifier regulates 20 mV low, which the output window allows, leaves the sink branch conducting when its edge is only 15 mV away. Its conductance swamps the amplifier's and the loop rings, while the output still lies in its window.
     - The band's inner edge is placed near 32 mV, beyond the amplifier's offset, within the 40 mV maximum. The case holds for the circuit as built: under mismatch the NLC's own edges spread from -50 to +16 mV, 7 of 20 phase-margin samples read a loop dominated by a branch, one sample gives 32.9 degrees, and the first cut gave -2.2 degrees at fast and 0.5 mA (80.7 degrees after the change of row K1). Sizing the NLC's mirrors and references for matching is still open (``signoff/pending``).
     - ``nlc_block`` band edges (own rows ``nlc_band_low`` and ``nlc_band_high``, and their ``_mismatch`` rows with 10 samples); own rows ``phase_margin_mismatch``, ``settle_after_rise_mismatch`` and ``settle_after_fall_mismatch`` with 10 samples. At typical the edges are -31.7 and +33.9 mV; the mismatch rows run in ``signoff run`` only
   * - K1
     - high
     - Past its edge a branch adds about 1 mS (sink) or 0.27 mS (source) from VOUT to VG against about 19 uS for the amplifier, so a branch that conducts at the operating point moves the crossover to 9 to 33 MHz, past the output pole.
     - Held for the circuit as first built: phase margin -2.2 degrees at fast and 0.5 mA, where a power-up outside CI cycled between 1.11 and 1.40 V. Wider thresholds and a x0.75 sink output now give 80.7 degrees there and settle from 0.1 to 2 mA at fast. Under mismatch 7 of 20 samples still read the loop through a branch. The review proposes that every AC bench fail when an NLC output carries more than 0.1 uA at its operating point, and a wider source band.
     - ``loop_ac`` at fast; ``phase_margin_mismatch`` (own row); both in ``signoff/pending``
   * - K2
     - high
     - At the fast corner the start ramp ends before the 0.9 us hold, so the source branch is armed too late to catch it.
     - Checked and not the cause here: a hold of 0.6 us left the fast peaks unchanged to the millivolt (``doc/failures.rst``). The ramp rate, with the amplifier pulling VG as well, is. Still open. Setting the latch when the sink detector releases, as the review proposes, is not built.
     - ``startup`` and ``startup_charged`` at fast; both in ``signoff/pending``
   * - K3
     - high
     - The branch fires 0.725 uA above a 3.33 uA copy, with the mirrors in weak inversion, so each millivolt of threshold mismatch moves the edge about 3.6 mV and the spread eats the undershoot margin.
     - Holds: sink edges from -50 to -23 mV under mismatch and undershoot up to 156 mV in 3 of 10 samples. Longer copies alone did not help (``doc/failures.rst``); strong-inversion mirrors sized for a 2 percent 3-sigma error are the proposed fix, not built yet.
     - ``nlc_band_*_mismatch`` (own rows) and ``undershoot_mismatch``; in ``signoff/pending``
   * - K4
     - high
     - With a loop gain of 6 at 100 kHz, supply rejection at 5 mA is about 16 dB.
     - Wrong for this circuit: the amplifier's tail already grows with load through a replica of the pass device (unity-gain frequency 5.2 MHz at 5 mA), and ``psr`` gives 31.9 to 32.6 dB at the three corners.
     - ``psr``; ``loop_ac`` prints ``ugf_mhz``
   * - K5
     - medium
     - The AC benches linearise the state at the end of a 12 us power-up. If a branch is cycling there, the margin depends on where the run ends.
     - Holds as a gap: no bench checks that this state is stationary. Not built yet.
     - ``signoff/pending`` (``review_ac_stationary``)
   * - K6
     - low
     - The keeper forms a loop of its own (VG, replica, clamp node, keeper) with little margin, and no bench shows it.
     - Holds as a gap: ``load_step`` settles after the 5 mA to 50 uA step in 0.86 us at typical with the keeper acting, but the keeper loop has no loop-gain bench. Not built yet.
     - ``signoff/pending`` (``review_keeper_loop``)

