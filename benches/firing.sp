Mbarel loop gain with a correction branch conducting

* supply, references and enable
VSUP vsup 0 {vdd}
RSUP vsup vin 1
VREFS refs 0 0.6
RREF refs vref 10k
VEN en 0 {vdd}

* The correction circuit gets its own reference, nlcofs above the amplifier's,
* so it reads the regulated output as 2 nlcofs low (sink branch) or high
* (source branch) and its branch conducts while the amplifier holds VOUT.
VOFS vrefn vref {nlcofs}

* break between the output and the sense pin, Tian's two injections
XDUT vin 0 en vref vrefn vout vsns mbarel_split
VTIAN vsns vout DC 0 AC 1
ITIAN 0 vout DC 0 AC 0

* ideal sink, faded out below 0.2 V as in loop_ac
BLOAD vout 0 I = {iload} * (1 - exp(-max(v(vout), 0) / 0.05))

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


.control
* find the operating point by a power-up transient, as in loop_ac
optran 0 0 0 20n 12u 4u
op
let ibias = v(xdut.xbias.nres) / 62.2e3 * 1e6
let vdc = v(vout)
let branch = i(v.xdut.vnlc) * 1e6
echo "operating point: vout $&vdc V, ibias $&ibias uA, branch $&branch uA"
if ibias lt 0.5 or vdc lt 1.176 or vdc gt 1.224
  echo "firing: not started"
  quit 0
end
echo "branch_ua = $&branch"

* series voltage injection
ac dec 30 0.01 1g
let va = v(vout)
let vb = v(vsns)
let ia = -i(vtian)
let va1_re = real(va)
let va1_im = imag(va)
let vb1_re = real(vb)
let vb1_im = imag(vb)
let i1_re = real(ia)
let i1_im = imag(ia)
set wr_singlescale
set wr_vecnames
wrdata loop_ac1.txt va1_re va1_im vb1_re vb1_im i1_re i1_im

* shunt current injection
alter @vtian[acmag] = 0
alter @itian[acmag] = 1
ac dec 30 0.01 1g
let va = v(vout)
let vb = v(vsns)
let ia = -i(vtian)
let va2_re = real(va)
let va2_im = imag(va)
let vb2_re = real(vb)
let vb2_im = imag(vb)
let i2_re = real(ia)
let i2_im = imag(ia)
wrdata loop_ac2.txt va2_re va2_im vb2_re vb2_im i2_re i2_im
.endc
.end
