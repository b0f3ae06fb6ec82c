* lasrc comparator gain and delay

.include spice/lasrc_cmp.spice

Vdd vdd 0 {vdd}

* bias: 10 uA sink from a kit NMOS mirror, reference on its own supply
Vbs vbs 0 {vdd}
Ibn vbs vbn 10u
XMN vbn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
XMN1 ib vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
Cbn vbn 0 100f

* VHR through 1 kOhm with 1 pF; plate input through 1 kOhm: a slow ramp
* (0.2 mV/ns) for trip level and gain, then the 6.7 mV/ns ramp for delay
Vref vrs 0 0.1
Rref vrs inp 1k
Cref inp 0 1p
Vin vis 0 pwl(0 0.08 200n 0.12 210n -0.1 260n -0.1 304.78n 0.2)
Rin vis inn 1k

XCMP vdd 0 inp inn ib cmpout lasrc_cmp

* load: the latch input gate
XLOAD set cmpout 0 vdd 0 sg13g2_nor2_1

.option method=gear reltol=1e-4

.tran 0.5n 310n 0 0.1n

* trip level and gain (output from 0.6 to 0.4 VDD) on the slow ramp
.meas tran trip_v find v(inn) when v(cmpout)='vdd/2' fall=1
.meas tran trip_mv param='1000*trip_v'
.meas tran vin_a find v(inn) when v(cmpout)='0.6*vdd' fall=1
.meas tran vin_b find v(inn) when v(cmpout)='0.4*vdd' fall=1
.meas tran gain param='0.2*vdd/(vin_b-vin_a)'

* delay on the fast ramp, from 0.10 V to the output at VDD/2, and waiting current
.meas tran tx when v(inn)=0.1 rise=2
.meas tran to when v(cmpout)='vdd/2' fall=2
.meas tran td_ns param='1e9*(to-tx)'
.meas tran idd_raw avg i(vdd) from=240n to=255n
.meas tran idd_ua param='-1e6*idd_raw'

.end
