* Marnow power bench: random data after calibration, supply by group and the mid-supply source
.include ../circuits/txmacro.spice
.include ../circuits/rxmacro.spice
.include fixture.spice
.include stimulus/prbs.spice

.param vmid=0.9 wire_r=1 wire_c=1 cline=1 tclk_ns=10 skew_ns=0
.param T={tclk_ns*1n} data_start=25 tstop={46.6*T}
* 20 cycles of data, from the rising edge of cycle 26, the first after the calibration
.csparam tfrom={26.5*T}
.csparam tto={46.5*T}
.csparam vsup={vdd}

* The link of the other benches, with each group's supply pin on a source of its own.
.global plog pckt pdrv pdet pctl peqt pckr psmp prx pcmp
.subckt link tclk rclk rst_n d0 d1 d2 d3 q0 q1 q2 q3 vrefp vrefn vmidt vmidr done code0 code1 code2 code3 vdd vss
xtx tclk rst_n d0 d1 d2 d3 t0n c0n t1n c1n t2n c2n t3n c3n retn swpn done code0 code1 code2 code3 vmidt
+ plog pckt pdrv pdet pctl peqt vss txmacro
xbus t0n c0n t1n c1n t2n c2n t3n c3n t0f c0f t1f c1f t2f c2f t3f c3f retn retf swpn swpf vss bus
xrx rclk t0f c0f t1f c1f t2f c2f t3f c3f swpf retf vrefp vrefn q0 q1 q2 q3 vmidr
+ pckr psmp prx pcmp vss rxmacro
.ends link
vlog plog 0 {vdd}
vckt pckt 0 {vdd}
vdrv pdrv 0 {vdd}
vdet pdet 0 {vdd}
vctl pctl 0 {vdd}
veqt peqt 0 {vdd}
vckr pckr 0 {vdd}
vsmp psmp 0 {vdd}
vrx prx 0 {vdd}
vcmp pcmp 0 {vdd}

.tran 50p {tstop}
.control
set num_threads=1
run

* each group's supply, and the mid-supply and reference sources counted as the supply times
* their mean absolute current
let imid = abs(i(vmid))
let irefp = abs(i(vrefp))
let irefn = abs(i(vrefn))
meas tran imidavg avg imid from=$&tfrom to=$&tto
meas tran irefpavg avg irefp from=$&tfrom to=$&tto
meas tran irefnavg avg irefn from=$&tfrom to=$&tto
meas tran ilog avg i(vlog) from=$&tfrom to=$&tto
meas tran ickt avg i(vckt) from=$&tfrom to=$&tto
meas tran idrv avg i(vdrv) from=$&tfrom to=$&tto
meas tran idet avg i(vdet) from=$&tfrom to=$&tto
meas tran ictl avg i(vctl) from=$&tfrom to=$&tto
meas tran ieqt avg i(veqt) from=$&tfrom to=$&tto
meas tran ickr avg i(vckr) from=$&tfrom to=$&tto
meas tran ismp avg i(vsmp) from=$&tfrom to=$&tto
meas tran irx avg i(vrx) from=$&tfrom to=$&tto
meas tran icmp avg i(vcmp) from=$&tfrom to=$&tto
meas tran irest avg i(vdd) from=$&tfrom to=$&tto

let logic = -1e6*vsup*ilog
let tx_clock = -1e6*vsup*ickt
let drivers = -1e6*vsup*idrv
let detector = -1e6*vsup*idet
let control = -1e6*vsup*ictl
let tx_equalize = -1e6*vsup*ieqt
let rx_clock = -1e6*vsup*ickr
let rx_pulses = -1e6*vsup*ismp
let receivers = -1e6*vsup*irx
let comparator = -1e6*vsup*icmp
let other = -1e6*vsup*irest
let midsupply = 1e6*vsup*(imidavg+irefpavg+irefnavg)
let total = logic + tx_clock + drivers + detector + control + tx_equalize + rx_clock + rx_pulses + receivers + comparator + other + midsupply
echo "detector_uw = $&detector"
echo "drivers_uw = $&drivers"
echo "receivers_uw = $&receivers"
echo "rx_pulses_uw = $&rx_pulses"
echo "midsupply_uw = $&midsupply"
echo "comparator_uw = $&comparator"
echo "tx_clock_uw = $&tx_clock"
echo "tx_equalize_uw = $&tx_equalize"
echo "rx_clock_uw = $&rx_clock"
echo "control_uw = $&control"
echo "logic_uw = $&logic"
echo "other_uw = $&other"
echo "power_uw = $&total"
.endc
.end
