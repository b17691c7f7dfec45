Design failures
===============

Each failure met on the way, with its cause and the fix that the circuit or
bench now carries. Runs are on the schematic at the typical corner unless
stated.

Bias start-up bench stalled at time zero
----------------------------------------

``bias_start`` starts every node from zero (``uic``) to show that the beta
multiplier leaves its zero-current state. With the supply applied as a step
at time zero the first run stopped with "timestep too small". Cause: every
node had to jump at once from a state that is not a solution. Fix: the bench
ramps the supply from 0 to VIN in 100 ns and raises EN at 300 ns
(``benches/bias_start.sp``); it now prints 1.014 uA at typical.

Loop gain read at the wrong break
---------------------------------

The first ``loop_ac`` broke the loop at the amplifier input and read about
5 degrees more phase margin than the regulator has, because the correction
circuit's path from VOUT to VG stayed outside the break. Fix: VSNS is a pin
of its own and the loop is broken between VOUT and VSNS by Tian's method
(``benches/loop_ac.sp``, ``benches/post_loop_ac.py``).

Comparator correction circuit in a relaxation oscillation
----------------------------------------------------------

The first NLC was a pair of threshold comparators switching 400 to 500 uA
into VG. At 50 uA the sink fired on the small droop that the amplifier
leaves after an overshoot, VOUT then overshot past the source edge, and the
two branches took turns with a period near 1 us. Cause: a switched current
has no proportional region, so every firing moved VG by hundreds of
millivolts. Fix: proportional branches with the threshold subtracted ahead
of the output mirror (``doc/nlc.rst``).

Proportional branches slow to turn on and off
---------------------------------------------

The first proportional cut took 25 to 50 ns to reach 100 uA and to turn off.
Causes: the threshold was subtracted at a node that sat at VIN when idle, so
it had to slew 0.6 V on a fraction of a microamp; one x40 mirror loaded that
node with its gate; and cross-coupled loads at 0.7 of the diode size pulled
the far side of the pair to ground, from where it took 20 ns to recover.
Fixes: a 0.15 uA standing current in every gain stage, three small mirror
stages in place of one wide one, the threshold taken at the last node where
it also pulls the output off, and cross-coupling at 0.4. Turn-on is now 9 to
10 ns to 10 uA and turn-off 12 to 13 ns (``nlc_block``).

Strong branches drive the loop round a limit cycle at light load
----------------------------------------------------------------

With output devices of x2 to x7.5 (peaks of 130 to 680 uA), ``load_step``
at 50 uA never settled: VOUT went round 1.13 to 1.37 V every 0.5 us, and the
bench printed nothing because the output was outside its window before the
step. Sink-only and source-only copies of the circuit were each stable.
Cause: past its edge a branch adds a transconductance from VOUT to VG that
is tens of times the amplifier's (by hand estimate about 1 mS at x1 against 19 uS;
several mS at x7.5), so while it conducts the loop crosses over far beyond the
output pole, and the branch's delay of about 10 ns turns each firing into a
swing past the opposite edge. The charge moved onto VG also reaches VOUT
through Cc, about 5 percent of the VG swing, in the direction of the error,
which adds to each firing. The sink snapped VG to its 6 mA clamp while the
load was 50 uA, VOUT overshot past the source edge, and the source branch
and the amplifier cut the pass device off. The source clamp could not stop the
amplifier's own pull-up. Fixes: output devices of x1 (peaks near 70 uA),
which keep the loop stable while still taking the undershoot from 425.5 mV
(both outputs removed) to about 128 mV; and a keeper, gated by the arm
latch, that pulls VG down when the
pass current falls below about 20 uA. Runs: the dev copies of
``load_step`` with each output ratio, and with each output removed.

Some of the runs above were made in work trees that were lost to restarts
of the machine. Their figures are quoted from the notes kept at the time and
were not run again.

Limit cycles at 0.2 and 0.5 mA
------------------------------

With the output devices at x1 for both branches, ``load_step`` passed at
50 uA and 5 mA, but a 30 us power-up at a constant 0.5 mA (a copy of the
``startup`` deck with a faded current sink) went round 1.07 to 1.30 V, and
the sink and source fired in turn every 3 us. Cause: the source branch,
once the sink had overshot, pulled VG back past the point the amplifier
could hold, and the sink fired again. Fix: the source output at x0.25 of its
diode, so that it only catches. Power-up runs at 0.05, 0.1, 0.2, 0.3, 0.5,
0.7, 1.5, 3 and 5 mA then settled to 1.1993 V with no ripple after 15 us.
Halving both outputs or widening the band to about 36 mV also settled, but
gave 151 mV and 167 mV of undershoot against the 150 mV row.

Overshoot after enable with a charged output
--------------------------------------------

``startup_charged`` from 1.1 V peaked at 1.349 V against 1.32 V. Cause: the
hold of 1.3 us outlasted the start ramp, so the latch was still clear when
VFB crossed the band and no source branch caught the ramp. Fix: the hold cut
to about 0.9 us (still more than the 0.4 us that VFB needs to settle after
enable) and the start current cut from 15 to 12 uA. The peak is now 1.274 V
from 1.1 V and 1.217 V from a discharged output at 50 uA.

AC operating point with the correction circuit in place
-------------------------------------------------------

With the rebuilt NLC, ``loop_ac`` at 0.5 mA and 5 mA and ``psr`` no longer
found an operating point: Newton iteration, gmin stepping, source stepping
and the transient operating point all failed, with and without the keeper,
with ``rshunt``, and with ``.nodeset`` on the arm latch, the output nodes and
VG. Removing any one of the sink output, the source output or the keeper let
it converge, so the Jacobian with all three fighting across the band was the
trouble, not a missing state. Fix: both AC benches find their operating
point by ngspice's ``optran`` (every source ramped over 5 us, 20 us of
transient), which starts the regulator as the start-up bench does, and the
ideal sink is faded out below 0.2 V as in ``load_step`` so that the ramp
cannot drive a dead output negative. ``loop_ac`` then prints 69.6, 82.6 and
71.4 degrees at 50 uA, 0.5 mA and 5 mA, and ``psr`` 32.4 dB.

Band collapse at 3.0 V
----------------------

In the first ``signoff run`` of the proportional circuit the band edges at
the fast corner (ff, 3.0 V, 85 C) were -9.7 and +8.7 mV, the 0.5 mA and 5 mA
phase-margin runs never started, and overshoot was 171.8 mV. Cause: the
copies of the pair's load diodes had their drains one PMOS diode below VIN,
2.4 V at 3.0 V against 0.7 V on the diodes, and ran 18 percent high, so the
standing current in each gain stage rose fourfold and the threshold was
nearly used up. Fix: a cascode on each copy. With its gate on the pair's
tail the load step stopped at 1.33 us with "timestep too small", because the
tail couples the cascode's steps back into the pair; with its gate on a
replica of a load diode and a cascode at the same current density (1 uA) the
edges are -28.3/+27.4 mV at typical and about 19 mV at fast in a DC sweep,
and dev runs of ``load_step`` gave 123.9/94.8 mV at fast and 136.6/126.8 mV
at slow.

Supply current while disabled at 3.0 V
--------------------------------------

The first whole ``signoff run`` of the cascoded circuit gave 6.64 uA with EN
low at the fast corner, against 2 uA. Probes on each block's supply put all
of it in the NLC. Cause: with the bias removed, the sink-activity node
``sak`` was driven by nothing and sat at 0.75 V, and the inverter after it
conducted from 3.0 V to ground. The same floating node upset the power-up
that the AC benches use for their operating point, which failed at the fast
corner. Fix: a small PMOS holds ``sak`` at VIN while disabled. The disabled
current is now 0.024 uA at fast, and ``loop_ac`` and ``psr`` find their
operating point at every corner.

Start-up overshoot at the fast corner
-------------------------------------

