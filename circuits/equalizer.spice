* Marnow pair equalizer, one at each end of every lane
.subckt equalizer eq t c vmid vss
* low-threshold devices: at ss_cold the sources sit at 0.81 V with 1.62 V on the gate
* t to c carries the differential charge, W/L near 27 for about 400 ohm at ss_cold
XMtc t eq c vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mid-supply ties only trim the common mode, so they are half size
XMtm t eq vmid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcm c eq vmid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends equalizer
