* Logic supply first
.include cells/ossira.spice

* Bench settings
* VDDA's source is held at 0 V until tvdda, then ramps. The switch leaves the
* VDDA pin floating from tfloat until tvdda. coded drives TRIM4 and TRIM3
* with VCCD.
.param tramp=10u tvdda=50u tfloat=20u coded=1

* Supplies
VCCD VCCD 0 PWL(0 0 {tramp} {vccd})
VSOURCE vdda_source 0 PWL(-1n 0 {tvdda} 0 {tvdda+tramp} {vdd})
SFLOAT vdda_source VDDA hold 0 supply_switch
VHOLD hold 0 PWL(0 1 {tfloat} 1 {tfloat+1n} 0 {tvdda-1n} 0 {tvdda} 1)
.model supply_switch sw vt=0.5 vh=0 ron=0.01 roff=1e13

* Device under test
XDUT VDDA 0 VCCD IOUT IOUT1 IOUT2 IOUT3 IOUT4 IOUT5 IOUT6 IOUT7 RANGE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN7 EN6 EN5 EN4 EN3 EN2 EN1 EN0 ossira

* Eight loaded lanes, enabled with VCCD
* Each EN pin follows VCCD, so every lane is enabled once both supplies are up.
.param tvccd=0 held=0
.include benches/lanes.inc

* Pins through 1 kOhm, code +24 in the 20 uA range, driven as VCCD rises
* Two bits high, so that one sink leg of the wrong size shows as well as a
* shifter in the wrong state.
VTRIM4 trim4_pin 0 PWL(0 0 {tramp} {vccd*coded})
RTRIM4 trim4_pin TRIM4 1k
VTRIM3 trim3_pin 0 PWL(0 0 {tramp} {vccd*coded})
RTRIM3 trim3_pin TRIM3 1k
RTRIM5 TRIM5 0 1k
RTRIM2 TRIM2 0 1k
RTRIM1 TRIM1 0 1k
RTRIM0 TRIM0 0 1k
RRANGE RANGE 0 1k

.control
set num_threads=1

* Code 000000 with both supplies together
alterparam coded=0
alterparam tvdda=0
alterparam tfloat=1
reset
tran 100n 60u
meas tran zero avg i(vlane) from=55u to=60u
set together = $curplot

* VCCD first: VDDA held at 0 V, then floating, then ramped 50 us after VCCD
alterparam coded=1
alterparam tvdda=50u
alterparam tfloat=20u
reset
tran 100n 100u
meas tran held avg i(vccd) from=15u to=20u
meas tran float_v max v(vdda) from=20u to=50u
meas tran coded avg i(vlane) from=95u to=100u

* Print the VCCD current, the floating VDDA and the code's rise in 1% steps
let zero = {$together}.zero
let vccd_ua = -held*1e6
let zero_ua = zero*1e6
let coded_ua = coded*1e6
let steps = 100*(coded/zero - 1)
echo "vccd_ua = $&vccd_ua"
echo "float_v = $&float_v"
echo "zero_ua = $&zero_ua"
echo "coded_ua = $&coded_ua"
echo "steps = $&steps"
.endc
.end
