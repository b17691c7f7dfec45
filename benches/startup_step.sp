Mbarel load step as soon as the output is up

* supply, reference and enable
VSUP vsup 0 {vdd}
RSUP vsup vin 1
VREFS refs 0 0.6
RREF refs vref 10k
VEN ens 0 PULSE(0 {vdd} 100n 10n 10n 1 2)
REN ens en 1k

XDUT vin 0 en vref vout vout mbarel

* 50 uA as a resistor for the start, then 4.95 mA more in 200 ns from tstep,
* an ideal sink faded out below 0.2 V as in load_step
.param tstep = 1
RLOAD vout 0 24k
VPROG prog 0 PWL(0 0 {tstep} 0 {tstep + 200n} 4.95m)
BSTEP vout 0 I = v(prog) * (1 - exp(-max(v(vout), 0) / 0.05))

.include cells/mbarel.spice
.save v(vout) v(vin) v(xdut.xnlc.arm) v(xdut.xbias.nres)

* discharged output, held through 1 Ohm during the operating point
VHELD held 0 PWL(0 1 1n 0)
BHOLD vout 0 I = v(held) * v(vout)

.control
* A failed measure keeps the value it had, so each one starts from a value
* that the checks below refuse.
let within = -1
let armed = -1
let settled = 0
let bias = 0
let lowest = 10

* start-up at 50 uA with no step
tran 1n 10u 0 5n
let ibias = v(xdut.xbias.nres) / 62.2e3 * 1e6
let armlevel = v(xdut.xnlc.arm) - v(vin) / 2
meas tran within when v(vout)=1.176 rise=1
meas tran armed when armlevel=0 rise=1
meas tran settled avg v(vout) from=9.5u to=10u
meas tran bias find ibias at=10u
echo "start-up: 2 percent at $&within s, armed at $&armed s, settled at $&settled V, ibias $&bias uA"
if within le 0 or armed le 0 or bias lt 0.5 or settled lt 1.176 or settled gt 1.224
  echo "startup_step: not started"
  quit 0
end
let lead = (within - armed) * 1e9
echo "arm_lead_ns = $&lead"
meas tran arm_vout_v find v(vout) when armlevel=0 rise=1
set settled_v = $&settled
set within_v = $&within

* the same start with the step at the 2 percent point
alterparam tstep=$within_v
reset
let stop = $within_v + 3u
set stop_v = $&stop
tran 1n $stop_v 0 5n
meas tran lowest min v(vout) from=$within_v to=$stop_v
echo "step: lowest $&lowest V"

* Undershoot from the settled output of the first run, which the output was
* heading for: at the step it is still rising through 1.176 V.
if lowest lt $settled_v
  let undershoot = ($settled_v - lowest) * 1e3
  echo "startup_step_undershoot_mv = $&undershoot"
end
.endc
.end
