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
meas tran vout_on avg v(vout) from=9u to=10u
meas tran ib_on find ibias at=10u
meas tran idis avg idd from=38u to=40u
meas tran vout_off find v(vout) at=40u
echo "enabled: vout $&vout_on V, ibias $&ib_on uA; disabled: $&idis uA, vout $&vout_off V"
if ib_on ge 0.5 and vout_on ge 1.176 and vout_on le 1.224
  echo "idis_ua = $&idis"
end
.endc
.end
