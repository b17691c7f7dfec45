* Feedback divider

.subckt fb_div VSNS VFB VSS EN

* upper leg, four 50 kOhm units
XRA1 VSNS na1 VSS rppd w=2u l=384u b=0
XRA2 na1 na2 VSS rppd w=2u l=384u b=0
XRA3 na2 na3 VSS rppd w=2u l=384u b=0
XRA4 na3 VFB VSS rppd w=2u l=384u b=0

* lower leg, four units of the same size
XRB1 VFB nb1 VSS rppd w=2u l=384u b=0
XRB2 nb1 nb2 VSS rppd w=2u l=384u b=0
XRB3 nb2 nb3 VSS rppd w=2u l=384u b=0
XRB4 nb3 foot VSS rppd w=2u l=384u b=0

* feed-forward cap, R1*Cff above R2*C(VFB)
XCFF VSNS VFB cap_cmim w=26u l=26u

* foot switch, about 300 Ohm on at 1.6 V
XMSW foot EN VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2
+ as=3.4p ad=1.9p ps=21.36u pd=10.76u

* wire load
XCW VFB VSS cparasitic c=50f
.ends fb_div