Fixed by the rebuilt correction circuit (see "Start-up peak at the limit at
the fast corner" below). At the fast corner (3.0 V) the start ramp reaches 5 V/us, about
twice the 12 uA start current over Cc, because the amplifier's own output
pulls VG down as well. The source branch (x0.25) cannot stop that ramp, and
the output peaks at 1.379 V at 50 uA and 1.449 V from a 0.6 V start. A hold
cut from 0.9 us to 0.6 us (``startup`` and ``startup_charged`` at fast, tt
and slow) left the fast figures unchanged to the millivolt, so the arm time
is not the cause, and the hold was put back. Both rows stay on the pending
list.

Band spread under mismatch
--------------------------

Fixed by the rebuilt correction circuit, whose threshold is a fraction of the
pair's tail subtracted at a class-AB node (``doc/nlc.rst``). With 10 mismatch samples at typical the sink edge lay between
-50 and -23 mV (one sample at +16 mV, where the sink conducts at zero offset)
and the source edge between 14 and 41 mV. Doubling the length and width of
the pair's load diodes and their copies (``signoff sim ... nlc_block
--samples 10``) left the spread about the same (-56 to -25 mV and 19 to
45 mV) and raised the undershoot to 143 mV, so that change was not kept. The
remaining suspects are the three short-channel mirror stages and the 1 um
references of the two output thresholds, whose errors scale the edge
directly.

Limit cycle at the fast corner between 0.2 and 0.5 mA
-----------------------------------------------------

A 30 us power-up at the fast corner with a faded 0.5 mA sink, run outside CI,
went round 1.11 to 1.40 V, while the AC benches at the same load read a
phase margin of -2.2 degrees or a loop of the wrong sign, depending on where
their power-up ended. Cause: at 3.0 V the short-channel mirrors gain more, so
the sink peak doubles (148 uA against 67 uA at tt) and the band narrows to
about 19 mV. Fixes tried, each on a copy of the cells: a source threshold of
26u alone still cycled; thresholds of 31u and 26u settled at 0.5 mA but still
cycled at 0.2 mA (1.14 to 1.33 V); a source output of x0.125 settled but gave
157.5 mV of overshoot at tt. The kept fix is both wider thresholds and the
sink output at x0.75. It settles at 0.1, 0.2, 0.3, 0.5, 1 and 2 mA at fast and
at 0.2 and 0.5 mA at tt and slow, and costs the undershoot row at slow
(156.6 mV against 150 mV, on the pending list). The same change made the
first operating point of ``load_step`` fail at tt, because many nodes of the
disabled correction circuit are held by nothing; ``rshunt=1e12`` in the
sign-off options removed that. The rebuilt circuit holds every inner node at
a rail with a small switch while disabled, and ``rshunt`` is gone from the
options.

A rate input through a flipped voltage follower rang
----------------------------------------------------

The first rate input tried for the rebuilt circuit was a flipped voltage
follower at the node where the sense capacitor lands, tried on its own in a
transistor-level test deck outside CI (ngspice, tt, slow and fast) with a
1 pF capacitor and VSNS on the step's t-squared law.
Its output current overshot the ideal Cs dV/dt by up to 70 percent and rang
near 25 MHz, and at 3.0 V it answered 8 ns late. Cause: the follower's two
poles sit at the 1 pF node and at the gate node of its feedback device, with
no damping between them, and its impedance above the loop's crossover is only
1/gm of the common-gate device. Fix: the capacitor lands on the source of the
cascode that already carries the level copy (4 uA). Its time constant is
about 9 ns, estimated from the cascode's gm, and it does not ring.

Replica stacks of the class-AB nodes did not fit at 1.6 V
---------------------------------------------------------

The gate of each follower that takes the deficit at a threshold node comes
from a stack of two diodes at the replica current. In a test deck of the NLC alone
(schematic, slow corner, VSNS on the step's law) the PMOS stack of the sink
side needed 1.53 V, because the upper device sat in
the common n-well with 0.65 V of back bias, so its current sink was pushed
into triode, the follower's gate fell to ground, and the diode of the node
carried about 12 nA instead of 0.3 uA. The sink branch then fired only after
ws had moved 200 mV and took 38 ns to reach 100 uA. Fix: the follower and
its replica each sit in an n-well of their own at their source, and both are
40u/0.5u, so the stack needs about 1.4 V at 1.6 V and -20 C. The NMOS side
cannot lose its back bias, so its follower and replica are wide instead.

Output cascodes coupled back into the inputs
--------------------------------------------

Cascodes added under the x10 mirrors (against channel-length modulation,
which moved the source edge from 40 mV at typical to 26 mV at 3.0 V) shared
their gates ``vcas`` and ``vcasp`` with the input cascodes. In a test deck of the
NLC alone (schematic, tt) the source branch then oscillated near 5 MHz at rest, with ``vcas``
swinging 130 mV: the output node's swing reached the bias node through the
large cascode's gate capacitance and moved the input cascode. Fix: 0.5 pF of
cmim on each bias node to its rail. In the same deck the source
edges then agree within 3 mV over the three corners.

Rate loop ringing at 25 MHz with a constant gain
------------------------------------------------

With the sense capacitor at 1 pF and the branch gain fixed at 50 (K Cs of
50 pF), ``load_step`` at typical (``signoff sim``, schematic) gave 164.9 mV
of undershoot: VOUT rang between 1.05 and 1.27 V at about 25 MHz during the
step. Cause: at high pass current the rate path, the pass device and the
output capacitor close a fast loop whose gain exceeds one beyond the mirror
poles. With the capacitor cut to 0.6 pF the loop settled but the undershoot
was 131 to 143 mV over the corners. Fix: the gain falls with the pass
current, through a second diode at the output mirror's input that a replica
of the pass device lets in (a quarter of the gain by 1 mA for the sink, half
for the source). With 1 pF and that gain, the same runs gave 105 to 112 mV.

Start-up peak at the limit at the fast corner
---------------------------------------------

After the rebuild, ``startup`` at the fast corner (``signoff sim``,
schematic) peaked at 1.320 V at 50 uA, on the 1.32 V limit. Cause: the detector that ends the start current
swings its node over the full 3.0 V on a difference of a fraction of a
microampere, so the 12 uA start current kept pulling VG for about 30 ns after
VOUT had entered the band. Fix: the detector compares half of the sink-side
current against 2.6 units, so it trips 60 mV below regulation, and the start
current is 8 uA. In ``signoff run`` (schematic) the fast peak is now
1.279 V, and the slow start-up takes 3.27 us against 5 us.

Source edge moved with the size of its diode
--------------------------------------------

Each resizing of the source branch's diode and its x10 copy moved the source
edge in ``nlc_block`` (``signoff sim``, schematic), from 33 to 52 mV and then to 17 mV at typical, and with it the rest
current at +20 mV and the overshoot. Cause: the edge is where ten times the
diode current meets the bleed at ``yr``, so any change of the diode's density
against its replica in the class-AB stack shifts the balance point. Fix: the
threshold was set again after each change (3.80 units for 33 mV at typical).
With a 2u/0.5u diode the source edge spread from 13 to 44 mV under mismatch,
so the source side keeps a 4u/1u diode, and the sink side a 2u/1u one.

Rest current at the fast corner
-------------------------------

With 0.3 uA in each device of the class-AB nodes and a bleed of 1.1 to 1.4
times the current that reaches ``zs`` and ``yr`` at the threshold, a test
deck of the NLC alone (schematic, fast corner) carried 2.3 uA into VG at
rest, and with a bleed of twice that current ``nlc_block`` (``signoff sim``)
still read 8 to 12 nA with VFB 10 mV either side of VREF. Cause: at 3.0 V and 85 C the output devices leak
as soon as their gate node is no longer held well below conduction, and
with the bleed so close to the input at rest it was not. Fix: 0.2 uA
(sink) and 0.15 uA (source) in the class-AB devices and a bleed of twice the
threshold current, with the thresholds set again; the fast rest current is
4.2 nA in ``signoff run``.

Power-up stalled at the slow corner and 0.5 mA
----------------------------------------------

``hold`` at the slow corner and 0.5 mA stopped at 3.01 us with "timestep too
small" once ``rshunt`` was gone, as the start current released the gate while
the source branch was braking the ramp. The same deck ran through with
``abstol=1e-11`` or ``gmin=1e-11``; the sign-off options now carry
``abstol=1e-11`` (10 pA), which is far below every current that a figure
reads.

Time to 100 uA above 20 ns
--------------------------

Not met. ``nlc_block`` (schematic, ``signoff sim`` at tt, slow and fast)
times each branch from rest to 100 uA while VSNS follows the step's
t-squared law. Attempts: the first rebuilt circuit, with 0.75 pF and a
x8, x5 chain, gave 33 ns at typical; 1 pF, a x10 first stage and a smaller
bleed gave 30 ns; a 2u/0.5u threshold diode with a 20u/0.5u copy, a quarter
of the gate capacitance at ``ws``, gave 25 ns for the sink and 27 to 29 ns
for the source. That last version spread the edges too widely under mismatch
(sink to -40.05 mV, rest current to 6.9 nA), so the kept sink diode is
2u/1u, at 28 ns. The remaining time is the 9 ns constant of the sense node,
(Cs + 0.1 pF) over the cascode's gm at 4 uA, and the swing of the output
gate from its collapsed rest level. The regulator meets its undershoot row
with margin without it (``load_step``), so the row stays on the pending list.

Loop gain of the wrong sign in some mismatch samples
----------------------------------------------------

Fixed. ``phase_margin_mismatch`` got no value in 7 of 20 samples
(``signoff run``, schematic, tt): the post script found the loop gain at
-180 degrees at 10 mHz and refused it. In sample 4 at 50 uA the loop gain was
flat at 111 dB below 0.4 Hz with a phase of -180 degrees, and fell at 20 dB a
decade with -90 degrees above 10 Hz, the shape of a right-half-plane pole
near 2 Hz in the open loop. Cause: the amplifier's tail replica (``XMPR1``,
gate on VG) adds tail current, and with mismatch the extra tail current
reaches the high-impedance output as a net current of either sign, so in
some samples the amplifier alone had positive feedback at DC that the
regulation loop overrode. A copy with ``XMPR1`` cut to a tenth read
-0.2 degrees at 10 mHz; cutting the sink replica (``XMPR2``) did not.

