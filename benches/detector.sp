* Marnow detector bench: static trip of each race and the delay from crossing to CON
* The near end of lane 0 is driven from the bench through the line's source impedance. A slow
* ramp (60 mV/ns) through each race's trip gives the trip; a ramp at the slew of the nominal line
* (0.3 V/ns) then gives the delay from the moment it crosses that trip to CON falling to half the
* supply. The slow ramp reads some 20 mV above a held level would, the same for every race.

.param vmid=0.9 wire_r=1 wire_c=1 cline=1 tclk_ns=10 skew_ns=0
.param T={tclk_ns*1n} code=8 slew=0.06 pol=1
.param start={0.2*vdd/1.8}
.param c0={code-2*floor(code/2)} c1={floor(code/2)-2*floor(code/4)}
.param c2={floor(code/4)-2*floor(code/8)} c3={floor(code/8)}
.csparam vhalf={vdd/2}

* supply, clock, equalize pulse and lane 0's bit through kit cells
vdd vdd 0 {vdd}
vmid vmid0 0 {vmid}
rmid vmid0 vmid 100
vck ck0 0 pulse(0 {vdd} {T/2} 100p 100p {T/2-100p} {T})
xck1 ck0 0 0 vdd vdd ck1 sky130_fd_sc_hd__buf_4
xck2 ck1 0 0 vdd vdd ckd sky130_fd_sc_hd__clkbuf_4
veq eq0 0 pulse({vdd} 0 {T/2} 100p 100p {T/2+1.3n-100p} {T})
xeq eq0 0 0 vdd vdd eq sky130_fd_sc_hd__buf_4
vbit bit0 0 {(pol+1)/2*vdd}
xbit bit0 0 0 vdd vdd bit sky130_fd_sc_hd__buf_2
vk0 k0 0 {c0*vdd}
vk1 k1 0 {c1*vdd}
vk2 k2 0 {c2*vdd}
vk3 k3 0 {c3*vdd}

* near end: the slow ramp starts from a level some 100 mV below the trip, the fast one from zero
.param tstart={T/2+0.1n} ramp0={(slew < 0.1)*start}
vt ts 0 pwl(0 {vmid} {tstart} {vmid} {tstart+1.5n} {vmid+pol*(ramp0+slew*1.5)/2} {tstart+4.5n} {vmid+pol*(ramp0+slew*4.5)/2})
vc cs 0 pwl(0 {vmid} {tstart} {vmid} {tstart+1.5n} {vmid-pol*(ramp0+slew*1.5)/2} {tstart+4.5n} {vmid-pol*(ramp0+slew*4.5)/2})
rt ts t 300
rc cs c 300
ct t 0 300f
cc c 0 300f

xdet ckd eq bit t c k0 k1 k2 k3 out outb leg0 leg1 leg2 leg3 vdd 0 detector
xctl ckd out outb con conb vdd 0 control

* CON and conb load: lane 0's driver, the gates of the other three (1.2 and 2.7 fF) and the wire
xd0 ckd 0 0 0 con conb dt0 dc0 db0 vdd 0 driver
cdt0 dt0 0 300f
cdc0 dc0 0 300f
cwcon con 0 19f
cwconb conb 0 23f

.control
set num_threads=1
save v(t) v(c) v(out) v(outb) v(con)

* each race: the slow ramp for its trip, then the fast one for the delay; values are kept in
* variables because every transient opens a new plot
set race = 0
while $race < 2
  let sgv = 1 - 2*$race
  set sg = $&sgv
  alterparam pol = $sg
  alterparam slew = 0.06
  reset
  tran 20p 10n
  let d = $sg*(v(t) - v(c))
  if $race = 0
    meas tran tt when v(out)=$&vhalf fall=1
  else
    meas tran tt when v(outb)=$&vhalf fall=1
  end
  meas tran th find d at=tt
  let thv = th
  set th = $&thv
  if $race = 0
    set trip0 = $th
  else
    set trip1 = $th
  end

  alterparam slew = 0.3
  reset
  tran 20p 10n
  let d = $sg*(v(t) - v(c))
  meas tran tx when d=$th rise=1
  meas tran tc when v(con)=$&vhalf fall=1 td=5.2n
  let dl = 1e9*(tc - tx)
  if $race = 0
    set delay0 = $&dl
  else
    set delay1 = $&dl
  end
  let next = $race + 1
  set race = $&next
end

let one = 1000*$trip0
let zero = 1000*$trip1
let worst = $delay0 gt $delay1 ? $delay0 : $delay1
echo "trip_one_mv = $&one"
echo "trip_zero_mv = $&zero"
echo "delay_one_ns = $delay0"
echo "delay_zero_ns = $delay1"
echo "loop_delay_ns = $&worst"
.endc
.end
