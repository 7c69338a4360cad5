* Marnow calibration comparator alone: trip of the held line differential against a 300 mV reference
.param tclk_ns=10 edge=100p delay=0.4n width=4n
.param T={tclk_ns*1n} cycles=32 dlow=0.26 dstep=0.0025
.param rline=500 cline=300f

vsup vdd 0 {vdd}

* Tracking while the clock is high, through the macro's two clock buffers. The sample pulse
* starts 0.4 ns after the clock's falling edge, about as late after trk as the macro's pulse
* generator starts it, and lasts most of the low half, as the receiver's bench does, so that the
* figure is the trip and not the decision time.
vclk clk0 0 pulse(0 {vdd} 0 {edge} {edge} {T/2-edge} {T})
xck1 clk0 0 0 vdd vdd ck1 sky130_fd_sc_hd__clkbuf_4
xck2 ck1 0 0 vdd vdd trk sky130_fd_sc_hd__clkbuf_4
vsp smp0 0 pulse({vdd} 0 {T/2+delay} {edge} {edge} {width-edge} {T})
xsp smp0 0 0 vdd vdd smp sky130_fd_sc_hd__inv_4
ctrk trk 0 15f
csmp smp 0 90f

* Line end behind its source impedance. The differential steps up by dstep a cycle, so that
* it is dlow + k dstep at the k-th falling edge of the clock.
vt tsrc 0 pwl(0 {vmid+(dlow-dstep/2)/2} {(cycles+1)*T} {vmid+(dlow+dstep*(cycles+0.5))/2})
vc csrc 0 pwl(0 {vmid-(dlow-dstep/2)/2} {(cycles+1)*T} {vmid-(dlow+dstep*(cycles+0.5))/2})
rt tsrc inp {rline}
rc csrc inn {rline}
ct inp 0 {cline}
cc inn 0 {cline}

* reference behind the swap's 1 kohm
vrefp refp0 0 {vmid+0.15}
vrefn refn0 0 {vmid-0.15}
rrefp refp0 refp 1k
rrefn refn0 refn 1k
crefp refp 0 10f
crefn refn 0 10f

* comparator, dec loaded with the ret wire
xcc trk smp inp inn refp refn dec vdd 0 calcomp
cret dec 0 160f

.csparam half={vdd/2}
.csparam period={T}
.csparam last={cycles}

.tran 50p {(cycles+1)*T}
.control
set num_threads=1
save v(trk) v(inp) v(inn) v(dec)
run

* dec is read half a cycle after each sample: low at first, high from the trip on
let tsample = 0
meas tran tsample when v(trk)=$&half fall=1
if tsample le 0
  echo "error: trk never falls"
  quit 1
end
let vd = v(inp) - v(inn)
let found = 0
let k = 0
while k lt last
  let tk = tsample + k*period
  let tr = tk + 0.5*period
  meas tran dk find v(dec) at=$&tr
  if k eq 0
    if dk gt half
      echo "error: dec is high from the first decision, trip below the ramp"
      quit 1
    end
  end
  if found eq 0
    if dk gt half
      let tbefore = tk - period
      meas tran vd_after find vd at=$&tk
      meas tran vd_before find vd at=$&tbefore
      let trip = 500*(vd_after + vd_before)
      let found = 1
    end
  end
  let k = k + 1
end
if found eq 0
  echo "error: dec never rises, trip above the ramp"
  quit 1
end
echo "trip_mv = $&trip"
.endc

.end
