fb_div block bench

* supply, reference and enables
VIN vin 0 {vdd}
VREF vref 0 0.6
VEN en 0 {vdd}
VENB enb 0 0

* divider driven at VSNS, output held at 1.2 V
VSNS vsns 0 dc 1.2 ac 1
XDIV vsns vfb 0 en fb_div
VOUT vout 0 1.2

* Hold VG where a copy of the pass device carries 50 uA into 1.2 V. The
* amplifier's tail follows VG, so the pair's gate load depends on it.
VSGP vin gp 0
VDP dp 0 1.2
XP vin gp dp pass_pmos
VG vg 0 {vdd - 0.55}

* both input pairs on VFB, biased from 1 uA sinks as by bias_bm
IIBEA ibea 0 1u
XEA vin 0 vref vfb vg vout ibea enb ea_fc
IIBNLC ibnlc 0 1u
XNLC vin 0 vref vfb vout vg ibnlc enb nlc

.control
echo "fb_div_block: light-load gate level"
dc VSGP 1.2 0.2 -5m
meas dc gate find v(gp) when i(vdp)=50u
alter vg dc = gate
alter vsgp dc = 0.2

echo "fb_div_block: operating point"
op
let r = 1.2 / abs(i(vsns)) / 1e3
echo "resistance_kohm = $&r"
let ratio = v(vfb) / 1.2
echo "ratio = $&ratio"
let gate = v(vg)
echo "vg_v = $&gate"

echo "fb_div_block: response at 1 MHz"
ac lin 1 1meg 1meg
let h = real(v(vfb))
echo "response_re = $&h"
let h = imag(v(vfb))
echo "response_im = $&h"
let h = abs(v(vfb))
echo "response_mag = $&h"
let h = 180 / pi * cph(v(vfb))
echo "response_deg = $&h"
.endc
.end
