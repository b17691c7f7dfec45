nlc block testbench

* supplies, nlc current measured on its own pin
VIN vin 0 {vdd}
VNLC vin vin_nlc 0
VREF vref 0 0.6
VOFS vfb vref pwl(0 -0.04 4u -0.04 4.5u 0 6u 0 12u -0.06 24u 0.06 30u 0)

* enable at 2 us and the 1 uA bias sink that follows it
VENB enb 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
IIB ib 0 pwl(0 0 2u 0 2.2u 1u)

* light-load gate voltage from a copy of the pass device at 50 uA
XPB vgb vgb vinp vinp sg13_hv_pmos w=1500u l=0.5u ng=150
IPB vgb 0 50u
VINP vinp 0 {vdd}
EVG vgh 0 vgb 0 1
VGM vgh vg 0

* gate load: pass device, miller cap and wiring
XPASS vout vg vinp vinp sg13_hv_pmos w=1500u l=0.5u ng=150
VOUT vout 0 1.2
XCC vg vout cap_cmim w=60.55u l=60.55u
XCP vg 0 cparasitic c=100f

* nlc current into the gate measured on its own pin
VGS vg vg_nlc 0
XDUT vin_nlc 0 vref vfb vg_nlc ib enb nlc

.option method=gear reltol=1e-4
.control
echo "nlc_block: enable, start current, arm and transfer sweep"
tran 1n 30u 0 5n
let inet = -i(vgs)
let d = v(vfb) - v(vref)
let inlc = i(vnlc)
let ibdrop = v(vin) - v(ib)
meas tran ioff avg inlc from=1.5u to=1.95u
meas tran istart avg inet from=3.5u to=3.95u
meas tran idle avg inet from=5.5u to=5.95u
meas tran iq avg inlc from=5.5u to=5.95u
meas tran bias find ibdrop at=5.9u
meas tran tarm when v(xdut.arm)=0.5 rise=1
let holdlevel = v(xdut.hd_n) - v(vin) / 2
meas tran thold when holdlevel=0 fall=1 from=2u
meas tran tlo when inet=-1e-6 fall=1 from=6u to=12u
meas tran dlo find d at=tlo
meas tran thi when inet=1e-6 rise=1 from=18u to=24u
meas tran dhi find d at=thi
let dsink = dlo - 0.015
let dsrc = dhi + 0.015
meas tran tsink when d=dsink fall=1 from=6u to=12u
meas tran isink find inet at=tsink
meas tran tsrc when d=dsrc rise=1 from=18u to=24u
meas tran isrc find inet at=tsrc
meas tran pksink min inet from=6u to=30u
meas tran pksrc max inet from=6u to=30u
let absnet = abs(inet)
meas tran inband max absnet from=17.6u to=18.4u

* report the static figures once the bias has started
set started = 0
if bias > 0.3
  set started = 1
  let v = ioff * 1e6
  echo "ioff_ua = $&v"
  let v = -istart * 1e6
  echo "istart_ua = $&v"
  let v = idle * 1e9
  echo "idle_na = $&v"
  let v = inband * 1e9
  echo "inband_max_na = $&v"
  let v = iq * 1e6
  echo "iq_nlc_ua = $&v"
  let v = (thold - 2u) * 1e6
  echo "hold_us = $&v"
  let v = (tarm - 2u) * 1e6
  echo "tarm_us = $&v"
  let v = 2000 * dlo
  echo "edge_lo_mv = $&v"
  let v = 2000 * dhi
  echo "edge_hi_mv = $&v"
  let v = -isink * 1e6
  echo "sink_ua = $&v"
  let v = isrc * 1e6
  echo "source_ua = $&v"
  let v = -pksink * 1e6
  echo "peak_sink_ua = $&v"
  let v = pksrc * 1e6
  echo "peak_source_ua = $&v"
else
  echo "nlc_block: bias did not start"
end

* place the steps 30 mV past each measured edge, 1 ns ramps
let a = dlo - 0.03
let b = dhi + 0.03
let tx1 = 6u + 1n * dlo / a
let tx2 = 6.2u + 1n * (1 - dlo / a)
let tx3 = 6.4u + 1n * dhi / b
let tx4 = 6.6u + 1n * (1 - dhi / b)
set tx1 = "$&tx1"
set tx2 = "$&tx2"
set tx3 = "$&tx3"
set tx4 = "$&tx4"
* turn-on is timed to 10 uA: the output devices are sized for peaks near
* 50 uA (sink) and 20 uA (source), doc/nlc.rst, so the 100 uA of the timing
* budget is never reached
echo "nlc_block: timing steps 30 mV past each edge, turn-on to 10 uA"
alter @vofs[pwl] = [ 0 -0.04 4u -0.04 4.5u 0 6u 0 6.001u $&a 6.2u $&a 6.201u 0 6.4u 0 6.401u $&b 6.6u $&b 6.601u 0 6.8u 0 ]
tran 0.05n 6.8u 0 0.2n
let inet = -i(vgs)
meas tran ty1 when inet=-10e-6 fall=1 from=$tx1 to=6.19u
meas tran ty2 when inet=-1e-6 rise=1 from=$tx2 to=6.39u
meas tran ty3 when inet=10e-6 rise=1 from=$tx3 to=6.59u
meas tran ty4 when inet=1e-6 fall=1 from=$tx4 to=6.79u
if $started = 1
  let v = (ty1 - $tx1) * 1e9
  echo "ton_sink_ns = $&v"
  let v = (ty2 - $tx2) * 1e9
  echo "toff_sink_ns = $&v"
  let v = (ty3 - $tx3) * 1e9
  echo "ton_source_ns = $&v"
  let v = (ty4 - $tx4) * 1e9
  echo "toff_source_ns = $&v"
end
.endc
.end
