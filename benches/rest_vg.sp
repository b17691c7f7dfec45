Mbarel correction current at rest in the regulator

* time at each load before its current is read
.param settle = 30u

* supply, reference and enable
VSUP vsup 0 {vdd}
RSUP vsup vin 1
VREFS refs 0 0.6
RREF refs vref 10k
VEN ens 0 PULSE(0 {vdd} 100n 10n 10n 1 2)
REN ens en 1k

* the correction circuit on the amplifier's reference, its gate current on its own pin
XDUT vin 0 en vref vref vout vout mbarel_split

* resistive load, 24 kOhm, then 240 Ohm from settle
VSEL sel 0 PWL(0 0 {settle} 0 {settle + 200n} 1)
BLOAD vout 0 I = v(vout) * (1 / 24k + v(sel) / 242.4)

* The regulator of cells/mbarel.spice with the correction circuit's reference
* brought out, and its gate current measured on its own pin
.subckt mbarel_split VIN VSS EN VREF VREFN VOUT VSNS
XBIAS VIN VSS EN ENB IB_EA IB_NLC bias_bm
XEA VIN VSS VREF VFB VG VOUT IB_EA ENB ea_fc
XNLC VIN VSS VREFN VFB VSNS VGN IB_NLC ENB nlc
VNLC VGN VG 0
XPASS VIN VG VOUT pass_pmos
XDIV VSNS VFB VSS EN fb_div
XCOUT1 VOUT VSS cap_cmim w=64.5u l=64.5u
XCOUT2 VOUT VSS cap_cmim w=64.5u l=64.5u
XCOUT3 VOUT VSS cap_cmim w=64.5u l=64.5u
XCOUT4 VOUT VSS cap_cmim w=64.5u l=64.5u
XCOUT5 VOUT VSS cap_cmim w=64.5u l=64.5u
XCOUT6 VOUT VSS cap_cmim w=64.5u l=64.5u
XCOUT7 VOUT VSS cap_cmim w=64.5u l=64.5u
XCOUT8 VOUT VSS cap_cmim w=64.5u l=64.5u
XCOUT9 VOUT VSS cap_cmim w=64.5u l=64.5u
XCOUT10 VOUT VSS cap_cmim w=64.5u l=64.5u
XCOUT11 VOUT VSS cap_cmim w=64.5u l=64.5u
XCOUT12 VOUT VSS cap_cmim w=64.5u l=64.5u
XCOUT13 VOUT VSS cap_cmim w=64.5u l=64.5u
XCOUT14 VOUT VSS cap_cmim w=64.5u l=64.5u
XCOUT15 VOUT VSS cap_cmim w=64.5u l=64.5u
XCOUT16 VOUT VSS cap_cmim w=64.5u l=64.5u
XCWVG VG VSS cparasitic c=100f
XCWVOUT VOUT VSS cparasitic c=200f
XCWEA IB_EA VSS cparasitic c=30f
XCWNLC IB_NLC VSS cparasitic c=30f
XCWENB ENB VSS cparasitic c=30f
.ends mbarel_split

.save v(vout) v(sel) i(v.xdut.vnlc) v(xdut.xbias.nres)
.tran 2n {2 * settle} 0 20n

.control
* A failed measure keeps the value it had, so each one starts from a value
* that the checks below refuse.
let switched = -1
let light_vout = 0
let heavy_vout = 0
let light_bias = 0
let heavy_bias = 0
let light_na = 1e12
let heavy_na = 1e12

* power-up at 50 uA, then 5 mA
run
let ibias = v(xdut.xbias.nres) / 62.2e3 * 1e6
let inlc = i(v.xdut.vnlc) * 1e9
let end = time[length(time) - 1]
meas tran switched when v(sel)=0.5 rise=1

* the last 2 us of each load
let light_to = switched - 100n
let light_from = light_to - 2u
let heavy_from = end - 2u
meas tran light_na avg inlc from=$&light_from to=$&light_to
meas tran light_vout avg v(vout) from=$&light_from to=$&light_to
meas tran light_bias avg ibias from=$&light_from to=$&light_to
meas tran heavy_na avg inlc from=$&heavy_from to=$&end
meas tran heavy_vout avg v(vout) from=$&heavy_from to=$&end
meas tran heavy_bias avg ibias from=$&heavy_from to=$&end
echo "50 uA: vout $&light_vout V, ibias $&light_bias uA, correction current $&light_na nA"
echo "5 mA: vout $&heavy_vout V, ibias $&heavy_bias uA, correction current $&heavy_na nA"

* print only when both loads have started and both currents were measured
let measured = switched gt 0 and abs(light_na) lt 1e12 and abs(heavy_na) lt 1e12
let light_on = light_bias ge 0.5 and light_vout ge 1.176 and light_vout le 1.224
let heavy_on = heavy_bias ge 0.5 and heavy_vout ge 1.176 and heavy_vout le 1.224
if measured and light_on and heavy_on
  let largest = max(abs(light_na), abs(heavy_na))
  echo "rest_vg_na = $&largest"
else
  echo "rest_vg: not started"
end
.endc
.end
