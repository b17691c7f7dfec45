Pass device at both ends of the load range

* heavy end, 0.4 V drop
VIN vin 0 {vdd}
VG1 g1 0 0
VD1 d1 0 {vdd - 0.4}
X1 vin g1 d1 pass_pmos

* light end, output at 1.2 V
VG2 g2 0 0
VD2 d2 0 1.2
X2 vin g2 d2 pass_pmos

* gate capacitance at 1 mA, output at 1.2 V
VG3 g3 0 dc 0 ac 1
VD3 d3 0 1.2
X3 vin g3 d3 pass_pmos

.control
* sweep the gate from VSS to 3 V, then read VSG at each current
dc VG1 0 3 2m
let vsg = v(vin) - v(g1)
meas dc vsg_5m_v find vsg when i(VD1)=5m
dc VG2 0 3 2m
let vsg = v(vin) - v(g2)
meas dc vsg_53u_v find vsg when i(VD2)=53u
meas dc ileak find i(VD2) when vsg=0.25
let ileak_ua = ileak * 1e6
echo "ileak_vsg250m_ua = $&ileak_ua"
set wr_singlescale
set wr_vecnames
wrdata pass_pmos.txt vsg i(VD2)

* bias at 1 mA, then read the gate's charge per volt
meas dc vsg_1m find vsg when i(VD2)=1m
let vg_1m = v(vin)[0] - vsg_1m
alter VG3 dc = vg_1m
ac lin 1 1meg 1meg
let cgg = abs(imag(i(VG3))) / (2 * pi * 1e6) * 1e12
let cgd = abs(imag(i(VD3))) / (2 * pi * 1e6) * 1e12
echo "cgg_1m_pf = $&cgg"
echo "cgd_1m_pf = $&cgd"
.endc
.end