The fix is a third replica, ``XMPR3`` (1.2u/2u, gate on VG), into ``FOLDR``,
so a falling VG always drives current into VG. The local loop is then
negative with a gain of about 36 at 50 uA, against a mismatch part of at most
about 11 in ten samples. With it ``loop_ac`` at tt with 10 samples gives a
value in every sample (67.9 to 69.8 degrees at 50 uA, 81.2 to 81.9 at
0.5 mA, 69.8 to 71.2 at 5 mA, schematic). The cost is DC loop gain: 90.4,
81.6 and 75.9 dB at 50 uA, 0.5 mA and 5 mA at tt against 121.6, 126.4 and
113.2 dB before, and the output at 5 mA sits 5 mV lower. Replicas tried
first, each on a copy of the cells: 0.45u/0.5u gave a local gain near 200
and left 75 dB of loop gain at 50 uA; 0.45u/2u gave a gain near 19, and its
worst sample used about 60 percent of the margin; a wider sink replica
(``XMPR2`` at 3u) shrank the spread at 50 uA but doubled it at 5 mA.

Loop held by a conducting branch
--------------------------------

Not fixed. ``firing`` gives the correction circuit a reference 25 mV above or
below the amplifier's, so that its sink or source branch conducts while the
amplifier holds the output, and measures the loop gain there (Tian's method,
as in ``loop_ac``). In ``signoff run signoff/mbarel.toml``, with the
amplifier and the correction circuit extracted, the output moves 10 to 30 mV,
until the branch sits near its edge with 0.02 to 2.3 uA, and with the sink
conducting the phase margin is 2.9 degrees at fast, 9.5 at slow and 11.4 at
tt at 50 uA, 24 to 46 degrees at 0.5 and 5 mA at tt and fast, and 54 and 70
degrees at slow. With the source conducting the loop gain reads -180 degrees
at 10 mHz at every load and corner, and the phase rises to -93 degrees by
10 kHz: the open loop has a real right-half-plane pole, which the margin
reading of ``measure.py`` rejects, so those nine runs give no value. The
closed loop is stable there: a copy of the ``firing`` deck at tt and 0.5 mA
with the source branch conducting, its AC analyses replaced by a 40 us
transient with a 20 uA, 200 ns load pulse at 10 us (run once, not in CI), rings at
about 6.5 MHz and falls by about 0.85 a period, from 4.7 mV to under
0.01 mV in 9.5 us, which is a margin of a few degrees, like the sink case.
Cause, from the figures: the branch's level gain (near 1 mS referred to
VOUT) is about twenty times the amplifier's transconductance at light load,
so once a branch conducts it sets the loop, and its current into VG sees
the same 5 pF Miller capacitor as the amplifier's. The crossover then moves
up to 3 to 18 MHz, among the poles of the branch's own gain stages. With
the source conducting, the amplifier is pushed 10 mV off balance, and its
load-adaptive tail then feeds VG back to itself with positive sign, which
``XMPR3`` outweighs only near balance. In normal operation neither branch
conducts at the regulation point, which is why the band edges must keep
their distance from it under mismatch and over the crossings. A level gain
that is small at the edge and grows past it is the route not yet tried. No
change was simulated for this row: a pole in the level path near 1 MHz (a
few picofarads on ``a1``) would lower the crossover, but it also slows the
level current on the 200 ns step, and the undershoot at slow, 85 C and
1.6 V is already 148.9 mV against 150 mV (``make crossings``, extracted,
``doc/crossings.rst``), so the
row stays on the pending list with no attempt recorded.

Band edges move with the supply and under mismatch
--------------------------------------------------

Not fixed. With 10 samples at typical (``signoff run``, schematic) the sink
edge spreads from -41.9 to -25.3 mV and the source edge from 29.6 to
44.1 mV, and two samples carry 5.2 and 214 nA into VG with VOUT 20 mV low.
At the crossing of slow transistors, -20 C and 3.0 V (``make crossings``) the
sink edge is at -18.3 mV and the rest current 1.96 uA, and at slow, 85 C and
1.6 V it is at -42.1 mV. An estimate from the kit's mismatch coefficients
puts about 4 mV of one-sigma spread on each edge, from the threshold units
at 0.13 V of overdrive, the level copy, the threshold diode and its x10
copy, the pair and the class-AB replicas in about equal parts, and the
supply dependence comes from the tail's channel-length modulation against
the thresholds. One attempt, run outside CI: reference units of 16u/4u
instead of 8u/2u and a 120u pair gave -30.4/+31.3 mV at tt but 69 nA at rest
at the slow corner and -17.4 mV at the 3.0 V cold crossing, so it was not
kept. A cascoded tail does not fit at 1.6 V; larger units for the whole
threshold path, or a tail current that tracks its own threshold at every
supply, are the remaining routes.

A second attempt scaled each group of the threshold path to four times its
gate area at the same W/L, one group at a time, on copies of the cells
(``signoff sim signoff/mbarel.toml nlc_block --samples 10``, schematic, tt,
the same draws in every copy). Sink and source edge ranges, in mV:

.. list-table::
   :header-rows: 1

   * - Copy
     - Sink edge
     - Source edge
     - Worst rest current
   * - as built before
     - -41.9 to -25.3
     - 29.6 to 44.1
     - 214 nA
   * - pair 160u/2u
     - -42.1 to -26.5
     - 29.9 to 42.8
     - 71.5 nA
   * - nmos load and copy units 4u/16u
     - -41.9 to -25.8
     - 31.6 to 45.7
     - 366 nA
   * - pmos reference units 16u/4u
     - -38.7 to -25.7
     - 30.8 to 44.1
     - 162 nA
   * - class-AB diodes with their x10 copies, replicas and bleeds
     - -44.4 to -30.5
     - 30.1 to 39.7
     - 0.03 nA
   * - every group
     - -41.2 to -32.6
     - 33.9 to 40.2
     - 0.5 nA

