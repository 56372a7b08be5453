sspd input capacitance on the ring at 6.25 GHz
* corner.sp and .spiceinit come from header.py in the run folder
.include corner.sp
.param vcm=0.25
.csparam vsup={vdd}
.include ../../blocks/sspd.sp

Vdd VDD 0 {vdd}
Vsmp SMP 0 0
Vinp INP 0 dc {vcm} ac 1
Vinn INN 0 {vcm}
X1 VDD 0 INP INN SMP VSP VSN sspd

.control
ac lin 1 6.25g 6.25g
let cin_hold = imag(-i(Vinp))/(2*pi*6.25e9)
print cin_hold
alter Vsmp dc=$&vsup
ac lin 1 6.25g 6.25g
let cin_track = imag(-i(Vinp))/(2*pi*6.25e9)
print cin_track
echo VIOCLK_RUN_COMPLETE
.endc
.end
