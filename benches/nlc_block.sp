nlc block testbench

* supplies, nlc current measured on its own pin
VIN vin 0 {vdd}
VNLC vin vin_nlc 0
VREF vref 0 0.6

* VFB: offset program, or the divider in the rate runs. Each run arms
* alike (VFB 40 mV low, then at VREF) and lets the servo settle until 9 us.
* The main run then takes the lower edge on a fast ramp, the rest current at
* VREF and 10 mV to either side (windows under 1 us, so that the servo
* hardly moves), one saturating imbalance of a load step's size (60 mV low
* for 1 us) at 13 us and a 1 mV step within the servo's linear range at
* 19 us. From 37 us VFB sweeps from 260 mV below VREF to 260 mV above at
* 10 mV/us, far enough for both branches to saturate, for the model's level
* fit; the servo moves during that sweep, so the record carries vsv.
VOFS ofs 0 pwl(0 -0.04 4u -0.04 4.5u 0 9u 0 9.32u -0.04 9.4u -0.04 9.5u 0 9.6u 0 9.7u -0.01 10.5u -0.01
+ 10.6u 0.01 11.5u 0.01 11.6u 0 13u 0 13.01u -0.06 14u -0.06 14.01u 0 19u 0 19.01u 0.001 33u 0.001
+ 37u -0.26 89u 0.26)
VLAW law 0 0
BFB vfbs 0 V = (1 - v(law)) * (v(vref) + v(ofs)) + v(law) * v(vdiv)
RFB vfbs vfb 1k

* VSNS from 100 Ohm: rest, then from 10 us either an exponential ramp of
* its rate (0.05 V/us times e every 100 ns, for the rate that fires a branch
* at rest) or the t-squared law of the load step, 1.25e14 V/s2
VRATE rate 0 0
VSIGN sign 0 1
BSNS vsnsi 0 V = 1.2 - v(sign) * (v(rate) * 5e-3 * (exp(min(max(time - 10u, 0), 500n) / 100n) - 1)
+ + v(law) * 1.25e14 * min(max(time - 10u, 0), 60n) ** 2)
RSNS vsnsi vsns 100

* divider as in the regulator, for the rate runs
VENP enp 0 pwl(0 0 2u 0 2.01u {vdd})
XDIV vsns vdiv 0 enp fb_div

* enable at 2 us and the 1 uA bias sink that follows it
VENB enb 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
IIB ib 0 pwl(0 0 2u 0 2.2u 1u)

* light-load gate voltage from a copy of the pass device at 50 uA
XPB vgb vgb vinp vinp sg13_hv_pmos w=1500u l=0.5u ng=150
IPB vgb 0 50u
VINP vinp 0 {vdd}
EVG vgh 0 vgb 0 1

* VG is held stiff by the copy for the transfer sweep, and through 100 kOhm
* for the rate runs, where the pass device and the Miller capacitor load the
* correction current
RGH vgh vg 1
XPASS vout vg vinp vinp sg13_hv_pmos w=1500u l=0.5u ng=150
VOUT vout 0 1.2
XCC vg vout cap_cmim w=57.7u l=57.7u
XCP vg 0 cparasitic c=100f

* nlc current into the gate measured on its own pin
VGS vg vg_nlc 0
XDUT vin_nlc 0 vref vfb vsns vg_nlc ib enb nlc

.save v(vfb) v(vref) v(vsns) v(vin) v(ib) v(xdut.arm) v(xdut.hd_n) v(xdut.zs) v(xdut.yr) v(xdut.vsv)
+ v(xdut.fst) i(vgs) i(vnlc)