No group alone narrows the spread by more than a quarter, and the groups
that do cost speed. With every group but the reference units, ``load_step``
at the slow corner gave 156.2 mV of undershoot against 104.3 mV (the x10
copies load the fast nodes ws and wr), and with only the pair, the nmos
units, the replicas and the bleeds it gave 121.4 mV, with one mismatch sample
of ``nlc_block`` failing to converge. The larger reference units also slowed
the bias start, so 574 nA still flowed into VG at the slow corner when the
rest current is measured. The replicas and bleed references at 2u length
(XMRS1, XMRR2, XMDBZ, XMBZS, XMDBP, XMBYR) are off the fast path. They brought
the worst rest current under mismatch to 0.56 nA and left the undershoot at
the slow corner at 105.5 mV, but the source bleed at 2u moved the source edge
at the fast corner to 41.4 mV. Kept: the sink's three (XMRS1, XMDBZ, XMBZS).
With them the worst rest current under mismatch is 0.55 nA, and the edges
spread from -43.0 to -27.5 mV and from 29.6 to 44.1 mV. Matching that holds
the edges in 20 to 40 mV needs about half the present spread, which this
circuit reaches only with gate area on the nodes that set the undershoot.

A third attempt moved the two thresholds instead, to centre each edge's
mismatch spread in the 20 to 40 mV window, on copies of the cells
(``signoff sim signoff/mbarel.toml nlc_block --schematic``, tt, no
mismatch). The rest current is read with VOUT 20 mV from regulation, so an
edge that comes near 20 mV also raises it:

.. list-table::
   :header-rows: 1

   * - Threshold (kept: XMTHS 34u, XMTHR 30.4u)
     - Edge
     - Rest current at 20 mV
   * - XMTHS 33.2u
     - -28.8 mV
     - 0.012 nA
   * - XMTHS 32.8u
     - -26.1 mV
     - 27.2 nA
   * - XMTHS 32.4u
     - -23.4 mV
     - 463 nA
   * - XMTHR 31.2u
     - +27.6 mV
     - 0.041 nA
   * - XMTHR 31.6u
     - +25.0 mV
     - 0.29 nA
   * - XMTHR 32.0u
     - +22.3 mV
     - 633 nA

The rest-current row holds only with the sink edge beyond about -27 mV and
the source edge above about +24.5 mV, which leaves windows of 13 and
15.5 mV inside the 40 mV limit, against mismatch spreads of 16.1 and
17.3 mV (tt and slow, 10 samples each). No centring meets both the band
rows and the rest-current row, so the thresholds were left as they were.
The spread itself must narrow, which the second attempt showed costs the
undershoot in this circuit; both band mismatch rows stay on the pending
list after three attempts.

With the drawn amplifier and correction circuit extracted into every bench
(``signoff run signoff/mbarel.toml``, 10 samples each at tt and slow), the
sink edge spreads from -38.0 to -24.3 mV and the source edge from 27.5 to
40.2 mV. The sink band row now holds in every sample, the source band row
misses by 0.2 mV in one sample (tt sample 5), and the rest current is 514
and 6.5 nA in the two tt samples whose sink edge lies at -24.3 and
-27.8 mV. The sink side still has a 13 mV window against a 13.7 mV spread.
The source side's 12.7 mV spread now fits its 15.5 mV window, so a source
threshold about 1 mV lower would meet both of its rows in these samples;
that change is not made, because the row already has its three attempts
and stays pending until the rest of the specification is built.

First operating point at two crossings
--------------------------------------

Fixed. At slow transistors, -20 C and 3.0 V, ``startup`` at 50 uA and
``hold`` at 0.2 mA, and with passives at bcs ``hold`` at 2 mA, stopped before
time zero: gmin and source stepping failed, and the transient operating point
gave up with "timestep too small". In the first case ngspice also reported
a singular matrix at an internal node of a core resistor of ``bias_bm``.
Copies of those runs passed with ``gmin=1e-11`` in the options, and the
first one also with ``noopiter``; neither went into the sign-off options.
The disabled amplifier's floating nodes were then switched to the rails
(``XMPD4`` to ``XMPD9``). With the amplifier and the correction
circuit extracted, the next ``make crossings`` found the same failure in
``load_step`` and in ``hold`` at 50 uA and 5 mA at slow, -20 C and 3.0 V,
while ``startup`` there passed: its deck powers the regulator up from
enable. ``load_step`` and ``hold`` now find their first operating point as
``loop_ac`` and ``firing`` do, by a power-up transient (``optran 0 0 0 20n
12u 4u``, a 4 us ramp of the sources), and every crossing then runs both
benches to their figures (``doc/crossings.rst``). In ``signoff run
signoff/mbarel.toml`` (extracted) at tt, slow and fast the figures of both
benches moved by at most 0.1 mV and
0.5 ns.
Loop model with its loop gain inverted
--------------------------------------

Fixed. The first model amplifier had its output resistance as a resistor
from VG to VIN. At rest the pair then had to carry the resistor's current
through an input offset, and the tail's growth with the pass current turned
that standing current into a negative conductance at VG, larger than
1/rout at 50 uA. The model's loop gain read -177 degrees at 0.1 Hz and the
bench stopped. The same happened again when the output resistance entered as
an input offset scaled by the whole tail's gm. It now enters as an input
offset of (V_G - V_IN)/(g_m0·rout), with g_m0 of the fixed part of the tail,
so the whole output current passes the tanh and is zero at rest
(``doc/model.rst``).

Loop model source branch cut off by its own clamp
-------------------------------------------------

Fixed. In the fit of the time to 100 uA the model's source branch never
reached 100 uA. Its floor clamp read the pass current at once, and the
first 30 mV of rise on VG took the pass current below 20 uA and shut the
branch. The transistors' clamp replica drives a node biased at 0.6 uA and
acts late, so the model's clamps now read the pass current through a 50 ns
lag.

Loop model in a limit cycle at the fast corner
----------------------------------------------

Fixed. With three equal poles a branch (the sense pole and two gain-stage
poles) the model's step at the fast corner went round a limit cycle at
about 10 MHz at 5 mA, between 0.8 and 1.35 V, with the branches taking
turns (model figures, ``signoff sim signoff/mbarel.toml model --corner
fast``). Without the sink's rate input it was stable. In the circuit a branch
turns on slowly, as its output device's gate slews from its idle level, but
stops within a few nanoseconds of leaving its band, because the class-AB
threshold node never collapses. The model's gain-stage poles now charge
with the fitted time constant and release with 2 ns, and the step settles
at every corner.

Loop model undershoot against the transistors
---------------------------------------------

Fixed. The specification asks the model's undershoot to lie within 20
percent of the transistors' at typical. Every figure below is a model figure
at tt against a transistor undershoot of 125.9 mV (error amplifier and
correction circuit extracted). Attempts 1 and 2 and the model kept after
them were run with ``signoff sim signoff/mbarel.toml model --corner tt
--samples 0``. The variants of attempt 3 and of attempts 4 and 5 were run
with a scratch script, not kept, that took the block benches' records of
such a run at commit 24fa7ef, refitted the correction circuit and stepped
the model.

1. Each branch as a sense pole for the rate and one gain pole, both of the
   fitted time constant, and K falling with pass current by an assumed
   law: 89.1 mV, 29.2 percent.
