* Pass device

.subckt pass_pmos VIN VG VOUT
* 150 fingers of 10 um, drains shared inside (even ng)
* 5 mA at ss/1.6 V with VG = 0.57 V, 53 uA at ff/3.0 V with VG = VIN - 0.42 V
XMP VOUT VG VIN VIN sg13_hv_pmos w=1500u l=0.5u ng=150
+ as=288.0p ad=285.0p ps=1577.6u pd=1557.0u
.ends pass_pmos
