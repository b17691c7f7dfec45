Design review
=============

The plan was broken by reading before any circuit existed, and again after each change. Each row below is a failing case worked through the plan, the fix that the circuit carries, and the bench or run that covers it. Rows R1 to R11 come from the first reading, S1 and S2 from the second, K1 to K6 from a reading of the first correction circuit, R12 to R20 from the reading of the plan in which each branch sums a level and a rate current, N1 to N8 from a reading of the rebuilt correction circuit, given only the specification and a description of it as built, M1 to M6 from a comparison of the loop model with the extracted transistors, made on the model bench's header and netlist, R21 to R31 from the reading of the plan that gives the correction circuit a servo of its own and a faster onset, R32 from a reading of the datasheet's conditions for EN, and V1 to V9 from a reading of the servo as it was to be built (a trim pair on the pair's loads), given only the specification and that plan. The last column names what covers each row and where it runs. A bench without a note runs in ``signoff run signoff/mbarel.toml`` (CI) at the typical, slow and fast corners, and under mismatch where its row asks for it. ``make burst`` and ``make crossings`` run outside CI, and pytest runs in ``make test``. The error amplifier and the correction circuit are drawn, so every regulator bench simulates their extracted netlists (wiring capacitance, no wire resistance), with the bias, divider, pass device and output capacitor from their schematics. Figures named below as schematic come from runs made before the layouts were taken in. The rows that are still missed, and the gaps, are in ``signoff/pending``.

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
     - Each branch has a current threshold at a class-AB node and a gain of 50 after it, so the output goes from the rest level to 1 uA within about 10 mV and reaches 100 uA on the step's law in 30 to 33 ns, extracted, in ``signoff run signoff/mbarel.toml`` (``doc/nlc.rst``).
     - ``nlc_block`` (band edges, ``t100_*_ns``); ``load_step``
   * - R2
     - high
     - After the source branch fires on the 5 mA to 50 uA step, the charge left on VG moves VOUT across the opposite threshold through Cc. The branches then take turns and the output rings for microseconds.
     - Each branch is clamped by a replica of the pass device (source near 20 uA of pass current, sink near 8 mA), a keeper holds the pass current near 20 uA once armed, and the rate input of the opposite branch sees VOUT turn and opposes it. The class-AB threshold nodes never collapse, so a branch stops within a few nanoseconds of leaving its band.
     - ``load_step`` (overshoot, settling, and the fall followed by a rise 200 ns later, printed as ``pair_*``) and ``hold``, in ``signoff run``; the loop model's burst record of steps that arrive before the last has settled, in ``make burst`` outside CI (``doc/burst.rst``, model figures)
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
     - ``loop_ac``, in ``signoff run``; ``tests/test_measure.py``, which checks the loop-gain arithmetic on a known two-pole loop, in pytest (``make test``)
   * - R6
     - high
     - At enable the output is far below regulation, so a sink branch that senses DC conducts fully and drives VOUT through Cc to about 1.6 V.
     - An arm latch in ``nlc``, cleared while disabled, holds the sink output at ground and allows only an 8 uA start current, gated by a sink-side detector, until VFB reaches the band. The source branch is live from enable and brakes the ramp near the top.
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
     - every regulator bench, in ``signoff run``; ``tests/test_measure.py`` (a dead record prints nothing), in pytest (``make test``)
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
     - The latch cannot be set until the NLC bias is up and a hold of 2.19 us (``hold_us`` of ``nlc_block`` at tt, extracted, ``signoff sim signoff/mbarel.toml nlc_block --corner tt --samples 0`` at 66bae36) has passed, by which time VFB has settled to half of VOUT, and it sets only while the sink side is idle.
     - ``startup_charged`` from 0.6 V and 1.1 V, own rows ``startup_charged_time`` and ``startup_charged_peak`` at every corner (see R20)
   * - S2
     - high
     - A sample whose amplifier regulates 20 mV low, which the output window allows, leaves the sink branch conducting when its edge is only 15 mV away. Its conductance swamps the amplifier's and the loop rings, while the output still lies in its window.
     - The edges are placed near 33 mV at typical, and the rest current into VG is a row of its own with VFB held 10 mV either side of VREF (20 mV at VOUT). The first circuit's edges spread from -56 to +16 mV under mismatch; the rebuilt circuit's spread from -38.0 to -24.3 mV and from 27.5 to 40.2 mV in 10 samples each at tt and slow (extracted, ``signoff run signoff/mbarel.toml``), and two samples at tt carry 6.5 and 514 nA into VG at -20 mV, so the case still holds in the tail of the spread (``signoff/pending``).
     - ``nlc_block`` (own rows ``nlc_band_*``, their ``_mismatch`` rows, ``nlc_rest_current`` and its ``_mismatch`` row); own rows ``phase_margin_mismatch``, ``settle_after_*_mismatch``
   * - K1
     - high
     - Past its edge a branch of the first circuit added about 1 mS from VOUT to VG against about 19 uS for the amplifier, so a branch that conducts at the operating point moves the crossover past the output pole.
     - Held for the first circuit (-2.2 degrees at fast and 0.5 mA). The rebuilt circuit keeps at most a few nA into VG at rest (R15), and its phase margin is read with every branch idle.
     - ``loop_ac`` at every corner; ``phase_margin_mismatch``; ``nlc_rest_current``
   * - K2
     - high
     - At the fast corner the start ramp ends before the hold, so the source branch is armed too late to catch it.
     - The rebuilt source branch is live from enable, the start current is 8 uA and ends 60 mV below regulation; the fast peak is 1.26 V in ``signoff run`` (extracted; 1.279 V on the schematic, ``doc/failures.rst``).
     - ``startup`` and ``startup_charged`` at fast
   * - K3
     - high
     - The first circuit fired 0.725 uA above a 3.33 uA copy with its mirrors in weak inversion, so its edges spread with every millivolt of mismatch.
     - The rebuilt threshold is a copy of the tail's reference against a strong-inversion copy of the pair's load (R19). The spread is narrower (sink -38.0 to -24.3 mV and source 27.5 to 40.2 mV in 10 samples each at tt and slow, extracted, ``signoff run signoff/mbarel.toml``), but one source edge still leaves its row by 0.2 mV and two sink edges come near enough to the regulation point to carry more than 5 nA at rest (``signoff/pending``).
     - ``nlc_band_*_mismatch``; ``undershoot_mismatch`` at tt and slow
   * - K4
     - high
     - With a loop gain of 6 at 100 kHz, supply rejection at 5 mA is about 16 dB.
     - Wrong for this circuit: the amplifier's tail grows with load through a replica of the pass device (unity-gain frequency about 5 MHz at 5 mA), and ``psr`` gives about 32 dB at every corner.
     - ``psr``; ``loop_ac`` prints ``ugf_mhz``
   * - K5
     - medium
     - The AC benches linearise the state at the end of a 12 us power-up. If a branch is cycling there, the margin depends on where the run ends.
     - ``hold`` powers up at 50 uA, 0.5 mA and 5 mA, the loads of ``loop_ac`` and ``psr``, kicks a branch, and requires 2 mV or less of ripple 5 us later, at every corner and with mismatch at 0.2 and 5 mA. The AC benches still do not check their own state.
     - ``hold`` (own rows ``hold_ripple``, ``hold_ripple_mismatch``)
   * - K6
     - low
     - The keeper forms a loop of its own (VG, replica, clamp node, keeper) with little margin, and no bench shows it.
     - The 1 mA kick of ``hold`` at 50 uA falls back to 50 uA with the keeper and source clamp acting, and the ripple 5 us later must stay under 2 mV at every corner. No loop-gain bench of the keeper alone is built.
     - ``hold`` at 50 uA; ``load_step`` settling after the fall
   * - R12
     - high
     - A branch that senses only the rate of VOUT acts only while VOUT falls faster than its threshold rate, but the pass current must grow for the whole 200 ns ramp, so the undershoot is at least the threshold rate times the ramp time (200 mV at 1 V/us).
     - Each branch sums the level current of the shared pair and the rate current of its 1 pF Cs against one threshold (``doc/nlc.rst``).
     - ``undershoot`` and ``undershoot_mismatch`` at tt and slow; ``nlc_block`` (``rate_*_vus``, band edges)
   * - R13
     - high
     - While a branch conducts at high pass current, the rate path, the pass device and the output capacitor close a fast loop whose gain is K Cs over Cc. With mirror poles at 20 to 50 MHz it oscillates once K Cs passes about 0.45 of Cout, and a dead band does not stop it.
     - K falls with the pass current: a replica of the pass device lets a second diode into each output mirror, so K Cs falls from 50 pF at light load to about 12 pF (sink) or 25 pF (source) by 1 mA, as estimated from the diode ratios. A constant 50 pF rang at 25 MHz (``doc/failures.rst``).
     - ``hold`` at 50 uA, 0.2, 0.5, 1, 2 and 5 mA at every corner, and with mismatch at 0.2 and 5 mA; ``load_step`` settling
   * - R14
     - high
     - At the slow corner VOUT falls 150 mV within 36.5 ns of the start of the ramp. A branch whose input must first move by several thermal voltages and whose gain devices then swing 0.3 V reaches 100 uA too late.
     - The rate current arrives through a low-impedance cascode source, the threshold node is class-AB and never collapses, and the output gate is the only node with a large swing.
     - ``nlc_block`` (``t100_sink_ns``, ``t100_source_ns``, own rows of 20 ns, not met); ``undershoot`` at slow
   * - R15
     - medium
     - A branch that leaks 50 nA into VG at rest is a path of about 14 uS from VOUT against 19 uS for the amplifier at 50 uA, and the phase margin falls to 44 to 48 degrees.
     - A bleed of twice the edge current holds each output gate off at rest. The rest current is measured with VFB at VREF and 10 mV either side.
     - ``nlc_block`` (own rows ``nlc_rest_current`` at every corner and ``nlc_rest_current_mismatch``); ``phase_margin`` and ``phase_margin_mismatch`` at 50 uA
   * - R16
     - high
     - With a 10 ns branch and K Cs of 20 pF only 22 to 61 uA reaches VG 20 ns into the ramp at slow, and a constant K Cs of 30 pF leaves the rate loop 8 to 15 degrees at 5 mA.
     - K Cs is 50 pF at light load and falls with the pass current (R13). The branch is still slower than 10 ns (R14).
     - ``nlc_block`` time to 100 uA at every corner; ``hold`` at 5 mA; ``undershoot_mismatch`` at slow
   * - R17
     - high
     - The output device must rise from a few nA to 100 uA, a gate swing of about 0.34 V, and a Cs that lands on the threshold node sees that node's own 1 to 2 pF, so a 50 mV move of VSNS cannot lift it.
     - Cs lands on the source of the cascode that carries the level copy, and the threshold node carries 0.2 uA in each of its two devices at the threshold.
     - ``nlc_block`` (``t100_*_ns`` from rest, ``rate_*_vus``)
   * - R18
     - high
     - If the level path alone had to reach 300 uA at 1 mS, the pair's tail would be about 66 uA and iq would reach about 102 uA.
     - The level path saturates at about 170 uA, read from ``cells/nlc.spice`` (the 8 uA tail less a threshold of 4.25 or 3.80 units, times the x10 mirror less its 4 uA bleed, times 5, ``doc/nlc.rst``), and the rate path carries the peak. The tail is 8 uA and the NLC idles near 31 uA.
     - ``iq`` and ``iq_mismatch``
   * - R19
     - high
     - A pair that needs 9 to 18 per volt of gm/I in the cold needs 0.12 to 0.24 V more gate-source voltage than the amplifier's weak-inversion pair, and no longer fits at ss, 1.6 V and -20 C. With the threshold mirrored from the bias, a 10 percent loss of tail moves both edges far out.
     - The pair stays in weak inversion at an 8 uA tail, and the tail and both thresholds are copies of the same ``IB`` units, so a change of ``IB`` moves neither edge.
     - ``nlc_block`` band edges at slow and ``nlc_band_*_mismatch`` at tt and slow, in ``signoff run``; the crossings at slow and hot, 1.6 V, in ``make crossings`` outside CI (``doc/crossings.rst``)
   * - R20
     - medium
     - At ff and 3.0 V with VOUT at 1.1 V at enable, VFB starts at 1.1 V and falls through the band 0.35 to 0.44 us later. A latch that sets on any entry would release the sink onto an output that is 100 mV low.
     - The latch sets on the way up, when a comparator of its own reads VFB near VREF after it and the sink-side detector have both read a low output, so VFB that falls through the band sets nothing. An output never seen low is armed once the hold of 2.19 us at tt (S1) has run out and the sink side is idle.
     - ``startup_charged`` from 1.1 V and 0.6 V at every corner (own rows); ``startup_step`` (own row ``startup_step_undershoot``), which needs the latch armed before the output is up
   * - N1
     - high
     - Once a branch conducts at 5 mA, the rate path acts like a Miller capacitor of K Cs behind the 9 ns pole of the sense node. With 25 mS in the pass device the crossover lands between 87 and 274 MHz, where that pole alone leaves 14 to 25 degrees, and a 4 mV ripple at 40 MHz already exceeds the rate threshold.
     - Holds. ``firing`` shifts the correction circuit's reference by 25 mV so that a branch conducts at the operating point, and in ``signoff run signoff/mbarel.toml`` (extracted) the loop then has 2.9 to 70 degrees with the sink conducting (2.9 to 11.4 at 50 uA), and with the source conducting an open loop with a right-half-plane pole that the margin reading rejects, whose closed loop rings at 6.5 MHz with little damping after a small load kick (``doc/failures.rst``). ``hold`` and ``load_step`` show no ringing after the branches stop, at every corner.
     - ``firing`` (own row ``phase_margin_firing``, on the pending list); ``hold``; ``load_step`` settling
   * - N2
     - medium
     - The switch that lets in the second diode passes at most nine times the replica current, so the gain falls to a quarter only while the branch's own current stays below about 5 percent of the pass current. A 10 V/us event at 1 mA goes past that and K returns to 50.
     - Holds as stated. ``hold`` with its 1 mA kick in 20 ns at 1, 2 and 5 mA shows no cycling, so it is not built differently.
     - ``hold`` at every load and corner
   * - N3
     - medium
     - The sink clamp's 20 uA reference follows ``IB``, which is 15 percent low at the slow corner, so the clamp tripped near 5 mA and could steal the sink's drive before the pass device carried the load.
     - Fixed: the reference is 26 uA (about 8 mA at typical, 5.6 mA at slow).
     - ``load_step`` and ``undershoot_mismatch`` at slow
   * - N4
     - medium
     - The estimated edge spread (about 8 mV one sigma with the amplifier's offset) puts 30 mV edges only about 3 sigma from zero, and 10 samples cannot show the tail.
     - Holds: 10 samples at each of typical and slow (``signoff run signoff/mbarel.toml``, extracted) put one source edge at 40.2 mV, outside its row, and two samples at typical over 5 nA at rest, and the 200-sample run that the reading asks for is not made. Longer reference units (16u/4u) and a wider pair moved the slow corner's rest current to 69 nA in a run outside CI and were not kept (``doc/failures.rst``).
     - ``nlc_band_*_mismatch``, ``nlc_rest_current_mismatch``
   * - N5
     - medium
     - Holding ``ws`` at VIN until armed leaves the follower on that node conducting tens of microamps from VIN through the switch.
     - Fixed: ``ws`` stays live and only the output gate ``zs`` is held at ground until armed.
     - ``startup``; ``iq``; ``disabled``
   * - N6
     - low
     - A 60 nA source into 32 fF reaches a threshold-level trip in 0.23 to 0.64 us, not 1 us.
     - Wrong for the circuit as built: the trip is a weak-pull-up inverter, and ``nlc_block`` measures a hold of 2.19 us at tt on the extracted layout (S1), 1.66 us on the schematic.
     - ``nlc_block`` (``hold_us``, ``tarm_us``); ``startup_charged``
   * - N7
     - low
     - The replica stacks that bias the followers have little headroom at ss, 1.6 V and -20 C.
     - Holds marginally: 0.19 V remains across the sink side's 0.2 uA sink and 0.21 V across the source side's 0.15 uA source (operating point of a test deck of the NLC alone at slow, schematic, which no target of the project reruns). The edges at slow stay within their rows.
     - ``nlc_block`` at slow, in ``signoff run``; the crossings at slow and hot, 1.6 V, in ``make crossings`` outside CI
   * - N8
     - low
     - The undershoot misses the 90 mV stretch row.
     - Holds: the stretch row is printed unmet and gates nothing.
     - ``undershoot_stretch``
   * - M1
     - high
     - Each model branch was a linear gain after a chain of poles. On the load step at tt it started about 10 ns before the transistors' branch and peaked low, so the model undershot by 85.9 mV against 125.9 mV, 31.8 percent apart. The transistors' output gate rests at 48 mV and climbs 0.55 V on the small difference of the gain stage's current and the bleed before the output device conducts, and the level path takes 83 ns to 10 uA on a 40 mV step of VFB.
     - Each branch keeps its output gate as a node, charged against the bleed and read through the output device's law, and its level current passes a pole. The device law and the bleed come from ``nlc_gate``, the rest level, the rate at rest, the two times on the t² law and the step of VFB from ``nlc_block``. The model undershoots by 125.8 mV at tt against the extracted transistors' 125.9 mV in ``signoff run signoff/mbarel.toml`` of ``.ci/run`` at commit cf6bab5 (``doc/model.rst``).
     - ``model`` (``model_agreement`` at tt, ``model_undershoot`` and ``model_overshoot`` at every corner)
   * - M2
     - medium
     - With both correction branches off the model's amplifier delivered two to five times the transistors' current while it slewed (5.0 against 1.9 uA 50 ns into the load step at tt), so the later dips of a step and the burst record were too small.
     - The amplifier's output current follows its pair through a pole whose time constant falls with the tail, fitted to steps of 50 and 100 mV at INN at 50 uA and 5 mA in ``ea_fc_block``.
     - ``ea_fc_block`` (``step_*`` figures); ``model``
   * - M3
     - medium
     - The divider fit left out the gate capacitance of both input pairs on VFB, so the model's VFB followed VOUT at high frequency with 0.727 of it against the transistors' 0.689.
     - ``fb_div_block`` runs the divider with the amplifier and the correction circuit biased on VFB, and the fitted capacitance at VFB carries their gate load.
     - ``fb_div_block``; ``model``
   * - M4
     - medium
     - ``fit_level`` checked only the lower edge of its width grid, and at tt the source branch landed on the upper edge (width 5 V, level 3.38 mA), a degenerate fit that was accepted.
     - ``nlc_block`` sweeps VFB 260 mV either side of VREF, so both branches saturate, and every grid fit refuses a result on any edge of its grid.
     - ``tests/test_fit.py`` (cases in ``tests/cases/`` on the upper edges), pytest in ``make test``; ``model``
   * - M5
     - medium
     - The planted fault ``nlc_sense_cap_small`` was caught at slow only because the model could no longer be fitted and printed nothing, not by a figure that moved.
     - The model fitted to the weakened branch undershoots by 176.9 to 219.3 mV over tt, slow and fast, over its own row of 150 mV, with the patch unchanged (model figures, fault run of ``signoff run signoff/mbarel.toml`` in ``.ci/run`` at commit cf6bab5).
     - the fault run of ``signoff run signoff/mbarel.toml`` (``model_undershoot``)
   * - M6
     - low
     - The model bench wrote its divider, capacitor and gain-against-load decks inline, so a designer could not run them by hand.
     - They are plain decks in ``benches/`` (``fb_div_block``, ``capacitors``, ``nlc_load``), each with its own ``[[bench]]``, and ``tests/test_decks.py`` fails when the capacitor deck's units drift from the cells.
     - ``signoff sim signoff/mbarel.toml BENCH``; ``tests/test_decks.py``
   * - R21
     - high
     - An output gate that rests 0.3 V below the level of 100 uA cannot also leak 1 nA or less. Five decades of weak-inversion current take 0.33 to 0.5 V of gate over temperature, so a device parked that close leaks 60 to 100 nA at fast, 12 to 20 times the rest-current row.
     - Not built. The gates still rest near ground (``zs_rest_mv`` 51.6 and ``yr_rest_mv`` 41.9 at tt, schematic), held down by the bleed, so they rest far below conduction rather than too close to it, and the climb to conduction stays in the time to 100 uA. A replica that holds each gate at 1 nA or less at fast is the planned fix.
     - ``nlc_block`` (``rest_na``, ``t100_*_ns``); ``nlc_sink_time`` and ``nlc_source_time`` on the pending list
   * - R22
     - high
     - A 3 ns sense node on 1 pF needs about 11 uA of weak-inversion current a node, so two such nodes and the tail overrun a 30 uA idle budget.
     - Not built. The sense nodes keep their 4 uA cascodes and their 8.5 ns lag. The correction circuit idles at 32.1 uA with the servo and the arm detector, whose currents are cut once armed (``iq_nlc_ua`` of ``nlc_block`` at tt, schematic), under the 40 uA budget that leaves room for a gain-boosted cascode.
     - ``iq`` and ``iq_mismatch``; ``nlc_block`` (``iq_nlc_ua``)
   * - R23
     - medium
     - The excess at the threshold node grows only at Cs d²V/dt², about 0.33 uA/ns with the level current, so a node that swings 250 mV across 160 fF takes about 12 ns before the next stage moves.
     - Not built. The threshold nodes still swing about 250 mV, and the onset is judged as the time to 100 uA on the step's law.
     - ``nlc_block`` (``t100_*_ns``) at every corner
   * - R24
     - high
     - With VREF as the correction circuit's reference, the amplifier's offset and load regulation (up to 11 mV of VOUT), the circuit's own spread (about 14 mV) and the drift of its edges use up more than a 20 mV margin, so in some samples a branch sits past its edge at rest and the loop cycles.
     - The pair is balanced by a slow servo of its own. A trim pair on the pair's two loads, driven from a 2 pF capacitor, moves the balance point, and a sense pair on the loads charges the capacitor until the loads balance, so the amplifier's offset, the load regulation and the pair's offset drop out within the servo's range. Edges from the settled servo are -29.4/+29.7 mV at tt, -29.3/+27.3 at slow and -25.7/+32.4 at fast (schematic, ``signoff sim`` of ``nlc_block``), and the current into VG in the regulator at rest is 0.064 nA at tt and 0.046 nA at slow (schematic, ``rest_vg``).
     - ``nlc_block`` edges at every corner, and with mismatch at tt, slow and fast; own rows ``nlc_rest_vg`` and ``nlc_rest_vg_mismatch``
   * - R25
     - low
     - A model fitted only on the falling law gives the source branch no onset, and the amplifier's slew step was not a named source of the model.
     - Holds as built: the model reads both laws of ``nlc_block`` and the steps of ``ea_fc_block`` (``doc/model.rst``).
     - ``model``
   * - R26
     - high
     - A servo preset to VREF returns a sample with large offsets to the state past an edge at every enable, and removes it only as exp(-t/tau), so a radio that steps its load soon after waking meets a cycling loop.
     - For about 2 us after arming a timer adds a boost to the sense pair's tail, so the servo runs with 0.45 to 0.61 us (``servo_fast_tau_us``) for 1.87 to 2.12 us (``servo_fast_us``) before slowing to 35 to 42 us (schematic, ``nlc_block`` at tt, slow and fast).
     - ``nlc_block`` (servo figures); own row ``startup_step_undershoot`` at every corner; ``startup_charged``
   * - R27
     - medium
     - An overload held for 100 us drags an unbounded reference down with VFB, so that afterwards the source edge sits below 1.2 V and VOUT recovers only at the servo's rate.
     - The trim pair's tail bounds the reference's move at 7.3 to 11.1 mV of VOUT over the corners (``servo_range_mv``, schematic). The servo capacitor itself winds to a rail during the overload and returns at its slew rate, while the reference stays at its bound. With VOUT held at 1.0 V for 100 us at 5 mA and then released, the output settles to 1 percent within 0.29 us at tt and 0.49 us at slow (``make overload`` at 4632787, extracted), after a peak of 1.646 and 1.456 V at the end of the release, which no row covers because current limiting is left for later.
     - ``make overload`` at tt and slow, outside CI (``doc/nlc.rst``)
   * - R28
     - medium
     - The servo centres the band but does not set its width, and a step that moves the reference by 2 mV moves both edges by 4 mV of VOUT, while the fast corner had no mismatch run of the edges.
     - One step of 60 mV of VFB for 1 us moves the reference by 1.23 to 1.77 mV of VOUT (``servo_step_mv``, schematic). The edge rows with mismatch run at tt, slow and fast. The width does not yet hold over temperature and supply: the sink edge is -20.1 mV at ss, -20 C and 3.0 V and -40.0 mV at ss, 85 C and 1.6 V (``make crossings``, extracted, ``doc/crossings.rst``).
     - ``nlc_band_*_mismatch`` at every corner; ``make crossings`` outside CI
   * - R29
     - medium
     - The servo follows any slow input, so a slow sweep finds no edge, no bench can hold a branch on at its operating point, and a model without the servo cannot show its drift in a long burst.
     - Each edge is taken on fast ramps of VFB from the settled servo (125 and 62.5 mV/us, the crossing extrapolated to zero rate, because the level path lags about 80 ns). The model carries the servo, fitted from the servo's figures of ``nlc_block``, and the level law is fitted with the servo's move along the sweep taken out. ``firing`` can hold a branch on only with a forced offset beyond the servo's range, and its row stays pending.
     - ``nlc_block``; ``model``; ``make burst``; ``phase_margin_firing`` on the pending list
   * - R30
     - low
     - A 40 uA correction circuit leaves only 4 uA of the quiescent budget, and one bias core feeds every block.
     - The iq rows are judged on the circuit, which draws 48.2 uA at tt with the servo (schematic ``iq``).
     - ``iq`` and ``iq_mismatch``
   * - R31
     - high
     - At the slow corner a 50 uA to 5 mA step started as soon as the output came within 1 percent after enable undershot by more than 400 mV, because the arm latch still held the sink branch.
     - A comparator of VFB against VREF, sized to trip about 180 mV of VOUT below regulation on the way up, sets the latch once a second latch has seen the output low, and its currents are cut once armed. The latch now sets 65 to 300 ns before the output first comes within 2 percent, and the step there undershoots by 71.3 to 121.4 mV (schematic, ``startup_step`` at tt, slow and fast).
     - own row ``startup_step_undershoot`` at every corner; ``startup``; ``startup_charged``
   * - R32
     - high
     - EN tied to VIN on a fast 3.0 V ramp: the arm latch rises set, the pass gate lags, and VOUT passes 1.32 V.
     - EN held low while VIN ramps (datasheet, README).
     - No bench ramps VIN with EN high.
   * - V1
     - high
     - A range of 7.6 to 10.7 mV of VOUT over temperature is below the 11 mV that the offsets can reach, so a sample with large offsets keeps the rest of them against its edges.
     - Holds in part. The range must stay within 12 mV at the hottest corner, so the trim tail is 0.28 unit and the range is 7.3 mV at slow, 8.3 at tt and 11.1 at fast (schematic). A sample whose offsets exceed the range keeps the excess, and the rows on the current into VG in the regulator with mismatch judge it.
     - ``nlc_rest_vg_mismatch`` at tt, slow and fast; ``nlc_band_*_mismatch``
   * - V2
     - high
     - A load step inside the 2 us fast window moves the reference by most of its range, because the boosted servo slews about 40 times faster, and the move then decays with the slow time constant.
     - Holds, not built differently. The move is bounded by the range (at most 11.1 mV of VOUT), and the boost is not yet cut while a branch is past its threshold. No bench measures the reference after such a step.
     - ``startup_step`` (undershoot only)
   * - V3
     - high
     - A latch that arms only when VFB enters the centred band from below never arms in a sample whose operating point lies beyond the band.
     - Wrong for the circuit as built: the latch sets on the arm detector, which trips about 180 mV of VOUT below regulation on the way up, and on the hold with the sink idle for an output that was never seen low.
     - ``startup``, ``startup_charged`` and ``startup_step`` at every corner
   * - V4
     - medium
     - The servo capacitor is not clamped, so a long overload carries it to a rail and the reference stays at its bound until the capacitor has slewed back, for up to 250 us.
     - Holds. A cascode at VREF on the capacitor's pmos source, tried on the schematic, moved the servo's offset by 1.3 mV and its fast time constant to 1.4 us and was not kept. After 100 us held at 1.0 V the output still settles within 0.49 us of the release (see R27).
     - ``make overload`` outside CI (``doc/nlc.rst``)
   * - V5
     - medium
     - A weak-inversion sense amplifier at tens of nanoamps adds about 2 mV of VOUT of offset a sample, half of the margin.
     - The sense pair is 40u/2u with four fingers and the mirrors 8u/8u. In four samples at tt the edges lay within -34.5 to -28.1 mV and 23.6 to 33.4 mV (schematic).
     - ``nlc_band_*_mismatch`` at every corner
   * - V6
     - low
     - A main pair at 7.5 uA read against thresholds sized for 8 uA widens the edges.
     - The thresholds were sized again against the 7.72 units of the main tail: 4.17 units for the sink and 3.89 units for the source.
     - ``nlc_block`` edges
   * - V7
     - low
     - The time constant scales with the sense current and temperature and could leave 5 to 50 us.
     - The slow time constant is 35.2 to 42.2 us over the corners (schematic). It is kept near 40 us because the product of the time constant and the move of one step is fixed by the pair and its loads.
     - ``nlc_block`` (``servo_tau_us``)
   * - V8
     - low
     - Inside the fast window a 0.2 us ramp moves the reference by its range, and the model must carry the servo's bound and windup.
     - The edges are taken from 9 us, after the window has closed. The model carries the bound (a tanh of an unbounded state) and the windup. Its fast window is not modelled, because the model starts from its operating point, and the level fit integrates the window along the record.
     - ``nlc_block``; ``model``
   * - V9
     - low
     - A servo capacitor preset to VREF while disabled floats if VREF goes away.
     - The capacitor is held at VSS while disabled, and the preset's switch to VREF opens then, so VREF feeds no current.
     - ``disabled``
