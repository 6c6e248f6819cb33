.subckt sampler_load in vdd vss

* strongarm clock input
* The drains are tied to the rails so the load has no floating node in DC.
* The clock then sees the full channel of each device, which errs on the heavy side.
xtail vss in vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail of the lane sampler
xreset_p vdd in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reset device, output side p
xreset_n vdd in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reset device, output side n

* clock route to the sampler
cwire in vss 20f $ wire estimate

.ends sampler_load
