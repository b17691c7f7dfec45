nlc output gate law

* supplies, nlc at rest with VFB at VREF and VSNS still
VIN vin 0 {vdd}
VREF vref 0 0.6
VFB vfb 0 0.6
VSNS vsns 0 1.2

* enable at 2 us and the 1 uA bias sinks that follow it
VENB enb 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
IIBS ibs 0 pwl(0 0 2u 0 2.2u 1u)
IIBR ibr 0 pwl(0 0 2u 0 2.2u 1u)

* light-load gate voltage from a copy of the pass device at 50 uA
XPB vgb vgb vin vin sg13_hv_pmos w=1500u l=0.5u ng=150
IPB vgb 0 50u
EVG vgh 0 vgb 0 1
RGH vgh vg 1

* Force each branch's output gate once the latch has armed: zs of the sink
* copy up from VSS, yr of the source copy down from VIN, 0 to 0.9 V in 20 us.
* The forcing source carries the gate's own bleed and diode against the gain
* stage's rest current, and the VG meter the output device's current.
VGATE gate 0 pwl(0 0 8u 0 28u 0.9)
VZS xs.zs 0 pwl(0 0 8u 0 28u 0.9)
BYR yrs 0 V = v(vin) - v(gate)
VYR yrs xr.yr 0
VGS vg vgs 0
VGR vg vgr 0
XS vin 0 vref vfb vsns vgs ibs enb nlc
XR vin 0 vref vfb vsns vgr ibr enb nlc

.save v(gate) v(vin) v(ibs) v(xs.arm) v(xr.arm) i(vzs) i(vyr) i(vgs) i(vgr)

.option method=gear reltol=1e-4
.control
echo "nlc_gate: enable, arm, then force each output gate"
tran 5n 28u 0 10n
let bias = v(vin) - v(ibs)
meas tran biasdrop find bias at=7.9u
meas tran armed_s find v(xs.arm) at=7.9u
meas tran armed_r find v(xr.arm) at=7.9u

* keep the law only when the bias has started and both latches are armed
if (biasdrop > 0.3) and (armed_s > v(vin)[0] / 2) and (armed_r > v(vin)[0] / 2)
  let sink_force = -i(vzs)
  let sink_out = i(vgs)
  let source_force = -i(vyr)
  let source_out = -i(vgr)
  set wr_singlescale
  set wr_vecnames
  wrdata nlc_gate.txt v(gate) sink_force sink_out source_force source_out
  echo "nlc_gate: law written"
  meas tran zs_zero find v(gate) when sink_force=0 cross=1 from=8.1u
  meas tran yr_zero find v(gate) when source_force=0 cross=1 from=8.1u
  let v = zs_zero * 1e3
  echo "zs_null_mv = $&v"
  let v = yr_zero * 1e3
  echo "yr_null_mv = $&v"
else
  echo "nlc_gate: bias did not start or a latch did not arm"
end
.endc
.end
