nlc block testbench

* supplies, nlc current measured on its own pin
VIN vin 0 {vdd}
VNLC vin vin_nlc 0
VREF vref 0 0.6

* VFB: offset program for the transfer sweep, or the divider in the rate runs.
* The band edges and peaks are read from 9 to 33 us, within 60 mV of VREF.
* From 37 us VFB sweeps from 260 mV below VREF to 260 mV above at the same
* 10 mV/us, far enough for both branches to saturate, for the model's level fit.
VOFS ofs 0 pwl(0 -0.04 4u -0.04 4.5u 0 6u 0 6.1u -0.01 7u -0.01 7.1u 0.01 8u 0.01 8.1u 0
+ 9u 0 15u -0.06 27u 0.06 33u 0 37u -0.26 89u 0.26)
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

.save v(vfb) v(vref) v(vsns) v(vin) v(ib) v(xdut.arm) v(xdut.hd_n) v(xdut.zs) v(xdut.yr) i(vgs) i(vnlc)

.option method=gear reltol=1e-4
.control
echo "nlc_block: enable, arm, rest current within the amplifier offset, transfer sweep"
tran 2n 89u 0 10n
let inet = -i(vgs)
let d = v(vfb) - v(vref)
let inlc = i(vnlc)
let ibdrop = v(vin) - v(ib)
meas tran ioff avg inlc from=1.5u to=1.95u
meas tran idle avg inet from=5.5u to=5.95u
meas tran idle_lo avg inet from=6.6u to=6.95u
meas tran idle_hi avg inet from=7.6u to=7.95u
meas tran iq avg inlc from=5.5u to=5.95u
meas tran bias find ibdrop at=5.9u
let yrdrop = v(vin) - v(xdut.yr)
meas tran zsrest avg v(xdut.zs) from=5.5u to=5.95u
meas tran yrrest avg yrdrop from=5.5u to=5.95u
meas tran tarm when v(xdut.arm)=0.5 rise=1
let holdlevel = v(xdut.hd_n) - v(vin) / 2
meas tran thold when holdlevel=0 fall=1 from=2u
meas tran tlo when inet=-1e-6 fall=1 from=9u to=15u
meas tran dlo find d at=tlo
meas tran thi when inet=1e-6 rise=1 from=21u to=27u
meas tran dhi find d at=thi
meas tran pksink min inet from=9u to=33u
meas tran pksrc max inet from=9u to=33u
set wr_singlescale
set wr_vecnames
wrdata nlc_transfer.txt d inet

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
  let v = 2000 * dlo
  echo "edge_lo_mv = $&v"
  let v = 2000 * dhi
  echo "edge_hi_mv = $&v"
  let v = -pksink * 1e6
  echo "peak_sink_ua = $&v"
  let v = pksrc * 1e6
  echo "peak_source_ua = $&v"
else
  echo "nlc_block: bias did not start"
end

* rate that fires each branch at rest, VFB held at VREF
echo "nlc_block: rate ramps at rest"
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
alter vrate dc = 0
alter vlaw dc = 1
alter vsign dc = 1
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
alter vlaw dc = 0
alter vsign dc = 1
alter @vofs[pwl] = [ 0 -0.04 4u -0.04 4.5u 0 10u 0 10.002u -0.04 ]
tran 0.1n 10.5u 9.9u 1n
let inet = -i(vgs)
meas tran tks10 when inet=-10e-6 fall=1 from=10u
if $started = 1
  let v = (tks10 - 10u) * 1e9
  echo "t10_step_sink_ns = $&v"
end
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