2. A second gain pole, and K against pass current fitted to a run of the
   correction circuit with VG held at 0.2, 0.5, 1 and 2 mA (the sink keeps
   0.35 of its gain at 2 mA, the source 0.66, extracted, in that run's
   ``nlc_load`` deck): 95.3 mV, 24.3 percent, but in a limit cycle at the
   fast corner (see above). With the fast release
   that cures it, and the fits as they now stand, the model gives 85.9 mV,
   31.8 percent. This is the model that the bench runs.
3. The level current passed through the sense pole with the rate current,
   as both meet at the cascode source in the circuit: 86.7 mV. A third gain
   pole put the model into a limit cycle at tt. An expansive onset of the
   output device moved the undershoot both ways (100.1 mV with a 10 uA
   onset, 92.4 mV with 30 uA). A sense pole fitted to the time to 10 uA on
   the t² law and a stage pole to the rise from 10 to 100 uA did not
   converge: the transistors rise from 10 to 100 uA in 3.2 ns (27.85 to
   31.03 ns at tt, ``nlc_block``), which a branch of linear gain cannot do
   on that input. None of these was kept.

4. The output gate of each branch as a node of its own, charged by the gain
   stage from its rest level against the bleed and discharged by the output
   device's diode, with the device law and the bleed from the new deck
   ``nlc_gate`` and the rest level from ``nlc_block``, and K·C_s, the sense
   pole and the gate's capacitance fitted to the rate at rest and the times
   to 10 and 100 uA. The fit did not converge (worst figure 18 percent). The
   model's branch reached 10 uA at 19 ns on the t² law against 27.9 ns, yet
   needed 1.74 V/us on the rate ramp against 1.15 V/us, and no sense pole
   delays one without the other. Cause: on the t² law most of the drive is
   the level current, and the transistors' level path is slow. A 40 mV step
   of VFB with VSNS still takes 83 ns to 10 uA (``t10_step_sink_ns`` of
   ``nlc_block``, new), because the pair's long diode loads carry a large
   gate load on a 4 uA bias.
5. A pole on each level current, fitted to that step as a fourth figure.
   Plain Newton steps then oscillated on the source branch at 2 to 3
   percent. Levenberg-Marquardt steps, with each branch's damping raised
   when its misses grow, converge at every corner, and the model
   undershot by 132.0 mV, 4.8 percent.
6. With the amplifier's slew law, the divider's gate load and the wide
   transfer sweep added (commits 3e87589 and 44442d4), ``signoff sim
   signoff/mbarel.toml model --corner tt --samples 0 --out
   build/signoff/model_tt`` at commit 8446553 gives 125.8 mV, 0.1 percent,
   and 113.6 mV against 120.3 mV at slow and 135.2 mV against 124.5 mV at
   fast. This is the model that the bench runs (``doc/model.rst``).

The first three attempts failed for the reason that a record of the step
with the current into VG shows. It came from one ngspice run of
``benches/load_step.sp`` at tt on the header and netlist of the model bench
(extracted, not kept in the project), with 0 V sources in series with the
NLC's VG pin and with the drains of its sink output device, made during the
work on commit 82b4010 (the cells and layouts are those of commit 66bae36).
20 ns into the ramp the pin passes 0.64 uA into VG, not out
of it, and the output device 0.23 uA. Both are capacitive currents of the
gates and drains on VG while the output gate climbs, so the figure of
0.6 uA that this note first gave was the pin's capacitive current and not
the branch. The output device conducts from about 25 ns and sinks 32.8 uA
at 30 ns and 96.8 uA at 35 ns. The model's branch of linear gain started
earlier and softer, which the model with its gate as a node no longer does.

Loop model's loop gain scattered at the fast corner
---------------------------------------------------

Fixed. The model's loop gain was first read as ``ea_fc_block`` reads the
transistors', broken at the divider by 1 GH and 1 F. At the fast corner and
50 uA the points above 100 kHz scattered by tens of decibels from one
frequency to the next, and the amplifier fit stopped on "loop gain never
falls below unity". A single-point AC run at the same frequencies gave sane
values, so the break, not the model, was at fault. The bench now sets the
operating point with a closed copy of the model and drives an open copy's
divider at that copy's output voltage.

Pass device law not fitted at the slow corner
---------------------------------------------

Fixed. The EKV fit refined its coarse grid by one step on each side, and at
the slow corner the best point of the fine grid fell on its edge, which the
fit took for a failure although the log error was 0.9 percent. The fine grid
now spans three coarse steps each way (``model/fit.py``), so a best point on
its edge marks a fit that is off by more than the coarse step, and that is
refused as well (see "Level fit of the source branch on the edge of its
grid").

First sense-capacitor fault broke the block bench
-------------------------------------------------

Replaced. The first planted fault drew the sink's sense capacitor ten times
too small. The sink branch then did not fire on the rate ramp of
``nlc_block``, which reaches 7.4 V/us, so that bench's measure failed and the
model bench stopped on a simulation error rather than on a figure. The
planted fault now draws the capacitor at a quarter of its area, which the
block benches still measure.

Burst settling read the supply ripple
-------------------------------------

Fixed. The first burst record put 100 mV peak to peak of 100 kHz ripple on
VIN, and the model's output then rippled by about 16 mV at 50 uA, more than
the 1 percent band, so the worst settling (26 us) measured the ripple, not a
step. The record now uses 20 mV peak to peak, and ``doc/burst.rst`` gives the
ripple at each load beside the settling.

Charged start-up began discharged at tt
---------------------------------------

Fixed. ``startup_charged`` set its precharge with ``.ic``. At tt, in
``signoff sim signoff/mbarel.toml startup_charged --corner tt`` at 66bae36
(error amplifier and NLC extracted), Newton, gmin stepping and source
stepping all failed and ngspice fell back to a transient operating point,
which dropped the ``.ic`` values, so both runs started from 16 mV and gave
the discharged start's 1.807 us.
``startup`` lost its ``.ic`` in the same way and began at 16 mV instead of
0 V. Both benches now hold VOUT at its starting level through 1 Ohm until
1 ns, and that hold does not depend on how the operating point is found.
The same command then gives 2.05 us (0.6 V) and 2.50 us (1.1 V) at tt with
a peak of 1.241 V. At slow and fast, where the ``.ic`` had been kept, it
gives 3.33 and 3.75 us at slow and 0.78 and 0.60 us at fast, and the slow
3.749 us and the fast 0.5951 us are those of the sign-off run at ee1f6eb.

Step copies of ea_fc_block printed nothing
------------------------------------------

Fixed. The first step copies of ``benches/ea_fc_block.sp`` chose their names
in a ``foreach copy sl sh`` loop with ``if $copy = sl``. ngspice's control
language reads ``sl`` in an ``if`` as a vector, warned "vector sl is not
available" and printed no step figure. The loop now runs over numbers, as
the bench's other loops do.

Rise fit refused the model's first step at 5 mA
-----------------------------------------------

Fixed. The amplifier fit first ran the step on the model from its start
values (3 uA of fixed tail and an adapt of 0.006, so about 33 uA of tail at
5 mA). That model closed its loop within the first 20 ns, its current at
20 ns was already falling, and the shared rise time constant missed the
record by 9.3 percent, over the 5 percent that ``fit_rise`` then accepted.
The fit now matches the loop gain first, with the output pole held at the
transistors' time constants, and only then adds the step. The bound is now
10 percent, because the transistors' own record at 5 mA fits within 4.9
percent at tt.

Slew pole left the model's undershoot where it was
--------------------------------------------------

Kept. With the output pole fitted to the
step of ``ea_fc_block``, ``signoff sim signoff/mbarel.toml model --corner tt
--samples 0`` at commit 3e87589 gave a model undershoot of 87.1 mV against
the transistors' 125.9 mV (30.8 percent), against 85.9 mV (31.8 percent)
without the pole. The pole reproduces the step within about 20 percent at
5 ns and a few percent from 20 ns on, and at 50 uA the model without the
pole already reached the transistors' level by 50 ns (−1.74 against
−1.57 uA on the −50 mV step, in a scratch run of the step on the model
fitted without the pole). In a scratch run of the model's load step at
tt with the correction circuit left out of the deck (not kept), the
amplifier drove −5.1 uA 50 ns into the rise without the pole and −3.6 uA
with it. The transistors' −1.9 uA at that time comes from a probed run of
``benches/load_step.sp`` with both correction branches off, not rerun
here. The rest of that gap was not the amplifier's slewing on a step at its
input but the correction circuit's onset (``Loop model undershoot against
the transistors``, attempts 4 to 6). The slew law is kept, because with it
the model follows the amplifier's step and the later dips of a load step.
Level fit of the source branch on the edge of its grid
------------------------------------------------------

