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
  Each branch keeps the gate of its output device as a node of its own,
  because the transistors' branch turns on late and then fast, which a
  branch of linear gain cannot follow. For the sink branch, with z the
  voltage of ``zs`` above VSS:

  * the level current I_L follows level·tanh(−e/width) of the output error
    e = (V_FB − V_REF)/β through one pole, τ_L·dI_L/dt = level·tanh(−e/width)
    − I_L, because the pair's long diode loads are slow;
  * the rate current I_R follows −K·C_s·dV_SNS/dt through the sense pole,
    τ_s·dI_R/dt = −K·C_s·dV_SNS/dt − I_R;
  * the drive D = I_L + I_R − threshold + shift is referred to the output
    current, and the excess x = (D + √(D² + 0.1 uA²))/2 is limited to
    400 uA and cut above the sink clamp's pass current;
  * the gain stage rests at I_0 = bleed·(1 − exp(−z_0/v_b)) + I_out(z_0)/m,
    the current that holds the gate at its rest level z_0, and adds x/m,
    where m is the ratio of the output device to its diode;
  * the gate obeys C_z·dz/dt = I_0 + x/m − bleed·(1 − exp(−z/v_b)) −
    F·I_out(z)/m;
  * the output device draws I_out(z) = I_z·ln²(1 + exp((z − V_tz)/(2·n_z·U_T)))
    from VG.

  The bleed saturates, so the stage must make up shift = m·(bleed − I_0)
  before the output device conducts. The threshold fitted to the transfer
  sweep is that of the output current, so the shift is added back into D,
  and in DC the branch delivers (level·tanh(−e/width) − threshold)/F. F is
  the fall of the branch's gain with the pass current,
  (1 + fall·I_p/(I_p + knee))/(1 + fall·I_rest/(I_rest + knee)) with
  I_rest = 50 uA, where I_p is the pass current seen through the replicas'
  50 ns lag. The source branch has the same equations with its gate ``yr``
  counted down from VIN, drives VG from VIN, and stops near 20 uA of pass
  current, where a 10 uA keeper holds the pass current.

Servo (``mbarel_nlc``)
  The level currents read the output error against the servo's reference,
  e = (V_FB − V_REF)/β − r. The reference r = range·tanh(s) follows an
  unbounded state s, τ_v·ds/dt = (w/range)·tanh(e/w) − 10⁻³·s, so r moves
  as e/τ_v for a small error, at most w/τ_v for a large one, and never
  beyond range, while s may wind on during an overload. The small leak
  gives s a DC solution when the error cannot be nulled. The fast window
  after arming is not modelled, because the model starts from its
  operating point.

The output limit, the clamp currents, the keeper and the replicas' lag are
taken from the schematic's sizing and are not fitted.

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
τ_v, w, range                   ``nlc_block``: the servo's time constant on
                                a 1 mV step of VFB (``servo_tau_us``), its
                                range (``servo_range_mv``), and w solved from
                                the reference's move after 60 mV of VFB low
                                for 1 us (``servo_step_mv``), which the law
                                gives as (1 us/τ_v)·w·tanh(120 mV/w)
level, width, threshold         ``nlc_block``: VFB swept from 260 mV below
                                VREF to 260 mV above at 10 mV/us, each side
                                past 5 uA, against the reference that the
                                model's servo gives along the same record
                                from the end of the fast window
K against pass current          ``nlc_load``: the correction circuit with VG
                                held where the pass device carries 50 uA, 0.2,
                                0.5, 1 and 2 mA into 1.2 V, VOUT 100 mV off
I_z, V_tz, n_z, m, bleed, v_b   ``nlc_gate``: each output gate forced from 0 to
                                0.9 V in 20 us with the branch at rest, EKV
                                law on the output current from 10 nA to
                                400 uA, and least squares for 1/m, the bleed
                                and the stage's rest current on the forcing
                                current, at each v_b of a grid
z_0                             ``nlc_block``: gate at rest (``zs_rest_mv``,
                                ``yr_rest_mv``)
K·C_s, τ_s, C_z, τ_L            ``nlc_block``: rate that fires each branch at
                                rest on an exponential ramp of VSNS, times to
                                10 and 100 uA on the t² law, and time to 10 uA
                                on a 40 mV step of VFB with VSNS still; the
                                same four runs on the model, matched by
                                Levenberg-Marquardt steps on the logs to 3
                                percent of each figure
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

The correction circuit's branches were fitted to these values, from
``signoff sim signoff/mbarel.toml model --corner CORNER --samples 0 --out
build/signoff/model_CORNER`` at commit 8446553 (extracted error amplifier and
correction circuit):

