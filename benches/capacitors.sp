Output and Miller capacitors at 1 MHz

* output capacitor, the units of cells/mbarel.spice
VCOUT cout 0 dc 0 ac 1
XCOUT1 cout 0 cap_cmim w=64.5u l=64.5u
XCOUT2 cout 0 cap_cmim w=64.5u l=64.5u
XCOUT3 cout 0 cap_cmim w=64.5u l=64.5u
XCOUT4 cout 0 cap_cmim w=64.5u l=64.5u
XCOUT5 cout 0 cap_cmim w=64.5u l=64.5u
XCOUT6 cout 0 cap_cmim w=64.5u l=64.5u
XCOUT7 cout 0 cap_cmim w=64.5u l=64.5u
XCOUT8 cout 0 cap_cmim w=64.5u l=64.5u
XCOUT9 cout 0 cap_cmim w=64.5u l=64.5u
XCOUT10 cout 0 cap_cmim w=64.5u l=64.5u
XCOUT11 cout 0 cap_cmim w=64.5u l=64.5u
XCOUT12 cout 0 cap_cmim w=64.5u l=64.5u
XCOUT13 cout 0 cap_cmim w=64.5u l=64.5u
XCOUT14 cout 0 cap_cmim w=64.5u l=64.5u
XCOUT15 cout 0 cap_cmim w=64.5u l=64.5u
XCOUT16 cout 0 cap_cmim w=64.5u l=64.5u

* Miller capacitor, the unit of cells/ea_fc.spice
VCC cc 0 dc 0 ac 1
XCC cc 0 cap_cmim w=57.7u l=57.7u

.control
echo "capacitors: charge per volt at 1 MHz"
ac lin 1 1meg 1meg
let c = abs(imag(i(vcout))) / (2 * pi * 1e6) * 1e12
echo "cout_pf = $&c"
let c = abs(imag(i(vcc))) / (2 * pi * 1e6) * 1e12
echo "cc_pf = $&c"
.endc
.end
