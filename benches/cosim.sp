* Whole reference loaded by the trim register
.include cells/ossira.spice

* Supplies, ramped together over 10 us
VDDA VDDA 0 DC {vdd} PWL(0 0 10u {vdd})
VCCD VCCD 0 DC {vccd} PWL(0 0 10u {vccd})

* Device under test
XDUT VDDA 0 VCCD IOUT IOUT1 IOUT2 IOUT3 IOUT4 IOUT5 IOUT6 IOUT7 RANGE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN7 EN6 EN5 EN4 EN3 EN2 EN1 EN0 ossira

* Eight loaded lanes, enabled with VCCD
.param tramp=10u tvccd=0 held=0
.include benches/lanes.inc

* Bus at VCCD levels
* Reset is released at 12 us. Each write puts code and range on the bus at a
* falling clock edge and raises write for exactly one rising edge: code +16 in
* the 20 uA range at 40.1 us, then code -16 in the 5 uA range at 60.1 us.

* Clock in three bursts
* The clock runs for five 10 MHz cycles around the reset release and around
* each write, and is held low in between, because a free-running clock makes
* the transient resolve its 1 ns edges over the whole run. Every burst starts
* on the 100 ns grid of a clock started at 10 us, so each edge falls at the
* same time relative to reset, write and the code as on that clock. The edges
* are written out point by point, because ngspice drops the breakpoint at the
* top of every rising edge after a PULSE source's first.
VCLOCK clock 0 PWL(0 0
+ 11.8u 0 11.801u {vccd} 11.85u {vccd} 11.851u 0
+ 11.9u 0 11.901u {vccd} 11.95u {vccd} 11.951u 0
+ 12.0u 0 12.001u {vccd} 12.05u {vccd} 12.051u 0
+ 12.1u 0 12.101u {vccd} 12.15u {vccd} 12.151u 0
+ 12.2u 0 12.201u {vccd} 12.25u {vccd} 12.251u 0
+ 39.9u 0 39.901u {vccd} 39.95u {vccd} 39.951u 0
+ 40.0u 0 40.001u {vccd} 40.05u {vccd} 40.051u 0
+ 40.1u 0 40.101u {vccd} 40.15u {vccd} 40.151u 0
+ 40.2u 0 40.201u {vccd} 40.25u {vccd} 40.251u 0
+ 40.3u 0 40.301u {vccd} 40.35u {vccd} 40.351u 0
+ 59.9u 0 59.901u {vccd} 59.95u {vccd} 59.951u 0
+ 60.0u 0 60.001u {vccd} 60.05u {vccd} 60.051u 0
+ 60.1u 0 60.101u {vccd} 60.15u {vccd} 60.151u 0
+ 60.2u 0 60.201u {vccd} 60.25u {vccd} 60.251u 0
+ 60.3u 0 60.301u {vccd} 60.35u {vccd} 60.351u 0)
VRESET reset_n 0 PWL(0 0 12u 0 12.001u {vccd})
VWRITE write 0 PWL(0 0 40.05u 0 40.051u {vccd} 40.15u {vccd} 40.151u 0
+ 60.05u 0 60.051u {vccd} 60.15u {vccd} 60.151u 0)
VCODE5 code5 0 PWL(0 0 60.05u 0 60.051u {vccd})
VCODE4 code4 0 PWL(0 0 40.05u 0 40.051u {vccd})
VCODE3 code3 0 0
VCODE2 code2 0 0
VCODE1 code1 0 0
VCODE0 code0 0 0
VRANGE range_in 0 PWL(0 0 60.05u 0 60.051u {vccd})

* Trim register in Icarus
* Build the register with make cosim before the run. A missing library shows
* as a d_cosim message in the log, and a register that never loads its pins
* fails the pin check below.
.model logic_in adc_bridge in_low={vccd/2} in_high={vccd/2}
.model logic_out dac_bridge out_low=0 out_high={vccd} t_rise=1n t_fall=1n
.model trim_register d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/trim_register.vvp"]
ABUS [clock reset_n write code5 code4 code3 code2 code1 code0 range_in]
+ [clock_d reset_n_d write_d code5_d code4_d code3_d code2_d code1_d code0_d range_in_d] logic_in
AREGISTER [clock_d reset_n_d write_d code5_d code4_d code3_d code2_d code1_d code0_d range_in_d]
+ [range_q trim5_q trim4_q trim3_q trim2_q trim1_q trim0_q] trim_register
APINS [range_q trim5_q trim4_q trim3_q trim2_q trim1_q trim0_q]
+ [range_pin trim5_pin trim4_pin trim3_pin trim2_pin trim1_pin trim0_pin] logic_out

* Pins driven through 1 kOhm
RRANGE range_pin RANGE 1k
RTRIM5 trim5_pin TRIM5 1k
RTRIM4 trim4_pin TRIM4 1k
RTRIM3 trim3_pin TRIM3 1k
RTRIM2 trim2_pin TRIM2 1k
RTRIM1 trim1_pin TRIM1 1k
RTRIM0 trim0_pin TRIM0 1k

.control
set num_threads=1
save i(vlane) v(vccd) v(trim5) v(trim4) v(range)

* Run the whole sequence
tran 100n 80u

* Read IOUT after reset and after each write
meas tran reset_current avg i(vlane) from=35u to=40u
meas tran plus_current avg i(vlane) from=55u to=60u
meas tran minus_current avg i(vlane) from=75u to=80u

* Check the pins against the written codes
meas tran trim4_plus avg v(trim4) from=55u to=60u
meas tran trim5_plus avg v(trim5) from=55u to=60u
meas tran range_plus avg v(range) from=55u to=60u
meas tran trim5_minus avg v(trim5) from=75u to=80u
meas tran range_minus avg v(range) from=75u to=80u
meas tran vccd_level avg v(vccd) from=75u to=80u
let high = vccd_level/2
let loaded = trim4_plus gt high and trim5_plus lt high and range_plus lt high and trim5_minus gt high and range_minus gt high
if loaded = 0
  echo "Error: the pins do not follow the codes written to the trim register"
end

* Compare the written codes with reset
* A step is 1% of the reset current, so +16 must read 16 steps. The last
* write is judged as four times its 5 uA current against 0.84 of reset.
let reset_ua = reset_current*1e6
let plus_ua = plus_current*1e6
let minus_ua = minus_current*1e6
let written_steps = (plus_current/reset_current - 1)/0.01
let down_ratio_pct = 100*(4*minus_current/(0.84*reset_current) - 1)
echo "reset_ua = $&reset_ua"
echo "plus_ua = $&plus_ua"
echo "minus_ua = $&minus_ua"
echo "written_steps = $&written_steps"
echo "down_ratio_pct = $&down_ratio_pct"
.endc
.end
