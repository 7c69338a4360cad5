* Marnow pair equalizer, one at each end of every lane
.subckt equalizer eq t c vmid vss

* All three devices sit in a deep n-well with the p-well tied to vmid. With the p-well at vss the
* sources at mid-supply lift the threshold so far that at ss_cold and 2x load the same devices
* give 0.67 ns, and three times the width (and gate charge on eq) is needed for 0.37 ns.
XMtc t eq c vmid sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ carries the differential charge, 0.37 ns both-ends time constant at ss_cold and 2x load
XMtm t eq vmid vmid sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ mid-supply tie, only returns the common mode
XMcm c eq vmid vmid sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ matches XMtm

* deep n-well to substrate
* The n-well ring is tied to vmid too, so the p-well junction sits at zero bias.
XDnw vss vmid sky130_fd_pr__model__parasitic__diode_ps2dn area=66 perim=34 $ estimated tub of 11 x 6 um around the three devices
.ends equalizer
