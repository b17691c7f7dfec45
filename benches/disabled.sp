Mbarel disabled current

* supply, reference and enable, low again at 10 us
VSUP vsup 0 {vdd}
RSUP vsup vin 1
VREFS refs 0 0.6
RREF refs vref 10k
VEN ens 0 PULSE(0 {vdd} 100n 10n 10n 9.9u 100u)
REN ens en 1k

XDUT vin 0 en vref vout vout mbarel
RLOAD vout 0 24k

.include cells/mbarel.spice
.save v(vout) i(vsup) v(xdut.xbias.nres)

.control
tran 2n 40u 0 20n
let ibias = v(xdut.xbias.nres) / 62.2e3 * 1e6
let idd = -i(vsup) * 1e6
meas tran vout_on_v avg v(vout) from=9u to=10u
meas tran ibias_on_ua find ibias at=10u
meas tran idis_avg_ua avg idd from=38u to=40u
meas tran vout_off_v find v(vout) at=40u
echo "enabled: vout $&vout_on_v V, ibias $&ibias_on_ua uA; disabled: $&idis_avg_ua uA, vout $&vout_off_v V"
if ibias_on_ua ge 0.5 and vout_on_v ge 1.176 and vout_on_v le 1.224
  echo "idis_ua = $&idis_avg_ua"
end
.endc
.end
