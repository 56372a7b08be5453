* PMOS 1:4 mirror from the DAC node to the ring supply
.subckt mirror VDD VSS STBY IIN VRING

* standby inverter
Nnsb STBYB STBY VSS VSS nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Npsb STBYB STBY VDD VDD pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Cw_STBYB STBYB VSS {wscale*0.15f}

* diode and outputs
* 512 fins of diode at l=40n stay under 0.4 V at 1.9 mA and leave about 0.3 V on IIN for the
* DAC at the top code, and the outputs are four times that. Both are drawn as 8-fin instances,
* 64 and 256, so the ratio's offset averages to 1.4 mV where one diode against four outputs
* gave 11 mV, about 35 % of the current at code 0, where the mirror runs in weak inversion.
Npd_0 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_1 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_2 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_3 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_4 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_5 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_6 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_7 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_8 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_9 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_10 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_11 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_12 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_13 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_14 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_15 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_16 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_17 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_18 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_19 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_20 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_21 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_22 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_23 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_24 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_25 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_26 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_27 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_28 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_29 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_30 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_31 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_32 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_33 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_34 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_35 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_36 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_37 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_38 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_39 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_40 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_41 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_42 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_43 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_44 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_45 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_46 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_47 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_48 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_49 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_50 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_51 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_52 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_53 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_54 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_55 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_56 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_57 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_58 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_59 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_60 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_61 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_62 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npd_63 IIN IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo0 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo1 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo2 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo3 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo4 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo5 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo6 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo7 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo8 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo9 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo10 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo11 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo12 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo13 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo14 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo15 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo16 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo17 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo18 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo19 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo20 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo21 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo22 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo23 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo24 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo25 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo26 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo27 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo28 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo29 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo30 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo31 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo32 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo33 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo34 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo35 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo36 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo37 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo38 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo39 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo40 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo41 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo42 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo43 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo44 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo45 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo46 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo47 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo48 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo49 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo50 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo51 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo52 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo53 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo54 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo55 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo56 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo57 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo58 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo59 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo60 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo61 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo62 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo63 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo64 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo65 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo66 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo67 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo68 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo69 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo70 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo71 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo72 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo73 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo74 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo75 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo76 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo77 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo78 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo79 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo80 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo81 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo82 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo83 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo84 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo85 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo86 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo87 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo88 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo89 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo90 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo91 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo92 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo93 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo94 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo95 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo96 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo97 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo98 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo99 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo100 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo101 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo102 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo103 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo104 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo105 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo106 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo107 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo108 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo109 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo110 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo111 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo112 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo113 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo114 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo115 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo116 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo117 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo118 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo119 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo120 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo121 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo122 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo123 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo124 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo125 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo126 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo127 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo128 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo129 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo130 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo131 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo132 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo133 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo134 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo135 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo136 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo137 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo138 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo139 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo140 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo141 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo142 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo143 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo144 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo145 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo146 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo147 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo148 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo149 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo150 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo151 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo152 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo153 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo154 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo155 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo156 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo157 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo158 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo159 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo160 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo161 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo162 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo163 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo164 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo165 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo166 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo167 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo168 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo169 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo170 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo171 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo172 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo173 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo174 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo175 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo176 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo177 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo178 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo179 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo180 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo181 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo182 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo183 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo184 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo185 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo186 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo187 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo188 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo189 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo190 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo191 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo192 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo193 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo194 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo195 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo196 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo197 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo198 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo199 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo200 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo201 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo202 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo203 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo204 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo205 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo206 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo207 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo208 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo209 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo210 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo211 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo212 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo213 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo214 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo215 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo216 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo217 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo218 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo219 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo220 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo221 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo222 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo223 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo224 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo225 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo226 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo227 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo228 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo229 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo230 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo231 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo232 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo233 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo234 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo235 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo236 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo237 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo238 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo239 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo240 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo241 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo242 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo243 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo244 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo245 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo246 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo247 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo248 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo249 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo250 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo251 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo252 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo253 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo254 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npo255 VRING IIN VDD VDD pmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07

* standby pull-up
* The DAC keeps sinking its current through this device in standby, so its bias
* stays settled for a fast restart. 128 fins hold the gate within 0.1 V of VDD at 2 mA.
Npup IIN STBYB VDD VDD pmos_lvt l=20n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=6.98e-06 pdej=6.98e-06

* ring supply clamp
* At the top code the DAC's 2 mA through the pull-up leaves the outputs' gates 0.1 V (tt) or
* more (ss, 125 C) below VDD, and the 2048 output fins then leak up to about 0.4 mA, which held
* VRING near 0.2 V with the ring still running in standby. 128 fins keep VRING near 10 mV there.
Nclamp VRING STBY VSS VSS nmos_lvt l=20n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=6.98e-06 pdej=6.98e-06

.ends
