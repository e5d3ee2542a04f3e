Loop filter noise, short-circuit current of the resistor and Cz branch at vctrl
* sorqclk.jitter sets vtune ahead of this point.
.param vtune=0.58

* FILTER
* vctrl is held through a noiseless 1 Ohm fixture, so the output is the branch's noise current.
xlf vctrl vz 0 loop_filter
vfix fix 0 dc {vtune} ac 1
rfix fix vctrl 1 noisy=0

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
noise v(vctrl) vfix dec 10 1e3 1e9
setplot noise1
wrdata noise_filter.txt frequency onoise_spectrum
.endc
.end
