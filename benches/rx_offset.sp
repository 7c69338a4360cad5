Marnow receiver input offset from a slow differential ramp
.param vmid=0.9 tclk_ns=10
.param ramp_mv=75 cycles=40 rsource=300 cinput=0.5p

* supply and clock
vsup vdd 0 {vdd}
vclk clk_in 0 pulse(0 {vdd} 0 0.1n 0.1n {tclk_ns*0.5n-0.1n} {tclk_ns*1n})
xclkbuf clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
xsmpinv clk 0 0 vdd vdd smp sky130_fd_sc_hd__inv_4

* ramp about vmid, through the line's source impedance
vt t_src 0 pwl(0 {vmid-ramp_mv*0.5m} {cycles*tclk_ns*1n} {vmid+ramp_mv*0.5m})
vc c_src 0 pwl(0 {vmid+ramp_mv*0.5m} {cycles*tclk_ns*1n} {vmid-ramp_mv*0.5m})
rt t_src t {rsource}
rc c_src c {rsource}
ct t 0 {cinput}
cc c 0 {cinput}

* receiver and its flip-flop load
xrx smp t c q vdd 0 receiver
xff clk q 0 0 vdd vdd q_ff sky130_fd_sc_hd__dfxtp_1

.tran 50p {cycles*tclk_ns*1n}

.control
set num_threads=1
save v(vdd) v(smp) v(t) v(c) v(q)
run

let half = 0.5*v(vdd)[0]
meas tran smp_first when v(smp)=$&half rise=1
meas tran smp_second when v(smp)=$&half rise=2
let period = smp_second - smp_first

* q must be low after the first decision and rise later on
let t_check = smp_first + 0.5*period
meas tran q_start find v(q) at=$&t_check
let t_flip = -1
meas tran t_flip when v(q)=$&half rise=1 td=$&t_check
if q_start > half
  echo "error: q is high from the first sample, offset below the ramp"
  quit 1
end
if t_flip < 0
  echo "error: q never flips, offset above the ramp"
  quit 1
end

* input at the deciding sample and the one before
let k = floor((t_flip - smp_first)/period)
let t_after = smp_first + k*period
let t_before = t_after - period
let vd = v(t) - v(c)
meas tran vd_after find vd at=$&t_after
meas tran vd_before find vd at=$&t_before
let offset = 500*(vd_after + vd_before)
echo "offset_mv = $&offset"
.endc

.end
