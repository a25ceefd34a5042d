* Start-up release against core current

* Supplies
* The cores and the swept legs have supplies of their own, so that the cores
* can be switched off for the sweep. A DC sweep would otherwise solve the
* self-biased cores at every step, and can land them in a false state.
.param cores=1
VCORE vdda_core 0 DC {cores*vdd} PWL(0 0 10u {vdd})
VLEG vdda_leg 0 DC {vdd}

* Cores at their operating point
* The gate lines carry no DC current, so the cores alone reach the same
* operating point as in the whole reference.
XCORE vdda_core 0 pg_p pc_p pg_c pc_c bias_core

* Start-up legs swept on their own
* Both pg lines of a second start-up cell are pulled down from its supply, so
* that its real sense devices carry a copy of a rising core current. The
* second cell is the start-up schematic, because the drawn bias_core is
* extracted flat and has no start-up subcircuit of its own.
.include cells/startup.spice
VSWEEP vdda_leg pg_sweep DC 0
XLEG vdda_leg 0 pg_sweep pg_sweep leg_kick_p leg_kick_c startup

* Each leg loaded by the NMOS diode and PNP of its core
VINJ_P leg_kick_p load_p 0
XLOADN_P load_p load_p load_q_p 0 sky130_fd_pr__nfet_g5v0d10v5 W=100 L=20 ad=29 as=29 pd=200.58 ps=200.58
XLOADQ_P 0 0 load_q_p sky130_fd_pr__pnp_05v5_W3p40L3p40
VINJ_C leg_kick_c load_c 0
XLOADN_C load_c load_c load_q_c 0 sky130_fd_pr__nfet_g5v0d10v5 W=100 L=20 ad=29 as=29 pd=200.58 ps=200.58
XLOADQ_C 0 0 load_q_c sky130_fd_pr__pnp_05v5_W3p40L3p40

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Ramp the cores up and write their sense voltages
tran 100n 30u
let core_p = v(xcore.xstart.sense_p)
let core_c = v(xcore.xstart.sense_c)
wrdata release_cores.txt core_p core_c

* Sweep the legs with the cores off
alterparam cores=0
reset
dc vsweep 0 2 10m
let half_p = i(vinj_p)[0]/2
let half_c = i(vinj_c)[0]/2
meas dc rough_p when i(vinj_p)=$&half_p fall=1
meas dc rough_c when i(vinj_c)=$&half_c fall=1

* Sweep again finely across both releases
* A DC step costs about 6 ms with the cores in the netlist, so the fine sweep
* runs only from 20 mV below the first release to 10 mV above the last.
let low = rough_p
let high = rough_c
if rough_c < rough_p
  let low = rough_c
  let high = rough_p
end
let low = low - 20m
let high = high + 10m
dc vsweep $&low $&high 0.2m
let sense_p = v(xleg.sense_p)
let inj_p = i(vinj_p)
let sense_c = v(xleg.sense_c)
let inj_c = i(vinj_c)
wrdata release_legs.txt sense_p inj_p sense_c inj_c
.endc
.end