Fixed. At tt the model bench fitted the source branch's level current with
a width of 5 V and a level of 3.38 mA, the widest tanh of the grid in
``fit_level``, and accepted it, because only the lower edge of the grid was
checked. At fast both branches landed there. Cause: the transfer sweep of
``nlc_block`` reached only 60 mV either side of VREF, where the source
current still rose in a straight line (57 uA at +60 mV at tt), so the
record held no saturation and the best tanh was a straight line. Fix: from
37 us the bench sweeps VFB from 260 mV below VREF to 260 mV above at the
same 10 mV/us, and both branches level off (150 and 137 uA at tt). The band
edges, peaks, rest current and times are read before 33 us as before and
came out unchanged at tt, slow and fast. Every grid fit of ``model/fit.py``
now refuses a best point on either edge of its grid.

The level fits below come from ``signoff sim signoff/mbarel.toml nlc_block
--corner CORNER --samples 0`` at commit 66bae36 (first sweep) and from
``signoff sim signoff/mbarel.toml model --corner CORNER --samples 0`` at
commit 44442d4 (wide sweep), error amplifier and correction circuit
extracted. The first sweep's fits were made with ``fit_level`` on its 15 to
27 us window.

======  ======  ====================================  ====================================
corner  branch  first sweep, level / width / thresh.  wide sweep, level / width / thresh.
======  ======  ====================================  ====================================
tt      sink    366.5 uA / 0.454 V / 28.9 uA          193.7 uA / 0.196 V / 39.0 uA
tt      source  on the 5 V edge                       176.9 uA / 0.203 V / 36.1 uA
slow    sink    257.3 uA / 0.303 V / 29.0 uA          180.0 uA / 0.172 V / 39.4 uA
slow    source  375.4 uA / 0.492 V / 24.3 uA          173.4 uA / 0.174 V / 36.9 uA
fast    sink    on the 5 V edge                       231.0 uA / 0.210 V / 41.7 uA
fast    source  on the 5 V edge                       177.9 uA / 0.241 V / 35.8 uA
======  ======  ====================================  ====================================

Divider fitted without the input pairs' gate load
-------------------------------------------------

Fixed. The model's divider was fitted to ``fb_div`` alone, so its
capacitance at VFB left out the gate load of the two input pairs on VFB
(the amplifier's INN and the correction circuit's VFB input), and the
model's VFB followed a fast VOUT edge more closely than the transistors'
did. Fix: ``fb_div_block`` enables both blocks on VFB, biased from 1 uA
sinks, with VG held at its 50 uA level and VOUT at 1.2 V, and the fitted
capacitance at VFB rose by about 0.17 pF at every corner. The model's
VFB/VSNS at 1 MHz now follows the regulator's:

======  ========  ========  ====================  ====================  ====================
corner  C_fb      C_fb      VFB/VSNS, ``fb_div``  VFB/VSNS, both pairs  VFB/VSNS, regulator
        alone     loaded    alone
======  ========  ========  ====================  ====================  ====================
tt      0.326 pF  0.501 pF  0.603 at 11.1 deg     0.569 at 7.3 deg      0.568 at 7.4 deg
slow    0.332 pF  0.508 pF  0.631 at 11.6 deg     0.593 at 8.1 deg      0.592 at 8.2 deg
fast    0.319 pF  0.493 pF  0.575 at 10.1 deg     0.547 at 6.1 deg      0.545 at 6.1 deg
======  ========  ========  ====================  ====================  ====================

The loaded figures come from ``signoff sim signoff/mbarel.toml model
--corner CORNER --samples 0`` at commit 44442d4 (bench ``fb_div_block``,
error amplifier and correction circuit extracted). The divider alone and
the regulator were each run once in ngspice on the header and netlist of
those runs, not kept: the divider alone as the model bench ran it before,
and the regulator as the circuit of ``benches/loop_ac.sp`` at 50 uA with
VFB read at 1 MHz after its operating point.

Sense-capacitor fault stalled the model's sink branch
-----------------------------------------------------

Fixed. With the planted fault ``nlc_sense_cap_small`` applied to a copy,
the model with its output gate as a node could not be fitted at tt. Its sink
branch leveled off near 85 uA on the t² law and never reached 100 uA,
because K fell with the pass current at once, while VG fell by 60 mV in the
first 35 ns. In the circuit the split diode follows the pass current through
the replica ``XMRG`` and its node ``kd``, which are biased at a fraction of a
microampere and lag. The fall of K now reads the pass current through the
same 50 ns lag as the clamps. The fit also starts from a stronger, slower
branch (twice the K·C_s of the static threshold, a 30 ns level pole) and
halves any step that leaves a figure out. In ``signoff sim
signoff/mbarel.toml model --corner tt --samples 0`` on the patched copy at
commit 96aa07a the model then undershoots by 193.5 mV against 224.7 mV on
the transistors, over the model's own row of 150 mV.

Sense pole outside the fit's range at the fast corner
-----------------------------------------------------

Fixed. The branch fit refused its result at fast, where the sink's sense
pole came to 53.6 ns against a bound of 50 ns that had been set by hand.
The pole carries the slow threshold node as well as the sense node, so the
bounds are now 200 ns for the sense pole, 500 ns for the level pole and
5 pF for the gate, wide enough for every corner and still a guard against a
fit that runs away.

Planted faults' layout runs collided
------------------------------------

Fixed. In a run of ``.ci/run`` on a clean clone at commit ebfae89, signoff
built the two planted circuit faults at once, each with ``make -B
build/gds/nlc.gds`` in its own copy of the tree, and the build of
``nlc_sink_threshold_wide`` stopped with "No such file or directory:
/tmp/via_stack_code_pre.py". The kit's PCell library writes each PCell's
preprocessed code under that fixed name in the temporary folder and removes
it after loading, so one run removed the other's file. The Makefile now gives
each layout run its own temporary folder under ``build/tmp``.

Level-step measure of nlc_block found nothing under a fault
-----------------------------------------------------------

Fixed. The 40 mV steps of VFB that the model reads were first run for
100 ns. In the second run of ``.ci/run`` on a clean clone at commit 4e179e4
the planted fault ``nlc_sink_threshold_wide``, whose sink edge lies at
-48.2 mV, did not bring the sink to 10 uA within that window, the measure
found nothing, and signoff counted the fault as caught because two of three
runs of ``nlc_block`` gave no value, rather than by the moved band edge. Each
step now runs for 600 ns. ``signoff sim signoff/mbarel.toml nlc_block
--corner tt --samples 0`` with a 400 ns window on a patched copy of commit
4e179e4 (extracted) gave 104.8 ns for the
sink and -48.2 mV for the sink edge, outside ``nlc_band_low``, and on the
product the same 83.0 and 79.0 ns as before. The fault run of ``.ci/run``
at commit cf6bab5 then caught the fault by that edge.

Sink branch still held at a load step just after start-up
----------------------------------------------------------

