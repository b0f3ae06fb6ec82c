* lasrc comparator gain, delay and offset

.include spice/lasrc_cmp.spice

Vdd vdd 0 {vdd}

* bias: 10 uA cascoded NMOS sink as in lasrc_vi, references on their own supply
Vbs vbs 0 1.2
Ibn vbs vn 10u
XNR vn vn 0 0 sg13_lv_nmos w=4u l=2u m=2
Ibv vbs vncl 2.5u
XNV vncl vncl 0 0 sg13_lv_nmos w=0.5u l=8u
XI1C ib vncl i1 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=2
XI1 i1 vn 0 0 sg13_lv_nmos w=4u l=2u m=2
Cbn vn 0 100f
Cbv vncl 0 100f
Cib ib 0 30f

* VHR through 1 kOhm with 1 pF; plate input through 1 kOhm: a slow ramp
* (0.2 mV/ns) for trip level and gain, then the plate's 7.5 mV/ns ramp from
* -VHR, steady for 27 ns before it crosses VHR
Vref vrs 0 0.1
Rref vrs inp 1k
Cref inp 0 1p
Vin vis 0 pwl(0 0.08 200n 0.12 210n -0.1 260n -0.1 300n 0.2)
Rin vis inn 1k

XCMP vdd 0 inp inn ib cmpout lasrc_cmp

* load: the gates that SETB drives in lasrc_loop, and the drain of its hold NMOS
XQ1N q cmpout 0 0 sg13_lv_nmos w=0.74u l=0.13u
XQ1P q cmpout vdd vdd sg13_lv_pmos w=2.24u l=0.13u
XQLN ql q 0 0 sg13_lv_nmos w=0.74u l=0.13u
XQLP ql q vdd vdd sg13_lv_pmos w=1.12u l=0.13u
XF3N 0 cmpout 0 0 sg13_lv_nmos w=1.5u l=0.13u
XF3P vdd cmpout vdd vdd sg13_lv_pmos w=2u l=0.13u
XD3N 0 cmpout 0 0 sg13_lv_nmos w=1.5u l=0.13u
XD3P vdd cmpout vdd vdd sg13_lv_pmos w=2u l=0.13u
XSN1 cmpout 0 0 0 sg13_lv_nmos w=0.3u l=0.13u
CSETB cmpout 0 40f ; SETB's wire across the drawn core

.option method=gear reltol=1e-4

.tran 0.5n 310n 0 0.1n

* trip level and gain (output from 0.6 to 0.4 VDD) on the slow ramp
.meas tran trip_v find v(inn) when v(cmpout)='vdd/2' fall=1
.meas tran trip_mv param='1000*trip_v'
.meas tran vin_a find v(inn) when v(cmpout)='0.6*vdd' fall=1
.meas tran vin_b find v(inn) when v(cmpout)='0.4*vdd' fall=1
.meas tran gain param='0.2*vdd/(vin_b-vin_a)'

* delay on the plate ramp, from VHR (0.10 V) to the output at VDD/2
.meas tran tx when v(inn)=0.1 rise=2
.meas tran to when v(cmpout)='vdd/2' fall=2
.meas tran td_ns param='1e9*(to-tx)'

* waiting current, output high, and current just after the trip, output low
.meas tran idd_raw avg i(vdd) from=240n to=255n
.meas tran idd_ua param='-1e6*idd_raw'
.meas tran idd_low_raw avg i(vdd) from=302n to=308n
.meas tran idd_low_ua param='-1e6*idd_low_raw'

.end