.option method=gear reltol=1e-4 itl1=400
.control
* Each run after the first starts from reset, because an operating point
* sought from the end of the previous run often failed, and then sets its
* own sources.
echo "nlc_block: enable, arm, settle, lower edge, rest current, servo step and time constant, transfer sweep"
tran 2n 89u 0 10n
let inet = -i(vgs)
let d = v(vfb) - v(vref)
let inlc = i(vnlc)
let ibdrop = v(vin) - v(ib)
let vsv = v(xdut.vsv)
meas tran ioff avg inlc from=1.5u to=1.95u
meas tran idle avg inet from=8.5u to=8.95u
meas tran idle_lo avg inet from=10.0u to=10.45u
meas tran idle_hi avg inet from=11.0u to=11.45u
meas tran iq avg inlc from=8.5u to=8.95u
meas tran bias find ibdrop at=8.9u
let yrdrop = v(vin) - v(xdut.yr)
meas tran zsrest avg v(xdut.zs) from=8.5u to=8.95u
meas tran yrrest avg yrdrop from=8.5u to=8.95u
meas tran tarm when v(xdut.arm)=0.5 rise=1
let holdlevel = v(xdut.hd_n) - v(vin) / 2
meas tran thold when holdlevel=0 fall=1 from=2u
meas tran tfast when v(xdut.fst)=0.5 fall=1 from=4u
* Edges. The servo follows any slow input, so each edge is the 1 uA
* crossing on a fast ramp of VFB from the settled state at 9 us, VSNS
* still: 25 mV in 0.2 us (125 mV/us), run on to 40 mV so that the crossing
* is reached. The level path lags VFB by about 80 ns (the pair's loads
* carry the gates of four long copies), so at that rate the crossing lies
* about 20 mV of VOUT beyond the edge. Each edge is therefore crossed once
* more at half the rate, in another run of the same history, and the edge
* printed is the crossing extrapolated to zero rate, 2 e(62.5) - e(125),
* which came within 2 mV of a slow sweep with the servo held still (tt, slow,
* fast). The crossings at 125 mV/us are printed as edge_lo_ramp_mv and
* edge_hi_ramp_mv.
meas tran tlo when inet=-1e-6 fall=1 from=9u to=9.45u
meas tran dlo find d at=tlo
* The reference is internal, so its small moves are read from vsv through
* the slope of the trim law, which the fast servo gives: the run of the fast
* time constant arms onto VFB 1 mV above VREF, and the slope is 1 mV over
* the difference of vsv between that run and this one just before the fast
* window ends, when both have settled. The slow time constant comes from
* the 1 mV step of VFB at 19 us: from then on vsv relaxes, with what is
* left of the imbalance at 13 us, as one exponential, read from three
* samples 5 us apart. The step's move is vsv before the imbalance less its
* lowest value in the 5 us after it, since the servo's mirrors go on
* pulling for about 2 us after the imbalance ends.
let tsettled = tfast - 50n
meas tran vsvfa find vsv at=$&tsettled
meas tran vsveq find vsv at=8.95u
meas tran vsvb find vsv at=12.99u
meas tran vsvmin min vsv from=13u to=18.99u
meas tran vsv1 find vsv at=20u
meas tran vsv2 find vsv at=25u
meas tran vsv3 find vsv at=30u
* peaks within 60 mV of VREF, from the sweep (57 to 69 us)
meas tran pksink min inet from=57u to=69u
meas tran pksrc max inet from=57u to=69u
set wr_singlescale
set wr_vecnames
wrdata nlc_transfer.txt d inet vsv

* report the static figures once the bias has started
set started = 0
if bias > 0.3
  set started = 1
  let v = ioff * 1e6
  echo "ioff_ua = $&v"
  let v = iq * 1e6
  echo "iq_nlc_ua = $&v"
  let v = max(abs(idle), max(abs(idle_lo), abs(idle_hi))) * 1e9
  echo "rest_na = $&v"
  let v = zsrest * 1e3
  echo "zs_rest_mv = $&v"
  let v = yrrest * 1e3
  echo "yr_rest_mv = $&v"
  let v = (thold - 2u) * 1e6
  echo "hold_us = $&v"
  let v = (tarm - 2u) * 1e6
  echo "tarm_us = $&v"
  let v = (tfast - tarm) * 1e6
  echo "servo_fast_us = $&v"
  let v = 2000 * dlo
  echo "edge_lo_ramp_mv = $&v"
  set elo125 = $&v
  let v = -pksink * 1e6
  echo "peak_sink_ua = $&v"
  let v = pksrc * 1e6
  echo "peak_source_ua = $&v"
  let r = (vsv3 - vsv2) / (vsv2 - vsv1)
  let v = -5 / ln(r)
  echo "servo_tau_us = $&v"
  set vsvfa = $&vsvfa
  let v = vsvb - vsvmin
  set vsvdrop = $&v
  let v = vsveq - 0.6
  set vsvofs = $&v