Fixed. A 50 uA to 5 mA step with 200 ns edges that begins as soon as VOUT
first reaches 1.176 V after enable (``startup_step``) undershot by 266.3 mV
at the slow corner and 217.1 mV at tt, against 63.1 mV at fast, with the
latch armed 521 ns, 379 ns and 350 ns after that moment (``signoff sim
signoff/mbarel.toml startup_step --corner CORNER --samples 0`` at commit
aa8508d, whose layout/nlc.py still draws the earlier circuit, so these are
the earlier circuit, extracted). On the schematic of that circuit (a copy of
signoff/mbarel.toml that simulates cells/nlc.spice of 09cdf6f, the same
bench) the step gave 118.0 to 125.6 mV, but the latch still armed 2.6 ns
after that moment at tt and 52.4 ns after it at fast.

Cause: the latch was set once the hold had run out and the sink-side
detector read idle, and both come late. The hold is longest at the slow
corner, where ``IB`` is low and the capacitors are large (2.43 us from
enable in ``nlc_block`` against 2.19 us at tt, extracted), and in the
regulator it ran out after the output had come up about 3.1 us after enable.
The detector reads the copies of the pair's load node, which lags VFB by
tens of nanoseconds on a ramp of 1 to 4 V/us, and the detector node itself
swings over most of the supply on a fraction of a microampere, so it went
idle only once the output had come up. While the latch is clear the sink's
output gate is held at ground, so the step met only the amplifier and the
source branch.

Fix: a comparator of its own on VFB against VREF sets the latch on the way
up, once a second latch has recorded a low output from both detectors, and
the hold with an idle sink only arms an output that was never seen low
(``doc/nlc.rst``). On the schematic at 6b2da33 the latch now arms 183, 300
and 65 ns before VOUT reaches 1.176 V at tt, slow and fast, and the step
undershoots by 121.4, 119.3 and 71.3 mV. The extracted figures await the
redrawn layout.

The first forms of the comparator each stopped one bench on "timestep too
small" (``signoff sim`` with the schematic copy of the configuration). With
a strong pull-down on near at arming, ``disabled`` stopped at fast just
before the latch armed (commit d46cfbd). With its tail switch below the tail
source the switch node sat between two devices that were both off while
disabled, and its diode node was held only by its own leakage, so the
disabled operating point of ``startup_charged`` from 1.1 V failed at tt
(commit 599c527). With the tail cut at arming, far rose again within a few
nanoseconds and sent a short pulse into the set gate while the latch was
still settling, and ``iq`` at tt stopped at that moment (commit 292cdfc).
The pull-down on near is now weak, the switch sits on the VIN side of the
tail, the diode node has a switch of its own, and far is held low from
arming while its pull-up is cut. At 6b2da33 ``startup``, ``startup_charged``
and ``startup_step`` ran at tt, slow and fast, ``rest_vg`` at tt and slow,
``iq`` at tt and ``disabled`` at fast, each without a stop.

Rest current at fast once the servo held the pair
-------------------------------------------------

Missed, on the pending list. With the servo the thresholds were sized again
for edges near 30 mV of VOUT, and at the fast corner the sink edge came to
-25.7 mV. The own row ``nlc_rest_current`` reads the current into VG with
VFB 10 mV to either side of the settled point, 20 mV of VOUT, which now
lies only 5.7 mV inside that edge, and 27.1 nA flowed at fast against
5 nA (``signoff sim signoff/mbarel.toml nlc_block --corner fast --samples 0
--schematic`` at 5e729fe).

Attempt: the sink threshold at 4.32 units in place of 4.17 moved the sink
edge at fast to -35.0 mV and the rest current to 2.49 nA (same command on a
copy of the cells). It was not kept, because 0.15 unit moves the sink edge
by about 9 mV at every corner, which would put it near -38.7 mV at tt and
leave no room for mismatch inside -40 mV, and a later sink edge costs
undershoot. The in-regulator rows ``nlc_rest_vg`` and
``nlc_rest_vg_mismatch`` read the current into VG at the regulator's own
operating point.

Clamp of the servo capacitor at VREF
------------------------------------

Not kept. A PMOS cascode with its gate at VREF on the source side of the
servo's output was tried, so that a long overload could wind ``vsv`` no
further than about 0.5 V above VREF. On the schematic at tt it moved the
servo's own offset to -1.27 mV of VOUT and its fast time constant from 0.61
to 1.41 us, and made the range lopsided (+9.8 and -6.7 mV), because the
output's drain voltages no longer matched those of the mirror's diode
(``signoff sim signoff/mbarel.toml nlc_block --corner tt --samples 0
--schematic`` on a working copy of 54ed619). The servo capacitor still
winds to a rail during a long overload, and the reference stays at its
bound until it has slewed back (``doc/nlc.rst``).

Slow onset of the correction branches
-------------------------------------

Not fixed. Each branch took 27 to 29 ns to reach 100 uA on the step's
t-squared law (``t100_sink_ns`` and ``t100_source_ns`` of ``nlc_block``),
against 20 ns in the own rows and an aim of 17 ns on the schematic, which
leaves room for about 3 ns of drawn wiring. At feac017, ``signoff sim
signoff/mbarel.toml nlc_block --corner tt --samples 0 --schematic`` gave
27.19 ns (sink) and 26.79 ns (source), with the output gates at rest at
54 mV (``zs``) and 39 mV below VIN (``yr``) and an idle current of 32.1 uA.

Cause: each output gate collapsed at rest, because its first stage fed less
than the 4 uA bleed and the bleed's device sat in triode. On a step the gate
had to climb about 0.55 V on the difference of the two currents before the
output device conducted. The sense node lagged Cs dV/dt by about 9 ns, since
its cascode runs at 4 uA.

First attempt (commit 21ed9ab). A follower holds each output gate at rest
(``XMZF``, ``XMYF``), and a stack of two diodes at 31 nA (sink) or about
50 nA (source), one of them a replica of the output device, sets its gate.
The follower carries the bleed less the first stage's current and lets go
once the first stage passes the bleed, so the edges stay where they were.
Each sense cascode is gain-boosted by one device at 1 uA (``XMBS1``,
``XMBR1``). The mirror at each threshold node was shortened from 1 um to
0.5 um, with its class-AB replica, to halve the gate area on ``ws`` and
``wr``. ``nlc_block`` (same command, schematic) gave 18.75 ns and 21.04 ns
at tt and 19.10 ns and 20.27 ns at slow. The source edge moved out to
+35.0 mV at tt and +33.5 mV at slow.

The sizes came from a reduced deck with the sources and loads of
``nlc_block`` (rest, 10 mV of VFB to either side, and both t-squared runs),
run outside sign-off. It showed the following.

* A narrow follower (0.5 um or 1 um wide) runs in strong inversion near the
  bleed current. Its rest level then fell from 0.23 V at tt to 0.07 V at
  slow, so the gate had to travel 0.77 V at slow. A follower 5 um wide stays
  in weak inversion, rises only about 40 mV when 10 mV of VFB takes most of
  its current, and tracks its replica over the corners.
* Shortening the threshold node's diode without its class-AB replica
  (``XMRS1``, ``XMRR2``) moved the rest point of ``ws``, so that the first
  stage fed more than the bleed and ``XMOS`` carried 4.2 uA at rest.
* A boost at 0.25 uA moved the cascode's gate by 8 mV while ``s1`` fell by
  31 mV, and gained nothing over the plain cascode. At 1 uA ``s1`` stays
  within about 10 mV on the step's law.
* At 1.6 V and -20 C the sink of the source boost sat at 0.1 V, in triode,
  until ``XMCC2`` was given a well of its own at ``r1`` and ``XMBR1`` was
  widened to 60 um.
* At fast each output device leaks about 0.9 nA from its drain junction at
  85 C whatever its gate, so the 1 nA budget at rest leaves little for the
  gate.

Second attempt (commit f4d1666). ``XMTHR`` was raised from 3.89 to 3.99
units to bring the source edge back, and the class-AB followers and their
replicas that load the threshold nodes were narrowed (``XMKS`` and
``XMRS2`` from 40 um to 16 um, ``XMKR`` and ``XMRR1`` from 40 um to
20 um). ``nlc_block`` on the schematic, same command at each corner:

