* Marnow power bench: random data after calibration, supply and mid-supply source
.include ../circuits/link.spice
.include fixture.spice
.include stimulus/prbs.spice

.param vmid=0.9 wire_r=1 wire_c=1 cline=1 tclk_ns=10 skew_ns=0
.param T={tclk_ns*1n} data_start=16 tstop={60.5*T}
* 40 cycles of data, from the rising edge of cycle 20
.csparam tfrom={20.5*T}
.csparam tto={60.5*T}
.csparam vsup={vdd}

.tran 50p {tstop}
.control
run
* the mid-supply and reference sources count as the supply times their mean absolute current
let imid = abs(i(vmid))
let irefp = abs(i(vrefp))
let irefn = abs(i(vrefn))
meas tran isup avg i(vdd) from=$&tfrom to=$&tto
meas tran imidavg avg imid from=$&tfrom to=$&tto
meas tran irefpavg avg irefp from=$&tfrom to=$&tto
meas tran irefnavg avg irefn from=$&tfrom to=$&tto
let supply = -1e6*vsup*isup
let midsupply = 1e6*vsup*(imidavg+irefpavg+irefnavg)
let total = supply + midsupply
echo "supply_uw = $&supply"
echo "midsupply_uw = $&midsupply"
echo "power_uw = $&total"
.endc
.end
