* Mbarel regulator

.subckt mbarel VIN VSS EN VREF VOUT VSNS

* bias and enable
XBIAS VIN VSS EN ENB IB_EA IB_NLC bias_bm

* error amplifier, Miller Cc inside
XEA VIN VSS VREF VFB VG VOUT IB_EA ENB ea_fc

* gate-current correction
XNLC VIN VSS VREF VFB VSNS VG IB_NLC ENB nlc

* pass device and divider
XPASS VIN VG VOUT pass_pmos
XDIV VSNS VFB VSS EN fb_div

* output capacitor, 16 units of 6.2 pF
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

* wire loads
XCWVG VG VSS cparasitic c=100f
XCWVOUT VOUT VSS cparasitic c=200f
XCWEA IB_EA VSS cparasitic c=30f
XCWNLC IB_NLC VSS cparasitic c=30f
XCWENB ENB VSS cparasitic c=30f
.ends mbarel
