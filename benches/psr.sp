Mbarel supply rejection

* two regulators: a 240 Ohm load and an ideal 5 mA sink
VSUP1 vsup1 0 DC {vdd} AC 1
RSUP1 vsup1 vin1 1
VSUP2 vsup2 0 DC {vdd} AC 1
RSUP2 vsup2 vin2 1
VREFS refs 0 0.6
RREF1 refs vref1 10k
RREF2 refs vref2 10k
VEN1 en1 0 {vdd}
VEN2 en2 0 {vdd}

XDUT1 vin1 0 en1 vref1 vout1 vout1 mbarel
RLOAD1 vout1 0 240
XDUT2 vin2 0 en2 vref2 vout2 vout2 mbarel
BLOAD2 vout2 0 I = 5m * (1 - exp(-max(v(vout2), 0) / 0.05))

.include cells/mbarel.spice


.control
* Find the operating point by a power-up transient (optran): every source,
* EN included, ramps up over 4 us and the regulator starts by 12 us. Newton
* iteration and stepping are skipped because they did not converge with the
* correction circuit's latch and high-gain branches (doc/failures.rst).
optran 0 0 0 20n 12u 4u
op
let ib1 = v(xdut1.xbias.nres) / 62.2e3 * 1e6
let ib2 = v(xdut2.xbias.nres) / 62.2e3 * 1e6
let v1 = v(vout1)
let v2 = v(vout2)
echo "operating point: vout $&v1 V and $&v2 V, ibias $&ib1 uA and $&ib2 uA"
let ok1 = ib1 ge 0.5 and v1 ge 1.176 and v1 le 1.224
let ok2 = ib2 ge 0.5 and v2 ge 1.176 and v2 le 1.224
set started1 = $&ok1
set started2 = $&ok2
set ibias1 = $&ib1
ac lin 1 100k 100k
let r1 = -db(v(vout1))
let r2 = -db(v(vout2))
if $started1
  echo "ibias_ua = $ibias1"
  echo "psr_db = $&r1"
end
if $started2
  echo "psr_sink_db = $&r2"
end

* record the rejection against frequency
ac dec 10 100 100meg
let psr_load = -db(v(vout1))
let psr_sink = -db(v(vout2))
set wr_singlescale
set wr_vecnames
wrdata psr.txt psr_load psr_sink
.endc
.end
