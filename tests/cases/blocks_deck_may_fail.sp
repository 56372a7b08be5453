cycle loop that runs past the end
* may fail: tr tf tn
V1 a 0 pulse(0 1 0 10p 10p 40p 100p)
R1 a 0 1k
.control
tran 1p 1n
echo VIOCLK_RUN_COMPLETE
.endc
.end
