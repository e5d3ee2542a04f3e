.subckt loop_filter vctrl vss

* ZERO
xr vctrl vz vss rppd w=2u l=67.8u b=0              ; 8.8 kOhm, wide for flicker noise and matching
xcz1 vz vss cap_cmim w=61.6u l=61.6u              ; 4 x 5.7 pF = 22.8 pF
xcz2 vz vss cap_cmim w=61.6u l=61.6u              ; quarter of Cz
xcz3 vz vss cap_cmim w=61.6u l=61.6u              ; quarter of Cz
xcz4 vz vss cap_cmim w=61.6u l=61.6u              ; quarter of Cz

* POLE
* Only 0.36 pF is drawn. The varactors, the pump and the wiring add about 0.35 pF on vctrl,
* which brings Cp to about 0.71 pF.
xcp vctrl vss cap_cmim w=15.5u l=15.5u            ; 0.36 pF drawn

.ends
