* Marnow crosstalk bench: victim lane 1 with lanes 0 and 2 in even and then odd mode
.include ../circuits/link.spice

.param vmid=0.9 wire_r=1 wire_c=1 cline=1 tclk_ns=10 skew_ns=0
.param T={tclk_ns*1n} tstop={28.6*T}
* even mode in cycle 26, the first after the calibration, odd mode in cycle 27
.param teven={27*T+skew_ns*1n-0.02*T} todd={28*T+skew_ns*1n-0.02*T}

.include fixture.spice

* the victim drives ones throughout, the aggressors ones and then zeros, lane 3 zeros
vdat0 dsrc0 0 pwl(0 {vdd} {26.75*T} {vdd} {26.75*T+100p} 0)
vdat1 dsrc1 0 {vdd}
vdat2 dsrc2 0 pwl(0 {vdd} {26.75*T} {vdd} {26.75*T+100p} 0)
vdat3 dsrc3 0 0

.csparam teven={teven}
.csparam todd={todd}

.tran 50p {tstop}
.control
set num_threads=1
run
let victim = v(xlink.t1f) - v(xlink.c1f)
meas tran seven find victim at=$&teven
meas tran sodd find victim at=$&todd
let even = 1000*seven
let odd = 1000*sodd
let change = 100*abs(even-odd)/even
echo "victim_even_mv = $&even"
echo "victim_odd_mv = $&odd"
echo "swing_change_pct = $&change"
.endc
.end
