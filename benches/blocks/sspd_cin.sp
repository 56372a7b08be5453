sspd input capacitance on the ring, tt
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 rscale=1 cscale=1 wscale=1
.temp 25
.include ../../blocks/sspd.sp

Vdd VDD 0 {vdd}
Vsmp SMP 0 0
Vinp INP 0 dc 0.25 ac 1
Vinn INN 0 0.25
X1 VDD 0 INP INN SMP VSP VSN sspd

.control
ac lin 1 6.25g 6.25g
let cin_hold = imag(-i(Vinp))/(2*pi*6.25e9)
print cin_hold
alter Vsmp dc=0.7
ac lin 1 6.25g 6.25g
let cin_track = imag(-i(Vinp))/(2*pi*6.25e9)
print cin_track
.endc
.end
