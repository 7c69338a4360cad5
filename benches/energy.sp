* Marnow energy bench: energy per bit against a full-swing inverter driver on lane 0's line
.include ../circuits/link.spice
.include fixture.spice
.include stimulus/prbs.spice

.param vmid=0.9 wire_r=1 wire_c=1 cline=1 tclk_ns=10 skew_ns=0
.param T={tclk_ns*1n} data_start=25 tstop={36.6*T}
* 10 cycles of data, from the rising edge of cycle 26, the first after the calibration
.csparam tfrom={26.5*T}
.csparam tto={36.5*T}
.csparam vsup={vdd}
.csparam period={T}

* reference: kit inverters drive lane 0's data full swing onto a second copy of the bus,
* neighbours grounded, a receiver's input at the far end
vref vref 0 {vdd}
xri d0 0 0 vddb vddb d0b sky130_fd_sc_hd__inv_1
xrt d0b 0 0 vref vref rt sky130_fd_sc_hd__inv_2
xrc d0 0 0 vref vref rc sky130_fd_sc_hd__inv_2
xref rt rc 0 0 0 0 0 0 rtf rcf 0 0 0 0 0 0 0 0 0 0 0 bus
xrs rclk 0 0 vddb vddb rsmp sky130_fd_sc_hd__clkinv_1
xrr rsmp rtf rcf rq vddb 0 receiver

.tran 50p {tstop}
.control
set num_threads=1
run
let imid = abs(i(vmid))
let irefp = abs(i(vrefp))
let irefn = abs(i(vrefn))
meas tran isup avg i(vdd) from=$&tfrom to=$&tto
meas tran imidavg avg imid from=$&tfrom to=$&tto
meas tran irefpavg avg irefp from=$&tfrom to=$&tto
meas tran irefnavg avg irefn from=$&tfrom to=$&tto
meas tran iinv avg i(vref) from=$&tfrom to=$&tto

* four bits a cycle for Marnow, one for the reference on lane 0
let marnow_fj = 1e15*vsup*(-isup+imidavg+irefpavg+irefnavg)*period/4
let reference_fj = -1e15*vsup*iinv*period
let ratio = 100*marnow_fj/reference_fj
echo "marnow_fj = $&marnow_fj"
echo "reference_fj = $&reference_fj"
echo "ratio_pct = $&ratio"
.endc
.end
