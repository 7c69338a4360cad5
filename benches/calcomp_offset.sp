* Marnow calibration comparator offset from a slow differential ramp
.param vmid=0.9 tclk_ns=10
.param T={tclk_ns*1n} cycles=24 span=0.072
.param rline=500 cline=300f

* supply and receive clock, with the macro's sample pulse generator and the comparator's window
vsup vdd 0 {vdd}
vclk clk0 0 pulse(0 {vdd} {T} 100p 100p {T/2-100p} {T})
xck1 clk0 0 0 vdd vdd ck1 sky130_fd_sc_hd__clkbuf_4
xck2 ck1 0 0 vdd vdd ckd sky130_fd_sc_hd__clkbuf_4
xsg ckd smp eq vdd 0 smpgen
xcw1 ckd cwz 0 0 vdd vdd smc sky130_fd_sc_hd__nor2_1
xcw2 smp smc 0 0 vdd vdd cwz sky130_fd_sc_hd__nor2_1
cckd ckd 0 15f
csmp smp 0 90f
ceq eq 0 60f

* line end, ramped about 300 mV across the run
vt tsrc 0 pwl(0 {vmid+0.15-span/4} {(cycles+1)*T} {vmid+0.15+span/4})
vc csrc 0 pwl(0 {vmid-0.15+span/4} {(cycles+1)*T} {vmid-0.15-span/4})
rt tsrc inp {rline}
rc csrc inn {rline}
ct inp 0 {cline}
cc inn 0 {cline}

* reference behind 1 kohm, as at the receive macro
vrefp refp0 0 {vmid+0.15}
vrefn refn0 0 {vmid-0.15}
rrefp refp0 refp 1k
rrefn refn0 refn 1k
crefp refp 0 10f
crefn refn 0 10f

* comparator, dec loaded with the ret wire
xcc ckd smc inp inn refp refn dec vdd 0 calcomp
cret dec 0 160f

.csparam half={vdd/2}
.csparam period={T}

.tran 50p {(cycles+1.6)*T}
.control
set num_threads=1
save v(ckd) v(inp) v(inn) v(dec)
run

* dec must start low and go high once the ramp passes the trip
meas tran tsample when v(ckd)=$&half fall=1
let tstart = tsample + 0.5*period
meas tran dec_start find v(dec) at=$&tstart
let tflip = -1
meas tran tflip when v(dec)=$&half rise=1 td=$&tstart
if dec_start gt half
  echo "error: dec is high from the first decision, trip below the ramp"
  quit 1
end
if tflip lt 0
  echo "error: dec never rises, trip above the ramp"
  quit 1
end

* input at the deciding sample and the one before
let k = floor((tflip - tsample)/period)
let t_after = tsample + k*period
let t_before = t_after - period
let vd = v(inp) - v(inn)
meas tran vd_after find vd at=$&t_after
meas tran vd_before find vd at=$&t_before
let offset = 500*(vd_after + vd_before) - 300
echo "offset_mv = $&offset"
.endc

.end
