.subckt loop_filter vctrl vz vss

* ZERO
* R is all rppd, as the pump's references are, so Icp R would carry no process or temperature
* slope of its own. The slope that narrows the loop's spread over corners comes from the rsil share
* in the pump's reference (bias block), and the hold bypass of R sits in the charge pump.
xr vctrl vz vss rppd w=2u l=64.4u b=0             ; 8.36 kOhm at tt and 27 C, wide for flicker noise and matching
xcz1 vz vss cap_cmim w=61.6u l=61.6u              ; 4 x 5.7 pF = 22.8 pF
xcz2 vz vss cap_cmim w=61.6u l=61.6u              ; quarter of Cz
xcz3 vz vss cap_cmim w=61.6u l=61.6u              ; quarter of Cz
xcz4 vz vss cap_cmim w=61.6u l=61.6u              ; quarter of Cz

* POLE
* Only 0.2 pF is drawn. The varactors, the pump and the wiring add about 0.55 pF on vctrl (the
* model bench's fit gave 0.92 pF in all with 0.36 pF drawn), which brings Cp to about 0.75 pF and
* its pole near 25 MHz, clear of the greatest crossover (6.6 MHz).
xcp vctrl vss cap_cmim w=11.55u l=11.55u          ; 0.2 pF drawn

.ends
