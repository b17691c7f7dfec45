Mbarel regulation

* supply, reference and enable
VSUP vsup 0 {vdd}
RSUP vsup vin 1
VREFS refs 0 0.6
RREF refs vref 10k
VEN ens 0 PULSE(0 {vdd} 100n 10n 10n 1 2)
REN ens en 1k

XDUT vin 0 en vref vout vout mbarel

* resistive load, 24 kOhm then 240 Ohm from 10 us
VSEL sel 0 PWL(0 0 10u 0 10.2u 1)
BLOAD vout 0 I = v(vout) * (1 / 24k + v(sel) / 242.4)

.include cells/mbarel.spice
.save v(vout) v(xdut.xbias.nres)

.control
tran 2n 20u 0 20n
let ibias = v(xdut.xbias.nres) / 62.2e3 * 1e6
meas tran vout_light_v avg v(vout) from=9u to=10u
meas tran vout_heavy_v avg v(vout) from=19u to=20u
meas tran ibias_light_ua find ibias at=10u
meas tran ibias_heavy_ua find ibias at=20u

* print each load only when the regulator has started
echo "light load: vout $&vout_light_v V, ibias $&ibias_light_ua uA"
if ibias_light_ua ge 0.5 and vout_light_v ge 1.176 and vout_light_v le 1.224
  echo "vout_v = $&vout_light_v"
end
echo "heavy load: vout $&vout_heavy_v V, ibias $&ibias_heavy_ua uA"
if ibias_heavy_ua ge 0.5 and vout_heavy_v ge 1.176 and vout_heavy_v le 1.224
  echo "vout_v = $&vout_heavy_v"
end
.endc
.end
