Mbarel quiescent current

* supply, reference and enable
VSUP vsup 0 {vdd}
RSUP vsup vin 1
VREFS refs 0 0.6
RREF refs vref 10k
VEN ens 0 PULSE(0 {vdd} 100n 10n 10n 1 2)
REN ens en 1k

XDUT vin 0 en vref vout vout mbarel

* 50 uA sink, measured apart so that it can be taken out
VMEAS vout sink 0
BLOAD sink 0 I = 50u * (1 - exp(-max(v(sink), 0) / 0.05))

.include cells/mbarel.spice
.save v(vout) i(vsup) i(vmeas) v(xdut.xbias.nres)

.control
tran 2n 20u 0 20n
let ibias = v(xdut.xbias.nres) / 62.2e3 * 1e6
let iq = (-i(vsup) - i(vmeas)) * 1e6
meas tran iq_avg_ua avg iq from=18u to=20u
meas tran vout_end_v avg v(vout) from=18u to=20u
meas tran ibias_end_ua find ibias at=20u
echo "settled: vout $&vout_end_v V, ibias $&ibias_end_ua uA, quiescent $&iq_avg_ua uA"
if ibias_end_ua ge 0.5 and vout_end_v ge 1.176 and vout_end_v le 1.224
  echo "iq_ua = $&iq_avg_ua"
end
.endc
.end