else
  echo "nlc_block: bias did not start"
end

* Fast time constant just after arming: the arming ends with VFB 1 mV above
* VREF, so the fast servo moves vsv by an exponential, read from three
* samples 0.3 us apart once the VFB ramp has ended. Then the trim law's
* slope, and the figures that it converts. The run goes on to 8.5 us because
* the drawn wiring on hold and tsv arms the extracted block about 0.2 us
* later and lengthens its fast window by about 0.7 us. Armed after the ramp,
* the extracted servo sees only a small step, and its samples need not fall
* as one exponential, so the time constant is printed only where they do.
echo "nlc_block: fast servo after arming"
reset
alter @vofs[pwl] = [ 0 -0.04 4u -0.04 4.5u 0.001 ]
tran 2n 8.5u 0 10n
let vsv = v(xdut.vsv)
meas tran tarmf when v(xdut.arm)=0.5 rise=1
meas tran tfastf when v(xdut.fst)=0.5 fall=1 from=4u
let t1 = max(tarmf, 4.5u) + 0.3u
let t2 = t1 + 0.3u
let t3 = t2 + 0.3u
meas tran vsvf1 find vsv at=$&t1
meas tran vsvf2 find vsv at=$&t2
meas tran vsvf3 find vsv at=$&t3
let tsettled = tfastf - 50n
meas tran vsvfb find vsv at=$&tsettled
if $started = 1
  let r = (vsvf3 - vsvf2) / (vsvf2 - vsvf1)
  if r gt 0 and r lt 1
    let v = -0.3 / ln(r)
    echo "servo_fast_tau_us = $&v"
  else
    echo "nlc_block: vsv after arming is no single exponential, ratio $&r"
  end
  let slope = 1e-3 / (vsvfb - $vsvfa)
  let v = slope * 1e3
  echo "servo_trim_mv_per_v = $&v"
  let v = 2000 * slope * $vsvdrop
  echo "servo_step_mv = $&v"
  let v = 2000 * slope * $vsvofs
  echo "servo_offset_mv = $&v"
end

* Upper edge at 125 mV/us from the settled state, then the reference's
* largest upward move: VFB 60 mV high for 26 us drives the servo to the end
* of its range, and the upper edge crossed at the same rate just after VFB
* is back at VREF lies higher than the settled one by that move.
echo "nlc_block: upper edge, servo range upwards"
reset
alter @vofs[pwl] = [ 0 -0.04 4u -0.04 4.5u 0 9u 0 9.32u 0.04 9.4u 0.04 9.5u 0 10u 0 10.01u 0.06 36u 0.06 36.01u 0 36.1u 0 36.58u 0.06 36.7u 0.06 ]
tran 2n 36.7u 0 10n
let inet = -i(vgs)
let d = v(vfb) - v(vref)
meas tran thi when inet=1e-6 rise=1 from=9u to=9.45u
meas tran dhi find d at=thi
meas tran thi2 when inet=1e-6 rise=1 from=36.1u to=36.7u
meas tran dhi2 find d at=thi2
if $started = 1
  let v = 2000 * dhi
  echo "edge_hi_ramp_mv = $&v"
  set ehi125 = $&v
  let v = 2000 * (dhi2 - dhi)
  echo "servo_range_hi_mv = $&v"
  set rangehi = $&v
end

* lower edge at half the rate, then the reference's largest downward move
echo "nlc_block: lower edge at half the rate, servo range downwards"
reset
alter @vofs[pwl] = [ 0 -0.04 4u -0.04 4.5u 0 9u 0 9.64u -0.04 9.7u -0.04 9.8u 0 10u 0 10.01u -0.06 36u -0.06 36.01u 0 36.1u 0 36.58u -0.06 36.7u -0.06 ]
tran 2n 36.7u 0 10n
let inet = -i(vgs)
let d = v(vfb) - v(vref)
meas tran tlo62 when inet=-1e-6 fall=1 from=9u to=9.75u
meas tran dlo62 find d at=tlo62
meas tran tlo2 when inet=-1e-6 fall=1 from=36.1u to=36.7u
meas tran dlo2 find d at=tlo2
if $started = 1
  let v = 2 * 2000 * dlo62 - ($elo125)
  echo "edge_lo_mv = $&v"
  let v = 2000 * dlo2 - ($elo125)
  echo "servo_range_lo_mv = $&v"
  let v = max(abs(v), abs($rangehi))
  echo "servo_range_mv = $&v"