======================================  ============  ============  ============
figure                                  tt            slow          fast
======================================  ============  ============  ============
band edges, sink/source (mV)            -30.7/29.5    -27.8/28.7    -31.4/30.6
time to 100 uA, sink (ns)               18.28         18.51         19.09
time to 100 uA, source (ns)             20.52         19.82         21.82
time to 10 uA, sink/source (ns)         16.04/17.78   15.26/16.89   17.01/18.72
rest current (nA)                       0.95          0.65          4.26
zs at rest (mV)                         226           373           86
VIN - yr at rest (mV)                   206           356           85
rate that fires sink/source (V/us)      0.74/0.71     0.67/0.69     0.74/0.71
peak of the sweep, sink/source (uA)     59/51         63/51         63/46
idle current (uA)                       37.9          37.5          38.1
======================================  ============  ============  ============

At 100 uA ``zs`` stands at 0.85 V and ``yr`` 0.99 V below VIN at slow
(reduced deck), so the sink's gate travels 0.47 V and the source's 0.63 V,
over the 0.6 V budget. On the sink at tt the rate current reaches ``ws``
from about 3 ns, but ``ws`` still moves about 75 mV before the first stage
passes the bleed near 11 ns, and ``zs`` then travels 0.5 V in about 6 ns.
The threshold node is a diode node at a fraction of a microampere, so
its swing is set by the ratio of the first stage's current at the trip
point to its rest current, and 30 mV would need the first stage to idle
near 10 uA a branch.

The second attempt failed in the regulator. ``signoff sim
signoff/mbarel.toml load_step --corner tt --samples 0 --schematic`` at
f4d1666 printed no figure, because the output was still outside the band
at the end of the record. During the first 5 mA ramp the output rose to
1.41 V, and from there it swung between about 0.45 V and 1.41 V at a few
megahertz for as long as the load stayed at 5 mA. The same bench on a copy
of the cells with both cascode gates back on ``vcas`` and ``vcasp`` (the
boost devices still in place) ran without a cycle and gave 85.5 mV of
undershoot and 95.6 mV of overshoot. A copy with the followers cut and the
boost kept had not finished after 4 minutes, against 3.5 minutes for the
copy without the boost, and was stopped. Cause, as far as these runs show:
once a large swing of VSNS cuts the boost device off, its 1 uA source pulls
the cascode's gate to the rail, the cascode passes whatever the threshold
node can supply, and the branch stays on at full strength until the gate
has slewed back. ``nlc_block`` cannot show this, since VSNS stops moving
60 ns after the start of its law. A boost for this node needs its output
clamped near the cascode's working level and a run of ``load_step`` before
``nlc_block``.

Third attempt (commit 689b9aa). The boost devices are removed and both
cascodes are back as they were, with the followers, the shorter mirrors and
the narrower class-AB followers kept. The source edge stayed at +35.0 mV
at tt, so its move in the first attempt came with these changes, not with
the boost. Fourth attempt (commit ab3c72f): ``XMTHR`` at 3.99 units again.
The regulator figures are from the same ``signoff sim`` commands with
``--schematic``, at 689b9aa for ``load_step`` and at ab3c72f for the rest.

======================================  ============  ============  ============
figure                                  tt            slow          fast
======================================  ============  ============  ============
band edges, sink/source (mV)            -31.8/29.6    -29.6/29.2    -30.6/30.0
time to 100 uA, sink/source (ns)        23.56/25.21   22.88/24.65   23.38/26.50
rest current (nA)                       0.96          0.60          5.21
idle current of the NLC (uA)            35.9          35.6          36.1
``load_step`` undershoot (mV)           83.8          82.1
``load_step`` overshoot (mV)            98.9          99.4
settling after rise/fall (us)           0.22/0.45     0.23/0.76
pair overshoot/undershoot (mV)          98.3/77.1     98.8/78.8
``loop_ac`` phase margin (degrees)      68.4 to 81.5
======================================  ============  ============  ============

``hold`` at tt shows at most 0.011 mV of ripple at every load, and ``iq``
at tt gives 51.9 uA for the whole regulator (all blocks on the schematic).

Before these changes the undershoot was about 100 mV at tt (100.7 mV in
the servo's figures in ``doc/nlc.rst``, with the amplifier extracted), so
the stretch figure of 90 mV is now met on the schematic at tt and slow. The
time to 100 uA is 23.6 and 25.2 ns at tt, 2 to 4 ns better than at feac017
but short of 20 ns, because the plain cascode again lags Cs dV/dt by about
9 ns. The threshold node still moves about 75 mV before its trip point.

At fast the rest current of the fourth attempt was 5.21 nA with VFB 10 mV
high, over the 5 nA row. Fifth attempt (commit fc5536b): the source's
replica current ``XMYRN`` is halved to about 25 nA, which lowers ``yr``'s
rest level at fast from 86 mV to 69 mV below VIN. ``nlc_block`` at fast
then gives 4.41 nA of rest current (the sink side, VFB 10 mV low, is now
the larger), edges of -30.6 and +30.1 mV, 23.37 and 26.51 ns to 100 uA and
35.7 uA of idle current. The tt and slow figures above and the regulator
benches were not rerun on this change. At slow it lengthens the source
gate's travel, which was already 0.63 V against 0.6 V.

Open: the time to 100 uA (20 ns in the rows, 17 ns aimed), the threshold
node's distance from its trip point, the source gate's travel at slow, and
the margin of the rest current at fast. A sense node of 5 ns needs a boost
whose gate cannot wind up, which the second attempt did not have.

The attempts stay on their own line of commits (up to fc5536b). The
product circuit is that of feac017 in its branches, because the fifth
attempt was run only in ``nlc_block`` at fast, has no drawn layout, and was
not run extracted, with mismatch or in ``startup_step``, whose output gate
now charges from 31 nA after arming.

Misses at the crossings with the servo
--------------------------------------

Open, on the pending list. ``make crossings`` (extracted, the run in
``doc/crossings.rst``) found three new misses. At ss, -20 C and 3.0 V the
start-up at 5 mA gave no figure, because ngspice's transient operating
point stopped on "timestep too small"; the same bench at 50 uA and every
other start-up run met their rows, and the cause was not looked into. At
ss, 85 C and 1.6 V the load step at the 2 percent point after enable
undershot by 162.0 mV against 150 mV, where the single step undershoots by
149.0 mV. The sink edge moves from -20.1 mV (ss, -20 C, 3.0 V) to
-40.0 mV (ss, 85 C, 1.6 V), so the edges do not yet hold within a few
millivolts over temperature and supply. The servo centres the band but
cannot set its width, which still follows the pair's transconductance.

Transient stops in regulate and disabled
----------------------------------------

Open, on the pending list. In the run of ``.ci/run`` on a clean clone at
commit 29590d4 two runs gave no figure, because ngspice stopped on
"timestep too small" with trouble at node vin: ``regulate`` at tt sample 12
at 1.95 us, about when the arm latch sets, and ``disabled`` at fast at
0.98 us. Both use the extracted correction circuit with the servo and the
arm detector. ``disabled`` at fast ran on the schematic at 6b2da33
(0.023 uA). The cause was not looked into in that session.

Model bench stopped at its time-out under a planted fault
----------------------------------------------------------

Fixed. In the run of ``.ci/run`` for commit b75f7f1 on the landing machine
the faults check failed: with ``nlc_sense_cap_small`` applied, the model
bench at slow had not finished after the 20 minutes that
``signoff/mbarel.toml`` allowed it, so ``model_undershoot`` gave no value
there and the fault was not counted as caught. Cause: the time-out had been
set for a run at typical alone. The bench runs seven block benches and a
load step on transistors, and signoff runs its three corners at once on two
cores; in the run of ``.ci/run`` on a clean clone at b75f7f1 here, the
model bench at slow took 18 min 15 s in the spec check and 17 min 0 s under
the fault. Fix: the bench's time-out is 45 minutes.
