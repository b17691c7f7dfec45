Loop model
==========

``model/mbarel.va`` describes the regulator's loop and its correction circuit
in continuous Verilog-A, with no events, so that you can run records that are
too long for the transistors (``make burst``). OpenVAF compiles it into
``build/model/mbarel.osdi`` (``make model``), and ``model/mbarel_model.spice``
wires its modules as ``cells/mbarel.spice`` wires the blocks. The bias, the
enable sequence and the arm latch are not modelled, so the model starts from
its operating point and covers the regulator once it runs.

Equations
---------

Error amplifier (``mbarel_ea``)
  A weak-inversion pair whose tail grows with the pass current,
  I_tail = itail + adapt·I_pass. The pair's current is
  I_pair = I_tail·tanh((V_FB − V_REF − (V_G − V_IN)/(g_m0·rout)) / (2·n·U_T)),
  with g_m0 = itail/(2·n·U_T) and n = 1.3. The output resistance to VIN
  enters as an input offset, so the whole output current passes the tanh and
  is zero at rest.

  The current into VG follows I_pair through one pole,
  τ·dI_out/dt = I_pair − I_out, with τ = slew_tau·(itail/I_tail)^slew_power.
  This is the amplifier's slew law. After a large step at its input the
  output current rises towards at most I_tail with the time constant τ,
  which shortens as the tail grows with the load.

Pass device (``mbarel_pass``)
  The EKV law I = I_s·ln²(1 + exp((V_SG − V_th)/(2·n_p·U_T))), with constant
  gate-source and gate-drain capacitances.

Divider and capacitors (``mbarel_div``, ``mbarel_cap``)
  The two legs with the feed-forward capacitor and the capacitance at VFB,
  the Miller capacitor from VG to VOUT and the output capacitor.

Correction circuit (``mbarel_nlc``)
  Each branch sums a level current, level·tanh(±e/width) of the output error
  e = (V_FB − V_REF)/β, and a rate current K·C_s·dV_SNS/dt that passes one
  sense pole, against its threshold. The excess passes two gain-stage poles,
  which charge with the branch's time constant and release in 2 ns, and is
  limited to 400 uA. K falls with the pass current as
  1/(1 + fall·I_pass/(I_pass + knee)), normalised to 1 at 50 uA. The sink
  branch stops near 8 mA of pass current and the source branch near 20 uA,
  and a 10 uA keeper holds the pass current near that floor. The clamps see
  the pass current through a 50 ns lag, as their replicas drive nodes biased
  at a few microamps.

The output limit, the clamp currents, the keeper, the release and the lag
are taken from the schematic's sizing and are not fitted.

Fit
---

``benches/model.py`` is signoff's bench ``model``. At each corner it runs the
block benches on the signoff header and netlist, in which the error amplifier
and the correction circuit are extracted from their layouts, and fits the
model with ``model/fit.py``:

==============================  ===============================================
parameter                       taken from
==============================  ===============================================
I_s, V_th, n_p                  ``pass_pmos_block``: I against V_SG at 1.2 V
                                out, least squares on log current, 5 uA to 10 mA
gate capacitances               ``pass_pmos_block``: AC at 1 mA
divider                         ``fb_div_block``: a DC and a 1 MHz AC run of
                                ``fb_div`` with both input pairs on VFB
C_out, Cc                       ``capacitors``: the kit's cap_cmim units of the
                                cells, AC at 1 MHz
level, width, threshold         ``nlc_block``: VFB swept from 260 mV below
                                VREF to 260 mV above at 10 mV/us, each side
                                past 5 uA
K against pass current          ``nlc_load``: the correction circuit with VG
                                held where the pass device carries 50 uA, 0.2,
                                0.5, 1 and 2 mA into 1.2 V, VOUT 100 mV off
K·C_s and time constant         ``nlc_block``: rate that fires each branch at
                                rest and time to 100 uA on the t² law, matched
                                on the model by fixed-point steps
itail, adapt, rout              ``ea_fc_block``: loop gain at 50 uA, unity-gain
                                frequency at 50 uA and 5 mA, matched on the
                                model by fixed-point steps
slew_tau, slew_power            ``ea_fc_block``: output current 5, 10 and 20 ns
                                after steps of ±50 and ±100 mV at INN, at
                                50 uA and 5 mA. A time constant shared by the
                                four steps of each load is fitted on a grid,
                                and the same step is run on the model and
                                matched by fixed-point steps, together with
                                itail, adapt and rout
==============================  ===============================================

Every block bench is a plain deck in ``benches/`` with its own ``[[bench]]``
entry, so you can run any of them by hand, for example ``signoff sim
signoff/mbarel.toml fb_div_block --corner tt --samples 0``. In
``fb_div_block`` the error amplifier and the correction circuit are enabled
and biased from 1 uA sinks, with VG held at its 50 uA level and VOUT at
1.2 V, so the fitted capacitance at VFB carries the gate load of both input
pairs. ``capacitors.sp`` copies the capacitor units of ``cells/mbarel.spice``
and ``cells/ea_fc.spice``, and ``tests/test_decks.py`` fails when the copy
no longer matches the cells.

A fit that does not converge, or whose best point lies on an edge of its
search grid, prints no figure, so its rows fail. The bench then steps the model and the transistors (``benches/load_step.sp``) from
50 uA to 5 mA and back with 200 ns edges and prints the model's undershoot
and overshoot and the difference between the two undershoots. It leaves the
fitted values in its run folder as ``params.spice``.

Amplifier step
--------------

