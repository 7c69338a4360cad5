* Marnow lane driver alone on the 2 mm bus: near-end split after CON rises
.include ../circuits/bus.spice

.param vmid=0.9 wire_r=1 wire_c=1 cline=1
.param edge=100p
.csparam vsplit=0.15
.csparam tsecond=10n

vsup vdd 0 {vdd}
vmidsrc mid0 0 {vmid}
rmid mid0 mid 100

* clock high from 2 to 7 ns and from 12 to 17 ns; data one in the first cycle, zero in the second
vclk clk0 0 pwl(0 0 2n 0 {2n+edge} {vdd} 7n {vdd} {7n+edge} 0 12n 0 {12n+edge} {vdd} 17n {vdd} {17n+edge} 0)
vd d0 0 pwl(0 {vdd} 5n {vdd} {5n+edge} 0)
xbclk clk0 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
xbd d0 0 0 vdd vdd d sky130_fd_sc_hd__buf_2
xbpat 0 0 0 vdd vdd pat sky130_fd_sc_hd__buf_2
xbsel 0 0 0 vdd vdd sel sky130_fd_sc_hd__buf_2

* CON for 1.8 ns from 0.2 ns after each rising edge, where the detector would cut it
vcon con0 0 pwl(0 0 2.2n 0 {2.2n+edge} {vdd} 4n {vdd} {4n+edge} 0 12.2n 0 {12.2n+edge} {vdd} 14n {vdd} {14n+edge} 0)
vconb conb0 0 pwl(0 {vdd} 2.2n {vdd} {2.2n+edge} 0 4n 0 {4n+edge} {vdd} 12.2n {vdd} {12.2n+edge} 0 14n 0 {14n+edge} {vdd})
xbcon con0 0 0 vdd vdd con sky130_fd_sc_hd__buf_4
xbconb conb0 0 0 vdd vdd conb sky130_fd_sc_hd__buf_4

* equalize both ends while the clock is low, released 0.5 ns before each rising edge
veq eq0 0 pwl(0 {vdd} 1.5n {vdd} {1.5n+edge} 0 7.3n 0 {7.3n+edge} {vdd} 11.5n {vdd} {11.5n+edge} 0)
xbeq eq0 0 0 vdd vdd eq sky130_fd_sc_hd__buf_4
XMeqn t0n eq c0n 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMeqtn t0n eq mid 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMeqcn c0n eq mid 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMeqf t0f eq c0f 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMeqtf t0f eq mid 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMeqcf c0f eq mid 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

xdut clk d pat sel con conb t0n c0n bit vdd 0 driver

* lane 0 on the bus, the other lanes quiet at mid-supply
xbus t0n c0n mid mid mid mid mid mid t0f c0f t1f c1f t2f c2f t3f c3f 0 retf 0 swpf 0 bus

.tran 5p 16n

.control
set num_threads=1
save v(t0n) v(c0n) v(con)
run
let split = v(t0n) - v(c0n)
let vhalf = 0.5*vecmax(v(con))
meas tran con_one when v(con)=$&vhalf rise=1
meas tran con_zero when v(con)=$&vhalf rise=2
meas tran split_one when split=$&vsplit rise=1
meas tran split_zero when split=-$&vsplit fall=1 td=$&tsecond
let drive_one = split_one - con_one
let drive_zero = split_zero - con_zero
if drive_one le 0 or drive_zero le 0
  echo "error: the pair did not split after CON rose"
  quit 1
end
let worst = 1e9*(drive_one gt drive_zero ? drive_one : drive_zero)
echo "split_ns = $&worst"
.endc

.end