==========================  =======  =======  =======  =======  =======  =======
Fitted                      sink                       source
--------------------------  -------------------------  -------------------------
corner                      tt       slow     fast     tt       slow     fast
==========================  =======  =======  =======  =======  =======  =======
z_0 (mV)                    48.2     42.4     64.7     31.9     26.4     48.3
V_tz (V)                    0.616    0.705    0.501    0.589    0.691    0.465
m                           5.20     4.78     6.21     4.53     4.18     4.66
bleed (uA)                  3.89     3.84     4.13     4.13     4.09     4.86
K·C_s (pF)                  77.6     77.2     112.6    69.7     79.2     55.3
τ_s (ns)                    58.8     55.4     87.8     32.0     34.1     20.5
C_z (fF)                    180      168      164      379      353      588
τ_L (ns)                    54.5     52.4     62.2     28.5     28.6     26.6
==========================  =======  =======  =======  =======  =======  =======

K·C_s and τ_s are larger than the sense capacitor and its cascode alone
would give, because they also carry the slow threshold node (``ws``,
``wr``), which the model does not hold as a node.

A fit that does not converge, or whose best point lies on an edge of its
search grid, prints no figure, so its rows fail. The bench then steps the
model and the transistors (``benches/load_step.sp``) from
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

On the 50 uA to 5 mA step the model and the transistors (error amplifier and
correction circuit extracted) undershoot by:

======  =====================  ==========================  ==============
corner  model undershoot (mV)  transistor undershoot (mV)  error (percent)
======  =====================  ==========================  ==============
tt      125.8                  125.9                       0.1
slow    113.6                  120.3                       5.6
fast    135.2                  124.5                       8.6
======  =====================  ==========================  ==============

These figures come from ``signoff sim signoff/mbarel.toml model --corner
CORNER --samples 0 --out build/signoff/model_CORNER`` at commit 8446553. The
row ``model_agreement`` binds at tt only, against 20 percent. The model
overshoots by 82.0, 70.2 and 94.6 mV at tt, slow and fast in the same runs,
within the model's own row of 150 mV.

A probed run of the transistors' step at tt shows what the model follows.
It was one ngspice run of ``benches/load_step.sp`` to 10.1 us, on the header
and netlist of the model bench (extracted), with 0 V sources in series with
the correction circuit's VG pin and with the drains of its sink output
device, and is not kept in the project. 20 ns into the ramp the pin passes
0.64 uA into VG and the output device 0.23 uA, both of them capacitive
currents of the gates and drains on VG while ``zs`` climbs. The output device
conducts from about 25 ns: it sinks 32.8 uA at 30 ns, 96.8 uA at 35 ns and
86.6 uA at 40 ns. Before the output gate was a node of the model, its branch
started about 10 ns early and peaked low, and the model undershot by
85.9 mV (``doc/failures.rst``).

Burst record
------------

``make burst`` fits the model at tt and runs 1.2 ms of load steps on it
(``doc/burst.rst``). Its worst undershoot, 227.1 mV at 124.63 us, comes from
a rise that arrives 0.61 us after a fall, while the output still rings from
the fall. The deviation is taken from the output just before the step, which
the ringing has carried to 1.234 V, and the output falls to 1.006 V.

That sequence was run once more outside CI, on the model and on the
transistors at tt, without the burst's supply ripple: a rise at 10 us, a
fall at 11.05 us and a rise at 11.66 us, all with 200 ns edges. The
transistors ran in ``benches/load_step.sp`` with that load program, on the
header and netlist of the model bench (error amplifier and correction
circuit extracted), and the model ran in the model bench's step deck with
the parameters of ``make burst``, both at commit 96aa07a.

=====================================  ===========  ============
figure of the rise at 11.66 us         model        transistors
=====================================  ===========  ============
output just before the step            1.234 V      1.180 V
lowest output after the step           1.006 V      1.083 V
deviation, as ``doc/burst.rst`` reads  227.1 mV     96.9 mV
=====================================  ===========  ============

On this sequence the model is pessimistic. After the fall the model's output
comes back above 1.2 V within 0.5 us while the transistors' stays near
1.18 V, and the model's sink branch then meets the rise from an output above
its source edge. The previous model (commit 66bae36) gave 131.9 mV on its
own worst sequence, a rise 0.5 us after a fall, against 101.7 mV on the
transistors. The single steps agree within 9 percent at every corner, so the
burst record is a bound on the recovery between close steps rather than an
estimate of it.

Planted fault
-------------

The planted fault ``tests/faults/nlc_sense_cap_small.patch`` draws the sink
branch's sense capacitor at a quarter of its area, in ``cells/nlc.spice`` and
in ``layout/nlc.py``. The block benches see a weaker rate path (the sink
fires at rest at 4.24 V/us against 1.15 V/us, and reaches 100 uA on the t²
law at 47.7 ns against 31.0 ns), and the model fitted to them undershoots by
193.5 mV at tt against 224.7 mV on the transistors, and by 176.9 mV at slow
against 213.0 mV, both over the model's own row of 150 mV. These figures
come from ``signoff sim signoff/mbarel.toml model --corner CORNER --samples
0`` on a copy with the patch applied, at commit 96aa07a. In the fault run of
``signoff run signoff/mbarel.toml`` in ``.ci/run`` at commit cf6bab5 the
model undershoots by 176.9 to 219.3 mV over tt, slow and fast. ``signoff run`` reruns ``model_undershoot`` at every corner on such
a copy and counts the fault as caught by that printed figure.