The slew law is fitted to the step of ``ea_fc_block`` (``doc/ea_fc.rst``).
The bench runs the same PWL source, which it reads from that deck, in series
with INN of two closed copies of the model at 24 kOhm and 240 Ohm, and reads
the current through a 0 V source in the amplifier's VG pin at the same
delays. On the transistors and on the model, ``fit_rise`` finds the time
constant shared by the four steps of each load from the points at 5, 10 and
20 ns. The bench scales each load's pole by the ratio of the two and solves
slew_tau and slew_power through the poles at both loads, in the same
fixed-point steps that match the loop gain. It first matches the loop gain
alone with the transistors' poles, because the start values close the
loop within the step's first 20 ns at 5 mA.

=====================  ========  ========  ========
Fitted                 tt        slow      fast
=====================  ========  ========  ========
slew_tau (ns)          14.4      12.9      16.2
slew_power             0.427     0.426     0.436
τ at 50 uA (ns)        14.1      12.6      15.8
τ at 5 mA (ns)         6.3       5.9       6.8
=====================  ========  ========  ========

The output current in uA after each edge at tt, transistors (extracted
amplifier) first and model second, is:

=======  ========  =============  =============  =============
Load     Step      5 ns           20 ns          100 ns
=======  ========  =============  =============  =============
50 uA    −50 mV     -0.43  -0.49   -1.18  -1.33   -1.67  -1.69
50 uA    +50 mV      0.39   0.49    1.14   1.32    1.62   1.65
50 uA    −100 mV    -0.80  -0.71   -1.88  -1.90   -2.65  -2.54
50 uA    +100 mV     0.72   0.71    1.76   1.90    2.58   2.43
5 mA     −50 mV     -5.98  -5.85   -9.63  -9.99   -0.63  -0.93
5 mA     +50 mV      5.57   5.80   10.59   9.47    0.97   1.07
5 mA     −100 mV   -10.24  -8.49  -14.51 -15.70   -1.39  -2.29
5 mA     +100 mV     8.15   8.41   17.18  14.42    1.90   3.08
=======  ========  =============  =============  =============

These figures come from ``signoff sim signoff/mbarel.toml model --corner
CORNER --samples 0`` at commit 3e87589, from its run folder's
``ea_fc_block`` and ``model_fit/step`` logs. The model's current lies within
26 percent of the transistors' at 5 ns and within 18 percent at 20 ns at
both loads. At 5 mA it is up to 65 percent higher at 100 ns, where the loop
has closed and the current has fallen to a tenth of its peak.

Agreement
---------

On the 50 uA to 5 mA step the model undershoots by 87.1 mV at tt against the
transistors' 125.9 mV (error amplifier and correction circuit extracted), so
it is 30.8 percent optimistic against the specification's 20 percent, and
the row ``model_agreement`` stays open (``signoff/pending``). At fast it
gives 100.2 mV, 19.5 percent below the transistors' 124.5 mV, and at slow
77.1 mV against 120.3 mV. These figures come from ``signoff sim
signoff/mbarel.toml model --corner CORNER --samples 0`` at each corner at
commit 3e87589. Without the amplifier's output pole, ``signoff run
signoff/mbarel.toml`` at commit ee1f6eb gave 85.9 mV at tt, 98.9 mV at fast
and 76.0 mV at slow. The model's own rows, undershoot and overshoot of at
most 150 mV, hold at every corner.
gives 98.9 mV, 20.6 percent below the transistors, and at slow 76.0 mV.
These figures come from ``signoff sim signoff/mbarel.toml model --corner
CORNER --samples 0`` at each corner, and ``signoff run signoff/mbarel.toml``
at commit ee1f6eb gave the same. With the loaded divider and the wide
transfer sweep of commit 44442d4 the same command gives 89.8 mV at tt (28.7
percent), 79.5 mV at slow and 102.1 mV at fast (18.0 percent). The model's
own rows, undershoot and overshoot of at most 150 mV, hold at every corner.

The transistors' sink branch turns on late and then fast. On the t² law of
``nlc_block`` it drives 10 uA at 27.9 ns and 100 uA at 31.0 ns at tt
(extracted, ``signoff run signoff/mbarel.toml`` at ee1f6eb), and in the
regulator it drives 0.6 uA 20 ns into the ramp and 24.5 uA at 30 ns
(extracted, a probed run described in ``doc/failures.rst``). The
model's branch, with linear gain past its threshold, starts earlier and
softer, so the model recovers sooner. ``doc/failures.rst`` gives the three
attempts on the correction circuit and the amplifier's output pole.

Burst record
------------

``make burst`` fits the model at tt and runs 1.2 ms of load steps on it
(``doc/burst.rst``). Its worst undershoot, 131.9 mV, comes from a rise that
arrives 0.5 us after a fall, while the output still sags from the fall. That
sequence was run once on the transistors at tt as well, outside CI, with
``benches/load_step.sp``'s load program changed to a rise at 10 us, a fall at
20 us and a rise at 20.5 us, on the header and netlist of the model bench
(error amplifier and correction circuit extracted). The transistors
undershot by 101.7 mV, to 1.078 V, against the model's 131.9 mV, to
1.029 V, so on this sequence the model is pessimistic.

Planted fault
-------------

The planted fault ``tests/faults/nlc_sense_cap_small.patch`` draws the sink
branch's sense capacitor at a quarter of its area. In a copy with the patch
applied, ``signoff sim signoff/mbarel.toml model --corner tt --samples 0``
gave a model undershoot of 137.9 mV against 224.7 mV on the transistors
(error amplifier and correction circuit extracted), and
at the slow corner the model's sink branch no longer reached 100 uA on the
t² law, so the fit did not converge and the bench printed no undershoot. The
row ``model_undershoot`` therefore fails at slow, and ``signoff run`` counts
the fault as caught there.
