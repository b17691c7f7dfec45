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
meas tran vout_light avg v(vout) from=9u to=10u
meas tran vout_heavy avg v(vout) from=19u to=20u
meas tran ib_light find ibias at=10u
meas tran ib_heavy find ibias at=20u

* print each load only when the regulator has started
echo "light load: vout $&vout_light V, ibias $&ib_light uA"
if ib_light ge 0.5 and vout_light ge 1.176 and vout_light le 1.224
  echo "vout_v = $&vout_light"
end
echo "heavy load: vout $&vout_heavy V, ibias $&ib_heavy uA"
if ib_heavy ge 0.5 and vout_heavy ge 1.176 and vout_heavy le 1.224
  echo "vout_v = $&vout_heavy"
end
.endc
.end