end

* upper edge at half the rate
echo "nlc_block: upper edge at half the rate"
reset
alter @vofs[pwl] = [ 0 -0.04 4u -0.04 4.5u 0 9u 0 9.64u 0.04 9.7u 0.04 ]
tran 2n 9.7u 0 10n
let inet = -i(vgs)
let d = v(vfb) - v(vref)
meas tran thi62 when inet=1e-6 rise=1 from=9u to=9.7u
meas tran dhi62 find d at=thi62
if $started = 1
  let v = 2 * 2000 * dhi62 - ($ehi125)
  echo "edge_hi_mv = $&v"
end

* rate that fires each branch at rest, VFB held at VREF
echo "nlc_block: rate ramps at rest"
reset
alter rgh = 100k
alter @vofs[pwl] = [ 0 -0.04 4u -0.04 4.5u 0 12u 0 ]
alter vrate dc = 1
tran 1n 10.5u 9u 1n
let inet = -i(vgs)
meas tran tfs when inet=-1e-6 fall=1 from=10u
if $started = 1
  let v = 0.05 * exp((tfs - 10u) / 100n)
  echo "rate_sink_vus = $&v"
end
reset
alter rgh = 100k
alter @vofs[pwl] = [ 0 -0.04 4u -0.04 4.5u 0 12u 0 ]
alter vrate dc = 1
alter vsign dc = -1
tran 1n 10.5u 9u 1n
let inet = -i(vgs)
meas tran tfr when inet=1e-6 rise=1 from=10u
if $started = 1
  let v = 0.05 * exp((tfr - 10u) / 100n)
  echo "rate_source_vus = $&v"
end

* time to 100 uA from rest on the step's t-squared law, VFB from the divider
echo "nlc_block: t-squared law from rest"
reset
alter rgh = 100k
alter @vofs[pwl] = [ 0 -0.04 4u -0.04 4.5u 0 12u 0 ]
alter vlaw dc = 1
tran 0.1n 10.1u 9.9u 1n
let inet = -i(vgs)
meas tran tls10 when inet=-10e-6 fall=1 from=10u
meas tran tls when inet=-100e-6 fall=1 from=10u
if $started = 1
  let v = (tls10 - 10u) * 1e9
  echo "t10_sink_ns = $&v"
  let v = (tls - 10u) * 1e9
  echo "t100_sink_ns = $&v"
end
reset
alter rgh = 100k
alter @vofs[pwl] = [ 0 -0.04 4u -0.04 4.5u 0 12u 0 ]
alter vlaw dc = 1
alter vsign dc = -1
tran 0.1n 10.1u 9.9u 1n
let inet = -i(vgs)
meas tran tlr10 when inet=10e-6 rise=1 from=10u
meas tran tlr when inet=100e-6 rise=1 from=10u
if $started = 1
  let v = (tlr10 - 10u) * 1e9
  echo "t10_source_ns = $&v"
  let v = (tlr - 10u) * 1e9
  echo "t100_source_ns = $&v"
end

* time to 10 uA from rest on a 40 mV step of VFB, VSNS still
echo "nlc_block: level steps from rest"
reset
alter rgh = 100k
alter @vofs[pwl] = [ 0 -0.04 4u -0.04 4.5u 0 10u 0 10.002u -0.04 ]
tran 0.1n 10.5u 9.9u 1n
let inet = -i(vgs)
meas tran tks10 when inet=-10e-6 fall=1 from=10u
if $started = 1
  let v = (tks10 - 10u) * 1e9
  echo "t10_step_sink_ns = $&v"
end
reset
alter rgh = 100k
alter @vofs[pwl] = [ 0 -0.04 4u -0.04 4.5u 0 10u 0 10.002u 0.04 ]
tran 0.1n 10.5u 9.9u 1n
let inet = -i(vgs)
meas tran tkr10 when inet=10e-6 rise=1 from=10u
if $started = 1
  let v = (tkr10 - 10u) * 1e9
  echo "t10_step_source_ns = $&v"
end
.endc
.end
