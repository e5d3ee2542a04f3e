.subckt loop_filter vctrl vss

* ZERO
xr vctrl vz vss rppd w=2u l=67.8u b=0              ; 8.8 kOhm, wide for flicker noise and matching
xcz1 vz vss cap_cmim w=56.2u l=56.2u              ; 4 x 4.75 pF = 19 pF
xcz2 vz vss cap_cmim w=56.2u l=56.2u              ; quarter of Cz
xcz3 vz vss cap_cmim w=56.2u l=56.2u              ; quarter of Cz
xcz4 vz vss cap_cmim w=56.2u l=56.2u              ; quarter of Cz

* POLE
* Only 0.6 pF is drawn. The varactors, the pump and the wiring are taken to add
* about 0.35 pF on vctrl, which brings Cp to the 0.95 pF of the loop design.
xcp vctrl vss cap_cmim w=20u l=20u                ; 0.6 pF drawn

.ends
