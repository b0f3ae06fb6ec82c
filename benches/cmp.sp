* lasrc comparator gain, delay and offset

.include spice/lasrc_cmp.spice

* the comparator's rail is VDDL, regulated by lasrc_ldo: here a source at its nominal level, 2.5 x
* VREF, moving with the corner's supply as the ldo deck finds VDDL does (at most 0.74 mV over 1.08
* to 1.32 V at the corners and crossings, so 3 mV/V from 1.2 V). With lasrc_ldo itself in the deck
* the regulator's own mismatch moved VDDL from seed to seed and the 20-seed offset read 1.50 mV
* (CI run of commit a09cc76), which is not the comparator's
.param vddl=1.0
Vdd vdd 0 {vddl + 0.003*(vdd - 1.2)}

* bias: 5 uA cascoded NMOS sink as in lasrc_vi (one unit against a two-unit reference at 10 uA),
* references on their own supply
Vbs vbs 0 1.2
Ibn vbs vn 10u
XNR vn vn 0 0 sg13_lv_nmos w=4u l=2u m=2
Ibv vbs vncl 2.5u
XNV vncl vncl 0 0 sg13_lv_nmos w=0.5u l=8u
XI1C ib vncl i1 0 sg13_lv_nmos w=4u l=0.5u ng=2
XI1 i1 vn 0 0 sg13_lv_nmos w=4u l=2u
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
XQ1N q cmpout 0 0 sg13_lv_nmos w=2.22u l=0.13u
XQ1P q cmpout vdd vdd sg13_lv_pmos w=6.72u l=0.13u ng=3
XQLN ql q 0 0 sg13_lv_nmos w=2.22u l=0.13u
XQLP ql q vdd vdd sg13_lv_pmos w=3.36u l=0.13u ng=2
XF3N 0 cmpout 0 0 sg13_lv_nmos w=6.75u l=0.13u ng=3
XF3P vdd cmpout vdd vdd sg13_lv_pmos w=9u l=0.13u ng=4
XD3N 0 cmpout 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=2
XD3P vdd cmpout vdd vdd sg13_lv_pmos w=9u l=0.13u ng=4
XSN1 cmpout 0 0 0 sg13_lv_nmos w=0.3u l=0.13u
CSETB cmpout 0 47f ; SETB's wire across the drawn core (extraction)

.option method=gear reltol=1e-4

.tran 0.5n 310n 0 0.1n

* trip level and gain (output from 0.6 to 0.4 VDD) on the slow ramp
.meas tran trip_v find v(inn) when v(cmpout)='vddl/2' fall=1
.meas tran trip_mv param='1000*trip_v'
.meas tran vin_a find v(inn) when v(cmpout)='0.6*vddl' fall=1
.meas tran vin_b find v(inn) when v(cmpout)='0.4*vddl' fall=1
.meas tran gain param='0.2*vddl/(vin_b-vin_a)'

* delay on the plate ramp, from VHR (0.10 V) to the output at VDD/2
.meas tran tx when v(inn)=0.1 rise=2
.meas tran to when v(cmpout)='vddl/2' fall=2
.meas tran td_ns param='1e9*(to-tx)'

* waiting current, output high, and current just after the trip, output low
.meas tran idd_raw avg i(vdd) from=240n to=255n
.meas tran idd_ua param='-1e6*idd_raw'
.meas tran idd_low_raw avg i(vdd) from=302n to=308n
.meas tran idd_low_ua param='-1e6*idd_low_raw'

.end
